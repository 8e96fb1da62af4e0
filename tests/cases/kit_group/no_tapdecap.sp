.param width_driver     = 2.40
.param width_dff4       = 25.44
.param width_end        = 2.116
