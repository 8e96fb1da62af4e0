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
            "0.0932084, 0.100774, 0.113591, 0.136091, 0.17817", \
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
            "0.00407013, 0.00414522, 0.00423296, 0.00430396, 0.00434575", \
            "0.00398291, 0.00404859, 0.00413084, 0.00420631, 0.00425644", \
            "0.00393011, 0.00398382, 0.00405943, 0.00414132, 0.0042067", \
            "0.00394982, 0.00398218, 0.00404016, 0.00411873, 0.00419736", \
            "0.00406267, 0.00407418, 0.00411206, 0.00417786, 0.00425671" \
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
    cell_leakage_power : 607.121;
    leakage_power () {
      value : 558.181;
      when : "!LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 558.181;
      when : "!LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 526.771;
      when : "!LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 526.771;
      when : "!LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 526.771;
      when : "!LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 526.771;
      when : "!LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 495.361;
      when : "!LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 495.361;
      when : "!LCK&D0&D1&CK";
    }
    leakage_power () {
      value : 607.121;
      when : "LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 607.121;
      when : "LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 571.287;
      when : "LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 571.287;
      when : "LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 571.287;
      when : "LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 571.287;
      when : "LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 535.454;
      when : "LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 535.454;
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
      capacitance : 0.00867947;
      rise_capacitance : 0.00861135;
      fall_capacitance : 0.00874758;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.122609;
      min_pulse_width_low : 0.133906;
      internal_power () {
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00713916, 0.00681577, 0.00715232");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00505944, 0.00470307, 0.00517864");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00137354;
      rise_capacitance : 0.00137355;
      fall_capacitance : 0.00137353;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.138672, 0.232422", \
            "0.203125, 0.296875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0507812, 0.126953", \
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
            "-0.0839844, -0.177734", \
            "-0.189453, -0.283203" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.00195312, -0.0253906", \
            "0.00390625, -0.0664062" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00130713;
      rise_capacitance : 0.00130714;
      fall_capacitance : 0.00130712;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.138672, 0.232422", \
            "0.203125, 0.296875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0507812, 0.126953", \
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
            "-0.0839844, -0.177734", \
            "-0.189453, -0.283203" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.00195312, -0.0253906", \
            "0.00390625, -0.0664062" \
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
            "0.0959486, 0.142712, 0.179983, 0.245715, 0.37336", \
            "0.132469, 0.178957, 0.216107, 0.281836, 0.409577", \
            "0.231137, 0.280155, 0.316851, 0.382112, 0.509693" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0344004, 0.0750065, 0.115542, 0.200777, 0.380563", \
            "0.0344444, 0.0750007, 0.115561, 0.200783, 0.380568", \
            "0.0440267, 0.0787879, 0.116811, 0.200911, 0.380549" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.127839, 0.169717, 0.195194, 0.231939, 0.292433", \
            "0.164162, 0.20611, 0.231596, 0.268356, 0.328863", \
            "0.236879, 0.278503, 0.303949, 0.340728, 0.401231" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0433225, 0.0630638, 0.0772993, 0.106248, 0.174224", \
            "0.0435382, 0.063207, 0.0774281, 0.106327, 0.174247", \
            "0.0435135, 0.063139, 0.0774789, 0.106396, 0.174278" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0108985, 0.0110265, 0.0111953, 0.0113422, 0.011463", \
            "0.0110041, 0.0110816, 0.0112175, 0.0113598, 0.0115083", \
            "0.0120717, 0.0118509, 0.0118947, 0.0119755, 0.0121203" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0166869, 0.0160815, 0.0160871, 0.0161095, 0.0161654", \
            "0.0169742, 0.0163712, 0.0163621, 0.0163815, 0.0164323", \
            "0.017939, 0.0172999, 0.017274, 0.0172943, 0.0173366" \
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
            "0.0955596, 0.14228, 0.179476, 0.24515, 0.37281", \
            "0.132129, 0.178636, 0.215726, 0.281385, 0.409118", \
            "0.230785, 0.279926, 0.316588, 0.381789, 0.509339" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0341241, 0.0747411, 0.115249, 0.200524, 0.380382", \
            "0.0341458, 0.0747661, 0.115292, 0.200529, 0.380392", \
            "0.0438358, 0.0785839, 0.116569, 0.200684, 0.380381" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.128646, 0.170689, 0.196265, 0.232976, 0.293545", \
            "0.164727, 0.206798, 0.232372, 0.269087, 0.329667", \
            "0.237203, 0.278851, 0.304395, 0.341138, 0.401731" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.043617, 0.0631225, 0.0772571, 0.106135, 0.174108", \
            "0.0437002, 0.0631967, 0.0773156, 0.106192, 0.174108", \
            "0.0435941, 0.0630464, 0.0773151, 0.106203, 0.174143" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0107349, 0.0108628, 0.0110317, 0.0111786, 0.0112994", \
            "0.0108404, 0.010918, 0.0110538, 0.0111962, 0.0113447", \
            "0.0119081, 0.0116872, 0.011731, 0.0118118, 0.0119566" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0166173, 0.0160119, 0.0160175, 0.0160399, 0.0160958", \
            "0.0169046, 0.0163016, 0.0162925, 0.0163119, 0.0163627", \
            "0.0178693, 0.0172303, 0.0172044, 0.0172247, 0.017267" \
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
    cell_leakage_power : 1133.86;
    leakage_power () {
      value : 1075.55;
      when : "!LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1075.55;
      when : "!LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1044.14;
      when : "!LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1044.14;
      when : "!LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1044.14;
      when : "!LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1044.14;
      when : "!LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1012.73;
      when : "!LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1012.73;
      when : "!LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1044.14;
      when : "!LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1044.14;
      when : "!LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1012.73;
      when : "!LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1012.73;
      when : "!LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1012.73;
      when : "!LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1012.73;
      when : "!LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 981.318;
      when : "!LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 981.318;
      when : "!LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1044.14;
      when : "!LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1044.14;
      when : "!LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1012.73;
      when : "!LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1012.73;
      when : "!LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1012.73;
      when : "!LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1012.73;
      when : "!LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 981.318;
      when : "!LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 981.318;
      when : "!LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1012.73;
      when : "!LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1012.73;
      when : "!LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 981.318;
      when : "!LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 981.318;
      when : "!LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 981.318;
      when : "!LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 981.318;
      when : "!LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 949.908;
      when : "!LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 949.908;
      when : "!LCK&D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1133.86;
      when : "LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1133.86;
      when : "LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1098.03;
      when : "LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1098.03;
      when : "LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1098.03;
      when : "LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1098.03;
      when : "LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1062.19;
      when : "LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1062.19;
      when : "LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1098.03;
      when : "LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1098.03;
      when : "LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1062.19;
      when : "LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1062.19;
      when : "LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1062.19;
      when : "LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1062.19;
      when : "LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1026.36;
      when : "LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1026.36;
      when : "LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1098.03;
      when : "LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1098.03;
      when : "LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1062.19;
      when : "LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1062.19;
      when : "LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1062.19;
      when : "LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1062.19;
      when : "LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1026.36;
      when : "LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1026.36;
      when : "LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1062.19;
      when : "LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1062.19;
      when : "LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1026.36;
      when : "LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1026.36;
      when : "LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1026.36;
      when : "LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1026.36;
      when : "LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 990.528;
      when : "LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 990.528;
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
      capacitance : 0.0142683;
      rise_capacitance : 0.0141458;
      fall_capacitance : 0.0143908;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.122609;
      min_pulse_width_low : 0.133906;
      internal_power () {
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0129219, 0.0122562, 0.0122299");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0090156, 0.0082182, 0.00837871");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00137354;
      rise_capacitance : 0.00137355;
      fall_capacitance : 0.00137353;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.138672, 0.232422", \
            "0.203125, 0.296875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.115234", \
            "0.0214844, 0.0917969" \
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
            "-0.0898437, -0.183594", \
            "-0.189453, -0.283203" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, -0.0195312", \
            "0.0214844, -0.0429687" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00130695;
      rise_capacitance : 0.00130696;
      fall_capacitance : 0.00130694;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.138672, 0.232422", \
            "0.203125, 0.296875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.115234", \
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
            "-0.0898437, -0.183594", \
            "-0.189453, -0.283203" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, -0.0195312", \
            "0.0273438, -0.0429687" \
          );
        }
      }
    }
    pin (D2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00137423;
      rise_capacitance : 0.00137424;
      fall_capacitance : 0.00137422;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.138672, 0.232422", \
            "0.203125, 0.296875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.115234", \
            "0.0214844, 0.0917969" \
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
            "-0.0898437, -0.183594", \
            "-0.189453, -0.283203" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, -0.0195312", \
            "0.0214844, -0.0429687" \
          );
        }
      }
    }
    pin (D3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00130713;
      rise_capacitance : 0.00130714;
      fall_capacitance : 0.00130712;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.138672, 0.232422", \
            "0.203125, 0.296875" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0390625, 0.115234", \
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
            "-0.0898437, -0.183594", \
            "-0.189453, -0.283203" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, -0.0195312", \
            "0.0273438, -0.0429687" \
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
            "0.0965105, 0.143276, 0.18063, 0.246411, 0.374063", \
            "0.133217, 0.179813, 0.217057, 0.282828, 0.41057", \
            "0.237706, 0.286176, 0.322918, 0.38826, 0.515865" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0337997, 0.0750617, 0.115692, 0.200878, 0.380584", \
            "0.0339833, 0.0750623, 0.115705, 0.200902, 0.380586", \
            "0.0424194, 0.0781733, 0.116639, 0.200952, 0.380556" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.14762, 0.189223, 0.214595, 0.251282, 0.311856", \
            "0.183585, 0.225261, 0.250634, 0.287334, 0.347914", \
            "0.27773, 0.319478, 0.344862, 0.381571, 0.442149" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.043116, 0.0629837, 0.0772221, 0.106183, 0.174195", \
            "0.0432839, 0.063071, 0.0773043, 0.106249, 0.174225", \
            "0.0437292, 0.0634172, 0.077546, 0.106388, 0.174274" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0114623, 0.0115974, 0.0117709, 0.0119306, 0.0120301", \
            "0.0115644, 0.0116542, 0.0117919, 0.0119459, 0.0120771", \
            "0.0126465, 0.0124525, 0.0124975, 0.0125899, 0.0127281" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0177546, 0.0171115, 0.0171349, 0.0171742, 0.0172237", \
            "0.0179569, 0.0173239, 0.01734, 0.0173682, 0.0174089", \
            "0.0191857, 0.0185296, 0.0185361, 0.0185503, 0.0185737" \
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
            "0.0960695, 0.142629, 0.179819, 0.245444, 0.372998", \
            "0.132811, 0.179233, 0.216326, 0.281943, 0.409578", \
            "0.237177, 0.285578, 0.3222, 0.3874, 0.514919" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0335015, 0.0746254, 0.115167, 0.200458, 0.380495", \
            "0.0337142, 0.0746712, 0.115217, 0.200475, 0.380505", \
            "0.04223, 0.0778377, 0.116201, 0.200583, 0.380487" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.148378, 0.18996, 0.215443, 0.251947, 0.312584", \
            "0.184206, 0.22583, 0.251306, 0.287815, 0.34846", \
            "0.278059, 0.319673, 0.345151, 0.381658, 0.442307" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0433408, 0.0628335, 0.0769158, 0.105829, 0.174076", \
            "0.0434458, 0.0628856, 0.0769891, 0.105875, 0.174092", \
            "0.0437712, 0.0631427, 0.0771611, 0.105977, 0.174129" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0114073, 0.0115423, 0.0117159, 0.0118755, 0.0119751", \
            "0.0115093, 0.0115992, 0.0117368, 0.0118909, 0.0120221", \
            "0.0125915, 0.0123975, 0.0124425, 0.0125349, 0.0126731" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0177317, 0.0170887, 0.0171121, 0.0171513, 0.0172008", \
            "0.017934, 0.017301, 0.0173171, 0.0173454, 0.0173861", \
            "0.0191629, 0.0185068, 0.0185132, 0.0185274, 0.0185508" \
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
            "0.0961902, 0.142546, 0.179788, 0.245413, 0.373066", \
            "0.132927, 0.179143, 0.216288, 0.281904, 0.409637", \
            "0.237305, 0.285494, 0.322161, 0.387354, 0.514947" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0335838, 0.0748121, 0.115162, 0.200428, 0.380346", \
            "0.0338124, 0.0748566, 0.11521, 0.200443, 0.380355", \
            "0.0423014, 0.0780342, 0.116194, 0.200551, 0.380337" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.148449, 0.189914, 0.215299, 0.251971, 0.312449", \
            "0.184277, 0.225784, 0.251162, 0.287839, 0.348323", \
            "0.27814, 0.31964, 0.345012, 0.381696, 0.442177" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0433998, 0.0630655, 0.0769669, 0.105855, 0.173974", \
            "0.0435036, 0.0631263, 0.0770414, 0.105902, 0.17399", \
            "0.0438326, 0.0633856, 0.0772117, 0.106002, 0.174026" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0114172, 0.0115523, 0.0117258, 0.0118855, 0.011985", \
            "0.0115193, 0.0116091, 0.0117468, 0.0119008, 0.0120321", \
            "0.0126015, 0.0124075, 0.0124524, 0.0125449, 0.0126831" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0177347, 0.0170916, 0.017115, 0.0171542, 0.0172038", \
            "0.017937, 0.017304, 0.0173201, 0.0173483, 0.017389", \
            "0.0191658, 0.0185097, 0.0185162, 0.0185304, 0.0185538" \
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
            "0.0961643, 0.142788, 0.180018, 0.245722, 0.373398", \
            "0.132922, 0.179422, 0.216556, 0.28224, 0.409984", \
            "0.237404, 0.285884, 0.322559, 0.387825, 0.51541" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0334971, 0.0746809, 0.11528, 0.200549, 0.380394", \
            "0.0337154, 0.0747127, 0.115321, 0.200576, 0.380403", \
            "0.0421491, 0.0778774, 0.116318, 0.200686, 0.380384" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.148414, 0.190245, 0.215688, 0.252361, 0.313022", \
            "0.184232, 0.226109, 0.251549, 0.288228, 0.348895", \
            "0.278074, 0.319921, 0.345356, 0.382042, 0.44272" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0434412, 0.0630518, 0.0771868, 0.106078, 0.174093", \
            "0.0435407, 0.0631266, 0.0772524, 0.106128, 0.174104", \
            "0.0438633, 0.0633765, 0.0774149, 0.106209, 0.174136" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0112241, 0.0113592, 0.0115327, 0.0116923, 0.0117919", \
            "0.0113262, 0.011416, 0.0115537, 0.0117077, 0.0118389", \
            "0.0124083, 0.0122143, 0.0122593, 0.0123517, 0.0124899" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0177142, 0.0170711, 0.0170945, 0.0171337, 0.0171833", \
            "0.0179165, 0.0172834, 0.0172996, 0.0173278, 0.0173685", \
            "0.0191453, 0.0184892, 0.0184957, 0.0185099, 0.0185332" \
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
