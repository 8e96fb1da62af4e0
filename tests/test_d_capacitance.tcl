# ----------------------------------------------------------------------------
# test_d_capacitance.tcl : D pin capacitance of the Liberty against ngspice
# ----------------------------------------------------------------------------

foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}
source [file join $root char datasheet.tcl]

set d_capacitance_cases [file join $root tests cases d_capacitance]

# Capacitance in fF of a pin of a cell in a Liberty file, rise and fall
proc d_capacitance_liberty {path corner cell pin} {
    set pins [datasheet::pins [datasheet::cell [datasheet::liberty $path $corner] $cell]]
    if {![dict exists $pins $pin]} {
        error "$cell has no pin $pin in $path"
    }
    set result {}
    foreach name {rise_capacitance fall_capacitance} {
        set value [datasheet::attribute [dict get $pins $pin] $name]
        if {![string is double -strict $value]} {
            error "$cell pin $pin in $path gives no $name"
        }
        lappend result [expr {1e3 * $value}]
    }
    return $result
}

# Charge over swing in fF of D0 of the extracted cu_dff4_mb at tt, rising
# and falling at the reference slew with the other inputs still and LCK at
# level, which opens the masters when low and shuts them when high
proc d_capacitance_run {name level} {
    set deck [list "* D0 capacitance of cu_dff4_mb with LCK at $level V" \
        "vdd  vdd  0 {vdd}" "vddc vddc 0 {vdd}" "vss  vss  0 0" "vck  ck   0 0" \
        "vlck lck  0 $level" \
        ".param ramp = 0.0966n / 0.6" \
        "vd0  d0   0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)" \
        "vd1  d1   0 0" "vd2  d2   0 0" "vd3  d3   0 0" \
        "x1 ck lck vddc d0 d1 d2 d3 q0 q1 q2 q3 vdd vss cu_dff4_mb" \
        "cq0 q0 0 12.5f" "cq1 q1 0 12.5f" "cq2 q2 0 12.5f" "cq3 q3 0 12.5f" \
        ".tran 1p 5n 0 1p" \
        ".meas tran rise_charge integ i(vd0) from=0.9n to=2.9n" \
        ".meas tran fall_charge integ i(vd0) from=2.9n to=4.9n" \
        ".meas tran rise_ff param='-rise_charge / vdd * 1e15'" \
        ".meas tran fall_ff param='fall_charge / vdd * 1e15'" \
        .end]
    set figures [run_bench $name $deck tt [list build/extracted/cu_dff4_mb.spice] {rise_ff fall_ff}]
    return [list [dict get $figures rise_ff] [dict get $figures fall_ff]]
}

# ============================================================================
# Reading
# ============================================================================

expect_result d_capacitance/liberty_read {
    lmap value [d_capacitance_liberty [file join $d_capacitance_cases flip_flop.lib] tt test_ff LCK] {
        format %.1f $value
    }
} {10.0 11.0}
expect_error d_capacitance/liberty_no_pin {
    d_capacitance_liberty [file join $d_capacitance_cases flip_flop.lib] tt test_ff D9
} {test_ff has no pin D9 in *}
expect_error d_capacitance/liberty_no_value {
    d_capacitance_liberty [file join $d_capacitance_cases flip_flop.lib] tt test_ff D0
} {test_ff pin D0 in * gives no rise_capacitance}

# ============================================================================
# Second simulation
# ============================================================================

# The Liberty gives the charge of an open master, within 5% on each edge. A
# master that is shut takes less than half of it, so a Liberty measured
# with the masters shut would fail the first cases.
set d_capacitance_given [d_capacitance_liberty lib/cutclock_typ_1p20V_25C.lib tt cu_dff4_mb D0]
set d_capacitance_open  [d_capacitance_run d_capacitance_open 0]
set d_capacitance_shut  [d_capacitance_run d_capacitance_shut {{vdd}}]
expect_near d_capacitance/open_rise [lindex $d_capacitance_open 0] [lindex $d_capacitance_given 0] 0.05
expect_near d_capacitance/open_fall [lindex $d_capacitance_open 1] [lindex $d_capacitance_given 1] 0.05
expect_result d_capacitance/shut_below_half {
    expr {max(0, [lindex $d_capacitance_shut 0] - 0.5 * [lindex $d_capacitance_given 0])
        + max(0, [lindex $d_capacitance_shut 1] - 0.5 * [lindex $d_capacitance_given 1])}
} 0
