# Cases of the CK capacitance bench

The files in this folder are inputs of `tests/test_ck_cap.tcl`. They were written by hand as described below.

## Widths

Each deck holds only the width parameters of `benches/ck_cap.sp`, and each LEF only the MACRO and SIZE statements of a slice.

| Case | Change | Outcome |
|------|--------|---------|
| width_differs.sp | width_dff2 is 13.92 um, one site wider than the LEF | Error |
| no_dff4.sp | width_dff4 is left out | Error |
| extra_slice.sp | width_latch4 is added, for a slice that the bench does not place | Error |
| lef_missing/ | cu_dff4_mb.lef is left out | Error |
| lef_garbled/ | cu_dff2_mb.lef gives `SIZE 13.440 BY ;` | Error |

## Driver copy

The deck holds only the subcircuit clkdrv_devices of `benches/ck_cap.sp`.

| Case | Change | Outcome |
|------|--------|---------|
| copy_wider.sp | MN1 is 0.55 um wide, against 0.45 um in the CDL | Error |
| no_dff4.sp | Holds no subcircuit clkdrv_devices | Error |

## Netlists

Each netlist has the form of Magic's netlist of cu_dff2_mb, or of cu_tapdecap_slice for two_wires.spice, with one device, capacitors in fF and Magic's 1e15 ohm tie of a floating net.

| Case | Change | Outcome |
|------|--------|---------|
| slice.spice | CK couples 0.8 fF to LCK, 0.5 fF to VSS, 0.3 fF to VDDC and 0.032 fF to D0, 1.632 fF or 0.100 fF/um over 16.32 um | 0.1000 fF/um, within 10% of 0.1099 and outside it at 0.1101 and 0.0899 |
| garbled.spice | The capacitance from CK to VSS is `0.5xf` | Error |
| no_ck.spice | CK renamed CKX | Error |
| two_wires.spice | A tapdecap slice with a second Metal3 wire that touches no device and no port | Error |
