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
    cell_leakage_power : 607.023;
    leakage_power () {
      value : 558.178;
      when : "!LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 558.178;
      when : "!LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 526.224;
      when : "!LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 526.224;
      when : "!LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 526.224;
      when : "!LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 526.224;
      when : "!LCK&D0&!D1&CK";
    }
    leakage_power () {
      value : 494.271;
      when : "!LCK&D0&D1&!CK";
    }
    leakage_power () {
      value : 494.271;
      when : "!LCK&D0&D1&CK";
    }
    leakage_power () {
      value : 607.023;
      when : "LCK&!D0&!D1&!CK";
    }
    leakage_power () {
      value : 607.023;
      when : "LCK&!D0&!D1&CK";
    }
    leakage_power () {
      value : 571.238;
      when : "LCK&!D0&D1&!CK";
    }
    leakage_power () {
      value : 571.238;
      when : "LCK&!D0&D1&CK";
    }
    leakage_power () {
      value : 571.238;
      when : "LCK&D0&!D1&!CK";
    }
    leakage_power () {
      value : 571.238;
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
      capacitance : 0.00864393;
      rise_capacitance : 0.00857582;
      fall_capacitance : 0.00871204;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.122609;
      min_pulse_width_low : 0.145203;
      internal_power () {
        when : "D0&D1";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0067495, 0.00642528, 0.00675505");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00519482, 0.00485695, 0.00532734");
        }
      }
      internal_power () {
        when : "!D0&!D1";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00753817, 0.00720923, 0.0075508");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00493444, 0.0045574, 0.00503389");
        }
      }
      internal_power () {
        when : "(D0|D1)&(!D0|!D1)";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00714383, 0.00681726, 0.00715292");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00506463, 0.00470718, 0.00518061");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00135502;
      rise_capacitance : 0.00135503;
      fall_capacitance : 0.00135501;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.144531, 0.244141", \
            "0.208984, 0.308594" \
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
            "-0.0898437, -0.183594", \
            "-0.195312, -0.294922" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.00195312, -0.03125", \
            "0.00390625, -0.0664062" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0012886;
      rise_capacitance : 0.00128861;
      fall_capacitance : 0.00128859;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.144531, 0.244141", \
            "0.208984, 0.308594" \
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
            "-0.0898437, -0.183594", \
            "-0.195312, -0.294922" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "-0.00195312, -0.03125", \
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
            "0.0959948, 0.142771, 0.180045, 0.245779, 0.373425", \
            "0.132494, 0.178991, 0.216143, 0.281873, 0.409615", \
            "0.23115, 0.280173, 0.31687, 0.382132, 0.509714" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0344164, 0.0750215, 0.115552, 0.200781, 0.380565", \
            "0.0344584, 0.07501, 0.115567, 0.200787, 0.380569", \
            "0.0440304, 0.0787941, 0.116817, 0.200915, 0.38055" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.127833, 0.169712, 0.195189, 0.231934, 0.292429", \
            "0.164145, 0.206093, 0.231579, 0.26834, 0.328848", \
            "0.236866, 0.278488, 0.303933, 0.340711, 0.401214" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0433237, 0.0630653, 0.0773007, 0.106249, 0.174225", \
            "0.0435367, 0.0632065, 0.0774284, 0.106327, 0.174248", \
            "0.0435091, 0.0631359, 0.0774756, 0.106395, 0.174277" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0108991, 0.0110267, 0.0111955, 0.0113424, 0.0114633", \
            "0.0110043, 0.0110817, 0.0112175, 0.0113599, 0.0115084", \
            "0.0120717, 0.0118508, 0.0118945, 0.0119753, 0.0121201" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0166775, 0.0160721, 0.0160777, 0.0161001, 0.016156", \
            "0.0169655, 0.0163625, 0.0163535, 0.0163728, 0.0164237", \
            "0.0179298, 0.0172908, 0.017265, 0.0172852, 0.0173276" \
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
            "0.0956047, 0.142338, 0.179538, 0.245213, 0.372874", \
            "0.132153, 0.178669, 0.215761, 0.281421, 0.409155", \
            "0.230799, 0.279943, 0.316607, 0.381809, 0.50936" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0341405, 0.0747568, 0.11526, 0.200528, 0.380385", \
            "0.0341605, 0.0747756, 0.115299, 0.200532, 0.380394", \
            "0.0438397, 0.0785902, 0.116575, 0.200688, 0.380382" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.128639, 0.170684, 0.19626, 0.232972, 0.293541", \
            "0.16471, 0.206781, 0.232356, 0.269071, 0.329652", \
            "0.23719, 0.278837, 0.304379, 0.341121, 0.401714" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0436186, 0.0631238, 0.0772583, 0.106136, 0.174109", \
            "0.0436993, 0.0631968, 0.0773163, 0.106192, 0.174109", \
            "0.0435897, 0.0630424, 0.077312, 0.106201, 0.174142" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0107355, 0.010863, 0.0110318, 0.0111788, 0.0112996", \
            "0.0108407, 0.010918, 0.0110539, 0.0111962, 0.0113447", \
            "0.011908, 0.0116871, 0.0117309, 0.0118117, 0.0119565" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.016608, 0.0160025, 0.0160082, 0.0160305, 0.0160864", \
            "0.0168959, 0.0162929, 0.0162839, 0.0163033, 0.0163541", \
            "0.0178602, 0.0172212, 0.0171954, 0.0172157, 0.017258" \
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
    cell_leakage_power : 1133.66;
    leakage_power () {
      value : 1075.54;
      when : "!LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1075.54;
      when : "!LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1043.59;
      when : "!LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1043.59;
      when : "!LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1043.59;
      when : "!LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1043.59;
      when : "!LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1011.63;
      when : "!LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1011.63;
      when : "!LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1043.59;
      when : "!LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1043.59;
      when : "!LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1011.63;
      when : "!LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1011.63;
      when : "!LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1011.63;
      when : "!LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1011.63;
      when : "!LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 979.68;
      when : "!LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 979.68;
      when : "!LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1043.59;
      when : "!LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1043.59;
      when : "!LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1011.63;
      when : "!LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1011.63;
      when : "!LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1011.63;
      when : "!LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1011.63;
      when : "!LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 979.68;
      when : "!LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 979.68;
      when : "!LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1011.63;
      when : "!LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1011.63;
      when : "!LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 979.68;
      when : "!LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 979.68;
      when : "!LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 979.68;
      when : "!LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 979.68;
      when : "!LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 947.725;
      when : "!LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 947.725;
      when : "!LCK&D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1133.66;
      when : "LCK&!D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1133.66;
      when : "LCK&!D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1097.88;
      when : "LCK&!D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1097.88;
      when : "LCK&!D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1097.88;
      when : "LCK&!D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1097.88;
      when : "LCK&!D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1062.1;
      when : "LCK&!D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1062.1;
      when : "LCK&!D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1097.88;
      when : "LCK&!D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1097.88;
      when : "LCK&!D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1062.1;
      when : "LCK&!D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1062.1;
      when : "LCK&!D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1062.1;
      when : "LCK&!D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1062.1;
      when : "LCK&!D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1026.31;
      when : "LCK&!D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1026.31;
      when : "LCK&!D0&D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1097.88;
      when : "LCK&D0&!D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1097.88;
      when : "LCK&D0&!D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1062.1;
      when : "LCK&D0&!D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1062.1;
      when : "LCK&D0&!D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1062.1;
      when : "LCK&D0&!D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1062.1;
      when : "LCK&D0&!D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 1026.31;
      when : "LCK&D0&!D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 1026.31;
      when : "LCK&D0&!D1&D2&D3&CK";
    }
    leakage_power () {
      value : 1062.1;
      when : "LCK&D0&D1&!D2&!D3&!CK";
    }
    leakage_power () {
      value : 1062.1;
      when : "LCK&D0&D1&!D2&!D3&CK";
    }
    leakage_power () {
      value : 1026.31;
      when : "LCK&D0&D1&!D2&D3&!CK";
    }
    leakage_power () {
      value : 1026.31;
      when : "LCK&D0&D1&!D2&D3&CK";
    }
    leakage_power () {
      value : 1026.31;
      when : "LCK&D0&D1&D2&!D3&!CK";
    }
    leakage_power () {
      value : 1026.31;
      when : "LCK&D0&D1&D2&!D3&CK";
    }
    leakage_power () {
      value : 990.527;
      when : "LCK&D0&D1&D2&D3&!CK";
    }
    leakage_power () {
      value : 990.527;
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
      capacitance : 0.0141972;
      rise_capacitance : 0.0140747;
      fall_capacitance : 0.0143198;
      max_transition : 0.3294;
      clock : true;
      min_pulse_width_high : 0.122609;
      min_pulse_width_low : 0.145203;
      internal_power () {
        when : "D0&D1&D2&D3";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0120541, 0.011399, 0.0113588");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00937653, 0.00861674, 0.00877135");
        }
      }
      internal_power () {
        when : "!D0&!D1&!D2&!D3";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0138093, 0.013121, 0.0131036");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00867765, 0.00783847, 0.00799648");
        }
      }
      internal_power () {
        when : "(D0|D1|D2|D3)&(!D0|!D1|!D2|!D3)";
        rise_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.0129317, 0.01226, 0.0122312");
        }
        fall_power (pin_energy_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ("0.00902709, 0.00822761, 0.00838392");
        }
      }
    }
    pin (D0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00135502;
      rise_capacitance : 0.00135503;
      fall_capacitance : 0.00135501;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.144531, 0.244141", \
            "0.208984, 0.308594" \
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
            "-0.0957031, -0.189453", \
            "-0.195312, -0.294922" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, -0.0195312", \
            "0.0214844, -0.0488281" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00128841;
      rise_capacitance : 0.00128842;
      fall_capacitance : 0.0012884;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.144531, 0.244141", \
            "0.208984, 0.308594" \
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
            "-0.0957031, -0.189453", \
            "-0.195312, -0.294922" \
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
      capacitance : 0.00135571;
      rise_capacitance : 0.00135572;
      fall_capacitance : 0.0013557;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.144531, 0.244141", \
            "0.208984, 0.308594" \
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
            "-0.0957031, -0.189453", \
            "-0.195312, -0.294922" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.00390625, -0.0195312", \
            "0.0214844, -0.0488281" \
          );
        }
      }
    }
    pin (D3) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0012886;
      rise_capacitance : 0.00128861;
      fall_capacitance : 0.00128859;
      max_transition : 0.3294;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.144531, 0.244141", \
            "0.208984, 0.308594" \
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
            "-0.0957031, -0.189453", \
            "-0.195312, -0.294922" \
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
            "0.0965563, 0.143336, 0.180693, 0.246475, 0.374129", \
            "0.133241, 0.179847, 0.217093, 0.282865, 0.410608", \
            "0.237721, 0.286194, 0.322938, 0.388281, 0.515887" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0338248, 0.0750762, 0.115701, 0.200884, 0.380586", \
            "0.0339963, 0.075076, 0.115714, 0.200906, 0.380587", \
            "0.0424239, 0.0781791, 0.116644, 0.200955, 0.380558" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.147618, 0.189222, 0.214595, 0.251283, 0.311857", \
            "0.183577, 0.225254, 0.250627, 0.287328, 0.347908", \
            "0.277718, 0.319464, 0.344847, 0.381556, 0.442134" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0431173, 0.062985, 0.0772233, 0.106184, 0.174195", \
            "0.0432839, 0.063072, 0.0773054, 0.10625, 0.174225", \
            "0.043724, 0.0634141, 0.0775448, 0.106388, 0.174275" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0114538, 0.0115885, 0.011762, 0.0119217, 0.0120213", \
            "0.0115571, 0.0116467, 0.0117844, 0.0119384, 0.0120696", \
            "0.0126385, 0.0124444, 0.0124893, 0.0125817, 0.01272" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0177366, 0.0170936, 0.0171169, 0.0171562, 0.0172057", \
            "0.0179417, 0.0173087, 0.0173248, 0.0173531, 0.0173938", \
            "0.0191691, 0.0185132, 0.0185197, 0.0185339, 0.0185572" \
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
            "0.0961142, 0.142687, 0.179881, 0.245508, 0.373063", \
            "0.132835, 0.179266, 0.216361, 0.281979, 0.409615", \
            "0.237191, 0.285596, 0.32222, 0.387421, 0.51494" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0335173, 0.0746409, 0.115178, 0.200462, 0.380497", \
            "0.0337277, 0.0746805, 0.115223, 0.200479, 0.380507", \
            "0.0422347, 0.0778438, 0.116207, 0.200586, 0.380489" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.148377, 0.18996, 0.215443, 0.251947, 0.312584", \
            "0.184198, 0.225823, 0.251299, 0.287808, 0.348454", \
            "0.278047, 0.319659, 0.345136, 0.381643, 0.442292" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0433421, 0.0628349, 0.076917, 0.10583, 0.174076", \
            "0.0434461, 0.0628862, 0.0769899, 0.105876, 0.174092", \
            "0.0437662, 0.0631387, 0.0771591, 0.105977, 0.174129" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0113988, 0.0115335, 0.011707, 0.0118667, 0.0119663", \
            "0.0115021, 0.0115917, 0.0117294, 0.0118834, 0.0120146", \
            "0.0125835, 0.0123894, 0.0124343, 0.0125267, 0.0126649" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0177138, 0.0170708, 0.0170941, 0.0171333, 0.0171829", \
            "0.0179189, 0.0172859, 0.017302, 0.0173302, 0.0173709", \
            "0.0191463, 0.0184903, 0.0184968, 0.018511, 0.0185344" \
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
            "0.0962355, 0.142605, 0.179851, 0.245477, 0.373131", \
            "0.132951, 0.179176, 0.216323, 0.28194, 0.409674", \
            "0.237319, 0.285512, 0.322181, 0.387375, 0.514969" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0335996, 0.074828, 0.115173, 0.200432, 0.380348", \
            "0.0338259, 0.0748661, 0.115217, 0.200448, 0.380357", \
            "0.0423061, 0.0780404, 0.1162, 0.200554, 0.380339" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.148448, 0.189914, 0.215299, 0.251972, 0.31245", \
            "0.184269, 0.225777, 0.251155, 0.287833, 0.348317", \
            "0.278128, 0.319625, 0.344997, 0.381681, 0.442163" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0434012, 0.0630669, 0.076968, 0.105856, 0.173975", \
            "0.043504, 0.0631269, 0.0770421, 0.105902, 0.173991", \
            "0.0438277, 0.0633816, 0.0772096, 0.106002, 0.174026" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0114088, 0.0115435, 0.011717, 0.0118767, 0.0119763", \
            "0.0115121, 0.0116017, 0.0117394, 0.0118934, 0.0120246", \
            "0.0125935, 0.0123994, 0.0124443, 0.0125367, 0.0126749" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0177167, 0.0170737, 0.017097, 0.0171363, 0.0171858", \
            "0.0179218, 0.0172888, 0.0173049, 0.0173332, 0.0173739", \
            "0.0191492, 0.0184933, 0.0184998, 0.018514, 0.0185374" \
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
            "0.0962092, 0.142846, 0.18008, 0.245785, 0.373463", \
            "0.132946, 0.179455, 0.216591, 0.282276, 0.41002", \
            "0.237419, 0.285902, 0.322579, 0.387846, 0.515432" \
          );
        }
        rise_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0335127, 0.0746961, 0.11529, 0.200553, 0.380396", \
            "0.0337286, 0.0747219, 0.115327, 0.200581, 0.380404", \
            "0.0421536, 0.0778834, 0.116323, 0.20069, 0.380385" \
          );
        }
        cell_fall (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.148413, 0.190245, 0.215688, 0.252361, 0.313023", \
            "0.184224, 0.226101, 0.251542, 0.288221, 0.348889", \
            "0.278062, 0.319906, 0.345342, 0.382028, 0.442706" \
          );
        }
        fall_transition (delay_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0434425, 0.0630532, 0.0771879, 0.106079, 0.174094", \
            "0.043541, 0.0631273, 0.0772532, 0.106128, 0.174105", \
            "0.0438583, 0.0633727, 0.077413, 0.106209, 0.174137" \
          );
        }
      }
      internal_power () {
        related_pin : "LCK";
        rise_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0112156, 0.0113503, 0.0115238, 0.0116835, 0.0117831", \
            "0.0113189, 0.0114085, 0.0115462, 0.0117002, 0.0118314", \
            "0.0124003, 0.0122062, 0.0122511, 0.0123435, 0.0124818" \
          );
        }
        fall_power (energy_3x5) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0125, 0.025, 0.05, 0.1");
          values ( \
            "0.0176962, 0.0170532, 0.0170765, 0.0171158, 0.0171653", \
            "0.0179013, 0.0172683, 0.0172844, 0.0173127, 0.0173534", \
            "0.0191287, 0.0184727, 0.0184792, 0.0184934, 0.0185168" \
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
