# Cases of the energy projection

The files in this folder are inputs of `tests/test_energy_projection.tcl`. They were written by hand in the form of the output of `signoff sim signoff/cutclock.toml group_charge` and `kit_group`, with round figures and some figures of each line left out.

| Case | Change | Outcome |
|------|--------|---------|
| hand.txt | Both benches at ss and tt. At ss a group draws 20 fC and 18 fC, the bank's buffer 30 fC and 15 fC, and the kit side 170 fC and 160 fC | 110 fC and 0.6471 at the rising edge, 87 fC and 0.5438 at the falling edge |
| group_only.txt | The lines of kit_group are left out | Error |
| no_kit_fall.txt | kit_fall_fc is left out at ss | Error |
| letter_in_number.txt | charge_rise_fc at ss is `2O`, with the letter O | Error |
| no_equals.txt | charge_fall_fc at ss is written without its equals sign | Error |
| kit_zero.txt | kit_rise_fc at ss is 0 | Error |
| twice.txt | The line of kit_group at ss is repeated | Error |
