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
  power_lut_template (pin_energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294");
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
      capacitance : 0.00169159;
      rise_capacitance : 0.0016914;
      fall_capacitance : 0.00169178;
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
            "0.0879228, 0.0989501, 0.119352, 0.158568, 0.235964", \
            "0.102163, 0.113144, 0.133535, 0.172803, 0.25026", \
            "0.123873, 0.134806, 0.155175, 0.19449, 0.272045", \
            "0.169567, 0.180597, 0.200879, 0.240099, 0.317678", \
            "0.214866, 0.226762, 0.24758, 0.286836, 0.36408" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0343864, 0.0471024, 0.0735323, 0.127898, 0.237902", \
            "0.0344216, 0.0471333, 0.0735458, 0.1279, 0.237902", \
            "0.034546, 0.0472186, 0.0735813, 0.127906, 0.237903", \
            "0.0371624, 0.0488546, 0.0742651, 0.128039, 0.23791", \
            "0.0435756, 0.0540827, 0.0776609, 0.129482, 0.23825" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0955807, 0.106527, 0.125874, 0.16165, 0.231102", \
            "0.109476, 0.1204, 0.139762, 0.175581, 0.245065", \
            "0.130735, 0.141629, 0.161005, 0.196891, 0.266453", \
            "0.175692, 0.186696, 0.206133, 0.242066, 0.311705", \
            "0.219841, 0.231725, 0.25197, 0.288361, 0.35781" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0345434, 0.0453514, 0.0671923, 0.111992, 0.203576", \
            "0.0345836, 0.0453859, 0.0672093, 0.111995, 0.203576", \
            "0.034706, 0.0454837, 0.067263, 0.112009, 0.203578", \
            "0.0369474, 0.0470319, 0.0680489, 0.112276, 0.203623", \
            "0.0432459, 0.0525653, 0.0722613, 0.114509, 0.20431" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.00375965, 0.00381899, 0.0038793, 0.00392034, 0.00393889", \
            "0.00369344, 0.00374606, 0.00380547, 0.0038544, 0.00388156", \
            "0.00362114, 0.00366696, 0.00372457, 0.00378167, 0.00382297", \
            "0.00356203, 0.00359887, 0.00365066, 0.00371098, 0.00376591", \
            "0.00356258, 0.00359087, 0.00363486, 0.00369193, 0.0037512" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.00341221, 0.00347256, 0.00352979, 0.0035676, 0.00358638", \
            "0.00334668, 0.00340339, 0.0034629, 0.00350726, 0.00353092", \
            "0.00327951, 0.00333041, 0.00339122, 0.00344591, 0.00348167", \
            "0.0032197, 0.00326128, 0.00331894, 0.0033823, 0.00343473", \
            "0.00321955, 0.00325124, 0.00330097, 0.00336353, 0.00342369" \
          );
        }
      }
    }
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
    cell_leakage_power : 3375.8;
    leakage_power () {
      value : 3053.88;
      when : "!LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 3053.88;
      when : "!LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 2707.22;
      when : "!LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 2707.22;
      when : "!LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 2707.22;
      when : "!LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 2707.22;
      when : "!LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 2360.55;
      when : "!LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 2360.55;
      when : "!LCK&D0&D1&CK";
    }
    leakage_power () {
      value : 3375.8;
      when : "LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 3375.8;
      when : "LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 3025.82;
      when : "LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 3025.82;
      when : "LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 3025.82;
      when : "LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 3025.82;
      when : "LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 2675.83;
      when : "LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 2675.83;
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
      capacitance : 0.0079257;
      rise_capacitance : 0.0078582;
      fall_capacitance : 0.00799319;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.201688;
      min_pulse_width_low : 0.292063;
      internal_power () {
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00584632, 0.00548828, 0.00540722");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00437528, 0.00400575, 0.00394842");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00134232;
      rise_capacitance : 0.00134232;
      fall_capacitance : 0.00134232;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.261719, 0.355469", \
            "0.308594, 0.402344" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0625, 0.144531", \
            "0.0390625, 0.109375" \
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
            "-0.265625, -0.359375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00976563, -0.00195312", \
            "0.0390625, -0.03125" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00128606;
      rise_capacitance : 0.00128606;
      fall_capacitance : 0.00128606;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.261719, 0.361328", \
            "0.308594, 0.402344" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0625, 0.144531", \
            "0.0332031, 0.109375" \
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
            "-0.119141, -0.21875", \
            "-0.265625, -0.359375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00976563, -0.00195312", \
            "0.0449219, -0.0253906" \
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
            "0.167205, 0.244022, 0.291591, 0.374039, 0.534418", \
            "0.204638, 0.28148, 0.329072, 0.411569, 0.57199", \
            "0.318637, 0.394526, 0.441984, 0.52447, 0.685004" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0609853, 0.107293, 0.149611, 0.251739, 0.475406", \
            "0.0611925, 0.107535, 0.149803, 0.251803, 0.475432", \
            "0.0617023, 0.107807, 0.149965, 0.25181, 0.47541" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.216422, 0.28944, 0.336981, 0.412677, 0.55446", \
            "0.252422, 0.325439, 0.37296, 0.448632, 0.590414", \
            "0.358628, 0.431705, 0.479186, 0.554826, 0.696586" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0597266, 0.104078, 0.1397, 0.219302, 0.400271", \
            "0.059761, 0.104031, 0.139728, 0.219298, 0.400273", \
            "0.0598205, 0.104083, 0.139776, 0.219355, 0.400275" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00950996, 0.00962302, 0.00973129, 0.00980821, 0.00986852", \
            "0.00953869, 0.00963451, 0.00973869, 0.00981929, 0.00989007", \
            "0.00987485, 0.00987594, 0.00995369, 0.010031, 0.0101287" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0126061, 0.0125375, 0.0125934, 0.0126751, 0.012741", \
            "0.0126527, 0.0125901, 0.0126414, 0.012719, 0.0127813", \
            "0.0131136, 0.0130523, 0.0130981, 0.0131672, 0.0132241" \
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
            "0.166337, 0.243065, 0.290522, 0.372959, 0.533361", \
            "0.203844, 0.280609, 0.328088, 0.410565, 0.571001", \
            "0.317978, 0.39389, 0.441242, 0.523685, 0.684202" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0605664, 0.106861, 0.14921, 0.25147, 0.475202", \
            "0.0607906, 0.107083, 0.149379, 0.251521, 0.475221", \
            "0.0613158, 0.107364, 0.149548, 0.251546, 0.475202" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.216379, 0.289485, 0.337071, 0.412741, 0.554649", \
            "0.25233, 0.325438, 0.37301, 0.448663, 0.590569", \
            "0.358447, 0.431594, 0.479133, 0.55477, 0.69667" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0595987, 0.103742, 0.139343, 0.21901, 0.400081", \
            "0.0596279, 0.103703, 0.139359, 0.219006, 0.40008", \
            "0.0596916, 0.103774, 0.139429, 0.219062, 0.400082" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0093568, 0.00946987, 0.00957814, 0.00965505, 0.00971536", \
            "0.00938554, 0.00948135, 0.00958554, 0.00966614, 0.00973692", \
            "0.0097217, 0.00972278, 0.00980054, 0.00987783, 0.00997559" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0124823, 0.0124137, 0.0124695, 0.0125512, 0.0126172", \
            "0.0125288, 0.0124663, 0.0125175, 0.0125952, 0.0126575", \
            "0.0129897, 0.0129284, 0.0129743, 0.0130434, 0.0131002" \
          );
        }
      }
    }
  }
  cell (cu_dff4_mb) {
    area : 96.1632;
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
    cell_leakage_power : 6327.09;
    leakage_power () {
      value : 5999.27;
      when : "!LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5999.27;
      when : "!LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 5652.61;
      when : "!LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 5652.61;
      when : "!LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 5652.61;
      when : "!LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 5652.61;
      when : "!LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 5305.94;
      when : "!LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 5305.94;
      when : "!LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 5652.61;
      when : "!LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5652.61;
      when : "!LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 5305.94;
      when : "!LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 5305.94;
      when : "!LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 5305.94;
      when : "!LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 5305.94;
      when : "!LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4959.28;
      when : "!LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4959.28;
      when : "!LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 5652.61;
      when : "!LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5652.61;
      when : "!LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 5305.94;
      when : "!LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 5305.94;
      when : "!LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 5305.94;
      when : "!LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 5305.94;
      when : "!LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4959.28;
      when : "!LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4959.28;
      when : "!LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 5305.94;
      when : "!LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5305.94;
      when : "!LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4959.28;
      when : "!LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4959.28;
      when : "!LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4959.28;
      when : "!LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4959.28;
      when : "!LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4612.62;
      when : "!LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4612.62;
      when : "!LCK&D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 6327.09;
      when : "LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 6327.09;
      when : "LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 5977.1;
      when : "LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 5977.1;
      when : "LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 5977.1;
      when : "LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 5977.1;
      when : "LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 5627.12;
      when : "LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 5627.12;
      when : "LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 5977.1;
      when : "LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5977.1;
      when : "LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 5627.12;
      when : "LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 5627.12;
      when : "LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 5627.12;
      when : "LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 5627.12;
      when : "LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 5277.13;
      when : "LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 5277.13;
      when : "LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 5977.1;
      when : "LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5977.1;
      when : "LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 5627.12;
      when : "LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 5627.12;
      when : "LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 5627.12;
      when : "LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 5627.12;
      when : "LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 5277.13;
      when : "LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 5277.13;
      when : "LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 5627.12;
      when : "LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 5627.12;
      when : "LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 5277.13;
      when : "LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 5277.13;
      when : "LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 5277.13;
      when : "LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 5277.13;
      when : "LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4927.15;
      when : "LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4927.15;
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
      capacitance : 0.0133926;
      rise_capacitance : 0.0132725;
      fall_capacitance : 0.0135127;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.224281;
      min_pulse_width_low : 0.295828;
      internal_power () {
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0106893, 0.0101798, 0.00980279");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00777478, 0.00722238, 0.00688956");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00134232;
      rise_capacitance : 0.00134232;
      fall_capacitance : 0.00134232;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.261719, 0.355469", \
            "0.302734, 0.402344" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0449219, 0.115234", \
            "0.015625, 0.0859375" \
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
            "-0.148437, -0.236328", \
            "-0.265625, -0.359375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0214844, 0.00390625", \
            "0.0683594, -0.00195312" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00128587;
      rise_capacitance : 0.00128587;
      fall_capacitance : 0.00128587;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.261719, 0.355469", \
            "0.308594, 0.402344" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.115234", \
            "0.00976563, 0.0800781" \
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
            "-0.148437, -0.242188", \
            "-0.265625, -0.359375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0273438, 0.00976563", \
            "0.0742188, 0.00390625" \
          );
        }
      }
    }
    pin (D2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.001343;
      rise_capacitance : 0.001343;
      fall_capacitance : 0.001343;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.261719, 0.355469", \
            "0.302734, 0.402344" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.115234", \
            "0.015625, 0.0859375" \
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
            "-0.148437, -0.242188", \
            "-0.265625, -0.359375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0214844, 0.00390625", \
            "0.0683594, -0.00195312" \
          );
        }
      }
    }
    pin (D3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00128606;
      rise_capacitance : 0.00128606;
      fall_capacitance : 0.00128606;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.261719, 0.355469", \
            "0.308594, 0.402344" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.115234", \
            "0.00976563, 0.0800781" \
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
            "-0.148437, -0.242188", \
            "-0.265625, -0.359375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0273438, 0.00976563", \
            "0.0742188, 0.00390625" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00224615;
      rise_capacitance : 0.00224615;
      fall_capacitance : 0.00224615;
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
            "0.168356, 0.244145, 0.291783, 0.374284, 0.534684", \
            "0.205537, 0.281531, 0.329195, 0.411743, 0.572182", \
            "0.320146, 0.395526, 0.443068, 0.525601, 0.686148" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0579393, 0.10687, 0.149665, 0.251815, 0.475443", \
            "0.0584085, 0.107193, 0.149872, 0.251883, 0.475473", \
            "0.0592916, 0.107559, 0.150081, 0.251911, 0.475461" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.269973, 0.34278, 0.390169, 0.465824, 0.607773", \
            "0.304192, 0.377009, 0.424391, 0.500024, 0.641966", \
            "0.41575, 0.488665, 0.536021, 0.611595, 0.753496" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0603637, 0.104487, 0.139997, 0.219429, 0.400305", \
            "0.0604056, 0.104459, 0.139997, 0.219428, 0.400303", \
            "0.060431, 0.104407, 0.13993, 0.219445, 0.400321" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0101086, 0.0102277, 0.0103358, 0.0104215, 0.0104656", \
            "0.0101267, 0.0102295, 0.0103315, 0.0104232, 0.0104792", \
            "0.0104605, 0.0104753, 0.0105466, 0.0106352, 0.0107227" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0139413, 0.0138232, 0.0138721, 0.0139487, 0.0140228", \
            "0.0139482, 0.0138368, 0.0138855, 0.0139572, 0.014026", \
            "0.0143316, 0.014234, 0.0142828, 0.014344, 0.0144" \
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
            "0.16775, 0.243077, 0.29041, 0.372858, 0.533171", \
            "0.204971, 0.280504, 0.327873, 0.41037, 0.57072", \
            "0.319645, 0.394629, 0.44189, 0.524367, 0.684814" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0578214, 0.105941, 0.14884, 0.251443, 0.475396", \
            "0.0582538, 0.106227, 0.14903, 0.251498, 0.475415", \
            "0.0591706, 0.106672, 0.14928, 0.25154, 0.475407" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.270112, 0.342822, 0.390201, 0.465746, 0.607597", \
            "0.304309, 0.377027, 0.424401, 0.499927, 0.641772", \
            "0.415791, 0.488594, 0.535938, 0.611409, 0.753217" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0602974, 0.103992, 0.139469, 0.21904, 0.400243", \
            "0.0603392, 0.103959, 0.139467, 0.219037, 0.400243", \
            "0.0603558, 0.10391, 0.139405, 0.219052, 0.400259" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0100472, 0.0101662, 0.0102744, 0.0103601, 0.0104041", \
            "0.0100653, 0.0101681, 0.0102701, 0.0103617, 0.0104177", \
            "0.010399, 0.0104139, 0.0104852, 0.0105738, 0.0106612" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0138446, 0.0137265, 0.0137754, 0.013852, 0.0139261", \
            "0.0138515, 0.0137401, 0.0137888, 0.0138605, 0.0139293", \
            "0.0142349, 0.0141373, 0.0141861, 0.0142473, 0.0143033" \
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
            "0.167956, 0.243026, 0.290425, 0.372863, 0.533281", \
            "0.205165, 0.280438, 0.327873, 0.410361, 0.570813", \
            "0.319816, 0.394532, 0.441858, 0.524325, 0.684872" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0579856, 0.106377, 0.148868, 0.251415, 0.475222", \
            "0.058434, 0.106673, 0.149058, 0.251468, 0.475241", \
            "0.0593347, 0.107105, 0.149303, 0.251508, 0.475231" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.270199, 0.342558, 0.38988, 0.465643, 0.607534", \
            "0.304395, 0.376764, 0.424081, 0.499823, 0.641707", \
            "0.415877, 0.488332, 0.535618, 0.611304, 0.75315" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0603862, 0.104348, 0.139451, 0.218995, 0.40009", \
            "0.0604294, 0.104312, 0.139446, 0.218991, 0.400091", \
            "0.0604517, 0.104275, 0.139389, 0.219009, 0.400107" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0100548, 0.0101738, 0.010282, 0.0103677, 0.0104117", \
            "0.0100729, 0.0101757, 0.0102777, 0.0103693, 0.0104253", \
            "0.0104066, 0.0104215, 0.0104927, 0.0105814, 0.0106688" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0138439, 0.0137258, 0.0137747, 0.0138514, 0.0139254", \
            "0.0138508, 0.0137394, 0.0137881, 0.0138598, 0.0139286", \
            "0.0142343, 0.0141367, 0.0141855, 0.0142466, 0.0143026" \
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
            "0.167553, 0.243188, 0.290669, 0.373161, 0.533595", \
            "0.204801, 0.280643, 0.328153, 0.410683, 0.571147", \
            "0.319537, 0.394833, 0.442229, 0.524725, 0.685267" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0577482, 0.10626, 0.149101, 0.251493, 0.475234", \
            "0.0581761, 0.106552, 0.149302, 0.251555, 0.475256", \
            "0.0590381, 0.106963, 0.14954, 0.251597, 0.475248" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.269911, 0.342874, 0.390266, 0.465909, 0.608008", \
            "0.304109, 0.377083, 0.424473, 0.500103, 0.642195", \
            "0.4156, 0.488654, 0.53602, 0.611603, 0.753669" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.060258, 0.104185, 0.139651, 0.219142, 0.400115", \
            "0.0602975, 0.104156, 0.139647, 0.219137, 0.40011", \
            "0.0603054, 0.10411, 0.139591, 0.21915, 0.400128" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00990262, 0.0100217, 0.0101298, 0.0102155, 0.0102596", \
            "0.00992072, 0.0100235, 0.0101255, 0.0102172, 0.0102732", \
            "0.0102545, 0.0102693, 0.0103406, 0.0104292, 0.0105167" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0138299, 0.0137119, 0.0137607, 0.0138374, 0.0139115", \
            "0.0138368, 0.0137255, 0.0137741, 0.0138458, 0.0139147", \
            "0.0142203, 0.0141227, 0.0141715, 0.0142326, 0.0142886" \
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
            "0.00121736, 0.0014088, 0.00142857, 0.0014363, 0.0014036", \
            "0.00110076, 0.00131561, 0.00138624, 0.00142032, 0.00139516", \
            "0.00124933, 0.00123455, 0.0013142, 0.00138319, 0.00137339", \
            "0.00237514, 0.00166313, 0.0014637, 0.00139889, 0.00137771", \
            "0.00415144, 0.00270026, 0.00210285, 0.00168958, 0.00156076" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00133074, 0.00151162, 0.00152843, 0.00153481, 0.00153615", \
            "0.00119074, 0.00142801, 0.00149234, 0.00152163, 0.00152864", \
            "0.00134286, 0.00134742, 0.00143039, 0.00149188, 0.00150963", \
            "0.00251305, 0.00180419, 0.00160079, 0.00153193, 0.00152728", \
            "0.0043242, 0.00291969, 0.00229501, 0.00185954, 0.0017354" \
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
