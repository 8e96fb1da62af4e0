# pending_rows cases

These inputs are written for `tests/test_pending_rows.tcl`. `report.json` is a
cut-down signoff report with three checks. drc holds one failing item among
two passing ones, lvs one passing and one failing item under a common prefix,
and spec two passing rows. Each `.txt` file is a pending list of one or a few
rows, named after the case it tests. `report_garbled.json` ends in the middle
of its text, `report_no_status.json` holds an item without a status, and
`report_lvs_passing.json` is `report.json` with both lvs items passing.
