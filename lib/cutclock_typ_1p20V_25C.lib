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
    cell_leakage_power : 614.591;
    leakage_power () {
      value : 484.04;
      when : "!LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 484.04;
      when : "!LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 549.315;
      when : "!LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 549.315;
      when : "!LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 549.315;
      when : "!LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 549.315;
      when : "!LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 614.591;
      when : "!LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 614.591;
      when : "!LCK&D0&D1&CK";
    }
    leakage_power () {
      value : 560.801;
      when : "LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 560.801;
      when : "LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 582.315;
      when : "LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 582.315;
      when : "LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 582.314;
      when : "LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 582.314;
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
      capacitance : 0.0112058;
      rise_capacitance : 0.0112409;
      fall_capacitance : 0.0111707;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.235578;
      min_pulse_width_low : 0.141438;
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00590653;
      rise_capacitance : 0.00586101;
      fall_capacitance : 0.00595205;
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
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0058456;
      rise_capacitance : 0.00580306;
      fall_capacitance : 0.00588813;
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
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.18886, 0.233782, 0.269427, 0.33153, 0.438326", \
            "0.203034, 0.247954, 0.283599, 0.345703, 0.452499", \
            "0.223374, 0.268302, 0.30395, 0.366056, 0.472851", \
            "0.262225, 0.307242, 0.342943, 0.405085, 0.511882", \
            "0.299029, 0.344142, 0.379895, 0.442096, 0.548915" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0355193, 0.0733099, 0.111664, 0.181114, 0.318704", \
            "0.0355198, 0.0733181, 0.111671, 0.181117, 0.318703", \
            "0.0355288, 0.0733332, 0.11168, 0.181118, 0.318702", \
            "0.0354665, 0.073365, 0.11176, 0.18116, 0.318717", \
            "0.0355837, 0.0734302, 0.111839, 0.181251, 0.318783" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.245519, 0.311511, 0.360807, 0.428461, 0.528652", \
            "0.259644, 0.32563, 0.374924, 0.442579, 0.54277", \
            "0.280152, 0.346122, 0.395408, 0.46306, 0.56325", \
            "0.321525, 0.387451, 0.436705, 0.504339, 0.604532", \
            "0.364319, 0.43013, 0.479325, 0.546919, 0.64711" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0615571, 0.111253, 0.144034, 0.191044, 0.283154", \
            "0.0615617, 0.111248, 0.144036, 0.191045, 0.283159", \
            "0.0615627, 0.111246, 0.144034, 0.191043, 0.283159", \
            "0.0615116, 0.11124, 0.144033, 0.191035, 0.283148", \
            "0.0613182, 0.11117, 0.143974, 0.190978, 0.283114" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0351147, 0.0351773, 0.0352711, 0.0353741, 0.0354644", \
            "0.034736, 0.0347982, 0.034892, 0.034995, 0.0350856", \
            "0.0342868, 0.0343494, 0.0344444, 0.034548, 0.0346379", \
            "0.0342185, 0.0342854, 0.0343877, 0.0344955, 0.034582", \
            "0.034547, 0.0346261, 0.0347337, 0.0348439, 0.0349267" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0354564, 0.034971, 0.0349789, 0.0350523, 0.0351265", \
            "0.035067, 0.0345803, 0.034588, 0.0346612, 0.0347353", \
            "0.0346023, 0.0341116, 0.0341176, 0.0341901, 0.0342645", \
            "0.0344906, 0.0339946, 0.0339933, 0.0340629, 0.0341401", \
            "0.0347976, 0.0342907, 0.0342793, 0.0343461, 0.0344291" \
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
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.183286, 0.228005, 0.263642, 0.325579, 0.431924", \
            "0.197459, 0.242177, 0.277813, 0.339751, 0.446098", \
            "0.217802, 0.262535, 0.298174, 0.360117, 0.466465", \
            "0.256742, 0.301561, 0.33725, 0.399225, 0.505584", \
            "0.293425, 0.338334, 0.374074, 0.436116, 0.542504" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.03403, 0.0721479, 0.110758, 0.179957, 0.317402", \
            "0.0340203, 0.0721509, 0.110762, 0.179957, 0.317402", \
            "0.0340176, 0.0721624, 0.110772, 0.179958, 0.317405", \
            "0.0340276, 0.0722555, 0.110844, 0.179995, 0.317436", \
            "0.0341295, 0.072367, 0.110953, 0.18013, 0.317498" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.239101, 0.305431, 0.354715, 0.421109, 0.520156", \
            "0.253269, 0.319596, 0.36888, 0.435272, 0.534319", \
            "0.273845, 0.340163, 0.389441, 0.455829, 0.554875", \
            "0.315085, 0.381373, 0.430628, 0.496997, 0.596039", \
            "0.357372, 0.423555, 0.472762, 0.539088, 0.638122" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0600369, 0.110502, 0.142364, 0.188256, 0.280399", \
            "0.0600504, 0.110504, 0.14236, 0.188259, 0.280402", \
            "0.0600526, 0.110502, 0.142355, 0.188257, 0.280402", \
            "0.060008, 0.110482, 0.142334, 0.188237, 0.280391", \
            "0.0598283, 0.110401, 0.142259, 0.188174, 0.280362" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0345081, 0.0345817, 0.0346855, 0.0347985, 0.0348893", \
            "0.0341281, 0.0342015, 0.0343054, 0.0344186, 0.0345099", \
            "0.0336765, 0.0337501, 0.0338547, 0.0339686, 0.0340601", \
            "0.0336067, 0.0336806, 0.0337878, 0.0339035, 0.0339949", \
            "0.0339244, 0.0340011, 0.0341097, 0.0342273, 0.0343198" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0350672, 0.0345616, 0.0345687, 0.0346408, 0.0347184", \
            "0.0346817, 0.0341755, 0.0341824, 0.0342542, 0.0343316", \
            "0.0342216, 0.0337139, 0.0337201, 0.0337913, 0.0338684", \
            "0.0341183, 0.0336083, 0.0336111, 0.0336804, 0.033758", \
            "0.0344248, 0.0339089, 0.0339062, 0.0339741, 0.0340545" \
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
}
