.param width_driver     = 2.40
.param width_dff4       = 32.64
.param width_tapdecap   = 25.92
.param width_end        = 2.116
