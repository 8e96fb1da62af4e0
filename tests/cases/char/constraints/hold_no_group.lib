/* Hold case: D0 with a setup group and no hold group */
library (cases) {
  cell (cu_dff2_mb) {
    pin (D0) {
      direction : input;
      timing () {
        related_pin : "LCK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.136719, 0.222656", \
            "0.0957031, 0.181641" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.05, 0.2");
          values ( \
            "0.0195312, 0.0839843", \
            "-0.0136719, 0.0546875" \
          );
        }
      }
    }
  }
}
