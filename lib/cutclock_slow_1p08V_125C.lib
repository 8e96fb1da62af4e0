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
            "0.00333993, 0.00339946, 0.0034674, 0.00352064, 0.00355075", \
            "0.0032709, 0.00332692, 0.00339349, 0.00344938, 0.00348249", \
            "0.00322454, 0.00327378, 0.00333594, 0.00339489, 0.00343521", \
            "0.00317453, 0.00321303, 0.00326858, 0.00333219, 0.00338687", \
            "0.00317585, 0.00320357, 0.00324977, 0.00331073, 0.0033719" \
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
      value : 2315.72;
      when : "!LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 2315.72;
      when : "!LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 2374.7;
      when : "!LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 2374.7;
      when : "!LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 2374.7;
      when : "!LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 2374.7;
      when : "!LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 2433.68;
      when : "!LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 2433.68;
      when : "!LCK&D0&D1&CK";
    }
    leakage_power () {
      value : 2576.24;
      when : "LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 2576.24;
      when : "LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 2632.61;
      when : "LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 2632.61;
      when : "LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 2632.61;
      when : "LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 2632.61;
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
      capacitance : 0.00857164;
      rise_capacitance : 0.00857127;
      fall_capacitance : 0.008572;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.182859;
      min_pulse_width_low : 0.21675;
      internal_power () {
        when : "D0&D1";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00559875, 0.00524587, 0.0052162");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.004431, 0.00403539, 0.00405178");
        }
      }
      internal_power () {
        when : "!D0&!D1";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00616522, 0.00581919, 0.00579444");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00418096, 0.00375364, 0.00376854");
        }
      }
      internal_power () {
        when : "(D0|D1)&(!D0|!D1)";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00588198, 0.00553253, 0.00550532");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00430598, 0.00389451, 0.00391016");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00138608;
      rise_capacitance : 0.00138608;
      fall_capacitance : 0.00138608;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.203125, 0.296875", \
            "0.255859, 0.349609" \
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
            "-0.078125, -0.160156", \
            "-0.21875, -0.3125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, -0.0136719", \
            "0.015625, -0.0488281" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00131966;
      rise_capacitance : 0.00131966;
      fall_capacitance : 0.00131966;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.208984, 0.296875", \
            "0.255859, 0.349609" \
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
            "-0.0839844, -0.166016", \
            "-0.224609, -0.3125" \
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
            "0.155992, 0.23062, 0.289987, 0.39354, 0.593941", \
            "0.193636, 0.268164, 0.327464, 0.431049, 0.631532", \
            "0.306181, 0.379576, 0.438446, 0.541853, 0.742466" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0558471, 0.119244, 0.182228, 0.313769, 0.591803", \
            "0.0559982, 0.119344, 0.182315, 0.313796, 0.591817", \
            "0.0571577, 0.119364, 0.182163, 0.313673, 0.591783" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.193453, 0.257964, 0.298532, 0.358657, 0.4589", \
            "0.230637, 0.295211, 0.335793, 0.395944, 0.496204", \
            "0.327253, 0.392051, 0.432671, 0.49286, 0.593137" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0638883, 0.0970566, 0.122481, 0.172395, 0.28667", \
            "0.0641055, 0.0971817, 0.122607, 0.172477, 0.286703", \
            "0.064543, 0.0975268, 0.122877, 0.172631, 0.286756" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00868306, 0.00881368, 0.00894694, 0.00905752, 0.00913956", \
            "0.0087025, 0.00881527, 0.00893678, 0.00904655, 0.00914363", \
            "0.00900623, 0.00901622, 0.00909899, 0.00919428, 0.00931305" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0124645, 0.0121922, 0.0122218, 0.012259, 0.0123071", \
            "0.012558, 0.0122883, 0.0123092, 0.012344, 0.0123895", \
            "0.0130348, 0.0127591, 0.0127692, 0.0128025, 0.0128424" \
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
            "0.155256, 0.229788, 0.289032, 0.392474, 0.592906", \
            "0.192978, 0.267459, 0.326646, 0.430101, 0.630593", \
            "0.305622, 0.379131, 0.437939, 0.541227, 0.741805" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0553768, 0.118794, 0.181714, 0.313315, 0.59152", \
            "0.0555032, 0.118905, 0.181841, 0.313358, 0.591532", \
            "0.0567248, 0.119037, 0.18176, 0.313287, 0.591512" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.194729, 0.259581, 0.300347, 0.360443, 0.460799", \
            "0.231731, 0.296616, 0.337383, 0.397487, 0.497849", \
            "0.327845, 0.392801, 0.433584, 0.493723, 0.594112" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0644089, 0.0972209, 0.122471, 0.172246, 0.286505", \
            "0.0644837, 0.0972925, 0.122529, 0.172291, 0.286511", \
            "0.0647538, 0.0974809, 0.122684, 0.172362, 0.286548" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00853234, 0.00866296, 0.00879622, 0.0089068, 0.00898884", \
            "0.00855178, 0.00866455, 0.00878606, 0.00889582, 0.00899291", \
            "0.0088555, 0.0088655, 0.00894827, 0.00904356, 0.00916233" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.012433, 0.0121606, 0.0121903, 0.0122275, 0.0122755", \
            "0.0125265, 0.0122567, 0.0122776, 0.0123124, 0.012358", \
            "0.0130032, 0.0127276, 0.0127376, 0.012771, 0.0128108" \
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
      value : 4461.57;
      when : "!LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4461.57;
      when : "!LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4520.56;
      when : "!LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4520.56;
      when : "!LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4520.56;
      when : "!LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4520.56;
      when : "!LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4579.53;
      when : "!LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4579.53;
      when : "!LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4520.56;
      when : "!LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4520.56;
      when : "!LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4579.53;
      when : "!LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4579.53;
      when : "!LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4579.53;
      when : "!LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4579.53;
      when : "!LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4638.52;
      when : "!LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4638.52;
      when : "!LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4520.56;
      when : "!LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4520.56;
      when : "!LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4579.53;
      when : "!LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4579.53;
      when : "!LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4579.53;
      when : "!LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4579.53;
      when : "!LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4638.52;
      when : "!LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4638.52;
      when : "!LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4579.53;
      when : "!LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4579.53;
      when : "!LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4638.52;
      when : "!LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4638.52;
      when : "!LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4638.52;
      when : "!LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4638.52;
      when : "!LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4697.5;
      when : "!LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4697.5;
      when : "!LCK&D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4726.15;
      when : "LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4726.15;
      when : "LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4782.52;
      when : "LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4782.52;
      when : "LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4782.52;
      when : "LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4782.52;
      when : "LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4838.9;
      when : "LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4838.9;
      when : "LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4782.52;
      when : "LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4782.52;
      when : "LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4838.9;
      when : "LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4838.9;
      when : "LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4838.9;
      when : "LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4838.9;
      when : "LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4895.26;
      when : "LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4895.26;
      when : "LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4782.52;
      when : "LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4782.52;
      when : "LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4838.9;
      when : "LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4838.9;
      when : "LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4838.9;
      when : "LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4838.9;
      when : "LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4895.26;
      when : "LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4895.26;
      when : "LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4838.9;
      when : "LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4838.9;
      when : "LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4895.26;
      when : "LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4895.26;
      when : "LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4895.26;
      when : "LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4895.26;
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
      capacitance : 0.0141635;
      rise_capacitance : 0.0141631;
      fall_capacitance : 0.0141639;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.186625;
      min_pulse_width_low : 0.21675;
      internal_power () {
        when : "D0&D1&D2&D3";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00987387, 0.00939584, 0.00906846");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00786947, 0.0072219, 0.00698608");
        }
      }
      internal_power () {
        when : "!D0&!D1&!D2&!D3";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0111615, 0.0106466, 0.0103436");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00721973, 0.0065234, 0.00625973");
        }
      }
      internal_power () {
        when : "(D0|D1|D2|D3)&(!D0|!D1|!D2|!D3)";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0105177, 0.0100212, 0.00970604");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0075446, 0.00687265, 0.0066229");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00138608;
      rise_capacitance : 0.00138608;
      fall_capacitance : 0.00138608;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.203125, 0.296875", \
            "0.255859, 0.349609" \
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
            "-0.101562, -0.189453", \
            "-0.21875, -0.3125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00976563, -0.0078125", \
            "0.0390625, -0.0253906" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00131947;
      rise_capacitance : 0.00131947;
      fall_capacitance : 0.00131947;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.203125, 0.296875", \
            "0.255859, 0.349609" \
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
            "-0.107422, -0.195312", \
            "-0.224609, -0.318359" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, -0.00195312", \
            "0.0507812, -0.0195312" \
          );
        }
      }
    }
    pin (D2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00138677;
      rise_capacitance : 0.00138677;
      fall_capacitance : 0.00138677;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.203125, 0.296875", \
            "0.255859, 0.349609" \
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
            "-0.101562, -0.195312", \
            "-0.21875, -0.3125" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00976563, -0.0078125", \
            "0.0390625, -0.03125" \
          );
        }
      }
    }
    pin (D3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00131966;
      rise_capacitance : 0.00131966;
      fall_capacitance : 0.00131966;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.203125, 0.296875", \
            "0.255859, 0.349609" \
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
            "-0.107422, -0.195312", \
            "-0.224609, -0.318359" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, -0.00195312", \
            "0.0507812, -0.0195312" \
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
            "0.156557, 0.231255, 0.29076, 0.394402, 0.594808", \
            "0.194288, 0.268997, 0.328447, 0.432114, 0.632595", \
            "0.310115, 0.383777, 0.442803, 0.546294, 0.746906" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0548802, 0.119417, 0.182531, 0.313956, 0.591836", \
            "0.0552502, 0.119593, 0.182625, 0.313997, 0.591856", \
            "0.0563776, 0.119574, 0.182445, 0.313852, 0.591822" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.226787, 0.290844, 0.331255, 0.391289, 0.491652", \
            "0.262303, 0.326415, 0.366819, 0.426861, 0.527232", \
            "0.372709, 0.437117, 0.477537, 0.5376, 0.637975" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0636752, 0.0969107, 0.122321, 0.172273, 0.286619", \
            "0.063775, 0.0969886, 0.1224, 0.172328, 0.286638", \
            "0.0643025, 0.0973256, 0.122687, 0.172516, 0.286709" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00909805, 0.00923205, 0.00936864, 0.00948831, 0.00955127", \
            "0.00911171, 0.00922921, 0.00935207, 0.00947267, 0.00955237", \
            "0.00942536, 0.00944492, 0.00952663, 0.00963135, 0.00974044" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0132281, 0.0129227, 0.0129639, 0.013014, 0.013062", \
            "0.0132664, 0.0129667, 0.0130035, 0.0130473, 0.0130912", \
            "0.0137692, 0.0134749, 0.0135061, 0.0135384, 0.0135699" \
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
            "0.155716, 0.230074, 0.289315, 0.392653, 0.592921", \
            "0.193493, 0.267888, 0.327086, 0.430451, 0.630786", \
            "0.309356, 0.38283, 0.441653, 0.544868, 0.745317" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0543959, 0.118706, 0.181618, 0.313212, 0.591686", \
            "0.0547646, 0.118859, 0.181758, 0.313254, 0.5917", \
            "0.0560308, 0.118991, 0.181688, 0.313177, 0.59168" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.22801, 0.292163, 0.332819, 0.39257, 0.492971", \
            "0.263425, 0.327619, 0.36826, 0.428016, 0.528425", \
            "0.373386, 0.43775, 0.478384, 0.538152, 0.63857" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0640806, 0.0968766, 0.12199, 0.171816, 0.286431", \
            "0.0641604, 0.0969286, 0.122052, 0.171858, 0.286444", \
            "0.0645173, 0.0971195, 0.122224, 0.171971, 0.286501" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00903909, 0.00917309, 0.00930968, 0.00942935, 0.00949231", \
            "0.00905275, 0.00917025, 0.00929311, 0.00941371, 0.00949341", \
            "0.0093664, 0.00938596, 0.00946767, 0.00957239, 0.00968148" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0132224, 0.012917, 0.0129582, 0.0130083, 0.0130563", \
            "0.0132607, 0.012961, 0.0129978, 0.0130416, 0.0130855", \
            "0.0137635, 0.0134692, 0.0135004, 0.0135327, 0.0135642" \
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
            "0.155934, 0.22997, 0.289303, 0.392645, 0.593059", \
            "0.193704, 0.267775, 0.327065, 0.430434, 0.630914", \
            "0.30955, 0.382696, 0.441608, 0.544823, 0.745416" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0545353, 0.118999, 0.181619, 0.313168, 0.591458", \
            "0.0549205, 0.119149, 0.181757, 0.31321, 0.591472", \
            "0.0561556, 0.119267, 0.181681, 0.31313, 0.591451" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.228114, 0.292058, 0.332563, 0.392582, 0.492804", \
            "0.263529, 0.327514, 0.368008, 0.428028, 0.528256", \
            "0.373496, 0.437651, 0.478139, 0.53817, 0.638405" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0641693, 0.097182, 0.122058, 0.171841, 0.286267", \
            "0.0642555, 0.0972356, 0.122121, 0.171883, 0.28628", \
            "0.0646105, 0.0974312, 0.122297, 0.171995, 0.286336" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00904728, 0.00918128, 0.00931787, 0.00943753, 0.0095005", \
            "0.00906093, 0.00917844, 0.00930129, 0.0094219, 0.00950159", \
            "0.00937459, 0.00939414, 0.00947585, 0.00958058, 0.00968966" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0132248, 0.0129194, 0.0129606, 0.0130106, 0.0130586", \
            "0.013263, 0.0129633, 0.0130001, 0.0130439, 0.0130879", \
            "0.0137658, 0.0134716, 0.0135027, 0.0135351, 0.0135665" \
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
            "0.155883, 0.230318, 0.289618, 0.393107, 0.593562", \
            "0.193685, 0.268166, 0.327421, 0.430922, 0.631429", \
            "0.309606, 0.383197, 0.442083, 0.545421, 0.746016" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0543881, 0.11876, 0.181796, 0.313381, 0.591535", \
            "0.054761, 0.118923, 0.181928, 0.313427, 0.591552", \
            "0.0559372, 0.119045, 0.181856, 0.313358, 0.591532" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.228054, 0.292558, 0.333106, 0.393121, 0.493622", \
            "0.263468, 0.328019, 0.368554, 0.428576, 0.529083", \
            "0.373386, 0.438077, 0.478622, 0.538664, 0.639182" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0641898, 0.0971363, 0.122348, 0.172161, 0.286453", \
            "0.0642733, 0.0971837, 0.122401, 0.172196, 0.28647", \
            "0.0646009, 0.0973666, 0.122562, 0.172295, 0.286517" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00888609, 0.00902009, 0.00915668, 0.00927634, 0.00933931", \
            "0.00889974, 0.00901725, 0.00914011, 0.00926071, 0.0093404", \
            "0.0092134, 0.00923295, 0.00931466, 0.00941939, 0.00952847" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0132164, 0.012911, 0.0129522, 0.0130023, 0.0130503", \
            "0.0132547, 0.012955, 0.0129918, 0.0130356, 0.0130795", \
            "0.0137575, 0.0134632, 0.0134944, 0.0135267, 0.0135582" \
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
            "0.0270649, 0.136442, 0.335943, 0.890688, 1.46849", \
            "0.0562152, 0.171658, 0.371513, 0.926447, 1.5043", \
            "0.0966764, 0.278229, 0.478127, 1.03325, 1.61119", \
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
            "0.0012199, 0.00141134, 0.00143111, 0.00143885, 0.00144018", \
            "0.00110334, 0.00131819, 0.00138883, 0.00142291, 0.00143094", \
            "0.00125204, 0.00123726, 0.0013169, 0.0013859, 0.0014069", \
            "0.00237834, 0.00166633, 0.0014669, 0.00140209, 0.00140391", \
            "0.0041553, 0.00270412, 0.00210671, 0.00169344, 0.00158014" \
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
