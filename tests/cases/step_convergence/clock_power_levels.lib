/* ------------------------------------------------------------------------
   Hand case of tests/test_step_convergence.tcl: a clock pin's power by data level
   ------------------------------------------------------------------------ */

library (cutclock_typ_1p20V_25C) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (cu_flop) {
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (CK) {
      direction : input;
      clock : true;
      internal_power () {
        when : "D";
        rise_power (pin_energy_2) {
          index_1 ("0.02, 0.1");
          values ("0.009, 0.0087");
        }
      }
      internal_power () {
        rise_power (pin_energy_2) {
          index_1 ("0.02, 0.1");
          values ("0.007, 0.0067");
        }
        fall_power (pin_energy_2) {
          index_1 ("0.02, 0.1");
          values ("0.005, 0.0048");
        }
      }
    }
  }
}
