/* ------------------------------------------------------------------------
   Hand case: cu_gate cell_rise 0.8% up at the first point and 0.4% at the last
   ------------------------------------------------------------------------ */

library (cutclock_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (cu_gate) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.1008, 0.2", \
            "0.15, 0.251" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.005, 0.02", \
            "0.008, 0.025" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.08, 0.12", \
            "0.09, 0.13" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.006, 0.02", \
            "0.009, 0.024" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.002, 0.0021", \
            "0.0024, 0.0025" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0001, 0.0001", \
            "0.0003, 0.0003" \
          );
        }
      }
    }
  }
  cell (cu_flop) {
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (CK) {
      direction : input;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
      clock : true;
      min_pulse_width_high : 0.130141;
      min_pulse_width_low : 0.15;
    }
    pin (D) {
      direction : input;
      rise_capacitance : 0.0015;
      fall_capacitance : 0.0015;
      timing () {
        related_pin : "CK";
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
        related_pin : "CK";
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
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.101364, 0.148362", \
            "0.138529, 0.18551" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0376992, 0.0680091", \
            "0.0379718, 0.0683299" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.139, 0.186", \
            "0.176, 0.223" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0404, 0.0670", \
            "0.0402, 0.0669" \
          );
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0134, 0.0134", \
            "0.0131, 0.0131" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.01");
          values ( \
            "0.0181, 0.0178", \
            "0.0178, 0.0176" \
          );
        }
      }
    }
  }
}
