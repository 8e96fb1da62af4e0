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
            "0.00338247, 0.00345798, 0.00353894, 0.00359906, 0.00362942", \
            "0.00326537, 0.0033276, 0.00340529, 0.00347999, 0.00353159", \
            "0.00319249, 0.00324322, 0.00331427, 0.00339463, 0.00346372", \
            "0.00320518, 0.00323785, 0.00329244, 0.0033664, 0.00344453", \
            "0.00331493, 0.00333084, 0.00336836, 0.0034299, 0.00350558" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.00543222, 0.0055102, 0.00558768, 0.00564192, 0.00567054", \
            "0.00532646, 0.00539506, 0.00547471, 0.00554298, 0.00558599", \
            "0.00525769, 0.00531583, 0.00539388, 0.00547458, 0.00553648", \
            "0.00527487, 0.00531357, 0.00537717, 0.00545828, 0.0055356", \
            "0.00538944, 0.00540933, 0.00545514, 0.00552629, 0.00560617" \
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
            "0.0133502, 0.0134438, 0.0135645, 0.0136695, 0.0137322", \
            "0.0130517, 0.0131148, 0.0132242, 0.0133439, 0.0134321", \
            "0.0144221, 0.0141738, 0.0142058, 0.0142857, 0.0143883" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0180956, 0.0178049, 0.0178478, 0.0179323, 0.0180141", \
            "0.0178383, 0.0175683, 0.0176068, 0.0176809, 0.0177593", \
            "0.0191962, 0.0189116, 0.0189376, 0.0189967, 0.0190654" \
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
            "0.0131527, 0.0132273, 0.0133444, 0.0134532, 0.0135234", \
            "0.012869, 0.0129196, 0.0130237, 0.0131409, 0.0132319", \
            "0.0142794, 0.0140236, 0.0140511, 0.0141247, 0.0142221" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0179634, 0.0176739, 0.0177215, 0.0178064, 0.0178853", \
            "0.017697, 0.0174278, 0.0174722, 0.01755, 0.017627", \
            "0.0190407, 0.0187514, 0.0187819, 0.0188476, 0.0189213" \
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
            "0.0164058, 0.0164988, 0.0166151, 0.0167176, 0.016779", \
            "0.0157975, 0.0158677, 0.0159735, 0.0160891, 0.0161739", \
            "0.0166773, 0.0164591, 0.0164908, 0.016569, 0.0166686" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0221639, 0.0218089, 0.0218254, 0.0219064, 0.0220038", \
            "0.0215477, 0.0212141, 0.0212311, 0.0213027, 0.0213941", \
            "0.0225958, 0.0222693, 0.0222817, 0.0223349, 0.0224086" \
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
            "0.0163281, 0.0164161, 0.0165318, 0.0166365, 0.0167013", \
            "0.0157307, 0.0157976, 0.015902, 0.0160174, 0.016104", \
            "0.0166365, 0.0164157, 0.0164461, 0.0165225, 0.016621" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0220508, 0.0216945, 0.0217132, 0.0217952, 0.0218919", \
            "0.021428, 0.0210933, 0.0211127, 0.0211863, 0.0212777", \
            "0.022466, 0.0221365, 0.0221502, 0.0222059, 0.0222817" \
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
            "0.0163417, 0.0164293, 0.016545, 0.0166496, 0.0167145", \
            "0.015743, 0.0158096, 0.015914, 0.0160295, 0.016116", \
            "0.0166479, 0.016427, 0.0164573, 0.0165337, 0.0166322" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0220496, 0.0216935, 0.0217123, 0.0217943, 0.021891", \
            "0.0214269, 0.0210923, 0.0211118, 0.0211854, 0.0212768", \
            "0.022465, 0.0221356, 0.0221494, 0.0222051, 0.0222809" \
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
            "0.0161381, 0.016216, 0.016332, 0.0164417, 0.0165133", \
            "0.0155442, 0.015604, 0.0157074, 0.0158239, 0.0159147", \
            "0.0164702, 0.0162437, 0.0162724, 0.016347, 0.0164448" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0220465, 0.0216927, 0.021715, 0.0217973, 0.0218913", \
            "0.0214221, 0.02109, 0.0211134, 0.0211893, 0.0212789", \
            "0.0224582, 0.0221283, 0.0221447, 0.0222037, 0.0222817" \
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
