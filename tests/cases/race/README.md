# Cases of the race bench

The files in this folder are inputs of `tests/test_race.tcl`. Each is a stand-in for the subcircuit cu_dff4_mb with its ports, written by hand with the kit's devices, and is run behind the extracted cu_clkdrv_x4 at tt.

| Case | Stand-in | Outcome |
|------|----------|---------|
| transparent.spice | LCK_N is LCK through one inverter, and each of the four Q is its D through two inverters | 144 cases, of which the 72 at the falling edge fail, 18 on each bit |
| still.spice | As transparent.spice with the inverter's input on VSS, so that LCK_N never moves | Void run, with all 144 cases failed |
