# Cases of the group charge test

The files in this folder are inputs of `tests/test_group.tcl`. They were written by hand in the form of Magic's netlists of cu_clkdrv_x4 and cu_dff4_mb, with capacitors in fF.

## Hand figure

driver.spice holds the driver's two stages. The output stage of 0.50/1.00 um has drain areas of 0.2 um2 and 0.3 um2 on LCK, and LCK couples 0.1 fF to CK, 0.2 fF to VSS and 0.1 fF to CK_N. slice.spice holds a shared inverter of 0.64/1.00 um from LCK to LCK_N, the two clocked gates on LCK of one bit, 0.30 um each, and a master gate on LCK_N. LCK couples 0.8 fF to CK, 1.14698 fF to VSS, 0.6 fF to VDD, 2.5 fF to LCK_N and 0.1 fF to MB0. The parts of the hand figure at a supply of 1 V are given in the following table.

| Part | Sum | fC at 1 V |
|------|-----|-----------|
| Wiring | 0.1 + 0.2 + 2 x 0.1 in the driver, 0.8 + 1.14698 + 0.6 + 2 x 2.5 + 0.1 in the slice | 8.147 |
| Clocked gates | Oxide and one overlap of the 0.30 um PMOS and NMOS on LCK | 1.271 |
| Inverters | Shared inverter's oxide and doubled overlap, the output stage's drain junctions and doubled overlap | 5.582 |
| Sum | | 15.000 |

At 1.2 V the sum is 18.000 fC. The bench must lie within 15% of 15.000 fC, so 17.24 fC and 12.76 fC agree, and 17.26 fC and 12.74 fC do not.

## Faults

| Case | Change | Outcome |
|------|--------|---------|
| absent.spice | Not present | Error |
| area_garbled.spice | driver.spice with the output PMOS's drain area `0.3xp` | Error |
| no_area.spice | driver.spice with no drain area on the output PMOS | Error |
| no_lck_n.spice | slice.spice with LCK_N named lckb | Error |
