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
  voltage_map (VDD, 1.2);
  voltage_map (VDDC, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (cutclock_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : cutclock_typ_1p20V_25C;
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
      capacitance : 0.00811154;
      rise_capacitance : 0.00811139;
      fall_capacitance : 0.00811169;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.130141;
      min_pulse_width_low : 0.194157;
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00131416;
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
            "-0.230469, -0.330078" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, -0.0195312", \
            "0.015625, -0.0488281" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0012579;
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
            "0.185548, 0.279297", \
            "0.244141, 0.337891" \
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
            "-0.119141, -0.21875", \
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
            "0.0134159, 0.0135073, 0.0136309, 0.0137389, 0.013803", \
            "0.0131022, 0.01315, 0.0132571, 0.0133758, 0.0134632", \
            "0.0144505, 0.0142041, 0.0142275, 0.0143052, 0.0144072" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0181549, 0.0178726, 0.0179197, 0.018007, 0.0180905", \
            "0.0179222, 0.0176509, 0.0176917, 0.017768, 0.0178479", \
            "0.0191921, 0.0189051, 0.0189369, 0.0190003, 0.0190715" \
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
            "0.0132177, 0.0132914, 0.0134111, 0.0135226, 0.013594", \
            "0.0129172, 0.0129527, 0.0130546, 0.0131708, 0.0132611", \
            "0.0143066, 0.014053, 0.0140715, 0.0141427, 0.0142395" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0180243, 0.0177435, 0.0177954, 0.0178831, 0.0179637", \
            "0.0177819, 0.0175111, 0.017558, 0.017638, 0.0177166", \
            "0.0190375, 0.0187459, 0.0187823, 0.0188524, 0.0189286" \
          );
        }
      }
    }
  }
}
