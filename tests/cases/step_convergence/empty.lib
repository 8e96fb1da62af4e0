/* Hand case: a library without cells */

library (cutclock_typ_1p20V_25C) {
  time_unit : "1ns";
}
