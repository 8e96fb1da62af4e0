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
      fall_capacitance : 0.0109621;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.386204;
      min_pulse_width_low : 0.231812;
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00586277;
      rise_capacitance : 0.00581614;
      fall_capacitance : 0.0059094;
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
            "0.0566406, 0.126953", \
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
            "0.0566406, 0.103516", \
            "0.103516, 0.15625" \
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
      capacitance : 0.00580293;
      rise_capacitance : 0.00576036;
      fall_capacitance : 0.00584549;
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
            "0.0566406, 0.126953", \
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
            "0.310243, 0.382875, 0.439768, 0.538668, 0.706671", \
            "0.324564, 0.397198, 0.454092, 0.552993, 0.720998", \
            "0.346003, 0.41864, 0.475534, 0.574434, 0.742438", \
            "0.392304, 0.464973, 0.521889, 0.6208, 0.788801", \
            "0.442975, 0.515728, 0.572709, 0.671676, 0.83968" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0581233, 0.117426, 0.177619, 0.285056, 0.496362", \
            "0.0581315, 0.11743, 0.177622, 0.285059, 0.49636", \
            "0.0581409, 0.11742, 0.17761, 0.285044, 0.496363", \
            "0.0581885, 0.117448, 0.177636, 0.285057, 0.496371", \
            "0.05826, 0.117538, 0.17773, 0.28515, 0.496407" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.401964, 0.509399, 0.589224, 0.700618, 0.865799", \
            "0.416397, 0.523828, 0.603651, 0.715043, 0.880224", \
            "0.437743, 0.545163, 0.624982, 0.736375, 0.901555", \
            "0.48453, 0.591923, 0.671725, 0.783111, 0.948293", \
            "0.538558, 0.645908, 0.725676, 0.837043, 1.00223" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0991186, 0.179401, 0.234222, 0.312662, 0.466307", \
            "0.0991148, 0.1794, 0.234223, 0.312662, 0.466307", \
            "0.0991282, 0.179398, 0.234216, 0.312666, 0.46631", \
            "0.0991227, 0.179391, 0.234208, 0.312664, 0.466307", \
            "0.099048, 0.179385, 0.234225, 0.312665, 0.466291" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0284126, 0.0285024, 0.0285825, 0.0286635, 0.0287178", \
            "0.028183, 0.0282724, 0.0283525, 0.0284336, 0.0284886", \
            "0.0278845, 0.0279739, 0.028054, 0.0281352, 0.0281908", \
            "0.0275573, 0.0276474, 0.0277293, 0.0278114, 0.0278672", \
            "0.0275111, 0.0276045, 0.0276911, 0.027776, 0.0278313" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0284698, 0.0282669, 0.0283022, 0.0283777, 0.0284472", \
            "0.0282411, 0.0280369, 0.028072, 0.0281472, 0.0282164", \
            "0.0279331, 0.0277285, 0.0277633, 0.0278383, 0.0279074", \
            "0.027576, 0.0273694, 0.0274022, 0.0274764, 0.027546", \
            "0.0274952, 0.0272853, 0.0273133, 0.0273853, 0.0274569" \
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
            "0.300543, 0.372805, 0.429684, 0.528374, 0.695572", \
            "0.314875, 0.38714, 0.44402, 0.542712, 0.709911", \
            "0.33631, 0.408576, 0.465457, 0.564149, 0.731349", \
            "0.382634, 0.454933, 0.511833, 0.610542, 0.777746", \
            "0.43338, 0.505758, 0.562716, 0.661483, 0.828703" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0556614, 0.115588, 0.176238, 0.28322, 0.494238", \
            "0.0556763, 0.115593, 0.176242, 0.283222, 0.49424", \
            "0.0556279, 0.115581, 0.176233, 0.283217, 0.494233", \
            "0.0556598, 0.115617, 0.176266, 0.283242, 0.494242", \
            "0.0558391, 0.11574, 0.176397, 0.283344, 0.494292" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.390568, 0.498432, 0.57835, 0.687714, 0.851077", \
            "0.40501, 0.512872, 0.592789, 0.702151, 0.865514", \
            "0.42643, 0.534286, 0.614198, 0.723563, 0.886925", \
            "0.47337, 0.58121, 0.661111, 0.770467, 0.933828", \
            "0.52719, 0.634997, 0.714875, 0.824208, 0.987566" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0963819, 0.178128, 0.231585, 0.308333, 0.461945", \
            "0.0963828, 0.178126, 0.231587, 0.308332, 0.461946", \
            "0.0963765, 0.178128, 0.231587, 0.308337, 0.461947", \
            "0.096361, 0.178121, 0.231581, 0.308331, 0.461949", \
            "0.0963006, 0.178104, 0.231574, 0.30831, 0.461939" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0279188, 0.0280172, 0.0281041, 0.0281926, 0.0282486", \
            "0.0276896, 0.0277878, 0.0278747, 0.0279634, 0.0280201", \
            "0.02739, 0.0274883, 0.0275752, 0.027664, 0.0277215", \
            "0.0270599, 0.0271585, 0.0272463, 0.0273358, 0.0273946", \
            "0.0270122, 0.0271112, 0.0272006, 0.0272913, 0.0273515" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0281431, 0.0279358, 0.027971, 0.0280443, 0.0281151", \
            "0.0279147, 0.0277068, 0.027742, 0.0278151, 0.0278857", \
            "0.0276098, 0.0274018, 0.0274368, 0.0275096, 0.02758", \
            "0.0272602, 0.0270513, 0.0270855, 0.0271577, 0.0272278", \
            "0.0271852, 0.0269749, 0.027007, 0.0270779, 0.0271484" \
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
