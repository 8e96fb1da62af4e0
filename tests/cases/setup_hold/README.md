# Cases of the setup and hold test

The files in this folder are inputs of `tests/test_setup_hold.tcl`. They were written by hand and are run at tt through `run_bench`.

## Stand-ins

The two stand-ins below are run through `benches/setup_hold.sp` behind the extracted cu_clkdrv_x4. Without the four extracted kit flip-flops the run takes about a second.

| Case | Stand-in | Outcome |
|------|----------|---------|
| still.spice | cu_dff4_mb with each Q tied to VSS through 1 ohm, so that no group case captures at the passing end of its bracket | usable 0, and 99000 ps for every constraint |
| ideal_kit.spice | sg13g2_dfrbp_1 as an XSPICE d_dff between bridges at 45% and 55% of the supply, with 150 ps from clock to Q and edges of 50 ps | Both bracket ends of every kit case give their verdicts |

In a run of the bench through `run_bench` at tt on commit 6615b74, with the extracted cu_dff4_mb in place of still.spice, ideal_kit.spice gave usable 1. The void of still.spice therefore comes from the group.

## Printed figures

Each deck below prints the figures of the bench from a small circuit. A measure named delay fails in every deck, as it does in the bench for each case that does not capture.

| Case | Change | Outcome |
|------|--------|---------|
| delay_failed.sp | None | Figures read |
| held_failed.sp | The measure at_end reads a time after the end of the run and fails | Error |
| cut.sp | The line of the kit's figures is not printed | Error |
| garbled.sp | kit_hold_fall_ps is printed as `-180.5O`, with the letter O | Error |
