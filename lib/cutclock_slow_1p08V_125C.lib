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
    cell_leakage_power : 2496.52;
    leakage_power () {
      value : 2189.32;
      when : "!LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 2189.32;
      when : "!LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 2094.16;
      when : "!LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 2094.16;
      when : "!LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 2094.16;
      when : "!LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 2094.16;
      when : "!LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 1999;
      when : "!LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 1999;
      when : "!LCK&D0&D1&CK";
    }
    leakage_power () {
      value : 2496.52;
      when : "LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 2496.52;
      when : "LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 2383.99;
      when : "LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 2383.99;
      when : "LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 2383.99;
      when : "LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 2383.99;
      when : "LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 2271.47;
      when : "LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 2271.47;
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
      capacitance : 0.0097363;
      rise_capacitance : 0.00973584;
      fall_capacitance : 0.00973675;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.182859;
      min_pulse_width_low : 0.212984;
      internal_power () {
        when : "D0&D1";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00649752, 0.00612934, 0.00609741");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00469236, 0.00427185, 0.00425353");
        }
      }
      internal_power () {
        when : "!D0&!D1";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0069182, 0.00655595, 0.00653604");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00432325, 0.00379112, 0.0037148");
        }
      }
      internal_power () {
        when : "(D0|D1)&(!D0|!D1)";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00670786, 0.00634264, 0.00631672");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0045078, 0.00403148, 0.00398416");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00523369;
      rise_capacitance : 0.00523328;
      fall_capacitance : 0.0052341;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.185547, 0.255859", \
            "0.244141, 0.308594" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0742188, 0.138672", \
            "0.0507812, 0.109375" \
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
            "-0.0488281, -0.0488281", \
            "-0.130859, -0.189453" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, 0.00390625", \
            "0.0214844, -0.03125" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00512191;
      rise_capacitance : 0.0051215;
      fall_capacitance : 0.00512231;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.185547, 0.255859", \
            "0.244141, 0.308594" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0742188, 0.138672", \
            "0.0507812, 0.109375" \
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
            "-0.0488281, -0.0429687", \
            "-0.130859, -0.183594" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, 0.00390625", \
            "0.0273438, -0.0253906" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00117388;
      rise_capacitance : 0.00117388;
      fall_capacitance : 0.00117388;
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
            "0.156315, 0.231037, 0.29038, 0.393884, 0.59425", \
            "0.194041, 0.268632, 0.327891, 0.431417, 0.631862", \
            "0.307285, 0.380735, 0.439577, 0.542937, 0.743517" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0560322, 0.119298, 0.182201, 0.313691, 0.591745", \
            "0.0561761, 0.119378, 0.182239, 0.313698, 0.591748", \
            "0.0573109, 0.11939, 0.182131, 0.313593, 0.591724" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.19644, 0.261017, 0.301482, 0.361397, 0.461403", \
            "0.2338, 0.298441, 0.338901, 0.398836, 0.498854", \
            "0.329953, 0.394792, 0.435298, 0.49527, 0.595305" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0645764, 0.0971567, 0.122289, 0.171961, 0.286251", \
            "0.0647502, 0.0972861, 0.122409, 0.172044, 0.286275", \
            "0.0652253, 0.0975866, 0.122639, 0.172178, 0.286328" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00877057, 0.00890241, 0.0090349, 0.00914588, 0.00922663", \
            "0.00879177, 0.00890522, 0.00902607, 0.00913628, 0.00923243", \
            "0.00909508, 0.00910429, 0.00918638, 0.00928186, 0.00940036" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0124765, 0.0121949, 0.0122229, 0.0122602, 0.0123083", \
            "0.0125804, 0.0123013, 0.0123206, 0.0123556, 0.0124012", \
            "0.0130566, 0.0127727, 0.0127815, 0.0128146, 0.0128545" \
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
            "0.155284, 0.229856, 0.289068, 0.39246, 0.592859", \
            "0.193106, 0.267595, 0.326733, 0.43013, 0.630587", \
            "0.306555, 0.380087, 0.438862, 0.5421, 0.742651" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0554566, 0.118797, 0.181653, 0.313232, 0.591464", \
            "0.055587, 0.118868, 0.181742, 0.313248, 0.591463", \
            "0.0568527, 0.119044, 0.181711, 0.313207, 0.591456" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.197825, 0.262741, 0.303374, 0.36325, 0.463355", \
            "0.234984, 0.299925, 0.340561, 0.400452, 0.500569", \
            "0.330652, 0.395658, 0.436313, 0.496228, 0.596364" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0649839, 0.0973087, 0.122264, 0.171816, 0.28607", \
            "0.065149, 0.0973545, 0.122326, 0.171842, 0.286095", \
            "0.0653948, 0.0975291, 0.12244, 0.171916, 0.286101" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0085943, 0.00872615, 0.00885863, 0.00896961, 0.00905037", \
            "0.0086155, 0.00872895, 0.0088498, 0.00896001, 0.00905616", \
            "0.00891881, 0.00892802, 0.00901011, 0.00910559, 0.00922409" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0124446, 0.0121631, 0.012191, 0.0122284, 0.0122765", \
            "0.0125485, 0.0122694, 0.0122887, 0.0123238, 0.0123694", \
            "0.0130247, 0.0127408, 0.0127497, 0.0127827, 0.0128227" \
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
    cell_leakage_power : 4566.28;
    leakage_power () {
      value : 4193.72;
      when : "!LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4193.72;
      when : "!LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4098.56;
      when : "!LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4098.56;
      when : "!LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4098.56;
      when : "!LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4098.56;
      when : "!LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4003.4;
      when : "!LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4003.4;
      when : "!LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4098.56;
      when : "!LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4098.56;
      when : "!LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4003.4;
      when : "!LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4003.4;
      when : "!LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4003.4;
      when : "!LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4003.4;
      when : "!LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 3908.25;
      when : "!LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 3908.25;
      when : "!LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4098.56;
      when : "!LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4098.56;
      when : "!LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4003.4;
      when : "!LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4003.4;
      when : "!LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4003.4;
      when : "!LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4003.4;
      when : "!LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 3908.25;
      when : "!LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 3908.25;
      when : "!LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4003.4;
      when : "!LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4003.4;
      when : "!LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 3908.25;
      when : "!LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 3908.25;
      when : "!LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 3908.25;
      when : "!LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 3908.25;
      when : "!LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 3813.1;
      when : "!LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 3813.1;
      when : "!LCK&D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4566.28;
      when : "LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4566.28;
      when : "LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4453.75;
      when : "LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4453.75;
      when : "LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4453.75;
      when : "LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4453.75;
      when : "LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4341.23;
      when : "LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4341.23;
      when : "LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4453.75;
      when : "LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4453.75;
      when : "LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4341.23;
      when : "LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4341.23;
      when : "LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4341.23;
      when : "LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4341.23;
      when : "LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4228.7;
      when : "LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4228.7;
      when : "LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4453.75;
      when : "LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4453.75;
      when : "LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4341.23;
      when : "LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4341.23;
      when : "LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4341.23;
      when : "LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4341.23;
      when : "LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4228.7;
      when : "LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4228.7;
      when : "LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 4341.23;
      when : "LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 4341.23;
      when : "LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 4228.7;
      when : "LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 4228.7;
      when : "LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 4228.7;
      when : "LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 4228.7;
      when : "LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 4116.18;
      when : "LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 4116.18;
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
      capacitance : 0.0163981;
      rise_capacitance : 0.0163975;
      fall_capacitance : 0.0163987;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.182859;
      min_pulse_width_low : 0.220516;
      internal_power () {
        when : "D0&D1&D2&D3";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0116241, 0.0111359, 0.0108077");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00839899, 0.00772604, 0.00740766");
        }
      }
      internal_power () {
        when : "!D0&!D1&!D2&!D3";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0125997, 0.012051, 0.0117638");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00750567, 0.00660239, 0.00616157");
        }
      }
      internal_power () {
        when : "(D0|D1|D2|D3)&(!D0|!D1|!D2|!D3)";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0121119, 0.0115934, 0.0112858");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00795233, 0.00716422, 0.00678461");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00523373;
      rise_capacitance : 0.00523328;
      fall_capacitance : 0.00523417;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.191406, 0.261719", \
            "0.25, 0.320313" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0566406, 0.121094", \
            "0.0273438, 0.0859375" \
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
            "-0.0664062, -0.113281", \
            "-0.136719, -0.195312" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, 0.0214844", \
            "0.0566406, 0.00390625" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00512175;
      rise_capacitance : 0.00512131;
      fall_capacitance : 0.00512218;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.191406, 0.261719", \
            "0.25, 0.314453" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0566406, 0.121094", \
            "0.0332031, 0.0859375" \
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
            "-0.0664062, -0.107422", \
            "-0.130859, -0.195312" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, 0.0214844", \
            "0.0625, 0.00390625" \
          );
        }
      }
    }
    pin (D2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00523438;
      rise_capacitance : 0.00523393;
      fall_capacitance : 0.00523482;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.191406, 0.261719", \
            "0.25, 0.320313" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0566406, 0.121094", \
            "0.0273438, 0.0859375" \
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
            "-0.0664062, -0.113281", \
            "-0.136719, -0.195312" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, 0.0214844", \
            "0.0566406, 0.00390625" \
          );
        }
      }
    }
    pin (D3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00512194;
      rise_capacitance : 0.0051215;
      fall_capacitance : 0.00512237;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.191406, 0.261719", \
            "0.25, 0.314453" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0566406, 0.121094", \
            "0.0332031, 0.0859375" \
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
            "-0.0664062, -0.107422", \
            "-0.130859, -0.195312" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.015625, 0.0214844", \
            "0.0625, 0.00390625" \
          );
        }
      }
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00225222;
      rise_capacitance : 0.00225222;
      fall_capacitance : 0.00225222;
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
            "0.156147, 0.230779, 0.290247, 0.393835, 0.594202", \
            "0.193899, 0.268545, 0.327944, 0.431549, 0.631987", \
            "0.310409, 0.384145, 0.443149, 0.546587, 0.747159" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0546267, 0.119347, 0.18244, 0.313865, 0.591772", \
            "0.0550559, 0.119491, 0.182499, 0.313875, 0.591776", \
            "0.056469, 0.119637, 0.182422, 0.313774, 0.591757" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.229889, 0.294022, 0.334328, 0.39416, 0.494282", \
            "0.265523, 0.329706, 0.370007, 0.429848, 0.52998", \
            "0.376011, 0.44045, 0.48077, 0.540628, 0.640761" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0642904, 0.0970076, 0.122123, 0.171852, 0.286211", \
            "0.0644136, 0.097079, 0.122213, 0.171901, 0.286234", \
            "0.0648656, 0.0973852, 0.122468, 0.172075, 0.286286" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00910524, 0.009242, 0.00937784, 0.00949742, 0.00955832", \
            "0.00911485, 0.00923483, 0.00935699, 0.00947759, 0.0095554", \
            "0.00943289, 0.00945312, 0.0095344, 0.00963935, 0.00974724" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0131573, 0.0128436, 0.0128833, 0.0129328, 0.0129808", \
            "0.013193, 0.0128847, 0.01292, 0.0129633, 0.0130072", \
            "0.0137099, 0.0134074, 0.0134373, 0.013469, 0.0135003" \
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
            "0.155034, 0.229237, 0.288423, 0.391707, 0.591937", \
            "0.192843, 0.267089, 0.326222, 0.429521, 0.629815", \
            "0.309438, 0.382923, 0.44171, 0.54487, 0.745282" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.05406, 0.118526, 0.181462, 0.313096, 0.591619", \
            "0.0544285, 0.118685, 0.181591, 0.313123, 0.591617", \
            "0.0560362, 0.118983, 0.181619, 0.313083, 0.591615" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.231171, 0.295393, 0.335927, 0.39548, 0.495649", \
            "0.266715, 0.330968, 0.371491, 0.431047, 0.531223", \
            "0.376777, 0.441173, 0.481687, 0.54124, 0.641419" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0646769, 0.096951, 0.12181, 0.171374, 0.286024", \
            "0.0647532, 0.0970016, 0.121864, 0.171415, 0.286036", \
            "0.065023, 0.0971518, 0.121997, 0.171535, 0.286065" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00902097, 0.00915774, 0.00929358, 0.00941315, 0.00947405", \
            "0.00903058, 0.00915057, 0.00927272, 0.00939332, 0.00947113", \
            "0.00934863, 0.00936885, 0.00945014, 0.00955508, 0.00966297" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0131522, 0.0128385, 0.0128781, 0.0129277, 0.0129756", \
            "0.0131878, 0.0128795, 0.0129149, 0.0129581, 0.013002", \
            "0.0137048, 0.0134023, 0.0134321, 0.0134639, 0.0134952" \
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
            "0.155558, 0.229522, 0.288808, 0.392094, 0.592469", \
            "0.193346, 0.267346, 0.326577, 0.429879, 0.630317", \
            "0.309864, 0.383075, 0.441955, 0.545116, 0.74567" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0543182, 0.118906, 0.181508, 0.313062, 0.591392", \
            "0.0547272, 0.119045, 0.181626, 0.313086, 0.591391", \
            "0.0562307, 0.119323, 0.181634, 0.313045, 0.591387" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.231233, 0.29525, 0.335648, 0.395455, 0.495441", \
            "0.266774, 0.330823, 0.371209, 0.431019, 0.531011", \
            "0.376826, 0.441015, 0.481394, 0.541202, 0.641194" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0647654, 0.097272, 0.121885, 0.171404, 0.285864", \
            "0.0648421, 0.0973247, 0.121941, 0.171445, 0.285876", \
            "0.065109, 0.0974801, 0.122077, 0.171564, 0.285901" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0090531, 0.00918987, 0.00932571, 0.00944528, 0.00950618", \
            "0.00906271, 0.0091827, 0.00930485, 0.00942545, 0.00950326", \
            "0.00938076, 0.00940099, 0.00948227, 0.00958722, 0.0096951" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.013154, 0.0128402, 0.0128799, 0.0129294, 0.0129774", \
            "0.0131896, 0.0128813, 0.0129166, 0.0129599, 0.0130038", \
            "0.0137066, 0.013404, 0.0134339, 0.0134656, 0.013497" \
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
            "0.155189, 0.229476, 0.288719, 0.392154, 0.592572", \
            "0.193027, 0.267363, 0.32655, 0.429986, 0.630453", \
            "0.309684, 0.38329, 0.442138, 0.545421, 0.74598" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0540692, 0.118583, 0.181641, 0.313264, 0.591469", \
            "0.0544423, 0.118733, 0.181761, 0.313291, 0.591469", \
            "0.0559531, 0.119037, 0.181784, 0.313262, 0.591466" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.231217, 0.295785, 0.336229, 0.396043, 0.496293", \
            "0.266759, 0.331365, 0.371803, 0.431621, 0.531876", \
            "0.376778, 0.441509, 0.481942, 0.541768, 0.642027" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0647859, 0.0972134, 0.122155, 0.171724, 0.28604", \
            "0.0648603, 0.0972586, 0.122201, 0.171756, 0.286047", \
            "0.0651055, 0.0974095, 0.122345, 0.171871, 0.286079" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.00886743, 0.0090042, 0.00914004, 0.00925962, 0.00932051", \
            "0.00887705, 0.00899703, 0.00911918, 0.00923978, 0.00931759", \
            "0.00919509, 0.00921532, 0.0092966, 0.00940155, 0.00950944" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.013146, 0.0128323, 0.012872, 0.0129215, 0.0129695", \
            "0.0131817, 0.0128734, 0.0129087, 0.012952, 0.0129959", \
            "0.0136986, 0.0133961, 0.013426, 0.0134577, 0.013489" \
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
