# ----------------------------------------------------------------------------
# test_brackets.tcl : widened brackets and floored pulses of the bisection
# ----------------------------------------------------------------------------

foreach part {measure plan sessions constraints pool} {
    source [file join $root char $part.tcl]
}
set bracket_cases [file join $root tests cases char brackets]
set bracket_plans [plan::load $bracket_cases]

# Sessions of the behavioural cells at tt, each job named by its case. A
# job's result is the reading, or the error that the reading gave.
proc bracket_job {name cell kind slews} {
    set plan [dict get $::bracket_plans $cell]
    if {$slews ne ""} {
        dict set plan constraint_slews $slews
    }
    set session [dict create cell $cell corner tt kind $kind]
    set netlist [file join $::bracket_cases $cell.spice]
    return [dict create name $name deck [sessions::deck $session $plan $netlist] \
        reader [list apply {{session plan folder log} {
            measure::check_log $log
            if {[catch {constraints::read $session $plan $log} result]} {
                return [list error $result]
            }
            return [list reading $result]
        }} $session $plan]]
}

proc bracket_reading {name} {
    lassign [dict get $::bracket_results $name] kind value
    if {$kind ne "reading"} {
        error $value
    }
    return $value
}

# Move of the bound from the first clock slew to the second at the first
# data slew, in ps, for one data input and table
proc bracket_move {name data edge} {
    set rows [dict get [bracket_reading $name] $data $edge]
    return [expr {([lindex $rows 1 0] - [lindex $rows 0 0]) * 1e12}]
}

# The masters of test_moving_setup close at 1% of the clock's swing, which
# comes 0.49 of the ramp before its midpoint. The setup therefore grows,
# and the hold shrinks, by 0.49 of the growth of the clock ramp.
proc bracket_hand_move {slews} {
    lassign $slews first second
    return [expr {0.49 * ($second - $first) / 0.6 * 1e3}]
}

# ============================================================================
# Hand move
# ============================================================================

expect_result brackets/hand_move {format %.1f [bracket_hand_move {0.05 0.356}]} 249.9

# ============================================================================
# Runs
# ============================================================================

# The setup moves by 250 ps between neighbouring points, past the seed's
# window of 187.5 ps, which takes one widening. From the seed of -377 ps,
# whose first window the whole bracket's low end shifts up to end at
# -125 ps, two widenings reach a bound of 607 ps. Moves of 935 ps and
# 1035 ps put the bound about 50 ps inside and past that reach.
set bracket_jobs [list \
    [bracket_job setup_250  test_moving_setup setup {0.05 0.356}] \
    [bracket_job hold_250   test_moving_setup hold  {0.05 0.356}] \
    [bracket_job inside     test_moving_setup setup {0.05 1.195}] \
    [bracket_job past       test_moving_setup setup {0.05 1.317}] \
    [bracket_job pulse      test_pulse_gap    pulse {}]]
if {[catch {pool::run $bracket_jobs 2 [file join $scratch brackets]} bracket_results]} {
    puts "FAIL  brackets/sessions: $bracket_results"
    incr failed
    set bracket_results {}
}

# ============================================================================
# Widened brackets
# ============================================================================

foreach {case name data edge slews sign} {
    setup_250_rise  setup_250 D0 rise {0.05 0.356}  1
    setup_250_fall  setup_250 D1 fall {0.05 0.356}  1
    hold_250_rise   hold_250  D0 rise {0.05 0.356} -1
    hold_250_fall   hold_250  D1 fall {0.05 0.356} -1
    inside_rise     inside    D0 rise {0.05 1.195}  1
} {
    expect_result brackets/$case [list apply {{name data edge slews sign} {
        set move [bracket_move $name $data $edge]
        set hand [expr {$sign * [bracket_hand_move $slews]}]
        puts "      $name $data $edge moves [format %.1f $move] ps, by hand [format %.1f $hand] ps"
        if {abs($move) <= 187.5} {
            error "the move of [format %.1f $move] ps lies inside the seed's window"
        }
        if {abs($move - $hand) > 2 * 5.859375} {
            error "the move of [format %.1f $move] ps is more than two lattice steps from [format %.1f $hand] ps"
        }
        return agree
    }} $name $data $edge $slews $sign] agree
}

expect_error brackets/past {bracket_reading past} \
    {test_moving_setup at tt, setup of D0 rising to LCK, at clock slew 1.317 ns and data slew 0.05 ns: the bracket seeded from g0p0 holds no bound after 2 widenings}

# ============================================================================
# Pulse widths
# ============================================================================

# The high pulse of test_pulse_gap lies within 120 ps of the floor of the
# ramp and 5 ps, so a seeded bracket around it reaches below the ramp. The
# low pulse lies over 600 ps above it, past the seed's window.
expect_result brackets/pulse_floor {
    set high [expr {[dict get [bracket_reading pulse] high] * 1e12}]
    set floor [expr {0.0186 / 0.6 * 1e3 + 5}]
    puts "      test_pulse_gap high pulse [format %.1f $high] ps, floor [format %.1f $floor] ps"
    expr {$high > $floor && $high - 120.5 < $floor}
} 1
expect_result brackets/pulse_far_apart {
    set low  [expr {[dict get [bracket_reading pulse] low] * 1e12}]
    set high [expr {[dict get [bracket_reading pulse] high] * 1e12}]
    puts "      test_pulse_gap low pulse [format %.1f $low] ps"
    expr {$low - $high > 241}
} 1

# ============================================================================
# Readings of widened brackets
# ============================================================================

set bracket_plan [dict get $bracket_plans test_moving_setup]
set bracket_values [dict create top_g0p0 1 bottom_g0p0 0 open_g1p0_time0 0 open_g1p0_time1 0]
expect_result brackets/closed {
    constraints::check_ends [dict create kind setup] $bracket_plan $bracket_values \
        {g0p0 {} 1 g1p0 g0p0 0}
} {}
expect_error brackets/open_second_bit {
    constraints::check_ends [dict create cell test_moving_setup corner ss kind hold] $bracket_plan \
        [dict replace $bracket_values open_g1p0_time1 1] {g0p0 {} 1 g1p0 g0p0 0}
} {test_moving_setup at ss, hold of D1 falling to LCK, at clock slew 0.05 ns and data slew 0.356 ns:*}
expect_error brackets/open_missing {
    constraints::check_ends [dict create kind setup] $bracket_plan \
        [dict remove $bracket_values open_g1p0_time1] {g0p0 {} 1 g1p0 g0p0 0}
} {*open_g1p0_time1*}
