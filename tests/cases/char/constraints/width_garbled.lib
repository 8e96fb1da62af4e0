/* Pulse case: the low pulse width of LCK is no number */
library (cases) {
  cell (cu_dff2_mb) {
    pin (LCK) {
      direction : input;
      clock : true;
      min_pulse_width_high : 0.130141;
      min_pulse_width_low : 0.19x4157;
    }
  }
}
