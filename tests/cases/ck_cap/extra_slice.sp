* extra_slice.sp : the widths of benches/ck_cap.sp and one of a slice the bench has not
.param width_clkdrv = 2.40
.param width_dff2   = 13.44
.param width_dff4   = 25.44
.param width_latch4 = 24.48
