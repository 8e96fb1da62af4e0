/* ------------------------------------------------------------------------
   cutclock_typ_1p20V_25C.lib : Liberty written by char/char.tcl, do not edit
   ------------------------------------------------------------------------ */

library (cutclock_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VDDC, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (cutclock_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : cutclock_typ_1p20V_25C;
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.2");
    index_2 ("0.05, 0.2");
  }
  lu_table_template (delay_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
  }
  power_lut_template (energy_3x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
  }
  cell (cu_dff2_mb) {
    area : 50.8032;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDC) {
      pg_type : primary_power;
      voltage_name : VDDC;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 672.421;
    leakage_power () {
      value : 618.551;
      when : "!LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 618.551;
      when : "!LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 555.892;
      when : "!LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 555.892;
      when : "!LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 555.892;
      when : "!LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 555.892;
      when : "!LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 493.231;
      when : "!LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 493.231;
      when : "!LCK&D0&D1&CK";
    }
    leakage_power () {
      value : 672.421;
      when : "LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 672.421;
      when : "LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 603.397;
      when : "LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 603.397;
      when : "LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 603.397;
      when : "LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 603.397;
      when : "LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 534.373;
      when : "LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 534.373;
      when : "LCK&D0&D1&CK";
    }
    ff (IQ0, IQ0N) {
      clocked_on : "LCK";
      next_state : "D0";
    }
    ff (IQ1, IQ1N) {
      clocked_on : "LCK";
      next_state : "D1";
    }
    pin (LCK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00811145;
      rise_capacitance : 0.00811115;
      fall_capacitance : 0.00811176;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.130141;
      min_pulse_width_low : 0.194157;
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00131415;
      rise_capacitance : 0.00131416;
      fall_capacitance : 0.00131415;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.179688, 0.279297", \
            "0.238281, 0.337891" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0449219, 0.121094", \
            "0.0214843, 0.0976562" \
          );
        }
      }
      timing () {
        related_pin : "LCK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.119141, -0.212891", \
            "-0.22461, -0.324219" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, -0.0195312", \
            "0.0214843, -0.0546875" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00125789;
      rise_capacitance : 0.0012579;
      fall_capacitance : 0.00125789;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.179688, 0.279297", \
            "0.238281, 0.337891" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0449219, 0.121094", \
            "0.015625, 0.0976562" \
          );
        }
      }
      timing () {
        related_pin : "LCK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.119141, -0.212891", \
            "-0.230469, -0.330078" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, -0.0195312", \
            "0.0214843, -0.0488281" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00117089;
      rise_capacitance : 0.00117089;
      fall_capacitance : 0.00117089;
      max_transition : 0.3294;
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "LCK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.101364, 0.148362, 0.178839, 0.231369, 0.333749", \
            "0.138529, 0.18551, 0.215938, 0.268519, 0.370949", \
            "0.242259, 0.290623, 0.320715, 0.373034, 0.47539" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0376992, 0.0680091, 0.0960624, 0.162105, 0.306708", \
            "0.0379718, 0.0683299, 0.0960937, 0.162188, 0.306687", \
            "0.0460637, 0.0707524, 0.0966465, 0.162251, 0.306664" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.139543, 0.186012, 0.215613, 0.261535, 0.346019", \
            "0.176116, 0.222614, 0.252179, 0.298085, 0.382561", \
            "0.262083, 0.308476, 0.337991, 0.383853, 0.468304" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.04037, 0.0670468, 0.0875196, 0.13376, 0.24043", \
            "0.0402094, 0.0669195, 0.0874403, 0.133786, 0.240422", \
            "0.0398771, 0.0668359, 0.0874589, 0.133765, 0.240384" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0133502, 0.0134438, 0.0135645, 0.0136695, 0.0137322", \
            "0.0130517, 0.0131148, 0.0132242, 0.0133439, 0.0134321", \
            "0.0144221, 0.0141738, 0.0142058, 0.0142857, 0.0143883" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0180956, 0.0178049, 0.0178478, 0.0179323, 0.0180141", \
            "0.0178383, 0.0175683, 0.0176068, 0.0176809, 0.0177593", \
            "0.0191962, 0.0189116, 0.0189376, 0.0189967, 0.0190654" \
          );
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "LCK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.100907, 0.147808, 0.178245, 0.230762, 0.333166", \
            "0.138119, 0.185037, 0.21542, 0.267986, 0.370426", \
            "0.241888, 0.290272, 0.320307, 0.372605, 0.474951" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0374799, 0.0677166, 0.0958393, 0.161929, 0.306587", \
            "0.0376067, 0.0680174, 0.0958942, 0.162, 0.306571", \
            "0.0457954, 0.0704678, 0.0963857, 0.16208, 0.306539" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.139497, 0.186144, 0.215717, 0.261612, 0.346083", \
            "0.176022, 0.222691, 0.252233, 0.298118, 0.382584", \
            "0.261889, 0.308463, 0.337962, 0.383813, 0.468267" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0403051, 0.0669016, 0.0873257, 0.133599, 0.240322", \
            "0.0401463, 0.0668009, 0.0872676, 0.133618, 0.240313", \
            "0.0398604, 0.0667564, 0.0873091, 0.133604, 0.240277" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0131527, 0.0132273, 0.0133444, 0.0134532, 0.0135234", \
            "0.012869, 0.0129196, 0.0130237, 0.0131409, 0.0132319", \
            "0.0142794, 0.0140236, 0.0140511, 0.0141247, 0.0142221" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0179634, 0.0176739, 0.0177215, 0.0178064, 0.0178853", \
            "0.017697, 0.0174278, 0.0174722, 0.01755, 0.017627", \
            "0.0190407, 0.0187514, 0.0187819, 0.0188476, 0.0189213" \
          );
        }
      }
    }
  }
}
