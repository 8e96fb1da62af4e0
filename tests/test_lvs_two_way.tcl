# ----------------------------------------------------------------------------
# test_lvs_two_way.tcl : cases of the two-way LVS check
# ----------------------------------------------------------------------------

set cases [file join $root tests cases lvs_two_way]

# Each row: case, report, KLayout log, cell, exit code, output
set table {
    both_pass              report_pass.json    kit_match.txt       cu_inv_x1     0  {*agree, KLayout pass, signoff pass*}
    both_fail              report_fail.json    kit_differ.txt      cu_inv_x1     0  {*agree, KLayout fail, signoff fail*}
    kit_pass_signoff_fail  report_fail.json    kit_match.txt       cu_inv_x1     1  {*DISAGREE, KLayout pass, signoff fail*}
    kit_fail_signoff_pass  report_pass.json    kit_differ.txt      cu_inv_x1     1  {*DISAGREE, KLayout fail, signoff pass*}
    missing_report         no_such.json        kit_match.txt       cu_inv_x1     1  {*ERROR no signoff report*}
    report_without_cell    report_no_cell.json kit_match.txt       cu_inv_x1     1  {*ERROR*0 lvs items for cu_inv_x1*}
    garbled_report         report_garbled.json kit_match.txt       cu_inv_x1     1  {*ERROR*is not JSON*}
    signoff_item_error     report_pass.json    kit_match.txt       cu_clkdrv_x4  1  {*ERROR*'error', which is no verdict*}
    log_without_verdict    report_pass.json    kit_no_verdict.txt  cu_inv_x1     1  {*ERROR*states no verdict*}
    missing_log            report_pass.json    {}                  cu_inv_x1     1  {*ERROR no KLayout LVS log*}
}

foreach {name report log cell expected pattern} $table {
    set results [file join $scratch lvs_two_way $name]
    file mkdir [file join $results $cell]
    if {$log ne ""} {
        file copy [file join $cases $log] [file join $results $cell $cell.log]
    }
    set result [run tclsh check/lvs_two_way.tcl -reuse \
        -report [file join $cases $report] -results $results $cell]
    expect_exit lvs_two_way/$name $expected $result $pattern
}

# Usage errors
expect_exit lvs_two_way/no_cell        2 [run tclsh check/lvs_two_way.tcl -reuse] {usage:*}
expect_exit lvs_two_way/unknown_option 2 [run tclsh check/lvs_two_way.tcl -bogus cu_inv_x1] {usage:*}
