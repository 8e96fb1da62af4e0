# Cases of the clock study's test lines

The files in this folder are inputs of `tests/test_clock_study_wiring.tcl` and `tests/test_clock_study.tcl`. They were written by hand or copied as described below.

## Netlists

Each case folder has the layout that `benches/clock_study/lines.tcl` leaves: `ck_edge/LENGTH/flat.spice` for the lengths 12.48 um and 24.96 um. A netlist has the form of a Magic netlist of the CK edge line: Magic's banner, `.subckt ck_edge_12p48` without ports, capacitors C0 to C9 in fF and `.ends`. CK couples to INWARD, VSS, Q, D and VDD, and five capacitors join the other nets among themselves.

The 12.48 um netlist of CK to each net is the same in every case but no_victim and floating. The 24.96 um netlist adds 12.48 um times the per-um figure of each net.

| Case | Per-um figures or change | Outcome |
|------|--------------------------|---------|
| ck_inside | INWARD 0.040, VSS 0.051, Q 0.004, D 0.003, VDD 0.001, total 0.099 fF/um | Pass |
| ck_over | As ck_inside with VSS 0.053, total 0.101 fF/um | FAIL against the CK row |
| floating | As ck_inside, with Magic's `$ **FLOATING` remark after one capacitor | Pass, the remark is dropped |
| missing | As ck_inside without the 24.96 um netlist, whose folder holds only the two lines that Magic printed, kept as `magic_output.txt` because the repository ignores `.log` files | Error |
| garbled | As ck_inside with the value `0.4x6f` for CK to INWARD at 24.96 um | Error |
| one_length | The 12.48 um folder alone | Error |
| no_victim | CK renamed LCK in both netlists | Error |
| unlabelled | As ck_inside with a capacitor from CK to `a_1234_56#`, a net without a label | Error |

## Phase lines

The folders apart_inside and apart_past hold the two lengths of the m3_phase_apart line in the same layout. The 12.48 um netlist is the one that Magic wrote for the line, and the 24.96 um netlist adds 12.48 um times the per-um figure of each net of PHASE and doubles the other capacitors. PHASE couples 0.004 fF/um to Q, 0.004 to D, 0.003 to VDD and 0.036 to VSS in both. The sidewall rule gives 0.0633 fF/um at 0.64 um.

| Case | PHASE to OPPOSITE | Outcome |
|------|-------------------|---------|
| apart_inside | 0.0664 fF/um, 4.9% over the rule | Pass |
| apart_past | 0.0666 fF/um, 5.2% over the rule | FAIL against the 5% of the hand check |

## Gate wiring

The folder gate_wiring holds netlists of the redrawn cu_dff2_mb for the study's figure of the wiring of each clocked gate.

| File | Content | Outcome |
|------|---------|---------|
| redrawn.spice | The lines of `build/extracted/cu_dff2_mb.spice` at commit 3b8ec98 that hold LCK or LCK_N: the devices with either as gate and every capacitor of either | 0.588 fF a gate |
| garbled.spice | As redrawn.spice with the value `1.22x48e-15` for LCK to LCK_N | Error |

## Tables

Each table has the heading and rows of `build/clock_study/wiring.txt` without its banner.

| File | Change | Outcome |
|------|--------|---------|
| table_garbled.txt | INWARD is `n/a` | Error |
| table_parts.txt | The parts add up to 0.095 fF/um against a total of 0.085 | Error |
| table_no_ground.txt | No ground row | Error |
