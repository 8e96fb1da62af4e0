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
  voltage_map (VDDC, 1.08);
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
    index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
    index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
  }
  cell (cu_clkdrv_x4) {
    area : 9.072;
    pg_pin (VDDC) {
      pg_type : primary_power;
      voltage_name : VDDC;
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 463.545;
    leakage_power () {
      value : 463.545;
      when : "!CK";
    }
    leakage_power () {
      value : 290.136;
      when : "CK";
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDDC;
      related_ground_pin : VSS;
      capacitance : 0.00197793;
      rise_capacitance : 0.00197775;
      fall_capacitance : 0.00197812;
      max_transition : 0.3294;
    }
    pin (LCK) {
      direction : output;
      function : "CK";
      related_power_pin : VDDC;
      related_ground_pin : VSS;
      max_capacitance : 0.032;
      timing () {
        related_pin : "CK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0947433, 0.105754, 0.126076, 0.165074, 0.242177", \
            "0.108818, 0.119784, 0.140127, 0.179236, 0.256433", \
            "0.130357, 0.141277, 0.161617, 0.200825, 0.278178", \
            "0.17677, 0.18776, 0.20807, 0.247272, 0.324748", \
            "0.223885, 0.235708, 0.256532, 0.29578, 0.373014" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0366046, 0.0492717, 0.0755867, 0.129807, 0.239729", \
            "0.036644, 0.0493063, 0.0755993, 0.129807, 0.239729", \
            "0.0367871, 0.0494058, 0.0756442, 0.129814, 0.239729", \
            "0.0389724, 0.0507903, 0.0762118, 0.129941, 0.239737", \
            "0.0451574, 0.0557711, 0.0794343, 0.131275, 0.240031" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.10306, 0.113989, 0.133301, 0.168958, 0.238215", \
            "0.116775, 0.127696, 0.147062, 0.182797, 0.252087", \
            "0.137896, 0.148793, 0.168201, 0.204047, 0.273439", \
            "0.18356, 0.194555, 0.214063, 0.250039, 0.319585", \
            "0.229678, 0.241512, 0.261809, 0.298255, 0.367709" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0367371, 0.0475313, 0.0692993, 0.113898, 0.205255", \
            "0.0367756, 0.0475615, 0.0693038, 0.113894, 0.205253", \
            "0.0369181, 0.0476724, 0.0693605, 0.113905, 0.205254", \
            "0.0387587, 0.0489165, 0.0700085, 0.114137, 0.205297", \
            "0.0448025, 0.0542265, 0.0739913, 0.116237, 0.205928" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0028191, 0.00287003, 0.00291172, 0.00291947, 0.00289825", \
            "0.00274088, 0.0027855, 0.0028307, 0.00285448, 0.00284601", \
            "0.00265056, 0.00268863, 0.00273481, 0.00277419, 0.00278795", \
            "0.00256016, 0.00259207, 0.00263668, 0.00268653, 0.00272478", \
            "0.00254233, 0.00256721, 0.002606, 0.00265563, 0.0027036" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.00521966, 0.00526627, 0.00529724, 0.0052979, 0.00527995", \
            "0.00514279, 0.00518841, 0.00522769, 0.0052402, 0.00522698", \
            "0.00506224, 0.00510325, 0.00514836, 0.00517833, 0.00518096", \
            "0.00497379, 0.0050092, 0.00505727, 0.00510574, 0.0051349", \
            "0.00495544, 0.00498299, 0.00502605, 0.00507835, 0.00512217" \
          );
        }
      }
    }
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
