.param width_driver     = 2.4O
.param width_dff4       = 25.44
.param width_tapdecap   = 25.92
.param width_end        = 2.116
