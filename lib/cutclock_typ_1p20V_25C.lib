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
  voltage_map (VDDC, 1.2);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (cutclock_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : cutclock_typ_1p20V_25C;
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
    cell_leakage_power : 81.9112;
    leakage_power () {
      value : 81.9112;
      when : "!CK";
    }
    leakage_power () {
      value : 63.6657;
      when : "CK";
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDDC;
      related_ground_pin : VSS;
      capacitance : 0.00202661;
      rise_capacitance : 0.00202639;
      fall_capacitance : 0.00202683;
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
            "0.0599749, 0.0669965, 0.0799893, 0.104938, 0.154224", \
            "0.0736318, 0.0806052, 0.0935983, 0.118638, 0.168038", \
            "0.0937038, 0.100672, 0.113651, 0.138722, 0.188219", \
            "0.128544, 0.136112, 0.149427, 0.174535, 0.2239", \
            "0.160068, 0.168569, 0.182648, 0.207912, 0.257256" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0230343, 0.0312456, 0.0483084, 0.0834386, 0.154611", \
            "0.0231168, 0.031313, 0.0483376, 0.0834417, 0.15461", \
            "0.023827, 0.0317203, 0.0485042, 0.0834779, 0.154613", \
            "0.0286076, 0.0355094, 0.050863, 0.0844464, 0.154851", \
            "0.0345652, 0.0408545, 0.0547166, 0.0865453, 0.155733" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0668009, 0.0735622, 0.0853764, 0.106898, 0.148332", \
            "0.0801187, 0.0868593, 0.0987062, 0.1203, 0.161783", \
            "0.100077, 0.106833, 0.118726, 0.140404, 0.181974", \
            "0.135538, 0.142907, 0.155399, 0.177516, 0.219105", \
            "0.166985, 0.175177, 0.188531, 0.211231, 0.253244" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.022699, 0.0292162, 0.0422654, 0.0689219, 0.12363", \
            "0.0227779, 0.0292809, 0.042296, 0.0689257, 0.123629", \
            "0.0232277, 0.0295991, 0.0424733, 0.0689936, 0.123642", \
            "0.0278813, 0.033612, 0.0454947, 0.0706677, 0.124217", \
            "0.0336597, 0.0389899, 0.0499503, 0.0739066, 0.126138" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.00343178, 0.00349641, 0.00355549, 0.00357715, 0.00355968", \
            "0.00328971, 0.00334117, 0.00340247, 0.00345136, 0.00346501", \
            "0.00317997, 0.00322351, 0.00328384, 0.00334819, 0.00339184", \
            "0.00315723, 0.00318588, 0.0032339, 0.00329831, 0.00336189", \
            "0.0032463, 0.00326005, 0.00329304, 0.00334765, 0.00341334" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.00643725, 0.00649853, 0.00654485, 0.00655451, 0.006538", \
            "0.00631194, 0.00636645, 0.00642293, 0.00645574, 0.00645556", \
            "0.00621219, 0.00626057, 0.00632323, 0.00637995, 0.00640734", \
            "0.00619491, 0.00622829, 0.00628294, 0.00635014, 0.00640552", \
            "0.00628881, 0.00630588, 0.00634558, 0.00640706, 0.00647203" \
          );
        }
      }
    }
  }
  cell (cu_dff2_mb) {
    area : 61.6896;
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
    cell_leakage_power : 563.094;
    leakage_power () {
      value : 563.094;
      when : "!LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 563.094;
      when : "!LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 506.41;
      when : "!LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 506.41;
      when : "!LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 506.41;
      when : "!LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 506.41;
      when : "!LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 449.725;
      when : "!LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 449.725;
      when : "!LCK&D0&D1&CK";
    }
    leakage_power () {
      value : 560.802;
      when : "LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 560.802;
      when : "LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 495.65;
      when : "LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 495.65;
      when : "LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 495.65;
      when : "LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 495.65;
      when : "LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 430.499;
      when : "LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 430.499;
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
      capacitance : 0.011206;
      rise_capacitance : 0.0112416;
      fall_capacitance : 0.0111704;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.235578;
      min_pulse_width_low : 0.141438;
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0016061;
      rise_capacitance : 0.00160611;
      fall_capacitance : 0.0016061;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0214843, 0.0917968", \
            "-0.03125, 0.0390625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0332031, 0.109375", \
            "-0.0078125, 0.0625" \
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
            "0.0332031, 0.0683593", \
            "0.0800781, 0.109375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.0332031", \
            "0.0800781, 0.0507812" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00154269;
      rise_capacitance : 0.0015427;
      fall_capacitance : 0.00154269;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0214843, 0.0917968", \
            "-0.03125, 0.0390625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0332031, 0.109375", \
            "-0.0078125, 0.0625" \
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
            "0.0332031, 0.0683593", \
            "0.0800781, 0.109375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.0332031", \
            "0.0800781, 0.0566406" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00442086;
      rise_capacitance : 0.00442086;
      fall_capacitance : 0.00442086;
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
            "0.18858, 0.233604, 0.269264, 0.3313, 0.43811", \
            "0.223393, 0.268496, 0.304144, 0.366178, 0.472996", \
            "0.299417, 0.344699, 0.380449, 0.442581, 0.549409" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0365221, 0.0740589, 0.112043, 0.18132, 0.318856", \
            "0.036748, 0.0740094, 0.11216, 0.181396, 0.318873", \
            "0.0365637, 0.0741822, 0.112164, 0.181479, 0.318952" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.244961, 0.310941, 0.36013, 0.427905, 0.52813", \
            "0.280193, 0.346169, 0.39537, 0.463092, 0.563329", \
            "0.364833, 0.430632, 0.479735, 0.547401, 0.647638" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.062214, 0.111584, 0.144355, 0.191321, 0.283394", \
            "0.0621687, 0.111561, 0.14435, 0.191366, 0.283402", \
            "0.0619238, 0.111458, 0.144267, 0.191284, 0.28335" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.035108, 0.0351679, 0.0352577, 0.0353571, 0.0354326", \
            "0.0341793, 0.0342393, 0.0343307, 0.0344309, 0.034507", \
            "0.0345943, 0.0346895, 0.0347971, 0.0349053, 0.0349801" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0354245, 0.0349476, 0.034956, 0.035028, 0.0351006", \
            "0.0344776, 0.0339878, 0.0339937, 0.0340654, 0.0341389", \
            "0.0348386, 0.0343328, 0.0343206, 0.034386, 0.0344679" \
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
            "0.182956, 0.227851, 0.263496, 0.325359, 0.431728", \
            "0.217878, 0.262737, 0.298387, 0.360253, 0.466609", \
            "0.293703, 0.338871, 0.374619, 0.436588, 0.543002" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0353526, 0.0729774, 0.111241, 0.180213, 0.317548", \
            "0.03513, 0.0729658, 0.111084, 0.180111, 0.31756", \
            "0.0349451, 0.0731757, 0.11141, 0.180363, 0.317632" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.238588, 0.304885, 0.354032, 0.420566, 0.519655", \
            "0.273893, 0.340186, 0.389326, 0.455874, 0.554945", \
            "0.357925, 0.424065, 0.473124, 0.539613, 0.638671" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0603976, 0.110669, 0.142658, 0.188505, 0.280685", \
            "0.0606795, 0.110784, 0.142706, 0.18857, 0.28061", \
            "0.0603744, 0.110629, 0.142578, 0.188473, 0.280549" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0345018, 0.0345719, 0.0346721, 0.0347819, 0.0348587", \
            "0.0335694, 0.0336397, 0.033741, 0.0338518, 0.0339304", \
            "0.0339653, 0.0340564, 0.0341663, 0.0342831, 0.0343688" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0350411, 0.034541, 0.0345474, 0.0346178, 0.0346939", \
            "0.0340972, 0.0335923, 0.0335979, 0.0336677, 0.0337436", \
            "0.0344658, 0.0339517, 0.033948, 0.0340144, 0.0340936" \
          );
        }
      }
    }
  }
  cell (cu_dff4_mb) {
    area : 123.379;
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
    cell_leakage_power : 1126.19;
    leakage_power () {
      value : 1126.19;
      when : "!LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1126.19;
      when : "!LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1069.5;
      when : "!LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1069.5;
      when : "!LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1069.5;
      when : "!LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1069.5;
      when : "!LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1012.82;
      when : "!LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1012.82;
      when : "!LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1069.5;
      when : "!LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1069.5;
      when : "!LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1012.82;
      when : "!LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1012.82;
      when : "!LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1012.82;
      when : "!LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1012.82;
      when : "!LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 956.135;
      when : "!LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 956.135;
      when : "!LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1069.5;
      when : "!LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1069.5;
      when : "!LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1012.82;
      when : "!LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1012.82;
      when : "!LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1012.82;
      when : "!LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1012.82;
      when : "!LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 956.136;
      when : "!LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 956.136;
      when : "!LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1012.82;
      when : "!LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1012.82;
      when : "!LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 956.135;
      when : "!LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 956.135;
      when : "!LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 956.136;
      when : "!LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 956.136;
      when : "!LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 899.452;
      when : "!LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 899.452;
      when : "!LCK&D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1121.6;
      when : "LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1121.6;
      when : "LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1056.45;
      when : "LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1056.45;
      when : "LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1056.45;
      when : "LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1056.45;
      when : "LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 991.301;
      when : "LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 991.301;
      when : "LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1056.45;
      when : "LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1056.45;
      when : "LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 991.301;
      when : "LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 991.301;
      when : "LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 991.301;
      when : "LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 991.301;
      when : "LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 926.149;
      when : "LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 926.149;
      when : "LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1056.45;
      when : "LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1056.45;
      when : "LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 991.301;
      when : "LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 991.301;
      when : "LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 991.301;
      when : "LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 991.301;
      when : "LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 926.149;
      when : "LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 926.149;
      when : "LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 991.301;
      when : "LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 991.301;
      when : "LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 926.149;
      when : "LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 926.149;
      when : "LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 926.149;
      when : "LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 926.149;
      when : "LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 860.998;
      when : "LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 860.998;
      when : "LCK&D0&D1&D2&D3&CK";
    }
    ff (IQ0, IQ0N) {
      clocked_on : "LCK";
      next_state : "D0";
    }
    ff (IQ1, IQ1N) {
      clocked_on : "LCK";
      next_state : "D1";
    }
    ff (IQ2, IQ2N) {
      clocked_on : "LCK";
      next_state : "D2";
    }
    ff (IQ3, IQ3N) {
      clocked_on : "LCK";
      next_state : "D3";
    }
    pin (LCK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.022409;
      rise_capacitance : 0.0224818;
      fall_capacitance : 0.0223361;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.243109;
      min_pulse_width_low : 0.152734;
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0016061;
      rise_capacitance : 0.00160611;
      fall_capacitance : 0.0016061;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, 0.0859375", \
            "-0.0371094, 0.0332031" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0273437, 0.103516", \
            "-0.0136719, 0.0566406" \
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
            "0.0390625, 0.0683593", \
            "0.0917968, 0.115235" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.0273437", \
            "0.0800781, 0.0507812" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00154103;
      rise_capacitance : 0.00154104;
      fall_capacitance : 0.00154103;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, 0.0859375", \
            "-0.0371094, 0.0332031" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0273437, 0.103516", \
            "-0.0195312, 0.0566406" \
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
            "0.0390625, 0.0683593", \
            "0.0917968, 0.115235" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.0273437", \
            "0.0859375, 0.0507812" \
          );
        }
      }
    }
    pin (D2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00154103;
      rise_capacitance : 0.00154104;
      fall_capacitance : 0.00154103;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, 0.0859375", \
            "-0.0371094, 0.0332031" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0273437, 0.103516", \
            "-0.0195312, 0.0566406" \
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
            "0.0390625, 0.0683593", \
            "0.0917968, 0.115235" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.0273437", \
            "0.0800781, 0.0507812" \
          );
        }
      }
    }
    pin (D3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00154184;
      rise_capacitance : 0.00154185;
      fall_capacitance : 0.00154184;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, 0.0859375", \
            "-0.0371094, 0.0332031" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0273437, 0.103516", \
            "-0.0195312, 0.0566406" \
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
            "0.0390625, 0.0683593", \
            "0.0917968, 0.115235" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.0273437", \
            "0.0859375, 0.0507812" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00884432;
      rise_capacitance : 0.00884432;
      fall_capacitance : 0.00884432;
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
            "0.196896, 0.241964, 0.277618, 0.339704, 0.44654", \
            "0.231279, 0.276306, 0.311967, 0.374061, 0.480886", \
            "0.306917, 0.352166, 0.387912, 0.4501, 0.556972" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0367053, 0.0740262, 0.1122, 0.181475, 0.318929", \
            "0.0365699, 0.0741063, 0.112129, 0.181439, 0.318923", \
            "0.0367361, 0.0740536, 0.112334, 0.181628, 0.319034" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.255127, 0.321079, 0.370308, 0.438122, 0.538356", \
            "0.289822, 0.355737, 0.404942, 0.472765, 0.573", \
            "0.376662, 0.442397, 0.491498, 0.559243, 0.65947" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.062119, 0.111659, 0.144513, 0.191479, 0.283442", \
            "0.0620936, 0.111638, 0.144489, 0.191432, 0.283437", \
            "0.0618356, 0.111517, 0.144395, 0.191374, 0.283378" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0673875, 0.067447, 0.0675399, 0.0676412, 0.0677146", \
            "0.0653804, 0.0654399, 0.0655341, 0.0656366, 0.0657112", \
            "0.0659747, 0.0660673, 0.0661746, 0.0662843, 0.0663579" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0676756, 0.0671897, 0.0671927, 0.0672638, 0.0673395", \
            "0.0656648, 0.0651701, 0.0651707, 0.0652408, 0.0653168", \
            "0.0662433, 0.0657319, 0.0657136, 0.0657758, 0.0658599" \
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
            "0.196888, 0.241957, 0.277612, 0.339698, 0.446533", \
            "0.231271, 0.2763, 0.31196, 0.374054, 0.480879", \
            "0.306911, 0.352162, 0.387908, 0.450096, 0.556967" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0367024, 0.0740224, 0.112197, 0.181471, 0.318925", \
            "0.0365662, 0.0741028, 0.112127, 0.181435, 0.318919", \
            "0.0367327, 0.0740498, 0.112331, 0.181624, 0.31903" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.255105, 0.32106, 0.37029, 0.438102, 0.538334", \
            "0.289802, 0.35572, 0.404927, 0.472748, 0.572981", \
            "0.376649, 0.442386, 0.491488, 0.559232, 0.659458" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0621137, 0.111656, 0.14451, 0.191474, 0.283437", \
            "0.0620891, 0.111635, 0.144485, 0.191428, 0.283431", \
            "0.0618307, 0.111514, 0.144391, 0.191369, 0.283372" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0673943, 0.0674538, 0.0675467, 0.0676481, 0.0677214", \
            "0.065387, 0.0654464, 0.0655407, 0.0656432, 0.0657179", \
            "0.0659813, 0.0660739, 0.0661812, 0.0662909, 0.0663646" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0676755, 0.0671896, 0.0671926, 0.0672636, 0.0673394", \
            "0.0656647, 0.06517, 0.0651706, 0.0652406, 0.0653166", \
            "0.0662433, 0.0657318, 0.0657135, 0.0657757, 0.0658597" \
          );
        }
      }
    }
    pin (Q2) {
      direction : output;
      function : "IQ2";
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
            "0.196889, 0.241958, 0.277612, 0.339698, 0.446533", \
            "0.231271, 0.2763, 0.311961, 0.374055, 0.480879", \
            "0.306912, 0.352162, 0.387909, 0.450096, 0.556967" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0367025, 0.0740225, 0.112197, 0.181471, 0.318925", \
            "0.0365663, 0.0741029, 0.112127, 0.181435, 0.318919", \
            "0.0367327, 0.0740499, 0.112331, 0.181624, 0.31903" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.255105, 0.32106, 0.37029, 0.438102, 0.538334", \
            "0.289802, 0.35572, 0.404927, 0.472748, 0.572981", \
            "0.376649, 0.442387, 0.491488, 0.559232, 0.659458" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0621138, 0.111656, 0.14451, 0.191474, 0.283437", \
            "0.0620892, 0.111635, 0.144486, 0.191428, 0.283431", \
            "0.0618307, 0.111514, 0.144391, 0.191369, 0.283372" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0673944, 0.0674539, 0.0675467, 0.0676481, 0.0677214", \
            "0.065387, 0.0654465, 0.0655407, 0.0656432, 0.0657179", \
            "0.0659813, 0.0660739, 0.0661812, 0.0662909, 0.0663646" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0676755, 0.0671896, 0.0671926, 0.0672636, 0.0673393", \
            "0.0656647, 0.06517, 0.0651706, 0.0652406, 0.0653166", \
            "0.0662433, 0.0657318, 0.0657135, 0.0657757, 0.0658597" \
          );
        }
      }
    }
    pin (Q3) {
      direction : output;
      function : "IQ3";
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
            "0.196845, 0.241878, 0.27749, 0.339509, 0.446278", \
            "0.231231, 0.276226, 0.311843, 0.373873, 0.480632", \
            "0.306854, 0.352084, 0.387802, 0.449934, 0.556737" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0367408, 0.0740508, 0.112247, 0.181538, 0.318991", \
            "0.0365912, 0.0741362, 0.112179, 0.181504, 0.318987", \
            "0.0367739, 0.074076, 0.112373, 0.181682, 0.31909" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.255353, 0.321321, 0.370603, 0.438465, 0.538734", \
            "0.290028, 0.355956, 0.405213, 0.473077, 0.573353", \
            "0.376766, 0.442501, 0.491638, 0.559427, 0.659699" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0621632, 0.111661, 0.14445, 0.191346, 0.283347", \
            "0.0621294, 0.111635, 0.144423, 0.191298, 0.283358", \
            "0.0618724, 0.111526, 0.144359, 0.191276, 0.283297" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0672353, 0.0672879, 0.0673666, 0.0674404, 0.0674814", \
            "0.0652289, 0.0652816, 0.0653621, 0.0654375, 0.0654798", \
            "0.0658231, 0.065912, 0.0660097, 0.0660969, 0.0661389" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.067678, 0.0672001, 0.0672206, 0.0673226, 0.0674315", \
            "0.0656671, 0.0651785, 0.0651957, 0.0652963, 0.0654056", \
            "0.0662415, 0.0657343, 0.0657275, 0.0658159, 0.0659335" \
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
    cell_leakage_power : 69.6568;
    leakage_power () {
      value : 32.0502;
      when : "!A";
    }
    leakage_power () {
      value : 69.6568;
      when : "A";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00283664;
      rise_capacitance : 0.00283637;
      fall_capacitance : 0.00283691;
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
            "0.0196552, 0.0897313, 0.217245, 0.571662, 0.94079", \
            "0.0408416, 0.123314, 0.251076, 0.605669, 0.974846", \
            "0.065378, 0.217129, 0.352752, 0.707363, 1.07657", \
            "0.0971014, 0.407378, 0.684667, 1.11687, 1.48596", \
            "0.10806, 0.538732, 0.94527, 1.58998, 2.03087" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0122364, 0.111905, 0.296665, 0.810783, 1.34632", \
            "0.02956, 0.11232, 0.296665, 0.810783, 1.34632", \
            "0.0627708, 0.156392, 0.304465, 0.810783, 1.34632", \
            "0.146489, 0.348266, 0.516244, 0.885977, 1.36173", \
            "0.234518, 0.524977, 0.777758, 1.1723, 1.5497" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0185548, 0.0769236, 0.183126, 0.478366, 0.78587", \
            "0.0409529, 0.112259, 0.218637, 0.51399, 0.821525", \
            "0.0711054, 0.208657, 0.325343, 0.620517, 0.928032", \
            "0.125566, 0.415798, 0.666713, 1.05061, 1.35709", \
            "0.166467, 0.57596, 0.949505, 1.53006, 1.92331" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00966214, 0.0871989, 0.231177, 0.631818, 1.04915", \
            "0.0258234, 0.088062, 0.231176, 0.631818, 1.04915", \
            "0.0581151, 0.133933, 0.241549, 0.631818, 1.04915", \
            "0.141784, 0.314998, 0.450322, 0.718544, 1.07326", \
            "0.230103, 0.487715, 0.696591, 1.01069, 1.27558" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00344517, 0.00374745, 0.00378948, 0.00380654, 0.00378074", \
            "0.00342962, 0.00359692, 0.00370995, 0.00377519, 0.00376347", \
            "0.00401216, 0.00365773, 0.00366136, 0.00372929, 0.00373235", \
            "0.00718915, 0.00541374, 0.00465495, 0.00413713, 0.00397811", \
            "0.0118122, 0.00871046, 0.00701987, 0.00550955, 0.00493504" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "-0.000519025, -0.000225308, -0.000191323, -0.000177838, -0.000174702", \
            "-0.000585535, -0.00036377, -0.000259417, -0.000205569, -0.000191865", \
            "-3.21244e-05, -0.000337882, -0.000305155, -0.000239317, -0.000215326", \
            "0.00311688, 0.00132093, 0.000601588, 0.000143013, 2.01114e-05", \
            "0.00772996, 0.00454242, 0.00286116, 0.00142782, 0.000911952" \
          );
        }
      }
    }
  }
  cell (cu_tapdecap_slice) {
    area : 97.9776;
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
    cell_leakage_power : 10120.5;
    leakage_power () {
      value : 10120.5;
    }
  }
}
