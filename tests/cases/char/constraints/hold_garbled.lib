/* Hold case: one value of the fall table is no number */
library (cases) {
  cell (cu_dff2_mb) {
    pin (D0) {
      direction : input;
      timing () {
        related_pin : "LCK";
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
            "0.0039O625, -0.0195312", \
            "0.0214843, -0.0546875" \
          );
        }
      }
    }
  }
}
