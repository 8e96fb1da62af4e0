/* ------------------------------------------------------------------------
   cutclock_typ_1p20V_25C.lib : Liberty of the datasheet's test flip-flop
   ------------------------------------------------------------------------ */

library (cutclock_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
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
    cell_leakage_power : 300;
    leakage_power () {
      value : 100;
      when : "LCK&D0";
    }
    leakage_power () {
      value : 300;
      when : "!LCK&D0";
    }
    leakage_power () {
      value : 200;
      when : "LCK&!D0";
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
      capacitance : 0.004;
      clock : true;
      internal_power () {
        rise_power (pin_energy_3) {
          index_1 ("0.02, 0.1, 0.3");
          values ( \
            "0.010, 0.012, 0.016" \
          );
        }
        fall_power (pin_energy_3) {
          index_1 ("0.02, 0.1, 0.3");
          values ( \
            "0.006, 0.008, 0.010" \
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
            "0.05, 0.15", \
            "0.25, 0.35" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.01, 0.04", \
            "0.07, 0.1" \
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
            "0.100, 0.120, 0.200", \
            "0.130, 0.150, 0.250", \
            "0.200, 0.220, 0.300" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.130, 0.150, 0.230", \
            "0.160, 0.180, 0.280", \
            "0.230, 0.250, 0.330" \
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
            "0.090, 0.110, 0.190", \
            "0.120, 0.140, 0.240", \
            "0.190, 0.210, 0.290" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.1, 0.3");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.120, 0.140, 0.220", \
            "0.150, 0.170, 0.270", \
            "0.220, 0.240, 0.320" \
          );
        }
      }
    }
  }
}
