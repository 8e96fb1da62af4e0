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
      min_pulse_width_low : 0.292062;
      internal_power () {
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00579496, 0.00545928, 0.00541045");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00433649, 0.00398337, 0.00395003");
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
            "0.0625, 0.144532", \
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
            "0.00976562, -0.0078125", \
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
            "0.0625, 0.144532", \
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
            "0.00976562, -0.00195313", \
            "0.0390625, -0.0253906" \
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
            "0.166307, 0.24299, 0.290809, 0.373223, 0.533548", \
            "0.20442, 0.281083, 0.32895, 0.411412, 0.571781", \
            "0.319, 0.394749, 0.442486, 0.524936, 0.685416" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0614582, 0.107988, 0.15028, 0.251922, 0.475416", \
            "0.0616227, 0.108266, 0.150238, 0.252051, 0.475459", \
            "0.0621552, 0.108541, 0.150459, 0.252062, 0.475441" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.215069, 0.287899, 0.335561, 0.411278, 0.553142", \
            "0.251796, 0.324659, 0.37227, 0.447969, 0.589828", \
            "0.358662, 0.4315, 0.479117, 0.554765, 0.6966" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0599354, 0.104482, 0.140077, 0.219631, 0.400275", \
            "0.0600274, 0.104501, 0.140169, 0.21963, 0.400258", \
            "0.0600411, 0.104453, 0.14022, 0.219557, 0.400303" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00950556, 0.00962649, 0.00972519, 0.00980555, 0.00985467", \
            "0.00952828, 0.00963473, 0.00972948, 0.00981726, 0.00987495", \
            "0.00985028, 0.00986591, 0.00993409, 0.0100241, 0.0101099" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0126209, 0.0125428, 0.0125995, 0.0126787, 0.012749", \
            "0.0126606, 0.0125889, 0.0126412, 0.0127137, 0.0127822", \
            "0.0131364, 0.0130684, 0.0131155, 0.013177, 0.0132387" \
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
            "0.165442, 0.242, 0.289714, 0.372124, 0.532483", \
            "0.203608, 0.28018, 0.327946, 0.410392, 0.570784", \
            "0.318321, 0.394078, 0.441721, 0.524135, 0.684608" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0610157, 0.107459, 0.149889, 0.251641, 0.475202", \
            "0.0612627, 0.107829, 0.149911, 0.25177, 0.475254", \
            "0.0617997, 0.108121, 0.150127, 0.251792, 0.47524" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.214986, 0.288145, 0.335765, 0.411444, 0.553288", \
            "0.251663, 0.32486, 0.372434, 0.448102, 0.589941", \
            "0.35842, 0.431568, 0.479162, 0.554796, 0.69663" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0598419, 0.104321, 0.139827, 0.219388, 0.400102", \
            "0.0599319, 0.104332, 0.139904, 0.219376, 0.400087", \
            "0.0599582, 0.104314, 0.139975, 0.219308, 0.40013" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00935785, 0.00946438, 0.00956102, 0.00964531, 0.00970071", \
            "0.0093879, 0.00948167, 0.00957244, 0.00966036, 0.00972273", \
            "0.00973523, 0.00974389, 0.00980768, 0.0098933, 0.00997724" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0124967, 0.0124238, 0.0124845, 0.0125637, 0.0126313", \
            "0.0125315, 0.0124647, 0.0125226, 0.0125972, 0.0126634", \
            "0.0129994, 0.0129318, 0.0129834, 0.0130498, 0.0131136" \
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
          values ("0.0106353, 0.0101557, 0.00979111");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00773815, 0.00720338, 0.00688305");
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
            "0.302735, 0.402344" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0449219, 0.115235", \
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
            "-0.148438, -0.242187", \
            "-0.265625, -0.359375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0214843, 0.00390625", \
            "0.0683593, 0.00390625" \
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
            "0.0390625, 0.115235", \
            "0.00390625, 0.0800781" \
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
            "-0.148438, -0.242187", \
            "-0.265625, -0.359375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0273437, 0.00976562", \
            "0.0742187, 0.00390625" \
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
            "0.302735, 0.402344" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.115235", \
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
            "-0.148438, -0.242187", \
            "-0.265625, -0.359375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0214843, 0.00390625", \
            "0.0683593, 0.00390625" \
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
            "0.0390625, 0.115235", \
            "0.00390625, 0.0800781" \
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
            "-0.148438, -0.242187", \
            "-0.265625, -0.359375" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0273437, 0.00976562", \
            "0.0742187, 0.00390625" \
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
            "0.167956, 0.243148, 0.291018, 0.373467, 0.533814", \
            "0.205774, 0.281135, 0.329058, 0.411554, 0.57194", \
            "0.320516, 0.395398, 0.443211, 0.525695, 0.686187" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0581931, 0.10728, 0.150225, 0.251976, 0.475451", \
            "0.0583166, 0.107624, 0.150214, 0.252107, 0.475492", \
            "0.0591406, 0.108045, 0.150455, 0.252147, 0.475482" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.267927, 0.340369, 0.38794, 0.463666, 0.605582", \
            "0.30283, 0.375294, 0.422851, 0.498555, 0.640462", \
            "0.414682, 0.48723, 0.534788, 0.610431, 0.752298" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0603562, 0.104703, 0.140325, 0.219647, 0.400269", \
            "0.0603647, 0.104689, 0.140321, 0.219658, 0.400269", \
            "0.0603126, 0.104593, 0.140202, 0.219698, 0.400282" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0101203, 0.0102361, 0.0103311, 0.0104096, 0.0104578", \
            "0.0101252, 0.0102306, 0.0103221, 0.0104073, 0.0104631", \
            "0.0104353, 0.010461, 0.0105274, 0.0106138, 0.0106961" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.013961, 0.0138355, 0.0138734, 0.0139517, 0.0140359", \
            "0.0139572, 0.0138376, 0.0138743, 0.013947, 0.0140283", \
            "0.0143447, 0.0142399, 0.0142755, 0.014335, 0.0144042" \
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
            "0.167574, 0.242446, 0.290253, 0.372707, 0.533071", \
            "0.205438, 0.280478, 0.32835, 0.410846, 0.571246", \
            "0.320249, 0.394862, 0.442636, 0.525116, 0.685609" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0580581, 0.10691, 0.150057, 0.251909, 0.475414", \
            "0.0582045, 0.107317, 0.150093, 0.252044, 0.475465", \
            "0.0590305, 0.107783, 0.150342, 0.252098, 0.475459" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.268341, 0.34094, 0.388636, 0.464402, 0.606315", \
            "0.303222, 0.375847, 0.423526, 0.499273, 0.641178", \
            "0.414996, 0.487706, 0.535372, 0.611067, 0.752937" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0604847, 0.1049, 0.140528, 0.21973, 0.40029", \
            "0.0604923, 0.104884, 0.140521, 0.219741, 0.400291", \
            "0.0604552, 0.104804, 0.14042, 0.219798, 0.400282" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0100565, 0.0101688, 0.0102635, 0.0103441, 0.0103951", \
            "0.010067, 0.0101692, 0.0102598, 0.0103456, 0.0104036", \
            "0.0103934, 0.0104172, 0.0104824, 0.0105679, 0.01065" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0138666, 0.0137417, 0.0137816, 0.0138606, 0.0139442", \
            "0.01386, 0.0137409, 0.0137799, 0.0138541, 0.013935", \
            "0.0142396, 0.0141346, 0.0141719, 0.0142335, 0.0143037" \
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
            "0.167658, 0.242574, 0.290393, 0.372855, 0.533222", \
            "0.205512, 0.280594, 0.328476, 0.410978, 0.57138", \
            "0.320297, 0.394946, 0.442729, 0.525214, 0.685709" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0581043, 0.106968, 0.150088, 0.251928, 0.475425", \
            "0.0582421, 0.107362, 0.150116, 0.252064, 0.475473", \
            "0.0590608, 0.10782, 0.150361, 0.252114, 0.475465" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.2683, 0.340895, 0.388589, 0.464355, 0.606267", \
            "0.30318, 0.375801, 0.423479, 0.499225, 0.641131", \
            "0.414953, 0.487658, 0.535323, 0.611018, 0.752888" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0604737, 0.104894, 0.140523, 0.21973, 0.400289", \
            "0.0604812, 0.104878, 0.140516, 0.219741, 0.40029", \
            "0.0604413, 0.104796, 0.140414, 0.219796, 0.400282" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0100647, 0.0101767, 0.0102715, 0.010352, 0.0104031", \
            "0.0100748, 0.0101768, 0.0102673, 0.0103532, 0.0104112", \
            "0.0104011, 0.0104247, 0.0104898, 0.0105753, 0.0106575" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0138658, 0.013741, 0.0137809, 0.0138599, 0.0139436", \
            "0.0138592, 0.0137402, 0.0137792, 0.0138534, 0.0139344", \
            "0.0142388, 0.0141339, 0.0141712, 0.0142328, 0.014303" \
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
            "0.167125, 0.242182, 0.289894, 0.372342, 0.532735", \
            "0.20501, 0.280238, 0.32801, 0.410491, 0.570914", \
            "0.319894, 0.394686, 0.442355, 0.524806, 0.685304" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.058038, 0.1066, 0.149686, 0.25164, 0.475227", \
            "0.0582263, 0.107029, 0.149736, 0.25178, 0.475282", \
            "0.05901, 0.107477, 0.149974, 0.251836, 0.475277" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.267815, 0.340612, 0.38816, 0.463855, 0.60575", \
            "0.302696, 0.375521, 0.423056, 0.498737, 0.640625", \
            "0.414485, 0.487369, 0.534905, 0.610539, 0.752404" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0602746, 0.104563, 0.14009, 0.219408, 0.400104", \
            "0.0602806, 0.104547, 0.14008, 0.219414, 0.400103", \
            "0.0602051, 0.10446, 0.13997, 0.21946, 0.400112" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.009916, 0.0100215, 0.0101171, 0.0102022, 0.0102589", \
            "0.00992852, 0.0100245, 0.0101145, 0.0102025, 0.0102653", \
            "0.0102643, 0.0102841, 0.0103481, 0.0104328, 0.0105159" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0138489, 0.0137281, 0.013771, 0.0138501, 0.0139313", \
            "0.0138413, 0.0137263, 0.0137689, 0.0138444, 0.0139233", \
            "0.0142202, 0.014118, 0.0141581, 0.0142222, 0.0142929" \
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
