/* ------------------------------------------------------------------------
   cutclock_slow_1p08V_125C.lib : Liberty written by char/char.tcl, do not edit
   ------------------------------------------------------------------------ */

library (cutclock_slow_1p08V_125C) {
  comment : "cutclock cells, characterised with ngspice on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (cutclock_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : cutclock_slow_1p08V_125C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  cell (cu_inv_x1) {
    area : 5.4432;
    cell_footprint : "inv";
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 424.525;
    leakage_power () {
      value : 108.492;
      when : "!A";
    }
    leakage_power () {
      value : 424.525;
      when : "A";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0027323;
      rise_capacitance : 0.00273207;
      fall_capacitance : 0.00273254;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0270649, 0.136442, 0.335943, 0.890688, 1.46848", \
            "0.0562152, 0.171658, 0.371513, 0.926447, 1.50429", \
            "0.0966764, 0.278229, 0.478127, 1.03325, 1.61118", \
            "0.1554, 0.560976, 0.890784, 1.46309, 2.04076", \
            "0.184579, 0.772179, 1.27725, 2.03598, 2.61484" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0188218, 0.173233, 0.458651, 1.25286, 2.08016", \
            "0.0343167, 0.173232, 0.458651, 1.25286, 2.08016", \
            "0.0774266, 0.19588, 0.45865, 1.25286, 2.08016", \
            "0.183722, 0.417273, 0.609223, 1.26755, 2.08016", \
            "0.289387, 0.646857, 0.923406, 1.45339, 2.14403" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.025872, 0.123452, 0.301497, 0.796622, 1.31234", \
            "0.0557643, 0.159702, 0.338032, 0.833301, 1.34905", \
            "0.101325, 0.269453, 0.44758, 0.942884, 1.45867", \
            "0.184189, 0.563664, 0.869182, 1.38463, 1.89963", \
            "0.24577, 0.801219, 1.27023, 1.97296, 2.49039" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0157533, 0.145314, 0.384809, 1.05123, 1.74543", \
            "0.030543, 0.145314, 0.384809, 1.05123, 1.74543", \
            "0.0721191, 0.169259, 0.38487, 1.05123, 1.74543", \
            "0.178101, 0.383409, 0.540689, 1.07058, 1.74543", \
            "0.283898, 0.606273, 0.84273, 1.26331, 1.8205" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00281196, 0.00300256, 0.00302221, 0.00302633, 0.00169602", \
            "0.00269567, 0.00291017, 0.00298074, 0.00301132, 0.00170424", \
            "0.0028442, 0.00282932, 0.0029089, 0.00297465, 0.00172966", \
            "0.00397024, 0.0032582, 0.0030587, 0.00299153, 0.00191699", \
            "0.00574686, 0.00429566, 0.00369821, 0.0032834, 0.00231987" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "-0.000262846, -8.13715e-05, -6.45027e-05, -5.80804e-05, -5.67897e-05", \
            "-0.000403989, -0.000166425, -0.000102079, -7.276e-05, -6.58022e-05", \
            "-0.000251939, -0.000247332, -0.000164343, -0.000102816, -8.51206e-05", \
            "0.000917977, 0.00020911, 5.73253e-06, -6.30982e-05, -6.7792e-05", \
            "0.00272878, 0.00132427, 0.00069959, 0.000264149, 0.000139988" \
          );
        }
      }
    }
  }
}
