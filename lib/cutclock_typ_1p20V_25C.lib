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
    cell_leakage_power : 83.243;
    leakage_power () {
      value : 83.243;
      when : "!CK";
    }
    leakage_power () {
      value : 59.891;
      when : "CK";
    }
    pin (CK) {
      direction : input;
      related_power_pin : VDDC;
      related_ground_pin : VSS;
      capacitance : 0.00181379;
      rise_capacitance : 0.0018134;
      fall_capacitance : 0.00181419;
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
            "0.0464756, 0.0532101, 0.066008, 0.0909411, 0.140323", \
            "0.0602604, 0.0669589, 0.0797734, 0.104792, 0.154273", \
            "0.0778758, 0.0846379, 0.097391, 0.122373, 0.17189", \
            "0.104887, 0.11208, 0.125019, 0.149972, 0.199403", \
            "0.127774, 0.135805, 0.14924, 0.174111, 0.223416" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0196114, 0.0281599, 0.0456909, 0.0812221, 0.152568", \
            "0.0197094, 0.0282217, 0.0457099, 0.0812227, 0.152567", \
            "0.0210394, 0.0290198, 0.0460287, 0.0812644, 0.152567", \
            "0.0253217, 0.0322757, 0.0480024, 0.0822206, 0.152922", \
            "0.0308408, 0.0369644, 0.0510819, 0.0837272, 0.153688" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0797938, 0.0873953, 0.100233, 0.122722, 0.164778", \
            "0.0932083, 0.100774, 0.113591, 0.136091, 0.17817", \
            "0.114138, 0.121675, 0.134482, 0.157008, 0.199134", \
            "0.156572, 0.164531, 0.177689, 0.200326, 0.242449", \
            "0.196875, 0.20573, 0.219897, 0.243423, 0.285998" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0257207, 0.0322243, 0.0450714, 0.0712322, 0.125274", \
            "0.0257457, 0.0322612, 0.0451012, 0.071244, 0.125276", \
            "0.0258828, 0.0323861, 0.045188, 0.0712819, 0.125285", \
            "0.0296863, 0.0354656, 0.0472466, 0.0722843, 0.125561", \
            "0.0359781, 0.0414653, 0.0524875, 0.076184, 0.12757" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.0047883, 0.00486084, 0.00493106, 0.00497748, 0.00499766", \
            "0.0046487, 0.00471334, 0.00479121, 0.00486273, 0.00490943", \
            "0.00456688, 0.00462131, 0.00469485, 0.00477504, 0.00484129", \
            "0.00455787, 0.00459489, 0.0046536, 0.00472971, 0.00480753", \
            "0.00464757, 0.00466844, 0.00471079, 0.00477574, 0.00485268" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.05, 0.0966, 0.2, 0.3294");
          index_2 ("0.002, 0.004, 0.008, 0.016, 0.032");
          values ( \
            "0.00406991, 0.004145, 0.00423274, 0.00430374, 0.00434553", \
            "0.00398269, 0.00404837, 0.00413061, 0.00420609, 0.00425622", \
            "0.00392988, 0.00398359, 0.0040592, 0.00414109, 0.00420648", \
            "0.00394959, 0.00398195, 0.00403993, 0.0041185, 0.00419713", \
            "0.00406244, 0.00407394, 0.00411182, 0.00417763, 0.00425647" \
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
    cell_leakage_power : 511.452;
    leakage_power () {
      value : 448.222;
      when : "!LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 448.222;
      when : "!LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 435.706;
      when : "!LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 435.706;
      when : "!LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 435.706;
      when : "!LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 435.706;
      when : "!LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 423.19;
      when : "!LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 423.19;
      when : "!LCK&D0&D1&CK";
    }
    leakage_power () {
      value : 511.452;
      when : "LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 511.452;
      when : "LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 494.704;
      when : "LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 494.704;
      when : "LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 494.704;
      when : "LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 494.704;
      when : "LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 477.956;
      when : "LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 477.956;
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
      capacitance : 0.00983359;
      rise_capacitance : 0.00976652;
      fall_capacitance : 0.00990066;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.122609;
      min_pulse_width_low : 0.122609;
      internal_power () {
        when : "D0&D1";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00788338, 0.00754818, 0.00788696");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00550632, 0.00512183, 0.00555035");
        }
      }
      internal_power () {
        when : "!D0&!D1";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00845211, 0.00812129, 0.0084826");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0050266, 0.00449641, 0.00488726");
        }
      }
      internal_power () {
        when : "(D0|D1)&(!D0|!D1)";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00816775, 0.00783474, 0.00818478");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00526646, 0.00480912, 0.0052188");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00529311;
      rise_capacitance : 0.00529292;
      fall_capacitance : 0.00529329;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.115234, 0.185547", \
            "0.162109, 0.226563" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0449219, 0.109375", \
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
            "-0.0371094, -0.0429687", \
            "-0.101562, -0.166016" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.00195312, 0.015625", \
            "0.00976563, -0.0371094" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00518131;
      rise_capacitance : 0.00518114;
      fall_capacitance : 0.00518148;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.115234, 0.185547", \
            "0.162109, 0.226563" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0449219, 0.109375", \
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
            "-0.0371094, -0.0371094", \
            "-0.101562, -0.160156" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.00195312, 0.00976563", \
            "0.00976563, -0.0371094" \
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
            "0.0963284, 0.143164, 0.18042, 0.246123, 0.373748", \
            "0.133046, 0.179601, 0.216733, 0.282428, 0.410149", \
            "0.232157, 0.281125, 0.317803, 0.383048, 0.510613" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0345981, 0.0750498, 0.115526, 0.200729, 0.38053", \
            "0.0346479, 0.0750262, 0.115528, 0.200741, 0.380528", \
            "0.043881, 0.0787489, 0.116771, 0.20088, 0.38052" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.129619, 0.171473, 0.19686, 0.233452, 0.293781", \
            "0.166041, 0.207964, 0.233341, 0.269943, 0.330287", \
            "0.238229, 0.279761, 0.305137, 0.341778, 0.40211" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0436448, 0.0630702, 0.0771416, 0.10597, 0.173917", \
            "0.0437763, 0.0631729, 0.0772248, 0.106047, 0.17392", \
            "0.0437392, 0.0631025, 0.0772794, 0.106095, 0.173985" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0110069, 0.0111352, 0.0113029, 0.0114506, 0.01157", \
            "0.0111149, 0.0111911, 0.011326, 0.011469, 0.0116167", \
            "0.0121764, 0.0119557, 0.0119985, 0.0120791, 0.0122235" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0166726, 0.0160556, 0.0160586, 0.016081, 0.0161365", \
            "0.0169827, 0.0163678, 0.0163563, 0.0163755, 0.0164261", \
            "0.0179343, 0.0172872, 0.0172596, 0.0172795, 0.0173216" \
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
            "0.0957954, 0.142561, 0.17974, 0.245385, 0.373026", \
            "0.132584, 0.179135, 0.216205, 0.281831, 0.409544", \
            "0.231739, 0.280831, 0.317475, 0.382659, 0.510197" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0342061, 0.0747641, 0.115224, 0.200473, 0.380351", \
            "0.0343142, 0.074779, 0.115255, 0.200477, 0.380355", \
            "0.0436951, 0.0785503, 0.116533, 0.200654, 0.380354" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.130487, 0.17251, 0.197971, 0.234524, 0.294925", \
            "0.166673, 0.20869, 0.234153, 0.270724, 0.331134", \
            "0.238594, 0.280176, 0.305644, 0.342244, 0.402663" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0438482, 0.0630856, 0.077048, 0.105854, 0.173785", \
            "0.0438797, 0.0631054, 0.0771114, 0.10588, 0.173794", \
            "0.0438354, 0.0630398, 0.0770997, 0.105915, 0.173842" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0108139, 0.0109421, 0.0111098, 0.0112575, 0.0113769", \
            "0.0109218, 0.0109981, 0.011133, 0.0112759, 0.0114237", \
            "0.0119833, 0.0117626, 0.0118055, 0.011886, 0.0120305" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0166034, 0.0159864, 0.0159893, 0.0160118, 0.0160673", \
            "0.0169135, 0.0162986, 0.0162871, 0.0163063, 0.0163569", \
            "0.0178651, 0.017218, 0.0171904, 0.0172103, 0.0172524" \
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
    cell_leakage_power : 940.031;
    leakage_power () {
      value : 853.494;
      when : "!LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 853.494;
      when : "!LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 840.978;
      when : "!LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 840.978;
      when : "!LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 840.978;
      when : "!LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 840.978;
      when : "!LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 828.463;
      when : "!LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 828.463;
      when : "!LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 840.978;
      when : "!LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 840.978;
      when : "!LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 828.463;
      when : "!LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 828.463;
      when : "!LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 828.463;
      when : "!LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 828.463;
      when : "!LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 815.947;
      when : "!LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 815.947;
      when : "!LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 840.978;
      when : "!LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 840.978;
      when : "!LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 828.463;
      when : "!LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 828.463;
      when : "!LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 828.463;
      when : "!LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 828.463;
      when : "!LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 815.946;
      when : "!LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 815.946;
      when : "!LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 828.463;
      when : "!LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 828.463;
      when : "!LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 815.947;
      when : "!LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 815.947;
      when : "!LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 815.947;
      when : "!LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 815.947;
      when : "!LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 803.43;
      when : "!LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 803.43;
      when : "!LCK&D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 940.031;
      when : "LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 940.031;
      when : "LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 923.283;
      when : "LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 923.283;
      when : "LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 923.283;
      when : "LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 923.283;
      when : "LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 906.536;
      when : "LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 906.536;
      when : "LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 923.283;
      when : "LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 923.283;
      when : "LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 906.536;
      when : "LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 906.536;
      when : "LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 906.535;
      when : "LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 906.535;
      when : "LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 889.788;
      when : "LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 889.788;
      when : "LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 923.283;
      when : "LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 923.283;
      when : "LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 906.536;
      when : "LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 906.536;
      when : "LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 906.535;
      when : "LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 906.535;
      when : "LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 889.788;
      when : "LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 889.788;
      when : "LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 906.535;
      when : "LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 906.535;
      when : "LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 889.788;
      when : "LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 889.788;
      when : "LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 889.788;
      when : "LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 889.788;
      when : "LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 873.04;
      when : "LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 873.04;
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
      capacitance : 0.016477;
      rise_capacitance : 0.0163563;
      fall_capacitance : 0.0165976;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.122609;
      min_pulse_width_low : 0.126375;
      internal_power () {
        when : "D0&D1&D2&D3";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0142681, 0.0136287, 0.0135799");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0100182, 0.00919175, 0.00922099");
        }
      }
      internal_power () {
        when : "!D0&!D1&!D2&!D3";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0155596, 0.0148597, 0.0148722");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00887306, 0.00773265, 0.00768944");
        }
      }
      internal_power () {
        when : "(D0|D1|D2|D3)&(!D0|!D1|!D2|!D3)";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0149138, 0.0142442, 0.014226");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00944562, 0.0084622, 0.00845521");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00529314;
      rise_capacitance : 0.00529292;
      fall_capacitance : 0.00529336;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.115234, 0.185547", \
            "0.167969, 0.238281" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0332031, 0.0976562", \
            "0.00976563, 0.0683594" \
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
            "-0.0488281, -0.078125", \
            "-0.101562, -0.166016" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00976563, 0.0273438", \
            "0.0390625, -0.0078125" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00518115;
      rise_capacitance : 0.00518096;
      fall_capacitance : 0.00518135;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.115234, 0.185547", \
            "0.167969, 0.238281" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0332031, 0.0917969", \
            "0.00976563, 0.0683594" \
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
            "-0.0429687, -0.0722656", \
            "-0.101562, -0.166016" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00976563, 0.0273438", \
            "0.0390625, -0.0078125" \
          );
        }
      }
    }
    pin (D2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00529379;
      rise_capacitance : 0.00529357;
      fall_capacitance : 0.00529401;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.115234, 0.185547", \
            "0.167969, 0.238281" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0332031, 0.0976562", \
            "0.00976563, 0.0683594" \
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
            "-0.0488281, -0.078125", \
            "-0.101562, -0.166016" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00976563, 0.0273438", \
            "0.0390625, -0.0078125" \
          );
        }
      }
    }
    pin (D3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00518134;
      rise_capacitance : 0.00518115;
      fall_capacitance : 0.00518154;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.115234, 0.185547", \
            "0.167969, 0.238281" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0332031, 0.0917969", \
            "0.00976563, 0.0683594" \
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
            "-0.0429687, -0.0722656", \
            "-0.101562, -0.166016" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00976563, 0.0273438", \
            "0.0390625, -0.0078125" \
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
            "0.0964995, 0.143253, 0.18059, 0.24634, 0.373968", \
            "0.133345, 0.179965, 0.217192, 0.282928, 0.410644", \
            "0.238165, 0.286664, 0.323394, 0.388713, 0.516298" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0337161, 0.0750439, 0.115657, 0.200828, 0.380545", \
            "0.0339675, 0.0750878, 0.115679, 0.200848, 0.380542", \
            "0.0424345, 0.0781981, 0.116626, 0.200917, 0.38053" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.149355, 0.190938, 0.216231, 0.252781, 0.313184", \
            "0.185504, 0.227163, 0.252453, 0.289005, 0.349419", \
            "0.279569, 0.32133, 0.34663, 0.383187, 0.443598" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0434077, 0.0629777, 0.077063, 0.105895, 0.173904", \
            "0.0435509, 0.0630849, 0.0771547, 0.105979, 0.173916", \
            "0.0439913, 0.0634472, 0.0773899, 0.106112, 0.17396" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0114427, 0.0115808, 0.0117533, 0.0119133, 0.0120104", \
            "0.0115412, 0.0116327, 0.0117696, 0.011924, 0.0120532", \
            "0.0126283, 0.0124344, 0.0124789, 0.0125716, 0.0127087" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0176067, 0.0169532, 0.0169743, 0.0170125, 0.0170617", \
            "0.0178202, 0.017176, 0.0171899, 0.0172171, 0.0172574", \
            "0.019064, 0.0183983, 0.0184032, 0.0184161, 0.0184391" \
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
            "0.0959261, 0.142429, 0.179594, 0.245188, 0.372718", \
            "0.132824, 0.179228, 0.216295, 0.281877, 0.409487", \
            "0.237547, 0.28596, 0.322565, 0.387741, 0.515241" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0333558, 0.074562, 0.115105, 0.200401, 0.380455", \
            "0.0336418, 0.0746401, 0.115163, 0.20041, 0.380461", \
            "0.0422373, 0.0778547, 0.116182, 0.200545, 0.380458" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.150162, 0.191727, 0.217116, 0.253468, 0.313943", \
            "0.186177, 0.227787, 0.25316, 0.289513, 0.349998", \
            "0.27994, 0.321581, 0.346963, 0.383313, 0.443799" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0435689, 0.0628282, 0.0767569, 0.105569, 0.173765", \
            "0.0436491, 0.0628752, 0.0768049, 0.10562, 0.173768", \
            "0.0440121, 0.0631608, 0.0769922, 0.105716, 0.173807" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0113583, 0.0114965, 0.011669, 0.011829, 0.0119261", \
            "0.0114569, 0.0115484, 0.0116853, 0.0118397, 0.0119689", \
            "0.012544, 0.0123501, 0.0123946, 0.0124873, 0.0126244" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0175845, 0.0169311, 0.0169522, 0.0169904, 0.0170396", \
            "0.0177981, 0.0171539, 0.0171678, 0.017195, 0.0172353", \
            "0.0190419, 0.0183762, 0.0183811, 0.018394, 0.018417" \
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
            "0.0961961, 0.142536, 0.179756, 0.245349, 0.372978", \
            "0.13307, 0.179305, 0.216426, 0.282007, 0.409715", \
            "0.237782, 0.285986, 0.322637, 0.387806, 0.515379" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.033499, 0.0747872, 0.115118, 0.200371, 0.380307", \
            "0.0338057, 0.0748542, 0.115168, 0.200385, 0.380312", \
            "0.0423194, 0.07806, 0.116179, 0.200515, 0.380307" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.150204, 0.191653, 0.216951, 0.253466, 0.313779", \
            "0.186214, 0.227708, 0.252995, 0.289507, 0.349828", \
            "0.279982, 0.321504, 0.346788, 0.383307, 0.443624" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0436229, 0.0630717, 0.0768163, 0.105596, 0.173667", \
            "0.0437035, 0.0631214, 0.0768662, 0.105647, 0.17367", \
            "0.0440594, 0.0634023, 0.0770492, 0.105742, 0.173709" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0113965, 0.0115347, 0.0117072, 0.0118671, 0.0119643", \
            "0.011495, 0.0115866, 0.0117235, 0.0118778, 0.0120071", \
            "0.0125822, 0.0123883, 0.0124328, 0.0125254, 0.0126625" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0175864, 0.016933, 0.0169541, 0.0169923, 0.0170415", \
            "0.0178, 0.0171558, 0.0171697, 0.0171969, 0.0172372", \
            "0.0190438, 0.0183781, 0.018383, 0.0183959, 0.0184189" \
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
            "0.0960137, 0.142585, 0.17979, 0.245462, 0.373115", \
            "0.132929, 0.179414, 0.216522, 0.282171, 0.40989", \
            "0.237778, 0.28627, 0.322926, 0.388167, 0.515735" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0333586, 0.0746184, 0.115217, 0.200491, 0.380354", \
            "0.0336495, 0.0746824, 0.115266, 0.20051, 0.380359", \
            "0.0421588, 0.07789, 0.116294, 0.200647, 0.380353" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.150198, 0.192016, 0.217371, 0.253887, 0.314377", \
            "0.186205, 0.228069, 0.253407, 0.289933, 0.35043", \
            "0.279957, 0.321833, 0.347174, 0.383702, 0.444208" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0436637, 0.0630535, 0.0770146, 0.105816, 0.173773", \
            "0.0437403, 0.0630952, 0.0770555, 0.105858, 0.173785", \
            "0.0441009, 0.0633759, 0.0772358, 0.105946, 0.173813" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0111746, 0.0113128, 0.0114853, 0.0116452, 0.0117424", \
            "0.0112731, 0.0113647, 0.0115016, 0.0116559, 0.0117852", \
            "0.0123603, 0.0121664, 0.0122109, 0.0123035, 0.0124407" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0175669, 0.0169134, 0.0169345, 0.0169727, 0.0170219", \
            "0.0177804, 0.0171362, 0.0171501, 0.0171773, 0.0172177", \
            "0.0190242, 0.0183586, 0.0183634, 0.0183763, 0.0183994" \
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
            "0.0014034, 0.00170706, 0.00174924, 0.00176639, 0.0017704", \
            "0.0013872, 0.00155501, 0.0016681, 0.0017334, 0.00175072", \
            "0.00196988, 0.00161552, 0.00161924, 0.00168723, 0.00171719", \
            "0.00514691, 0.00337152, 0.00261275, 0.00209499, 0.00195553", \
            "0.00977003, 0.0066683, 0.0049777, 0.00346739, 0.00290544" \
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
