# ----------------------------------------------------------------------------
# test_pending_rows.tcl : cases of the pending row check
# ----------------------------------------------------------------------------

set cases [file join $root tests cases pending_rows]

# Each row: case, pending list, report, exit code, output
set table {
    one_failing_item       one_failing.txt       report.json              0  {*every row of single items names an open item*}
    only_passing_item      only_passing.txt      report.json              1  {*line 2, row cutclock:drc:cu_a matches only passing items (1)*}
    no_such_item           no_such_item.txt      report.json              1  {*row cutclock:drc:cu_z matches no item of its check*}
    wildcard_open          wildcard_open.txt     report.json              0  {*1 rows of single items judged*}
    wildcard_both_passing  wildcard_open.txt     report_lvs_passing.json  1  {*row cutclock:lvs:cu_a/\* matches only passing items (2)*}
    wildcard_passing       wildcard_passing.txt  report.json              1  {*row cutclock:spec:row_\* matches only passing items (2)*}
    name_wildcard          name_wildcard.txt     report.json              0  {*1 rows of single items judged*}
    own_rows               own_rows.txt          report.json              0  {*1 rows of single items judged*1 rows of whole checks left to signoff, 2 rows of the project's own not judged*}
    one_of_two_rows        two_rows.txt          report.json              1  {*line 3, row cutclock:drc:cu_c*1 rows name no open item*}
    no_such_check          no_such_check.txt     report.json              1  {*names check arcs, which the report does not hold*}
    empty_item             empty_item.txt        report.json              1  {*no key of signoff*}
    no_reason              no_reason.txt         report.json              1  {*ERROR*line 2 has a key and no reason*}
    missing_report         one_failing.txt       no_such.json             1  {*ERROR no signoff report*}
    garbled_report         one_failing.txt       report_garbled.json      1  {*ERROR*is not JSON*}
    item_without_status    one_failing.txt       report_no_status.json    1  {*ERROR*has no name or no status*}
    missing_pending        no_such.txt           report.json              1  {*ERROR no pending list*}
}

foreach {name pending report expected pattern} $table {
    set result [run tclsh check/pending_rows.tcl \
        -pending [file join $cases $pending] -report [file join $cases $report]]
    expect_exit pending_rows/$name $expected $result $pattern
}

# Usage errors
expect_exit pending_rows/unknown_option 2 [run tclsh check/pending_rows.tcl -bogus] {usage:*}
expect_exit pending_rows/missing_value  2 [run tclsh check/pending_rows.tcl -report] {usage:*}
