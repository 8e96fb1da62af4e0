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
    cell_leakage_power : 2986.87;
    leakage_power () {
      value : 2986.87;
      when : "!LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 2986.87;
      when : "!LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 2528.16;
      when : "!LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 2528.16;
      when : "!LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 2528.16;
      when : "!LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 2528.16;
      when : "!LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 2069.45;
      when : "!LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 2069.45;
      when : "!LCK&D0&D1&CK";
    }
    leakage_power () {
      value : 2977.17;
      when : "LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 2977.17;
      when : "LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 2474.41;
      when : "LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 2474.41;
      when : "LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 2474.41;
      when : "LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 2474.41;
      when : "LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 1971.64;
      when : "LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 1971.64;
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
      capacitance : 0.0109974;
      rise_capacitance : 0.011033;
      fall_capacitance : 0.0109617;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.386204;
      min_pulse_width_low : 0.231812;
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00163427;
      rise_capacitance : 0.00163427;
      fall_capacitance : 0.00163427;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0449219, 0.109375", \
            "-0.0195312, 0.0449219" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0566406, 0.132813", \
            "0.00390625, 0.0742187" \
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
            "0.0507812, 0.103516", \
            "0.103516, 0.150391" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0566406, 0.0449219", \
            "0.109375, 0.0859375" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00157086;
      rise_capacitance : 0.00157086;
      fall_capacitance : 0.00157086;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0449219, 0.109375", \
            "-0.0195312, 0.0390625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0566406, 0.132813", \
            "0.00390625, 0.0742187" \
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
            "0.0507812, 0.103516", \
            "0.103516, 0.150391" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0566406, 0.0449219", \
            "0.115235, 0.0859375" \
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
            "0.309304, 0.381989, 0.438881, 0.537735, 0.705757", \
            "0.34619, 0.41886, 0.475746, 0.574604, 0.74263", \
            "0.443124, 0.515955, 0.572937, 0.671844, 0.83986" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0586874, 0.117965, 0.177923, 0.285208, 0.496448", \
            "0.0587339, 0.117941, 0.177909, 0.28522, 0.496459", \
            "0.0590404, 0.118059, 0.178001, 0.285271, 0.496507" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.400919, 0.508341, 0.588108, 0.69956, 0.864763", \
            "0.437658, 0.545062, 0.624825, 0.73628, 0.901479", \
            "0.538609, 0.645914, 0.725609, 0.837043, 1.00225" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0993598, 0.179586, 0.234428, 0.312856, 0.466472", \
            "0.0993321, 0.179601, 0.234428, 0.312849, 0.466459", \
            "0.0994302, 0.179562, 0.234422, 0.312813, 0.466438" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0283811, 0.0284698, 0.0285489, 0.0286283, 0.027388", \
            "0.0279209, 0.0280093, 0.0280883, 0.0281678, 0.0269981", \
            "0.0275126, 0.0276047, 0.0276905, 0.0277742, 0.02687" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0284366, 0.0282362, 0.0282709, 0.0283444, 0.0283841", \
            "0.0279553, 0.0277527, 0.0277877, 0.0278615, 0.0279037", \
            "0.0274934, 0.0272836, 0.0273111, 0.0273817, 0.0274333" \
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
            "0.299627, 0.371937, 0.428808, 0.527456, 0.694669", \
            "0.336501, 0.408797, 0.465661, 0.564315, 0.731533", \
            "0.433554, 0.506001, 0.562954, 0.661664, 0.828893" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0563496, 0.116079, 0.176512, 0.283386, 0.494351", \
            "0.0563655, 0.116056, 0.176497, 0.283391, 0.494356", \
            "0.0565711, 0.116202, 0.176642, 0.283458, 0.49438" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.389537, 0.497373, 0.577217, 0.686657, 0.850039", \
            "0.426389, 0.534207, 0.614042, 0.723488, 0.886874", \
            "0.527237, 0.635006, 0.714791, 0.824214, 0.987596" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.096651, 0.178297, 0.231817, 0.308489, 0.462121", \
            "0.0966202, 0.178306, 0.231802, 0.30848, 0.462117", \
            "0.0966889, 0.178233, 0.231721, 0.308496, 0.462064" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0278881, 0.0279852, 0.0280711, 0.0281582, 0.0270085", \
            "0.0274258, 0.0275229, 0.0276089, 0.0276963, 0.0266129", \
            "0.0270146, 0.0271121, 0.0272006, 0.0272902, 0.0264572" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0281109, 0.027905, 0.0279396, 0.0280113, 0.0280577", \
            "0.0276357, 0.0274286, 0.0274633, 0.0275349, 0.027583", \
            "0.0271839, 0.0269734, 0.0270048, 0.0270746, 0.0271289" \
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
    cell_leakage_power : 5973.75;
    leakage_power () {
      value : 5973.75;
      when : "!LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5973.75;
      when : "!LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 5515.04;
      when : "!LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 5515.04;
      when : "!LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 5515.04;
      when : "!LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 5515.04;
      when : "!LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 5056.33;
      when : "!LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 5056.33;
      when : "!LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 5515.04;
      when : "!LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5515.04;
      when : "!LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 5056.34;
      when : "!LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 5056.34;
      when : "!LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 5056.34;
      when : "!LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 5056.34;
      when : "!LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4597.62;
      when : "!LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4597.62;
      when : "!LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 5515.04;
      when : "!LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5515.04;
      when : "!LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 5056.33;
      when : "!LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 5056.33;
      when : "!LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 5056.33;
      when : "!LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 5056.33;
      when : "!LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4597.62;
      when : "!LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4597.62;
      when : "!LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 5056.34;
      when : "!LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5056.34;
      when : "!LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4597.62;
      when : "!LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4597.62;
      when : "!LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4597.62;
      when : "!LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4597.62;
      when : "!LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4138.91;
      when : "!LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4138.91;
      when : "!LCK&D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 5954.36;
      when : "LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5954.36;
      when : "LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 5451.6;
      when : "LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 5451.6;
      when : "LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 5451.6;
      when : "LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 5451.6;
      when : "LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4948.82;
      when : "LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4948.82;
      when : "LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 5451.6;
      when : "LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5451.6;
      when : "LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4948.82;
      when : "LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4948.82;
      when : "LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4948.82;
      when : "LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4948.82;
      when : "LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4446.06;
      when : "LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4446.06;
      when : "LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 5451.6;
      when : "LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5451.6;
      when : "LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4948.82;
      when : "LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4948.82;
      when : "LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4948.82;
      when : "LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4948.82;
      when : "LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4446.06;
      when : "LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4446.06;
      when : "LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4948.82;
      when : "LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4948.82;
      when : "LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4446.06;
      when : "LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4446.06;
      when : "LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4446.06;
      when : "LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4446.06;
      when : "LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 3943.29;
      when : "LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 3943.29;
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
      capacitance : 0.0219918;
      rise_capacitance : 0.0220648;
      fall_capacitance : 0.0219187;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.401266;
      min_pulse_width_low : 0.246875;
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00163427;
      rise_capacitance : 0.00163427;
      fall_capacitance : 0.00163427;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.103516", \
            "-0.03125, 0.0332031" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0507812, 0.121094", \
            "-0.00195313, 0.0683593" \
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
            "0.0566406, 0.109375", \
            "0.115235, 0.15625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0566406, 0.0390625", \
            "0.115235, 0.0800781" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015692;
      rise_capacitance : 0.0015692;
      fall_capacitance : 0.0015692;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.103516", \
            "-0.03125, 0.0332031" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0507812, 0.121094", \
            "-0.00195313, 0.0683593" \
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
            "0.0566406, 0.109375", \
            "0.115235, 0.15625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0566406, 0.0390625", \
            "0.115235, 0.0800781" \
          );
        }
      }
    }
    pin (D2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015692;
      rise_capacitance : 0.0015692;
      fall_capacitance : 0.0015692;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.103516", \
            "-0.03125, 0.0332031" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0507812, 0.121094", \
            "-0.00195313, 0.0683593" \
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
            "0.0566406, 0.109375", \
            "0.115235, 0.15625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0566406, 0.0390625", \
            "0.115235, 0.0800781" \
          );
        }
      }
    }
    pin (D3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00157001;
      rise_capacitance : 0.00157001;
      fall_capacitance : 0.00157001;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.103516", \
            "-0.03125, 0.0332031" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0507812, 0.121094", \
            "-0.00195313, 0.0683593" \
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
            "0.0566406, 0.109375", \
            "0.115235, 0.15625" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0566406, 0.0390625", \
            "0.115235, 0.0800781" \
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
            "0.322676, 0.395351, 0.452277, 0.551222, 0.719271", \
            "0.359103, 0.431784, 0.488713, 0.587658, 0.755708", \
            "0.455722, 0.528534, 0.585525, 0.684512, 0.852569" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0588163, 0.117978, 0.178012, 0.285331, 0.496568", \
            "0.0588948, 0.117967, 0.178004, 0.285344, 0.496572", \
            "0.0592147, 0.117933, 0.177987, 0.285413, 0.496602" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.417313, 0.524662, 0.60446, 0.716009, 0.881226", \
            "0.453687, 0.561024, 0.640819, 0.752367, 0.917583", \
            "0.555036, 0.662301, 0.742034, 0.853536, 1.01875" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0993878, 0.179657, 0.234669, 0.313022, 0.466502", \
            "0.0993824, 0.179668, 0.234671, 0.313022, 0.466503", \
            "0.0992784, 0.179626, 0.234636, 0.313046, 0.466517" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0545881, 0.0546773, 0.054759, 0.0548403, 0.0535024", \
            "0.0536413, 0.0537301, 0.0538117, 0.0538933, 0.0526342", \
            "0.052667, 0.0527594, 0.0528473, 0.0529338, 0.0519625" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.054621, 0.0544165, 0.0544466, 0.0545181, 0.0545565", \
            "0.0536543, 0.053448, 0.0534784, 0.0535503, 0.0535914", \
            "0.0526456, 0.0524328, 0.052456, 0.0525241, 0.0525749" \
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
            "0.322664, 0.395341, 0.452267, 0.551212, 0.719259", \
            "0.35909, 0.431774, 0.488703, 0.587648, 0.755696", \
            "0.45571, 0.528525, 0.585516, 0.684503, 0.852558" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0588077, 0.117973, 0.178007, 0.285324, 0.496561", \
            "0.0588866, 0.117962, 0.177999, 0.285337, 0.496566", \
            "0.0592082, 0.117928, 0.177982, 0.285408, 0.496596" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.417279, 0.524633, 0.604433, 0.71598, 0.881194", \
            "0.453655, 0.560997, 0.640794, 0.752339, 0.917552", \
            "0.555012, 0.662282, 0.742016, 0.853516, 1.01873" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0993793, 0.179651, 0.234663, 0.313014, 0.466494", \
            "0.0993742, 0.179663, 0.234665, 0.313013, 0.466493", \
            "0.0992689, 0.179622, 0.23463, 0.313037, 0.466508" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0545937, 0.0546828, 0.0547645, 0.0548459, 0.0535082", \
            "0.0536468, 0.0537355, 0.0538172, 0.0538988, 0.0526398", \
            "0.0526723, 0.0527647, 0.0528526, 0.0529392, 0.051968" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0546209, 0.0544164, 0.0544465, 0.054518, 0.0545564", \
            "0.0536542, 0.0534479, 0.0534783, 0.0535502, 0.0535913", \
            "0.0526455, 0.0524326, 0.0524559, 0.052524, 0.0525748" \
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
            "0.322664, 0.395341, 0.452267, 0.551213, 0.71926", \
            "0.359091, 0.431775, 0.488703, 0.587649, 0.755697", \
            "0.455711, 0.528525, 0.585516, 0.684503, 0.852559" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0588079, 0.117973, 0.178007, 0.285324, 0.496561", \
            "0.0588868, 0.117962, 0.177999, 0.285337, 0.496566", \
            "0.0592083, 0.117929, 0.177982, 0.285408, 0.496596" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.417279, 0.524633, 0.604433, 0.71598, 0.881194", \
            "0.453655, 0.560997, 0.640794, 0.752339, 0.917552", \
            "0.555012, 0.662282, 0.742016, 0.853516, 1.01873" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0993795, 0.179651, 0.234663, 0.313014, 0.466494", \
            "0.0993744, 0.179663, 0.234665, 0.313013, 0.466493", \
            "0.099269, 0.179622, 0.23463, 0.313037, 0.466508" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0545937, 0.0546829, 0.0547646, 0.0548459, 0.0535082", \
            "0.0536468, 0.0537356, 0.0538172, 0.0538988, 0.0526398", \
            "0.0526724, 0.0527647, 0.0528527, 0.0529392, 0.051968" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0546209, 0.0544164, 0.0544465, 0.054518, 0.0545564", \
            "0.0536542, 0.0534479, 0.0534783, 0.0535502, 0.0535913", \
            "0.0526455, 0.0524326, 0.0524559, 0.052524, 0.0525748" \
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
            "0.322593, 0.395209, 0.45207, 0.550912, 0.718858", \
            "0.359023, 0.431646, 0.48851, 0.587352, 0.755298", \
            "0.455649, 0.52841, 0.585347, 0.684239, 0.852189" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0588378, 0.118024, 0.178079, 0.285431, 0.496668", \
            "0.0589191, 0.118015, 0.178072, 0.285434, 0.496674", \
            "0.0592522, 0.117973, 0.178045, 0.285502, 0.496703" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.417683, 0.525051, 0.604936, 0.716558, 0.881846", \
            "0.454043, 0.561398, 0.641279, 0.752899, 0.918187", \
            "0.555288, 0.662559, 0.742363, 0.853937, 1.01923" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0994534, 0.179678, 0.234585, 0.312839, 0.466366", \
            "0.0994456, 0.179688, 0.234586, 0.312845, 0.46637", \
            "0.0993544, 0.179632, 0.234565, 0.312882, 0.466385" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0544653, 0.0545492, 0.05462, 0.0546796, 0.0533194", \
            "0.0535187, 0.0536021, 0.053673, 0.0537327, 0.052451", \
            "0.0525457, 0.0526334, 0.0527123, 0.0527791, 0.0517844" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0546241, 0.0544255, 0.0544683, 0.0545642, 0.0546291", \
            "0.0536561, 0.0534557, 0.053499, 0.0535953, 0.0536631", \
            "0.0526457, 0.052437, 0.0524709, 0.0525616, 0.0526393" \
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
    cell_leakage_power : 2499.17;
    leakage_power () {
      value : 2499.17;
    }
  }
}
