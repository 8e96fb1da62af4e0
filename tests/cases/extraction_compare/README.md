# Cases of the extraction comparison

The files in this folder are inputs of `tests/test_extraction_compare.tcl`. Each case is a cell of its own name, with its Magic netlist in `magic/` and its klayout-pex netlist in `kpex/`. They were written by hand as described below.

## Base pair

Every case but `twin_stages` is a buffer of two inverters, A to an unlabelled inner net to Y, with the device sizes of cu_inv_x1 in both stages.

| File | Form |
|------|------|
| magic/CASE.spice | The form of `build/extracted/cu_inv_x1.spice`: lower-case `.subckt`, ports A Y VDD VSS, devices X0 to X3 with sizes in microns, capacitors Cw0 to Cw8 in farads. The inner net is named net_1_4_0_2, as Magic names an unlabelled net, and X3 lists drain and source the other way round. |
| kpex/CASE.spice | The form of `build/kpex/cu_inv_x1.spice`: the KLayout-PEX banner, `.SUBCKT` with ports VDD Y A VSS, devices X$1 to X$4 with sizes in metres on continuation lines, capacitors Cext_N in fF. The inner net is `\$3`. Part of A's capacitance to VSS is written to VSUBS, and one capacitor joins VSS to VSUBS. |

With the Magic values, A has 0.300 fF, the inner net 1.000 fF, Y 0.600 fF, VDD 2.550 fF and VSS 2.950 fF. The klayout-pex values of the base are the same.

## Cases

| Case | Change from the base pair |
|------|---------------------------|
| agree | klayout-pex VSS to Y 0.28 fF instead of 0.30 fF |
| share_kpex_over | klayout-pex inner net to VSS 0.805 fF, so the inner net is 30.5% above Magic |
| share_kpex_inside | klayout-pex inner net to VSS 0.795 fF, 29.5% above |
| share_magic_over | klayout-pex inner net to VSS 0.195 fF, so Magic is the larger by 30.5% of its figure |
| share_magic_inside | klayout-pex inner net to VSS 0.205 fF, 29.5% below Magic |
| margin_kpex_over | klayout-pex A to VDD 0.205 fF, so A is 0.155 fF above Magic |
| margin_kpex_inside | klayout-pex A to VDD 0.195 fF, 0.145 fF above |
| margin_magic_over | Magic A to VDD 2.05e-16 F, so Magic is the larger by 0.155 fF |
| margin_magic_inside | Magic A to VDD 1.95e-16 F, larger by 0.145 fF |
| worst_a | klayout-pex A to VDD 0.15 fF and VDD to VSS 2.2 fF. VDD moves by more fF than A, and A by more of its limit. |
| worst_y | klayout-pex VDD to Y 0.26 fF |
| floating | A net that touches no device on each side, to VSS: Magic net_0_1_58_m3 of 1.2e-16 F with the 1e15 ohm tie Magic writes for such a net, klayout-pex `\$9` of 0.1 fF |
| only_in_kpex | klayout-pex has the floating net `\$9` of 0.1 fF to VSS, Magic has none |
| width_differs | klayout-pex X$2 has w=1.2e-06 |
| missing_kpex | No klayout-pex netlist |
| non_numeric | klayout-pex inner net to Y is `nan` |
| empty | klayout-pex subcircuit holds the capacitors and no device |
| partial | klayout-pex netlist ends before its `.ENDS` line |
| unread_line | klayout-pex has an inductor line `L1 A Y 1n` before `.ENDS` |

## Twin stages

`twin_stages` drives Y from A through two stages in parallel, each an inverter of 0.30 um and 0.45 um into one of 0.64 um and 1.00 um, so that the two inner nets touch alike devices. In Magic, net_1_4_0_2 has 0.3 fF to VDD, 0.1 fF to VSS and 0.2 fF to Y, and net_9_4_0_2 has 0.1 fF to VDD and 0.3 fF to VSS. In klayout-pex, `\$7` has the figures of net_1_4_0_2 and `\$3` those of net_9_4_0_2.

## Pending lists

`pending_empty.txt` holds no row of the comparison, and every case above runs against it. `pending_listed.txt` lists share_kpex_over, which fails and is then open, agree, which passes and must then fail, and missing_kpex, whose netlist cannot be read and which fails all the same.
