# First drawing of cu_dff4_mb

This folder holds cu_dff4_mb as first drawn, with two sets of three clock inverters and the LCK_N and LCK_P lines on Metal1, taken from `layout/cu_dff4_mb.mag` and `cells/cu_dff4_mb.cdl` at commit 6e4528a and renamed cu_dff4_first. It is an input of the clock study and no cell of the library. With cu_clkdrv_x4 it forms the extracted group against which specification section 11.3 calibrates the schematic copies. `make study` writes its GDS with `magic/gds.tcl` and extracts it with `signoff extract` and `first_drawing.toml` into `build/clock_study/first_drawing/`.
