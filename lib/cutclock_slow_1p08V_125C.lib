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
            "0.167377, 0.244169, 0.291744, 0.374188, 0.534561", \
            "0.204811, 0.281638, 0.329234, 0.411726, 0.572141", \
            "0.319046, 0.394937, 0.442403, 0.524883, 0.68541" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0608747, 0.107299, 0.149615, 0.251732, 0.475397", \
            "0.0610922, 0.10754, 0.149807, 0.251796, 0.475424", \
            "0.0616191, 0.107813, 0.14998, 0.251804, 0.475405" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.216121, 0.289052, 0.33657, 0.412245, 0.554148", \
            "0.252126, 0.325056, 0.372555, 0.448205, 0.590108", \
            "0.358418, 0.431401, 0.478865, 0.554482, 0.69636" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0595154, 0.103984, 0.139639, 0.21926, 0.40024", \
            "0.0595585, 0.103935, 0.139642, 0.219257, 0.400242", \
            "0.0596261, 0.103976, 0.139704, 0.219304, 0.400241" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00950289, 0.00962596, 0.00972575, 0.00980727, 0.00985692", \
            "0.00952656, 0.00963451, 0.00973039, 0.00981907, 0.00987711", \
            "0.0098464, 0.00986154, 0.00993026, 0.0100208, 0.010107" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0126101, 0.012536, 0.0125939, 0.0126736, 0.0127443", \
            "0.0126599, 0.0125901, 0.0126437, 0.012717, 0.012786", \
            "0.0131259, 0.0130587, 0.0131068, 0.0131688, 0.0132307" \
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
            "0.166503, 0.243176, 0.290652, 0.373092, 0.533498", \
            "0.20401, 0.280729, 0.328228, 0.410707, 0.571145", \
            "0.318383, 0.394265, 0.441639, 0.524084, 0.684604" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0604486, 0.106866, 0.149218, 0.251469, 0.4752", \
            "0.0606698, 0.107091, 0.149393, 0.251523, 0.47522", \
            "0.0611966, 0.107383, 0.149576, 0.251549, 0.475203" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.216038, 0.289302, 0.336778, 0.412416, 0.5543", \
            "0.251994, 0.32526, 0.372723, 0.448344, 0.590227", \
            "0.358181, 0.431475, 0.478909, 0.554514, 0.696392" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.059429, 0.103809, 0.139371, 0.219015, 0.400069", \
            "0.0594676, 0.103762, 0.139379, 0.219004, 0.40007", \
            "0.0595427, 0.103832, 0.139457, 0.21906, 0.400068" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00935505, 0.00946396, 0.00956155, 0.00964684, 0.00970277", \
            "0.0093859, 0.00948135, 0.00957317, 0.00966191, 0.00972461", \
            "0.00973174, 0.00973993, 0.00980424, 0.00989037, 0.00997469" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0124872, 0.0124182, 0.0124801, 0.0125598, 0.0126278", \
            "0.0125312, 0.0124663, 0.0125254, 0.0126008, 0.0126675", \
            "0.0129893, 0.0129225, 0.0129749, 0.0130419, 0.0131059" \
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
            "0.168967, 0.244358, 0.291979, 0.374457, 0.534851", \
            "0.206083, 0.281697, 0.329347, 0.411871, 0.572304", \
            "0.320548, 0.395619, 0.443156, 0.525667, 0.686206" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0575516, 0.106627, 0.149593, 0.251776, 0.475425", \
            "0.0579833, 0.106964, 0.1498, 0.251847, 0.475456", \
            "0.0588174, 0.107368, 0.150031, 0.251883, 0.475447" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.268932, 0.341451, 0.38892, 0.464599, 0.606557", \
            "0.303168, 0.375698, 0.423157, 0.498811, 0.640763", \
            "0.414791, 0.487447, 0.534863, 0.610466, 0.752371" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0598544, 0.104141, 0.13981, 0.219291, 0.400232", \
            "0.0598765, 0.10412, 0.139795, 0.219291, 0.40024", \
            "0.0598159, 0.10411, 0.139778, 0.219333, 0.400247" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0101141, 0.0102327, 0.0103287, 0.0104084, 0.0104572", \
            "0.0101221, 0.0102295, 0.0103222, 0.0104084, 0.0104647", \
            "0.0104316, 0.0104569, 0.0105239, 0.0106109, 0.0106935" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0139433, 0.0138227, 0.0138621, 0.0139409, 0.0140255", \
            "0.0139532, 0.0138368, 0.0138748, 0.0139483, 0.0140301", \
            "0.0143437, 0.014241, 0.0142777, 0.0143379, 0.0144075" \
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
            "0.168593, 0.243649, 0.291217, 0.373697, 0.534108", \
            "0.205748, 0.281032, 0.328637, 0.411163, 0.571608", \
            "0.320279, 0.39508, 0.442582, 0.525089, 0.685629" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0573906, 0.106297, 0.1494, 0.251714, 0.475402", \
            "0.0578045, 0.106638, 0.149626, 0.251788, 0.475429", \
            "0.0586648, 0.107088, 0.149888, 0.251836, 0.475422" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.269333, 0.342028, 0.389612, 0.465334, 0.607289", \
            "0.303547, 0.376252, 0.423829, 0.499529, 0.641479", \
            "0.415104, 0.487912, 0.535451, 0.6111, 0.753011" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0599825, 0.104373, 0.140005, 0.219406, 0.40024", \
            "0.0600103, 0.104331, 0.139995, 0.219398, 0.400246", \
            "0.0599651, 0.104312, 0.139953, 0.21943, 0.400259" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0100503, 0.0101654, 0.0102612, 0.0103428, 0.0103945", \
            "0.0100639, 0.0101681, 0.0102599, 0.0103467, 0.0104052", \
            "0.0103899, 0.0104133, 0.0104791, 0.0105651, 0.0106476" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0138496, 0.0137295, 0.0137708, 0.0138504, 0.0139344", \
            "0.0138561, 0.0137401, 0.0137804, 0.0138553, 0.0139367", \
            "0.0142389, 0.0141358, 0.0141742, 0.0142365, 0.0143071" \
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
            "0.168676, 0.243778, 0.291358, 0.373845, 0.534258", \
            "0.20582, 0.281149, 0.328763, 0.411295, 0.571743", \
            "0.320328, 0.395164, 0.442675, 0.525187, 0.685729" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0574414, 0.106342, 0.149433, 0.251731, 0.47541", \
            "0.0578566, 0.106686, 0.149659, 0.251807, 0.475437", \
            "0.0587042, 0.107128, 0.149915, 0.251852, 0.475429" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.269292, 0.341981, 0.389566, 0.465286, 0.607242", \
            "0.303506, 0.376206, 0.423782, 0.499482, 0.641431", \
            "0.415061, 0.487864, 0.535403, 0.61105, 0.752961" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0599718, 0.104365, 0.140001, 0.219404, 0.40024", \
            "0.059999, 0.104322, 0.139991, 0.219396, 0.400246", \
            "0.0599507, 0.104306, 0.13995, 0.219429, 0.400259" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0100584, 0.0101733, 0.0102691, 0.0103507, 0.0104024", \
            "0.0100717, 0.0101757, 0.0102675, 0.0103543, 0.0104128", \
            "0.0103975, 0.0104207, 0.0104865, 0.0105725, 0.0106551" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0138488, 0.0137288, 0.0137701, 0.0138497, 0.0139338", \
            "0.0138553, 0.0137394, 0.0137797, 0.0138547, 0.0139361", \
            "0.014238, 0.0141351, 0.0141735, 0.0142358, 0.0143065" \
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
            "0.16815, 0.243384, 0.290858, 0.373333, 0.533773", \
            "0.205329, 0.280791, 0.328296, 0.410808, 0.571277", \
            "0.319922, 0.394902, 0.442299, 0.52478, 0.685325" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0573507, 0.106022, 0.149019, 0.251461, 0.475222", \
            "0.0577485, 0.106335, 0.149237, 0.251529, 0.475246", \
            "0.0585853, 0.106769, 0.149492, 0.251578, 0.47524" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.26882, 0.341697, 0.389137, 0.464789, 0.606726", \
            "0.303036, 0.375924, 0.423359, 0.498994, 0.640926", \
            "0.414593, 0.487587, 0.534981, 0.610575, 0.752477" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0597779, 0.104003, 0.139571, 0.219063, 0.400064", \
            "0.0597958, 0.103976, 0.139553, 0.219057, 0.400072", \
            "0.0597188, 0.103968, 0.139537, 0.219095, 0.400078" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0099098, 0.0100183, 0.0101148, 0.0102009, 0.0102581", \
            "0.00992542, 0.0100235, 0.0101147, 0.0102036, 0.0102668", \
            "0.010261, 0.0102804, 0.0103449, 0.0104301, 0.0105136" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0138321, 0.0137161, 0.0137604, 0.0138401, 0.0139217", \
            "0.0138373, 0.0137255, 0.0137693, 0.0138456, 0.013925", \
            "0.0142194, 0.0141192, 0.0141604, 0.0142253, 0.0142963" \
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
