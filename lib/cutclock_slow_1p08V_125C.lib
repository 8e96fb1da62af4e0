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
    cell_leakage_power : 3196.96;
    leakage_power () {
      value : 2310.83;
      when : "!LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 2310.83;
      when : "!LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 2753.9;
      when : "!LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 2753.9;
      when : "!LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 2753.9;
      when : "!LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 2753.9;
      when : "!LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 3196.96;
      when : "!LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 3196.96;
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
      value : 3060.18;
      when : "LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 3060.18;
      when : "LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 3060.18;
      when : "LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 3060.18;
      when : "LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 3143.18;
      when : "LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 3143.18;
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
      capacitance : 0.0109973;
      rise_capacitance : 0.0110326;
      fall_capacitance : 0.010962;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.386204;
      min_pulse_width_low : 0.231812;
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00586116;
      rise_capacitance : 0.00581295;
      fall_capacitance : 0.00590937;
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
      capacitance : 0.00580098;
      rise_capacitance : 0.0057565;
      fall_capacitance : 0.00584547;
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
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.309501, 0.382168, 0.439053, 0.537912, 0.705937", \
            "0.324227, 0.396933, 0.453827, 0.552679, 0.720707", \
            "0.346183, 0.418853, 0.475739, 0.574597, 0.742622", \
            "0.392484, 0.465194, 0.522099, 0.620963, 0.788984", \
            "0.443117, 0.515949, 0.57293, 0.671838, 0.839853" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0587576, 0.117935, 0.177908, 0.285223, 0.496461", \
            "0.0590503, 0.117811, 0.177823, 0.285229, 0.496473", \
            "0.0587348, 0.11794, 0.177909, 0.28522, 0.496459", \
            "0.0587644, 0.11798, 0.17793, 0.285224, 0.49646", \
            "0.0590394, 0.118059, 0.178001, 0.28527, 0.496507" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.401108, 0.508525, 0.588291, 0.699747, 0.864946", \
            "0.41594, 0.523335, 0.603093, 0.714559, 0.879763", \
            "0.437652, 0.545057, 0.62482, 0.736275, 0.901474", \
            "0.48466, 0.592043, 0.671792, 0.783231, 0.948434", \
            "0.538603, 0.645907, 0.725602, 0.837036, 1.00225" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0993345, 0.179602, 0.234427, 0.312847, 0.466457", \
            "0.0994922, 0.179579, 0.234421, 0.312824, 0.466454", \
            "0.0993324, 0.179601, 0.234428, 0.312849, 0.466459", \
            "0.0993205, 0.179595, 0.234432, 0.312855, 0.466466", \
            "0.0994301, 0.179562, 0.234422, 0.312812, 0.466438" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0283256, 0.0284144, 0.0284935, 0.0285729, 0.0273314", \
            "0.0281427, 0.0282313, 0.0283103, 0.0283898, 0.0271756", \
            "0.0279218, 0.0280102, 0.0280892, 0.0281687, 0.026999", \
            "0.0275246, 0.0276138, 0.0276947, 0.0277754, 0.0267093", \
            "0.0275139, 0.027606, 0.0276918, 0.0277755, 0.0268714" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0283798, 0.0281796, 0.0282144, 0.0282879, 0.0283276", \
            "0.0281937, 0.0279911, 0.0280259, 0.0280994, 0.02814", \
            "0.0279556, 0.0277531, 0.0277881, 0.0278619, 0.0279041", \
            "0.0275432, 0.0273359, 0.0273681, 0.0274407, 0.0274863", \
            "0.0274941, 0.0272843, 0.0273118, 0.0273824, 0.0274341" \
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
            "0.299823, 0.372116, 0.428979, 0.527633, 0.694849", \
            "0.314564, 0.386887, 0.443762, 0.542408, 0.709623", \
            "0.336494, 0.408789, 0.465654, 0.564308, 0.731526", \
            "0.38283, 0.455166, 0.51205, 0.610715, 0.777936", \
            "0.433547, 0.505994, 0.562947, 0.661658, 0.828886" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0563632, 0.11605, 0.176494, 0.283393, 0.494358", \
            "0.056509, 0.116006, 0.176453, 0.283373, 0.49435", \
            "0.0563653, 0.116055, 0.176497, 0.283391, 0.494356", \
            "0.0564146, 0.116106, 0.176533, 0.283408, 0.494362", \
            "0.05657, 0.116203, 0.176642, 0.283458, 0.49438" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.389726, 0.497549, 0.577386, 0.686834, 0.85022", \
            "0.404563, 0.512388, 0.592215, 0.701673, 0.865063", \
            "0.426384, 0.534201, 0.614036, 0.723483, 0.886868", \
            "0.47351, 0.581325, 0.661155, 0.770586, 0.933966", \
            "0.52723, 0.634999, 0.714785, 0.824207, 0.987589" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.096614, 0.178306, 0.231799, 0.308479, 0.462114", \
            "0.0967449, 0.17827, 0.231758, 0.308521, 0.462077", \
            "0.0966199, 0.178306, 0.231802, 0.30848, 0.462117", \
            "0.0966474, 0.1783, 0.231811, 0.308481, 0.462121", \
            "0.0966888, 0.178233, 0.231721, 0.308496, 0.462064" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0278326, 0.0279297, 0.0280156, 0.0281028, 0.0269519", \
            "0.0276498, 0.0277468, 0.0278328, 0.02792, 0.0267946", \
            "0.0274267, 0.0275238, 0.0276098, 0.0276972, 0.0266138", \
            "0.0270279, 0.0271252, 0.0272122, 0.0273004, 0.0263147", \
            "0.0270159, 0.0271134, 0.0272019, 0.0272915, 0.0264586" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0280542, 0.0278484, 0.0278831, 0.0279548, 0.0280012", \
            "0.0278693, 0.0276621, 0.0276968, 0.0277685, 0.0278155", \
            "0.0276361, 0.027429, 0.0274636, 0.0275353, 0.0275834", \
            "0.0272267, 0.0270179, 0.0270515, 0.0271224, 0.0271728", \
            "0.0271847, 0.0269742, 0.0270056, 0.0270753, 0.0271296" \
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
