# Cases of the kit group bench

The files in this folder are inputs of `tests/test_kit_group.tcl`. Each deck was written by hand and holds only the width parameters of `benches/kit_group.sp`, with the change below.

| Case | Change | Outcome |
|------|--------|---------|
| width_differs.sp | width_dff4 is 32.64 um, the width of cu_dff4_mb before its redraw | Error |
| no_tapdecap.sp | width_tapdecap is left out | Error |
| width_garbled.sp | width_driver is `2.4O`, with the letter O | Error |
