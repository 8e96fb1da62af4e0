# Cases of the two-way LVS check

The files in this folder are inputs of `tests/test_lvs_two_way.tcl`. They were made as follows.

| File | Origin |
|------|--------|
| report_pass.json | report.json of `signoff run signoff/cutclock.toml --only lvs` on cu_inv_x1 as drawn |
| report_fail.json | The same run on a copy whose CDL gives MP0 a width of 1.20 um, which the layout does not have |
| report_no_cell.json | report_pass.json with the two cu_inv_x1 items removed |
| report_garbled.json | The first half of report_pass.json |
| kit_match.txt | Last 25 lines of the layout log of `run_lvs.py` on cu_inv_x1 as drawn |
| kit_differ.txt | Last 25 lines of the same log for the copy with the wrong CDL |
| kit_no_verdict.txt | kit_match.txt without the line that states the match |
