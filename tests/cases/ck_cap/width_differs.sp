* width_differs.sp : the widths of benches/ck_cap.sp with cu_dff2_mb one site wider
.param width_clkdrv = 2.40
.param width_dff2   = 13.92
.param width_dff4   = 25.44
