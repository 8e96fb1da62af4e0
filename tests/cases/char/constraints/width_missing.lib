/* Pulse case: LCK with a high and no low pulse width */
library (cases) {
  cell (cu_dff2_mb) {
    pin (LCK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.130141;
    }
  }
}
