* no_dff4.sp : the widths of benches/ck_cap.sp without that of cu_dff4_mb
.param width_clkdrv = 2.40
.param width_dff2   = 13.44
