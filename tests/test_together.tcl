# ----------------------------------------------------------------------------
# test_together.tcl : bench of every bit moving together, against its rules
# ----------------------------------------------------------------------------

foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}
source [file join $root benches constraint_together.tcl]

set together_cases [file join $root tests cases together]

# ============================================================================
# Tolerance
# ============================================================================

# 5% of the re-simulated value, or 2 ps where that is more, on either side
# of each limit
expect_result together/floor_past {format %.2f [together::excess 30.0 27.99]} 0.01
expect_result together/floor_inside {format %.2f [together::excess 30.0 28.01]} -0.01
expect_result together/share_past {format %.2f [together::excess 100.0 94.99]} 0.01
expect_result together/share_inside {format %.2f [together::excess 100.0 95.01]} -0.01
expect_result together/negative_hold_past {format %.2f [together::excess -60.0 -63.01]} 0.01

# The worst excess and the count, with unequal values in both orders
expect_result together/worst_second {
    set judged [together::judge {D0 {setup_fall 40.0} D1 {setup_fall 50.0}} \
        {D0 {setup_fall 30.0} D1 {setup_fall 30.0}}]
    list [dict get $judged optimistic] [format %.2f [dict get $judged worst]]
} {2 17.50}
expect_result together/worst_first {
    set judged [together::judge {D0 {setup_fall 50.0} D1 {setup_fall 40.0}} \
        {D0 {setup_fall 30.0} D1 {setup_fall 30.0}}]
    list [dict get $judged optimistic] [format %.2f [dict get $judged worst]]
} {2 17.50}
expect_result together/none_optimistic {
    set judged [together::judge {D0 {hold_rise -20.0} D1 {hold_rise -30.0}} \
        {D0 {hold_rise -19.0} D1 {hold_rise -25.0}}]
    list [dict get $judged optimistic] [format %.2f [dict get $judged worst]]
} {0 -3.00}
expect_error together/no_liberty_case {
    together::judge {D0 {setup_fall 40.0}} {D0 {setup_rise 30.0}}
} {no Liberty setup_fall of D0}
expect_error together/nothing_resimulated {
    together::judge {} {D0 {setup_fall 30.0}}
} {no constraint was re-simulated}

# ============================================================================
# Liberty
# ============================================================================

# The check's point is the second clock slew and the first data slew, and
# every value of the test file differs, so a swapped index or table shows
expect_result together/liberty_point {
    set read [together::liberty_constraints \
        [datasheet::liberty [file join $together_cases flip_flop.lib] tt] test_ff LCK]
    lmap pin {D0 D1} {
        lmap case {setup_rise setup_fall hold_rise hold_fall} {
            format %.1f [dict get $read $pin $case]
        }
    }
} {{103.0 23.0 -53.0 33.0} {113.0 43.0 -63.0 13.0}}
expect_error together/liberty_two_setups {
    together::liberty_constraints \
        [datasheet::liberty [file join $together_cases two_setups.lib] tt] test_ff LCK
} {test_ff pin D1 has 2 setup_rising groups on LCK}
expect_error together/liberty_garbled {
    together::liberty_constraints \
        [datasheet::liberty [file join $together_cases garbled.lib] tt] test_ff LCK
} {*'late' is no number*}
expect_error together/liberty_no_cell {
    together::liberty_constraints \
        [datasheet::liberty [file join $together_cases flip_flop.lib] tt] nokit_ff LCK
} {*has no cell nokit_ff}
expect_error together/liberty_wrong_corner {
    datasheet::liberty [file join $together_cases flip_flop.lib] ss
} {*is not of corner ss*}

# ============================================================================
# Deck and log
# ============================================================================

# Each case's data source through its half-supply points
expect_result together/source_setup_fall {
    together::data_source d0 setup_fall offset0 data_ramp
} {vd0 d0 0 pwl(0 {vdd} {3.0n - offset0 - data_ramp / 2} {vdd} {3.0n - offset0 + data_ramp / 2} 0)}
expect_result together/source_hold_rise {
    together::data_source d1 hold_rise offset1 data_ramp
} {vd1 d1 0 pwl(0 {vdd} {1.5n - data_ramp / 2} {vdd} {1.5n + data_ramp / 2} 0 {3.0n + offset1 - data_ramp / 2} 0 {3.0n + offset1 + data_ramp / 2} {vdd})}
expect_result together/captured_levels {
    lmap case {setup_rise setup_fall hold_rise hold_fall} {together::captured $case}
} {1 0 0 1}
expect_error together/unknown_port {
    together::nodes cu_dff2_mb {CK LCK RB D0 Q0 VDD VSS}
} {port RB of cu_dff2_mb has no place in this bench}

# A missing delay measure is a failing bit, and any other error is not
expect_result together/log_measure_failed {
    together::check_log "Error: measure  delay  trig(TARG) : out of interval\n\
 meas tran delay trig v(lck) val=6e-01 td=2.5e-09 rise=1 targ v(q0) val=6e-01 td=2.95e-09 fall=1 failed!\n\
ngspice-42 done"
} {}
expect_error together/log_other_measure {
    together::check_log "Error: measure  at_end  find(AT) : out of interval\nngspice-42 done"
} {ngspice reported: Error: measure  at_end*}
expect_error together/log_cut {
    together::check_log "Error: measure  delay  trig(TARG) : out of interval"
} {ngspice output does not end normally}
expect_error together/no_environment {
    set together_saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set together_caught [catch together::main together_message]
    array set ::env $together_saved
    if {$together_caught} {
        error $together_message
    }
} {SIGNOFF_HEADER is not set; signoff sim runs this bench}

# ============================================================================
# Second simulation
# ============================================================================

# The setup of a falling D0 and D1 of cu_dff2_mb at tt, both falling
# together, is bisected by the bench's own deck. A second pair of runs puts
# both bits 2 ps after and 2 ps before that figure: the later data must
# still be captured by the characteriser's rule and the earlier must not.
proc together_run {name case centres} {
    set folder [file join $::scratch $name]
    pool::prepare $folder
    set header [file join $folder header.spice]
    measure::write_text $header [join [list {*}[corner_lines tt] ".option $sessions::options"] "\n"]\n
    set netlist [file normalize build/extracted/cu_dff2_mb.spice]
    set ports [dict get [measure::read_netlist $netlist cu_dff2_mb {}] ports]
    lassign [together::deck $header $netlist cu_dff2_mb $ports $case $centres] text names
    measure::write_text [file join $folder deck.sp] $text
    lassign [run sh -c "cd $folder && ngspice -b deck.sp"] code output
    measure::write_text [file join $folder deck.log] $output
    together::check_log $output
    return [measure::read_prints $output $names]
}

set together_first [together_run together_bisected setup_fall {0 27.0 1 27.0}]
expect_result together/bisected_usable {dict get $together_first usable} 1*
set together_point [dict get $together_first d0_ps]
expect_result together/second_simulation {
    set together_saved [list $together::below $together::above $together::halvings]
    lassign {2.0 2.0 0} together::below together::above together::halvings
    set together_caught [catch {together_run together_second setup_fall \
        [list 0 $together_point 1 [dict get $together_first d1_ps]]} together_second]
    lassign $together_saved together::below together::above together::halvings
    if {$together_caught} {
        error $together_second
    }
    dict get $together_second usable
} 1*
