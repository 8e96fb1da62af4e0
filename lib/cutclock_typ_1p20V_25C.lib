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
          values ("0.00711604, 0.0067052, 0.0069462");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00522339, 0.00483996, 0.00514013");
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
            "0.102443, 0.149623, 0.179767, 0.232314, 0.334762", \
            "0.138805, 0.185873, 0.216006, 0.268584, 0.371089", \
            "0.242426, 0.290916, 0.320744, 0.373095, 0.475531" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0371484, 0.0671909, 0.095188, 0.161771, 0.306675", \
            "0.0372592, 0.0673346, 0.0953382, 0.161804, 0.306688", \
            "0.0451854, 0.0697327, 0.0960397, 0.161913, 0.306672" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.140577, 0.187337, 0.216717, 0.262492, 0.34704", \
            "0.176706, 0.22347, 0.252831, 0.298582, 0.383126", \
            "0.261895, 0.308521, 0.337893, 0.383635, 0.468167" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0399202, 0.0663259, 0.0867146, 0.133199, 0.240289", \
            "0.0399731, 0.0662589, 0.0866925, 0.133217, 0.24028", \
            "0.0398723, 0.0663444, 0.0867865, 0.133269, 0.240305" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0120461, 0.0121342, 0.012257, 0.0123646, 0.0124342", \
            "0.0121596, 0.0122053, 0.0123119, 0.0124303, 0.0125226", \
            "0.0132887, 0.0130429, 0.0130657, 0.013143, 0.0132485" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0167678, 0.0164879, 0.0165356, 0.0166231, 0.0167068", \
            "0.0169759, 0.0167047, 0.0167455, 0.0168218, 0.0169016", \
            "0.0180309, 0.017745, 0.0177769, 0.0178404, 0.0179116" \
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
            "0.101965, 0.149083, 0.179168, 0.231716, 0.33418", \
            "0.138389, 0.185414, 0.215491, 0.268049, 0.370565", \
            "0.242034, 0.290558, 0.320342, 0.372667, 0.475094" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0368989, 0.0669139, 0.0949102, 0.161613, 0.306541", \
            "0.0370209, 0.0670809, 0.0950873, 0.161633, 0.306559", \
            "0.0449847, 0.0694743, 0.0958113, 0.161755, 0.306547" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.140533, 0.187482, 0.216829, 0.262578, 0.347114", \
            "0.17661, 0.223557, 0.252895, 0.298627, 0.383161", \
            "0.261691, 0.308514, 0.337866, 0.383599, 0.468135" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.039852, 0.0661987, 0.0865361, 0.133047, 0.240182", \
            "0.039901, 0.0661333, 0.0865112, 0.133059, 0.240172", \
            "0.0398284, 0.0662575, 0.0866263, 0.133113, 0.240197" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.011873, 0.0119435, 0.0120625, 0.0121736, 0.0122505", \
            "0.0119988, 0.0120322, 0.0121336, 0.0122495, 0.0123447", \
            "0.013168, 0.0129151, 0.012933, 0.0130039, 0.0131042" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0166156, 0.0163375, 0.01639, 0.016478, 0.0165587", \
            "0.0168139, 0.0165432, 0.0165902, 0.0166702, 0.0167488", \
            "0.0178546, 0.0175641, 0.0176005, 0.0176707, 0.017747" \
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
          values ("0.0131716, 0.0124565, 0.0122933");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00941323, 0.0086661, 0.00861589");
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
            "0.103659, 0.14994, 0.180103, 0.232663, 0.335127", \
            "0.139733, 0.186056, 0.21621, 0.268804, 0.371315", \
            "0.245449, 0.29317, 0.323016, 0.375386, 0.477833" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0352726, 0.0667249, 0.0951455, 0.161776, 0.306691", \
            "0.0354311, 0.066909, 0.0953001, 0.161825, 0.306704", \
            "0.042887, 0.0692835, 0.0959112, 0.161933, 0.306678" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.17214, 0.218621, 0.247984, 0.293755, 0.378332", \
            "0.206788, 0.253302, 0.282641, 0.328395, 0.412963", \
            "0.310576, 0.357154, 0.386473, 0.432192, 0.516731" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0401222, 0.0664211, 0.0868158, 0.133247, 0.240283", \
            "0.0401233, 0.0664144, 0.0867978, 0.133255, 0.240282", \
            "0.0403542, 0.0664546, 0.0868227, 0.133279, 0.240294" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0128555, 0.0129462, 0.013065, 0.0131706, 0.0132394", \
            "0.0129466, 0.0130033, 0.0131069, 0.0132213, 0.0133104", \
            "0.0140595, 0.0138425, 0.0138674, 0.0139437, 0.0140466" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0185924, 0.0182527, 0.0182751, 0.0183596, 0.018459", \
            "0.0187111, 0.0183813, 0.0184019, 0.0184764, 0.0185697", \
            "0.0199176, 0.019592, 0.0196081, 0.0196641, 0.0197395" \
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
            "0.103464, 0.149561, 0.179692, 0.232258, 0.334729", \
            "0.139572, 0.185722, 0.21585, 0.26844, 0.370959", \
            "0.245288, 0.292882, 0.322709, 0.375078, 0.477522" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0351916, 0.0665446, 0.0950269, 0.161752, 0.306673", \
            "0.0353636, 0.0667489, 0.0952026, 0.161794, 0.306689", \
            "0.0428041, 0.0691512, 0.0958385, 0.161915, 0.306665" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.172415, 0.218996, 0.248433, 0.294236, 0.378813", \
            "0.207035, 0.253648, 0.283068, 0.32885, 0.413419", \
            "0.310762, 0.357434, 0.386833, 0.432583, 0.517127" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0402086, 0.0665715, 0.0869467, 0.133313, 0.2403", \
            "0.0402106, 0.0665362, 0.0869313, 0.133319, 0.240297", \
            "0.0404386, 0.066581, 0.0869528, 0.133347, 0.240302" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0127833, 0.0128695, 0.0129876, 0.0130951, 0.0131672", \
            "0.0128835, 0.0129369, 0.0130392, 0.0131535, 0.0132444", \
            "0.0140228, 0.0138038, 0.0138271, 0.0139017, 0.0140034" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0184779, 0.018137, 0.0181615, 0.018247, 0.0183458", \
            "0.01859, 0.0182589, 0.0182819, 0.0183584, 0.0184517", \
            "0.0197863, 0.0194574, 0.0194748, 0.0195333, 0.0196108" \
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
            "0.103502, 0.149621, 0.179758, 0.232327, 0.3348", \
            "0.139601, 0.185771, 0.215904, 0.268497, 0.371017", \
            "0.245309, 0.292913, 0.322744, 0.375115, 0.47756" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0352158, 0.066569, 0.0950466, 0.16176, 0.306678", \
            "0.0353835, 0.066769, 0.0952183, 0.161803, 0.306693", \
            "0.0428171, 0.069165, 0.0958477, 0.161921, 0.306667" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.172391, 0.218971, 0.248408, 0.29421, 0.378787", \
            "0.207012, 0.253623, 0.283042, 0.328823, 0.413393", \
            "0.310741, 0.357411, 0.386809, 0.432559, 0.517102" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0402025, 0.0665678, 0.0869447, 0.133312, 0.2403", \
            "0.0402043, 0.0665321, 0.086929, 0.133318, 0.240296", \
            "0.0404318, 0.0665788, 0.0869503, 0.133346, 0.240301" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0127934, 0.0128792, 0.0129972, 0.0131048, 0.0131769", \
            "0.0128931, 0.0129462, 0.0130484, 0.0131627, 0.0132536", \
            "0.0140322, 0.013813, 0.0138363, 0.0139108, 0.0140126" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0184767, 0.018136, 0.0181606, 0.0182461, 0.0183449", \
            "0.0185889, 0.018258, 0.018281, 0.0183575, 0.0184508", \
            "0.0197852, 0.0194566, 0.019474, 0.0195325, 0.01961" \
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
            "0.103203, 0.149395, 0.17947, 0.232033, 0.33452", \
            "0.13933, 0.185579, 0.215649, 0.268225, 0.370756", \
            "0.245106, 0.292779, 0.322541, 0.374891, 0.477332" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0351475, 0.0663668, 0.0947869, 0.161594, 0.306555", \
            "0.0353361, 0.0665718, 0.0949679, 0.161629, 0.306573", \
            "0.0427583, 0.0689323, 0.0956007, 0.161754, 0.306552" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.172077, 0.218762, 0.248104, 0.293857, 0.37842", \
            "0.2067, 0.253416, 0.282739, 0.328478, 0.413036", \
            "0.310421, 0.357188, 0.38649, 0.432203, 0.516745" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0400634, 0.0663111, 0.08665, 0.133099, 0.240181", \
            "0.0400602, 0.0663032, 0.0866303, 0.133104, 0.240177", \
            "0.0402879, 0.0663645, 0.0866731, 0.133133, 0.24019" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0126131, 0.0126897, 0.0128079, 0.0129203, 0.0129991", \
            "0.012717, 0.0127632, 0.0128644, 0.0129798, 0.0130748", \
            "0.013876, 0.0136502, 0.0136714, 0.0137439, 0.0138449" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0184537, 0.0181157, 0.0181438, 0.0182297, 0.0183257", \
            "0.0185643, 0.0182357, 0.0182629, 0.0183416, 0.0184332", \
            "0.0197586, 0.0194292, 0.0194493, 0.0195112, 0.0195908" \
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
