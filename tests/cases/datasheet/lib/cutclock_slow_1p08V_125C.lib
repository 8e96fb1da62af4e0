/* ------------------------------------------------------------------------
   cutclock_slow_1p08V_125C.lib : Liberty of the datasheet's test flip-flop
   ------------------------------------------------------------------------ */

library (cutclock_slow_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 125;
  nom_voltage : 1.08;
  cell (cu_dfft) {
    area : 15.12;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 1000;
    leakage_power () {
      value : 1000;
      when : "LCK&D0";
    }
    leakage_power () {
      value : 800;
      when : "!LCK&D0";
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
      capacitance : 0.0036;
      clock : true;
      internal_power () {
        rise_power (pin_energy_3) {
          index_1 ("0.02, 0.1, 0.3");
          values ( \
            "0.009, 0.010, 0.012" \
          );
        }
        fall_power (pin_energy_3) {
          index_1 ("0.02, 0.1, 0.3");
          values ( \
            "0.005, 0.006, 0.008" \
          );
        }
      }
    }
    pin (D0) {
      direction : input;
      capacitance : 0.0013;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.02, 0.05", \
            "0.08, 0.11" \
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
            "-0.1, -0.1", \
            "-0.1, -0.1" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.02, 0.02", \
            "0.02, 0.02" \
          );
        }
      }
    }
    pin (D1) {
      direction : input;
      capacitance : 0.0013;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.15, 0.25", \
            "0.35, 0.45" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0, 0.03", \
            "0.06, 0.09" \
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
            "-0.04, -0.04", \
            "-0.04, -0.04" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.01, 0.01", \
            "0.01, 0.01" \
          );
        }
      }
    }
    pin (Q0) {
      direction : output;
      function : "IQ0";
      timing () {
        related_pin : "LCK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.200, 0.220, 0.300", \
            "0.230, 0.250, 0.350", \
            "0.300, 0.320, 0.400" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.230, 0.250, 0.330", \
            "0.260, 0.280, 0.380", \
            "0.330, 0.350, 0.430" \
          );
        }
      }
    }
    pin (Q1) {
      direction : output;
      function : "IQ1";
      timing () {
        related_pin : "LCK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.220, 0.240, 0.320", \
            "0.250, 0.270, 0.370", \
            "0.320, 0.340, 0.420" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.250, 0.270, 0.350", \
            "0.280, 0.300, 0.400", \
            "0.350, 0.370, 0.450" \
          );
        }
      }
    }
  }
}
