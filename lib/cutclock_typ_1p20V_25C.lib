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
    cell_leakage_power : 81.9112;
    leakage_power () {
      value : 81.9112;
      when : "!CK";
    }
    leakage_power () {
      value : 63.6655;
      when : "CK";
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDDC;
      related_ground_pin : VSS;
      capacitance : 0.00174027;
      rise_capacitance : 0.00174004;
      fall_capacitance : 0.0017405;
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
            "0.0559898, 0.0630276, 0.0760693, 0.101149, 0.150617", \
            "0.0697786, 0.076768, 0.0897903, 0.114915, 0.164459", \
            "0.0896573, 0.0966289, 0.109605, 0.134714, 0.184302", \
            "0.123134, 0.130746, 0.144053, 0.169164, 0.218555", \
            "0.153286, 0.161852, 0.175893, 0.201093, 0.250455" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0216226, 0.029868, 0.0469984, 0.0822126, 0.153434", \
            "0.021696, 0.0299143, 0.047017, 0.0822175, 0.153434", \
            "0.0225625, 0.0304073, 0.0472026, 0.0822541, 0.153436", \
            "0.0275474, 0.0343835, 0.0496925, 0.0832864, 0.153705", \
            "0.0335126, 0.0397157, 0.0534985, 0.0853961, 0.154648" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0622537, 0.0690211, 0.0808368, 0.1024, 0.143931", \
            "0.0757032, 0.0824447, 0.09427, 0.115878, 0.157453", \
            "0.0955179, 0.102267, 0.114117, 0.135773, 0.177406", \
            "0.129548, 0.136944, 0.149393, 0.171448, 0.213034", \
            "0.15953, 0.16776, 0.181046, 0.203603, 0.245523" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0213389, 0.0278596, 0.040943, 0.067718, 0.122586", \
            "0.0214097, 0.0279198, 0.0409766, 0.067727, 0.122586", \
            "0.0219624, 0.028298, 0.0411849, 0.0678055, 0.122601", \
            "0.026887, 0.032546, 0.0443775, 0.0695676, 0.123208", \
            "0.0326992, 0.0379393, 0.0487901, 0.0727338, 0.125094" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.00463481, 0.00471027, 0.00479117, 0.00485125, 0.00488158", \
            "0.00451798, 0.00458014, 0.00465779, 0.00473246, 0.00478403", \
            "0.00444545, 0.00449619, 0.00456726, 0.00464763, 0.00471673", \
            "0.0044581, 0.00449073, 0.00454535, 0.0046193, 0.00469743", \
            "0.00456787, 0.00458378, 0.0046213, 0.00468282, 0.0047585" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.00417913, 0.00425717, 0.0043347, 0.00438898, 0.00441762", \
            "0.00407348, 0.00414212, 0.0042218, 0.0042901, 0.00433312", \
            "0.00400461, 0.00406275, 0.0041408, 0.00422151, 0.00428341", \
            "0.00402188, 0.00406067, 0.00412415, 0.00420529, 0.00428261", \
            "0.00413645, 0.00415634, 0.00420215, 0.00427334, 0.0043532" \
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
      internal_power () {
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00700097, 0.00661259, 0.00694657");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00513523, 0.00479137, 0.00514063");
        }
      }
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
            "0.0120555, 0.0121402, 0.0122584, 0.0123621, 0.0124299", \
            "0.012165, 0.0122163, 0.012323, 0.0124408, 0.0125329", \
            "0.0132608, 0.0130152, 0.0130421, 0.0131201, 0.0132254" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0167772, 0.016492, 0.0165364, 0.0166218, 0.016704", \
            "0.0169517, 0.0166822, 0.0167205, 0.0167945, 0.0168728", \
            "0.0180227, 0.017748, 0.0177752, 0.0178352, 0.0179045" \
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
            "0.0118833, 0.0119497, 0.0120646, 0.0121722, 0.0122474", \
            "0.0120068, 0.0120456, 0.0121471, 0.0122625, 0.0123575", \
            "0.0131407, 0.0128885, 0.0129109, 0.0129827, 0.0130829" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0166233, 0.0163403, 0.0163895, 0.0164753, 0.0165546", \
            "0.0167887, 0.0165201, 0.0165645, 0.0166423, 0.0167193", \
            "0.0178457, 0.0175662, 0.0175979, 0.0176646, 0.0177389" \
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
    cell_leakage_power : 1275.19;
    leakage_power () {
      value : 1205.05;
      when : "!LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1205.05;
      when : "!LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1142.39;
      when : "!LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1142.39;
      when : "!LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1142.39;
      when : "!LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1142.39;
      when : "!LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1079.73;
      when : "!LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1079.73;
      when : "!LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1142.39;
      when : "!LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1142.39;
      when : "!LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1079.73;
      when : "!LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1079.73;
      when : "!LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1079.73;
      when : "!LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1079.73;
      when : "!LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1017.07;
      when : "!LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1017.07;
      when : "!LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1142.39;
      when : "!LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1142.39;
      when : "!LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1079.73;
      when : "!LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1079.73;
      when : "!LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1079.73;
      when : "!LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1079.73;
      when : "!LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1017.07;
      when : "!LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1017.07;
      when : "!LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1079.73;
      when : "!LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1079.73;
      when : "!LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1017.07;
      when : "!LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1017.07;
      when : "!LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1017.07;
      when : "!LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1017.07;
      when : "!LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 954.412;
      when : "!LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 954.412;
      when : "!LCK&D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1275.19;
      when : "LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1275.19;
      when : "LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1206.16;
      when : "LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1206.16;
      when : "LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1206.16;
      when : "LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1206.16;
      when : "LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1137.14;
      when : "LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1137.14;
      when : "LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1206.16;
      when : "LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1206.16;
      when : "LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1137.14;
      when : "LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1137.14;
      when : "LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1137.14;
      when : "LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1137.14;
      when : "LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1068.11;
      when : "LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1068.11;
      when : "LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1206.16;
      when : "LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1206.16;
      when : "LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1137.14;
      when : "LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1137.14;
      when : "LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1137.14;
      when : "LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1137.14;
      when : "LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1068.11;
      when : "LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1068.11;
      when : "LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1137.14;
      when : "LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1137.14;
      when : "LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1068.11;
      when : "LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1068.11;
      when : "LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1068.11;
      when : "LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1068.11;
      when : "LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 999.09;
      when : "LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 999.09;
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
      capacitance : 0.0136452;
      rise_capacitance : 0.0136449;
      fall_capacitance : 0.0136455;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.145204;
      min_pulse_width_low : 0.194157;
      internal_power () {
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0130659, 0.0124033, 0.0123007");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00933762, 0.00862892, 0.00861909");
        }
      }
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
            "0.0332031, 0.103516", \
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
            "-0.119141, -0.22461", \
            "-0.22461, -0.324219" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, -0.0078125", \
            "0.0390625, -0.0253906" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0012577;
      rise_capacitance : 0.00125771;
      fall_capacitance : 0.0012577;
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
            "0.0273437, 0.103516", \
            "-0.0078125, 0.0742187" \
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
            "-0.125, -0.22461", \
            "-0.22461, -0.330078" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, -0.0078125", \
            "0.0507812, -0.0195312" \
          );
        }
      }
    }
    pin (D2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00131483;
      rise_capacitance : 0.00131484;
      fall_capacitance : 0.00131483;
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
            "0.0332031, 0.103516", \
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
            "-0.119141, -0.22461", \
            "-0.22461, -0.324219" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, -0.0078125", \
            "0.0390625, -0.0253906" \
          );
        }
      }
    }
    pin (D3) {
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
            "0.0273437, 0.103516", \
            "-0.0078125, 0.0742187" \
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
            "-0.125, -0.22461", \
            "-0.22461, -0.330078" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, -0.0078125", \
            "0.0507812, -0.0195312" \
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
            "0.102628, 0.148661, 0.179139, 0.231694, 0.334084", \
            "0.139521, 0.185668, 0.216123, 0.268722, 0.37116", \
            "0.245237, 0.292794, 0.32294, 0.375264, 0.477623" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0359358, 0.0675384, 0.0959693, 0.162128, 0.306719", \
            "0.0363681, 0.0678713, 0.0960312, 0.162224, 0.306702", \
            "0.0436955, 0.0702972, 0.0966422, 0.16229, 0.30672" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.171143, 0.217367, 0.246922, 0.292851, 0.377357", \
            "0.206553, 0.252791, 0.282332, 0.328241, 0.412741", \
            "0.310843, 0.357232, 0.386757, 0.432633, 0.517102" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0403012, 0.0670952, 0.087562, 0.133822, 0.240414", \
            "0.0403446, 0.0670621, 0.0875479, 0.133828, 0.240422", \
            "0.0405726, 0.067126, 0.0875868, 0.13386, 0.240426" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0128734, 0.0129584, 0.0130726, 0.013174, 0.0132406", \
            "0.0129561, 0.0130164, 0.0131198, 0.0132337, 0.0133225", \
            "0.0140331, 0.0138137, 0.0138407, 0.0139167, 0.014019" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0186215, 0.0182728, 0.018291, 0.018373, 0.0184708", \
            "0.0187177, 0.0183845, 0.0184016, 0.0184735, 0.018565", \
            "0.019956, 0.0196344, 0.0196472, 0.0197007, 0.0197747" \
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
            "0.102428, 0.148276, 0.178731, 0.231284, 0.333687", \
            "0.139356, 0.185337, 0.215761, 0.268361, 0.370807", \
            "0.245072, 0.292507, 0.322633, 0.374956, 0.477315" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0358806, 0.0673078, 0.0958795, 0.162089, 0.306709", \
            "0.0362569, 0.0676775, 0.0959508, 0.162179, 0.306694", \
            "0.0436061, 0.0701704, 0.0965651, 0.162271, 0.306703" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.17141, 0.217758, 0.247374, 0.293332, 0.377836", \
            "0.206792, 0.25315, 0.282753, 0.328694, 0.413193", \
            "0.311026, 0.357525, 0.387114, 0.433023, 0.517496" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0403381, 0.0672199, 0.0876756, 0.133888, 0.240415", \
            "0.0403849, 0.0671864, 0.0876617, 0.133895, 0.240424", \
            "0.0406238, 0.0672543, 0.0877052, 0.133928, 0.240428" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0128015, 0.0128817, 0.0129953, 0.0130988, 0.0131688", \
            "0.0128942, 0.0129511, 0.0130532, 0.013167, 0.0132576", \
            "0.0139957, 0.0137746, 0.0138003, 0.0138747, 0.0139759" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0185061, 0.0181565, 0.0181769, 0.0182599, 0.0183571", \
            "0.018596, 0.0182617, 0.0182813, 0.0183552, 0.0184467", \
            "0.0198243, 0.0194995, 0.0195137, 0.0195697, 0.0196458" \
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
            "0.102466, 0.148337, 0.178796, 0.231354, 0.333758", \
            "0.139384, 0.185388, 0.215815, 0.268418, 0.370864", \
            "0.245093, 0.292538, 0.322668, 0.374993, 0.477353" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.035899, 0.0673414, 0.0958945, 0.162099, 0.306712", \
            "0.0362846, 0.0677038, 0.0959628, 0.16219, 0.306697", \
            "0.0436201, 0.0701838, 0.0965772, 0.162277, 0.306707" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.171388, 0.217733, 0.247349, 0.293306, 0.377811", \
            "0.20677, 0.253124, 0.282727, 0.328668, 0.413167", \
            "0.311005, 0.3575, 0.387089, 0.432999, 0.517472" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0403356, 0.0672167, 0.087674, 0.133887, 0.240416", \
            "0.0403826, 0.0671832, 0.08766, 0.133894, 0.240425", \
            "0.0406205, 0.067251, 0.0877036, 0.133927, 0.240429" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0128115, 0.0128914, 0.013005, 0.0131085, 0.0131785", \
            "0.0129038, 0.0129604, 0.0130625, 0.0131762, 0.0132668", \
            "0.0140052, 0.0137838, 0.0138094, 0.0138838, 0.0139849" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.018505, 0.0181556, 0.018176, 0.018259, 0.0183562", \
            "0.0185949, 0.0182608, 0.0182804, 0.0183543, 0.0184458", \
            "0.0198232, 0.0194987, 0.0195129, 0.0195689, 0.019645" \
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
            "0.102167, 0.148103, 0.178511, 0.231055, 0.333477", \
            "0.139113, 0.18519, 0.21556, 0.268146, 0.370603", \
            "0.244887, 0.292402, 0.322465, 0.374767, 0.477125" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0358584, 0.0671009, 0.0956729, 0.161918, 0.306596", \
            "0.0361573, 0.0674799, 0.0957473, 0.162006, 0.306583", \
            "0.0435393, 0.0699609, 0.0963135, 0.162107, 0.306584" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.171085, 0.217508, 0.247045, 0.292951, 0.377444", \
            "0.20647, 0.252903, 0.28243, 0.328322, 0.412811", \
            "0.310696, 0.357264, 0.386778, 0.432645, 0.517117" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0402455, 0.0669961, 0.0874064, 0.133665, 0.240309", \
            "0.0402904, 0.0669626, 0.0873903, 0.133668, 0.240316", \
            "0.0405276, 0.0670434, 0.0874461, 0.133707, 0.24032" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0126312, 0.0127016, 0.0128155, 0.0129241, 0.0130009", \
            "0.0127276, 0.0127773, 0.0128783, 0.0129933, 0.013088", \
            "0.0138488, 0.013622, 0.013646, 0.0137186, 0.013819" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.018482, 0.0181353, 0.0181593, 0.0182426, 0.018337", \
            "0.0185703, 0.0182387, 0.0182624, 0.0183384, 0.0184283", \
            "0.0197967, 0.0194716, 0.0194885, 0.0195478, 0.019626" \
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
            "0.00140311, 0.00170678, 0.00174895, 0.00176611, 0.00177009", \
            "0.0013869, 0.00155472, 0.00166781, 0.00173311, 0.00175041", \
            "0.00196957, 0.00161522, 0.00161893, 0.00168693, 0.00171686", \
            "0.00514654, 0.00337116, 0.00261239, 0.00209463, 0.00195515", \
            "0.0097696, 0.00666786, 0.00497726, 0.00346696, 0.00290499" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00152133, 0.00181398, 0.00184785, 0.00186129, 0.0018644", \
            "0.00145681, 0.00167815, 0.00178244, 0.00183628, 0.00184996", \
            "0.00201036, 0.00170456, 0.0017372, 0.00180301, 0.00182697", \
            "0.00515943, 0.00336348, 0.00264414, 0.00218551, 0.00206258", \
            "0.00977258, 0.00658501, 0.00490376, 0.00347041, 0.00295451" \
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
