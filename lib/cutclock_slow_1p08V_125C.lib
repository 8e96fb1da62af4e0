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
    cell_leakage_power : 489.547;
    leakage_power () {
      value : 489.547;
      when : "!CK";
    }
    leakage_power () {
      value : 216.726;
      when : "CK";
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDDC;
      related_ground_pin : VSS;
      capacitance : 0.00176176;
      rise_capacitance : 0.00176147;
      fall_capacitance : 0.00176205;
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
            "0.0710038, 0.0815206, 0.101497, 0.140455, 0.217705", \
            "0.0853946, 0.0958749, 0.115889, 0.15495, 0.232288", \
            "0.106644, 0.117084, 0.137098, 0.17624, 0.253697", \
            "0.145768, 0.156417, 0.176451, 0.215421, 0.292851", \
            "0.181825, 0.193093, 0.213344, 0.25236, 0.329631" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0309029, 0.0441375, 0.0712301, 0.12612, 0.236337", \
            "0.0309524, 0.0441663, 0.0712364, 0.126119, 0.236336", \
            "0.0311622, 0.044273, 0.0712675, 0.126124, 0.236337", \
            "0.0346022, 0.0465646, 0.0723246, 0.12641, 0.236343", \
            "0.040194, 0.0508729, 0.0750523, 0.127751, 0.236884" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.125745, 0.138042, 0.158996, 0.196141, 0.266308", \
            "0.139202, 0.151465, 0.172403, 0.209561, 0.279746", \
            "0.160739, 0.172958, 0.193868, 0.231043, 0.301272", \
            "0.209584, 0.221767, 0.242668, 0.279888, 0.350206", \
            "0.265619, 0.278373, 0.299618, 0.336896, 0.407164" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0418283, 0.0525221, 0.0738361, 0.117521, 0.207815", \
            "0.0418421, 0.052542, 0.0738515, 0.117525, 0.207816", \
            "0.041896, 0.052606, 0.0739001, 0.117544, 0.207819", \
            "0.0423882, 0.0529974, 0.0741528, 0.117652, 0.207844", \
            "0.0475418, 0.0570092, 0.0766921, 0.118757, 0.208121" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.00387014, 0.0039256, 0.00397422, 0.00400196, 0.00401159", \
            "0.00379345, 0.00384474, 0.00389997, 0.00394269, 0.00396438", \
            "0.00371036, 0.00375773, 0.00381568, 0.00387111, 0.00390934", \
            "0.00364262, 0.00368161, 0.00373505, 0.00379557, 0.00384909", \
            "0.00363338, 0.00366418, 0.00371045, 0.00376868, 0.00382761" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.00334212, 0.00340165, 0.00346959, 0.00352284, 0.00355294", \
            "0.00327311, 0.00332913, 0.0033957, 0.00345159, 0.0034847", \
            "0.00322677, 0.00327601, 0.00333817, 0.00339712, 0.00343744", \
            "0.00317681, 0.0032153, 0.00327086, 0.00333447, 0.00338914", \
            "0.00317818, 0.00320591, 0.0032521, 0.00331307, 0.00337424" \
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
    cell_leakage_power : 2688.98;
    leakage_power () {
      value : 2329.1;
      when : "!LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 2329.1;
      when : "!LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 2381.54;
      when : "!LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 2381.54;
      when : "!LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 2381.54;
      when : "!LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 2381.54;
      when : "!LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 2434;
      when : "!LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 2434;
      when : "!LCK&D0&D1&CK";
    }
    leakage_power () {
      value : 2589.67;
      when : "LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 2589.67;
      when : "LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 2639.32;
      when : "LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 2639.32;
      when : "LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 2639.32;
      when : "LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 2639.32;
      when : "LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 2688.98;
      when : "LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 2688.98;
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
      capacitance : 0.00854097;
      rise_capacitance : 0.00847505;
      fall_capacitance : 0.0086069;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.182859;
      min_pulse_width_low : 0.197922;
      internal_power () {
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00587786, 0.00553086, 0.00550484");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0043019, 0.00389079, 0.00390771");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00140585;
      rise_capacitance : 0.00140585;
      fall_capacitance : 0.00140584;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.191406, 0.285156", \
            "0.244141, 0.337891" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0800781, 0.15625", \
            "0.0566406, 0.126953" \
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
            "-0.0722656, -0.154297", \
            "-0.212891, -0.300781" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, -0.0136719", \
            "0.015625, -0.0546875" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00133944;
      rise_capacitance : 0.00133944;
      fall_capacitance : 0.00133943;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.191406, 0.285156", \
            "0.244141, 0.337891" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0800781, 0.15625", \
            "0.0507812, 0.126953" \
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
            "-0.078125, -0.160156", \
            "-0.212891, -0.306641" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, -0.0136719", \
            "0.0214844, -0.0488281" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00117105;
      rise_capacitance : 0.00117105;
      fall_capacitance : 0.00117105;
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
            "0.155893, 0.230495, 0.289855, 0.393404, 0.593805", \
            "0.193577, 0.268087, 0.327382, 0.430965, 0.631447", \
            "0.306149, 0.379532, 0.438397, 0.541803, 0.742415" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0558167, 0.119213, 0.182206, 0.313758, 0.5918", \
            "0.0559729, 0.119319, 0.182301, 0.313787, 0.591814", \
            "0.0571423, 0.119348, 0.182151, 0.313667, 0.591781" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.193465, 0.257973, 0.298541, 0.358665, 0.458907", \
            "0.23066, 0.295233, 0.335815, 0.395965, 0.496224", \
            "0.327282, 0.392084, 0.432705, 0.492894, 0.59317" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.063887, 0.097054, 0.122478, 0.172393, 0.286669", \
            "0.0641062, 0.0971809, 0.122606, 0.172475, 0.286702", \
            "0.0645551, 0.0975316, 0.122879, 0.17263, 0.286756" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00868262, 0.00881353, 0.00894683, 0.00905736, 0.00913936", \
            "0.00870225, 0.00881519, 0.00893671, 0.00904646, 0.00914353", \
            "0.00900615, 0.00901622, 0.00909902, 0.00919431, 0.00931308" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0124722, 0.0121999, 0.0122295, 0.0122667, 0.0123148", \
            "0.0125647, 0.0122949, 0.0123157, 0.0123506, 0.0123961", \
            "0.0130418, 0.012766, 0.012776, 0.0128094, 0.0128492" \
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
            "0.15516, 0.229666, 0.288902, 0.392341, 0.592772", \
            "0.19292, 0.267383, 0.326565, 0.430018, 0.63051", \
            "0.305591, 0.379088, 0.437891, 0.541177, 0.741755" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0553447, 0.118761, 0.18169, 0.313303, 0.591516", \
            "0.0554765, 0.118885, 0.181827, 0.313351, 0.591529", \
            "0.0567085, 0.11902, 0.181747, 0.31328, 0.591509" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.19474, 0.25959, 0.300356, 0.360451, 0.460807", \
            "0.231755, 0.296638, 0.337405, 0.397508, 0.497869", \
            "0.327875, 0.392834, 0.433618, 0.493757, 0.594145" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0644071, 0.097218, 0.122468, 0.172244, 0.286504", \
            "0.0644836, 0.0972908, 0.122527, 0.172289, 0.28651", \
            "0.0647653, 0.0974853, 0.122685, 0.172363, 0.286548" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00853188, 0.00866279, 0.00879609, 0.00890662, 0.00898862", \
            "0.00855151, 0.00866445, 0.00878597, 0.00889572, 0.00899279", \
            "0.00885541, 0.00886548, 0.00894828, 0.00904357, 0.00916234" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0124406, 0.0121683, 0.0121979, 0.0122351, 0.0122832", \
            "0.0125331, 0.0122633, 0.0122841, 0.012319, 0.0123645", \
            "0.0130102, 0.0127344, 0.0127444, 0.0127778, 0.0128176" \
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
    cell_leakage_power : 4951.63;
    leakage_power () {
      value : 4488.35;
      when : "!LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4488.35;
      when : "!LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4540.79;
      when : "!LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4540.79;
      when : "!LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4540.79;
      when : "!LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4540.79;
      when : "!LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4593.24;
      when : "!LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4593.24;
      when : "!LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4540.79;
      when : "!LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4540.79;
      when : "!LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4593.24;
      when : "!LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4593.24;
      when : "!LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4593.24;
      when : "!LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4593.24;
      when : "!LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4645.68;
      when : "!LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4645.68;
      when : "!LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4540.79;
      when : "!LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4540.79;
      when : "!LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4593.24;
      when : "!LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4593.24;
      when : "!LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4593.24;
      when : "!LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4593.24;
      when : "!LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4645.68;
      when : "!LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4645.68;
      when : "!LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4593.24;
      when : "!LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4593.24;
      when : "!LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4645.68;
      when : "!LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4645.68;
      when : "!LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4645.68;
      when : "!LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4645.68;
      when : "!LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4698.13;
      when : "!LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4698.13;
      when : "!LCK&D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4753.01;
      when : "LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4753.01;
      when : "LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4802.66;
      when : "LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4802.66;
      when : "LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4802.66;
      when : "LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4802.66;
      when : "LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4852.32;
      when : "LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4852.32;
      when : "LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4802.66;
      when : "LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4802.66;
      when : "LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4852.32;
      when : "LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4852.32;
      when : "LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4852.32;
      when : "LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4852.32;
      when : "LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4901.97;
      when : "LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4901.97;
      when : "LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4802.66;
      when : "LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4802.66;
      when : "LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4852.32;
      when : "LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4852.32;
      when : "LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4852.32;
      when : "LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4852.32;
      when : "LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4901.97;
      when : "LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4901.97;
      when : "LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4852.32;
      when : "LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4852.32;
      when : "LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4901.97;
      when : "LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4901.97;
      when : "LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4901.97;
      when : "LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4901.97;
      when : "LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4951.63;
      when : "LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4951.63;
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
      capacitance : 0.0141158;
      rise_capacitance : 0.0139978;
      fall_capacitance : 0.0142337;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.186625;
      min_pulse_width_low : 0.201688;
      internal_power () {
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0105091, 0.0100171, 0.00970468");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0075354, 0.00686435, 0.0066169");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00140585;
      rise_capacitance : 0.00140585;
      fall_capacitance : 0.00140584;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.191406, 0.285156", \
            "0.244141, 0.337891" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0625, 0.138672", \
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
            "-0.0957031, -0.183594", \
            "-0.212891, -0.306641" \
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
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00133926;
      rise_capacitance : 0.00133926;
      fall_capacitance : 0.00133925;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.191406, 0.285156", \
            "0.244141, 0.337891" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0625, 0.132813", \
            "0.0273438, 0.0976562" \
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
            "-0.101562, -0.189453", \
            "-0.212891, -0.306641" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, -0.00195312", \
            "0.0449219, -0.0253906" \
          );
        }
      }
    }
    pin (D2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00140654;
      rise_capacitance : 0.00140654;
      fall_capacitance : 0.00140653;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.191406, 0.285156", \
            "0.244141, 0.337891" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0625, 0.138672", \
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
            "-0.0957031, -0.189453", \
            "-0.212891, -0.306641" \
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
    pin (D3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00133944;
      rise_capacitance : 0.00133944;
      fall_capacitance : 0.00133943;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.191406, 0.285156", \
            "0.244141, 0.337891" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0625, 0.138672", \
            "0.0273438, 0.0976562" \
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
            "-0.101562, -0.189453", \
            "-0.212891, -0.306641" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, -0.00195312", \
            "0.0449219, -0.0253906" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00224657;
      rise_capacitance : 0.00224657;
      fall_capacitance : 0.00224657;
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
            "0.15646, 0.231129, 0.290627, 0.394266, 0.594671", \
            "0.194231, 0.26892, 0.328366, 0.43203, 0.632511", \
            "0.310083, 0.38373, 0.442753, 0.546242, 0.746854" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0548316, 0.119386, 0.182508, 0.313946, 0.591833", \
            "0.0552252, 0.119569, 0.182608, 0.313989, 0.591853", \
            "0.0563635, 0.119556, 0.182432, 0.313846, 0.591819" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.226791, 0.290846, 0.331256, 0.391289, 0.491651", \
            "0.262311, 0.326421, 0.366824, 0.426865, 0.527236", \
            "0.372732, 0.437141, 0.477561, 0.537623, 0.637997" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0636734, 0.0969081, 0.122318, 0.172271, 0.286618", \
            "0.0637741, 0.0969862, 0.122398, 0.172326, 0.286637", \
            "0.064308, 0.0973267, 0.122686, 0.172515, 0.286708" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00910503, 0.0092393, 0.00937592, 0.00949555, 0.00955846", \
            "0.00911726, 0.00923492, 0.00935779, 0.00947837, 0.00955805", \
            "0.00943123, 0.00945086, 0.00953258, 0.00963731, 0.00974639" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0132429, 0.0129375, 0.0129787, 0.0130288, 0.0130767", \
            "0.013278, 0.0129782, 0.013015, 0.0130589, 0.0131028", \
            "0.0137814, 0.0134871, 0.0135183, 0.0135506, 0.0135821" \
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
            "0.155621, 0.229951, 0.289184, 0.39252, 0.592786", \
            "0.193438, 0.267813, 0.327007, 0.430369, 0.630703", \
            "0.309325, 0.382785, 0.441604, 0.544817, 0.745265" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0543642, 0.118672, 0.181594, 0.3132, 0.591682", \
            "0.0547384, 0.118838, 0.181743, 0.313247, 0.591697", \
            "0.0560163, 0.118973, 0.181677, 0.31317, 0.591678" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.228014, 0.292164, 0.33282, 0.39257, 0.49297", \
            "0.263432, 0.327625, 0.368264, 0.42802, 0.528428", \
            "0.37341, 0.437774, 0.478408, 0.538175, 0.638592" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.064079, 0.0968741, 0.121987, 0.171814, 0.28643", \
            "0.0641596, 0.0969265, 0.122049, 0.171856, 0.286443", \
            "0.0645223, 0.0971202, 0.122223, 0.171969, 0.2865" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00904605, 0.00918033, 0.00931694, 0.00943657, 0.00949948", \
            "0.00905828, 0.00917594, 0.00929881, 0.0094194, 0.00949907", \
            "0.00937225, 0.00939188, 0.0094736, 0.00957833, 0.00968742" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0132372, 0.0129318, 0.012973, 0.0130231, 0.013071", \
            "0.0132723, 0.0129725, 0.0130093, 0.0130532, 0.0130971", \
            "0.0137757, 0.0134814, 0.0135125, 0.0135449, 0.0135764" \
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
            "0.155838, 0.229845, 0.28917, 0.39251, 0.592922", \
            "0.193647, 0.2677, 0.326984, 0.430351, 0.63083", \
            "0.309518, 0.38265, 0.441558, 0.544772, 0.745364" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0545038, 0.118965, 0.181595, 0.313157, 0.591454", \
            "0.0548944, 0.119123, 0.181742, 0.313203, 0.591469", \
            "0.0561411, 0.119249, 0.18167, 0.313124, 0.591448" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.228117, 0.29206, 0.332564, 0.392582, 0.492803", \
            "0.263536, 0.32752, 0.368012, 0.428032, 0.52826", \
            "0.37352, 0.437675, 0.478162, 0.538193, 0.638428" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0641675, 0.0971794, 0.122056, 0.171839, 0.286266", \
            "0.0642546, 0.0972334, 0.122119, 0.171881, 0.286279", \
            "0.0646153, 0.0974319, 0.122297, 0.171994, 0.286335" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00905422, 0.00918849, 0.00932511, 0.00944474, 0.00950765", \
            "0.00906645, 0.00918411, 0.00930697, 0.00942756, 0.00950724", \
            "0.00938042, 0.00940005, 0.00948177, 0.0095865, 0.00969558" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0132395, 0.0129341, 0.0129753, 0.0130254, 0.0130734", \
            "0.0132746, 0.0129749, 0.0130117, 0.0130555, 0.0130995", \
            "0.0137781, 0.0134838, 0.0135149, 0.0135473, 0.0135787" \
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
            "0.155788, 0.230194, 0.289486, 0.392972, 0.593427", \
            "0.193629, 0.268091, 0.327341, 0.43084, 0.631346", \
            "0.309574, 0.383152, 0.442034, 0.54537, 0.745964" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0543571, 0.118727, 0.181773, 0.31337, 0.591531", \
            "0.0547352, 0.118898, 0.181914, 0.313418, 0.591549", \
            "0.0559229, 0.119028, 0.181845, 0.313352, 0.591529" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.228058, 0.29256, 0.333107, 0.393121, 0.493622", \
            "0.263475, 0.328024, 0.368559, 0.42858, 0.529086", \
            "0.37341, 0.438101, 0.478646, 0.538687, 0.639205" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0641882, 0.0971338, 0.122346, 0.172159, 0.286452", \
            "0.0642724, 0.0971815, 0.122398, 0.172194, 0.286469", \
            "0.0646059, 0.0973672, 0.122562, 0.172293, 0.286516" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00889304, 0.00902732, 0.00916393, 0.00928356, 0.00934647", \
            "0.00890527, 0.00902293, 0.0091458, 0.00926639, 0.00934606", \
            "0.00921924, 0.00923887, 0.00932059, 0.00942532, 0.00953441" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0132312, 0.0129258, 0.012967, 0.0130171, 0.013065", \
            "0.0132663, 0.0129665, 0.0130033, 0.0130472, 0.0130911", \
            "0.0137697, 0.0134754, 0.0135066, 0.0135389, 0.0135704" \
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
