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
      capacitance : 0.00590535;
      rise_capacitance : 0.00585867;
      fall_capacitance : 0.00595204;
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
      capacitance : 0.00584417;
      rise_capacitance : 0.00580021;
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
            "0.18837, 0.233394, 0.269053, 0.331089, 0.437899", \
            "0.203144, 0.248244, 0.283897, 0.345926, 0.452754", \
            "0.223399, 0.268501, 0.304149, 0.366182, 0.473001", \
            "0.262451, 0.307559, 0.343266, 0.405328, 0.512131", \
            "0.299413, 0.344695, 0.380444, 0.442576, 0.549404" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0365222, 0.0740594, 0.112042, 0.181321, 0.318857", \
            "0.0368822, 0.0740544, 0.112191, 0.181414, 0.318866", \
            "0.0367468, 0.0740095, 0.112159, 0.181396, 0.318873", \
            "0.0366342, 0.0741558, 0.112086, 0.181351, 0.318869", \
            "0.0365617, 0.0741815, 0.112164, 0.181479, 0.318952" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.244739, 0.31072, 0.359911, 0.427685, 0.527909", \
            "0.259419, 0.325397, 0.374586, 0.442337, 0.54258", \
            "0.280193, 0.346169, 0.39537, 0.463092, 0.563329", \
            "0.321534, 0.387393, 0.43652, 0.504266, 0.604505", \
            "0.36483, 0.430629, 0.479732, 0.547398, 0.647635" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0622178, 0.111587, 0.144358, 0.191328, 0.283398", \
            "0.0620067, 0.11148, 0.144355, 0.191351, 0.283434", \
            "0.0621685, 0.111561, 0.14435, 0.191366, 0.283402", \
            "0.0620535, 0.111485, 0.144277, 0.191242, 0.283421", \
            "0.0619234, 0.111458, 0.144267, 0.191283, 0.28335" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0350039, 0.035064, 0.0351538, 0.0352532, 0.0353286", \
            "0.0348348, 0.0348944, 0.034984, 0.0350832, 0.0351592", \
            "0.0341821, 0.0342422, 0.0343335, 0.0344337, 0.0345098", \
            "0.0342439, 0.034307, 0.0344059, 0.0345107, 0.0345863", \
            "0.0345975, 0.0346926, 0.0348001, 0.0349083, 0.0349831" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0353127, 0.0348361, 0.0348449, 0.0349171, 0.03499", \
            "0.0351165, 0.0346383, 0.0346478, 0.0347209, 0.0347942", \
            "0.0344796, 0.0339898, 0.0339957, 0.0340673, 0.0341408", \
            "0.0345044, 0.0340111, 0.0340086, 0.0340761, 0.0341514", \
            "0.0348402, 0.0343345, 0.0343222, 0.0343877, 0.0344696" \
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
            "0.182744, 0.227639, 0.263284, 0.325147, 0.431515", \
            "0.19765, 0.242469, 0.278105, 0.33998, 0.446332", \
            "0.217883, 0.262742, 0.298392, 0.360258, 0.466614", \
            "0.256926, 0.301904, 0.337592, 0.399485, 0.505862", \
            "0.293699, 0.338866, 0.374614, 0.436583, 0.542997" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0353513, 0.0729777, 0.111241, 0.180212, 0.317547", \
            "0.0351916, 0.0728455, 0.111071, 0.180181, 0.317585", \
            "0.0351293, 0.0729657, 0.111084, 0.180111, 0.31756", \
            "0.0354694, 0.073085, 0.111318, 0.180257, 0.317562", \
            "0.0349423, 0.0731751, 0.11141, 0.180363, 0.317632" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.238373, 0.304667, 0.353813, 0.42035, 0.519438", \
            "0.253082, 0.319401, 0.36856, 0.435086, 0.53417", \
            "0.273893, 0.340186, 0.389326, 0.455874, 0.554945", \
            "0.315075, 0.381338, 0.430454, 0.496933, 0.596019", \
            "0.357922, 0.424062, 0.473121, 0.53961, 0.638668" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0604294, 0.11067, 0.142652, 0.188509, 0.280682", \
            "0.0607349, 0.11082, 0.142734, 0.188609, 0.280621", \
            "0.0606793, 0.110784, 0.142706, 0.18857, 0.28061", \
            "0.0605539, 0.110708, 0.142617, 0.188541, 0.280673", \
            "0.0603742, 0.110629, 0.142578, 0.188473, 0.280549" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0343975, 0.0344676, 0.0345678, 0.0346776, 0.0347544", \
            "0.0342248, 0.0342951, 0.0343953, 0.0345052, 0.0345829", \
            "0.0335722, 0.0336426, 0.0337438, 0.0338546, 0.0339333", \
            "0.0336345, 0.0337039, 0.0338077, 0.0339206, 0.0340017", \
            "0.0339685, 0.0340596, 0.0341694, 0.0342862, 0.0343719" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0349304, 0.0344306, 0.0344371, 0.0345076, 0.0345838", \
            "0.0347419, 0.034241, 0.0342476, 0.0343182, 0.0343944", \
            "0.0340991, 0.0335942, 0.0335998, 0.0336696, 0.0337455", \
            "0.0341328, 0.0336244, 0.0336255, 0.0336926, 0.0337685", \
            "0.0344674, 0.0339534, 0.0339497, 0.034016, 0.0340953" \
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
