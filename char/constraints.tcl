# ----------------------------------------------------------------------------
# constraints.tcl : setup, hold and pulse width found by bisection
# ----------------------------------------------------------------------------

namespace eval constraints {
    # Bisection steps after the two end runs
    variable steps 8

    # Brackets of setup and hold time and the upper end of the pulse width,
    # in s. The pulse width's lower end is the clock ramp and 5 ps.
    variable time_low   -0.5e-9
    variable time_high   1.0e-9
    variable width_high  1.0e-9

    # A capture counts when the output ends within this share of the supply
    # from its new rail and its delay is at most push_out times the delay of
    # the run at the bracket's high end.
    variable tolerance 0.1
    variable push_out  1.10

    # Clock edges of every run, half-supply points in s. The first rise
    # stores the old data and the output settles in the high phase; the low
    # phase holds the setup bracket and the ramps; the output settles again
    # after capture.
    variable first     0.5e-9
    variable high      1.2e-9
    variable low       1.5e-9
    variable settle    1.5e-9

    # Where the data takes its new level when no bisected time moves it: a
    # little after the clock falls, or early in the high phase for the low
    # pulse, when the closed master keeps it from the output
    variable after_fall 0.25e-9
    variable in_high    0.6e-9
}

# ============================================================================
# Plan
# ============================================================================

# Register outputs of a plan with their data inputs, in bit order
proc constraints::registers {plan} {
    set result {}
    foreach {state data} [dict get $plan registers] {
        dict for {output function} [dict get $plan outputs] {
            if {$function eq $state} {
                lappend result $output $data
            }
        }
    }
    return $result
}

# Largest setup or hold of a data input over both edges and the grid
proc constraints::largest {result kind data} {
    set tables [dict get $result $kind $data]
    return [measure::greatest [concat {*}[dict get $tables rise] {*}[dict get $tables fall]]]
}

# Clock and data slews of the four grid points, clock slew first
proc constraints::grid {plan} {
    set points {}
    foreach clock [dict get $plan constraint_slews] {
        foreach data [dict get $plan constraint_slews] {
            lappend points [list $clock $data]
        }
    }
    return $points
}

# Data edge of a bit in a pass, so that over both passes each bit is
# bisected for both edges
proc constraints::edge {bit pass} {
    return [expr {($bit + $pass) % 2 ? "fall" : "rise"}]
}

proc constraints::number {value} {
    return [format %.12g $value]
}

# ============================================================================
# Times
# ============================================================================

# Times of one run, fixed for every grid point
proc constraints::times {} {
    variable first
    variable high
    variable low
    variable settle
    set fall    [expr {$first + $high}]
    set capture [expr {$fall + $low}]
    return [dict create first $first fall $fall capture $capture \
        check [expr {$capture + $settle - 10e-12}] stop [expr {$capture + $settle}] \
        last [expr {$capture + 2 * $settle}]]
}

# Source of an input through half-supply points, each a time expression
# and a level, with a ramp parameter. The last point lies past the stop.
proc constraints::source_line {pin start points last ramp} {
    set net [sessions::net $pin]
    set pwl [list 0 $start]
    set level $start
    foreach {time next} $points {
        lappend pwl "'$time - $ramp / 2'" $level "'$time + $ramp / 2'" $next
        set level $next
    }
    lappend pwl [number $last] $level
    return "v$net $net 0 pwl([join $pwl { }])"
}

# Other inputs held low and every output on the reference load
proc constraints::surroundings {plan} {
    set clock     [dict get $plan clock]
    set registers [registers $plan]
    set load      [lindex [dict get $plan loads] [lindex [plan::reference $plan] 1]]
    set lines {}
    foreach input [dict get $plan inputs] {
        if {$input ne $clock && $input ni $registers} {
            lappend lines "v[sessions::net $input] [sessions::net $input] 0 0"
        }
    }
    foreach output [dict keys [dict get $plan outputs]] {
        lappend lines "cload_[sessions::net $output] [sessions::net $output] 0 ${load}p"
    }
    return $lines
}

# ============================================================================
# Decks
# ============================================================================

proc constraints::deck {session plan vdd} {
    switch -- [dict get $session kind] {
        setup { return [timing_deck setup $plan $vdd] }
        hold  { return [timing_deck hold $plan $vdd] }
        pulse { return [pulse_deck $plan $vdd] }
    }
    error "unknown constraint kind [dict get $session kind]"
}

# Setup or hold on the 2 by 2 grid. Each bit has its own bisected time in
# the same transient, and two passes give each bit both data edges.
proc constraints::timing_deck {kind plan vdd} {
    variable time_high
    set registers [registers $plan]
    set bits      [expr {[llength $registers] / 2}]
    set times     [times]
    set first     [dict get $times first]
    set capture   [dict get $times capture]
    set last      [dict get $times last]

    set parameters {clock_ramp=1e-10 data_ramp=1e-10}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend parameters time$bit=[number $time_high] old$bit=0 new$bit=0
    }
    set lines [list ".param [join $parameters { }]" {*}[surroundings $plan]]
    lappend lines [source_line [dict get $plan clock] 0 [list [number $first] $vdd \
        [number [dict get $times fall]] 0 [number $capture] $vdd] $last clock_ramp]

    # Setup moves the data to its new level at time before capture. Hold
    # sets it early and returns it to the old level at time after capture.
    set bit 0
    foreach {output data} $registers {
        if {$kind eq "setup"} {
            set points [list "[number $capture] - time$bit" "'new$bit'"]
        } else {
            set points [list [number [expr {[dict get $times fall] + $constraints::after_fall}]] "'new$bit'" \
                "[number $capture] + time$bit" "'old$bit'"]
        }
        lappend lines [source_line $data "'old$bit'" $points $last data_ramp]
        incr bit
    }

    lappend lines .control
    set grid 0
    foreach point [grid $plan] {
        lassign $point clock_slew data_slew
        foreach pass {0 1} {
            set edges {}
            lappend lines "alterparam clock_ramp = [number [expr {$clock_slew * 1e-9 / 0.6}]]" \
                "alterparam data_ramp = [number [expr {$data_slew * 1e-9 / 0.6}]]"
            for {set bit 0} {$bit < $bits} {incr bit} {
                set edge [edge $bit $pass]
                lappend edges $edge
                lappend lines "alterparam old$bit = [expr {$edge eq "rise" ? 0 : $vdd}]" \
                    "alterparam new$bit = [expr {$edge eq "rise" ? $vdd : 0}]"
            }
            lappend lines {*}[bisection $kind g${grid}p$pass $edges $plan $vdd $times]
        }
        incr grid
    }
    lappend lines quit .endc
    return $lines
}

# High and low clock pulse width, for both data edges. The width is the
# clock's own, so one bisection serves every bit, and a run passes only
# when every bit captures.
proc constraints::pulse_deck {plan vdd} {
    set registers [registers $plan]
    set bits      [expr {[llength $registers] / 2}]
    set slew      [lindex [dict get $plan slews] 0]
    set ramp      [expr {$slew * 1e-9 / 0.6}]
    set times     [times]
    set first     [dict get $times first]
    set capture   [dict get $times capture]
    set last      [dict get $times last]

    set lines [list ".param width=[number $constraints::width_high] high=1 old=0 new=0\
        clock_ramp=[number $ramp] data_ramp=[number $ramp]" {*}[surroundings $plan]]

    # With high set, the pulse is the high phase from capture on. Otherwise
    # it is the low phase that ends at capture, and the data moves while the
    # clock is still high, so that only that low phase can pass it.
    set fall   "high * [number [dict get $times fall]] + (1 - high) * ([number $capture] - width)"
    set second "high * ([number $capture] + width) + (1 - high) * [number [expr {$capture + 1.5 * $constraints::settle}]]"
    lappend lines [source_line [dict get $plan clock] 0 [list [number $first] $vdd \
        $fall 0 [number $capture] $vdd $second 0] $last clock_ramp]
    set change "high * [number [expr {[dict get $times fall] + $constraints::after_fall}]] + (1 - high) * [number [expr {$first + $constraints::in_high}]]"
    foreach {output data} $registers {
        lappend lines [source_line $data "'old'" [list $change "'new'"] $last data_ramp]
    }

    lappend lines .control
    foreach high {1 0} {
        foreach edge {rise fall} {
            lappend lines "alterparam high = $high" \
                "alterparam old = [expr {$edge eq "rise" ? 0 : $vdd}]" \
                "alterparam new = [expr {$edge eq "rise" ? $vdd : 0}]"
            set tag [expr {$high ? "high" : "low"}]_$edge
            lappend lines {*}[bisection pulse $tag [lrepeat $bits $edge] $plan $vdd $times]
        }
    }
    lappend lines quit .endc
    return $lines
}

# ============================================================================
# Bisection
# ============================================================================

# Lines that judge one run. Each register output must end at its new rail
# and cross half the supply within push_out of its reference delay. With
# reference set, the run's delays become the references.
proc constraints::judge {plan vdd times edges reference} {
    variable tolerance
    variable push_out
    set capture [number [dict get $times capture]]
    set lines {}
    set bit 0
    foreach {output data} [registers $plan] {
        set net  [sessions::net $output]
        set edge [lindex $edges $bit]
        set rail [expr {$edge eq "rise" ? $vdd : 0}]
        lappend lines \
            "let pass$bit = 0" \
            "meas tran end$bit find v($net) at=[number [dict get $times check]]" \
            "if abs(end$bit - $rail) < [number [expr {$tolerance * $vdd}]]" \
            "let cross$bit = 0" \
            "meas tran cross$bit when v($net)=[number [expr {$vdd / 2}]] $edge=1 from=[number [dict get $times fall]]" \
            "let delay$bit = cross$bit - $capture" \
            "if delay$bit > 0"
        if {$reference} {
            lappend lines "set reference$bit = \"\$&delay$bit\"" "let pass$bit = 1"
        } else {
            lappend lines "if delay$bit <= $push_out * \$reference$bit" "let pass$bit = 1" "end"
        }
        lappend lines "end" "end"
        incr bit
    }
    return $lines
}

# Expression of the bits' passes that is 1 when every bit passed, or that
# is above 0 when any did
proc constraints::verdict {bits kind} {
    set passes [lmap bit [lsearch -all [lrepeat $bits 0] 0] {format pass%d $bit}]
    return [join $passes [expr {$kind eq "every" ? " * " : " + "}]]
}

proc constraints::transient {times} {
    return [list reset "tran $sessions::step [number [expr {[dict get $times stop] + 10e-12}]] 0 [sessions::max_step constraint]"]
}

# Runs at the bracket's high end, at its low end and then steps times. The
# bracket's ends and its final pass side are echoed as name = value.
proc constraints::bisection {kind tag edges plan vdd times} {
    variable steps
    variable time_low
    variable time_high
    variable width_high
    set bits  [llength $edges]
    set every [verdict $bits every]
    set any   [verdict $bits any]
    if {$kind eq "pulse"} {
        set low  [expr {[lindex [dict get $plan slews] 0] * 1e-9 / 0.6 + 5e-12}]
        set high $width_high
        set parameters {width}
        set failed $every
    } else {
        set low  $time_low
        set high $time_high
        set parameters [lmap bit [lsearch -all $edges *] {format time%d $bit}]
        set failed $any
    }

    set lines {}
    foreach parameter $parameters {
        lappend lines "alterparam $parameter = [number $high]"
    }
    lappend lines {*}[transient $times] {*}[judge $plan $vdd $times $edges 1] \
        "let verdict = $every" "set top_$tag = \"\$&verdict\"" "destroy all"
    foreach parameter $parameters {
        lappend lines "alterparam $parameter = [number $low]"
    }
    lappend lines {*}[transient $times] {*}[judge $plan $vdd $times $edges 0] \
        "let verdict = $failed" "set bottom_$tag = \"\$&verdict\"" "destroy all"

    foreach parameter $parameters {
        lappend lines "set low_$parameter = [number $low]" "set high_$parameter = [number $high]"
    }
    for {set step 0} {$step < $steps} {incr step} {
        foreach parameter $parameters {
            lappend lines "let middle = (\$low_$parameter + \$high_$parameter) / 2" \
                "set middle_$parameter = \"\$&middle\"" \
                "alterparam $parameter = \$middle_$parameter"
        }
        lappend lines {*}[transient $times] {*}[judge $plan $vdd $times $edges 0]
        if {$kind eq "pulse"} {
            lappend lines "let verdict = $every" "if verdict > 0" "set high_width = \"\$middle_width\"" \
                "else" "set low_width = \"\$middle_width\"" "end"
        } else {
            for {set bit 0} {$bit < $bits} {incr bit} {
                lappend lines "if pass$bit > 0" "set high_time$bit = \"\$middle_time$bit\"" \
                    "else" "set low_time$bit = \"\$middle_time$bit\"" "end"
            }
        }
        lappend lines "destroy all"
    }

    lappend lines "echo top_$tag = \$top_$tag" "echo bottom_$tag = \$bottom_$tag"
    foreach parameter $parameters {
        lappend lines "echo ${kind}_${tag}_$parameter = \$high_$parameter"
    }
    return $lines
}

# ============================================================================
# Readings
# ============================================================================

# Every bit must capture at the bracket's high end. At the low end every
# bit must fail for setup and hold, and at least one for the pulse width,
# or the bracket holds no bound.
proc constraints::check_ends {values tags} {
    foreach tag $tags {
        if {[dict get $values top_$tag] != 1} {
            error "$tag: the bracket's high end does not capture"
        }
        if {[dict get $values bottom_$tag] != 0} {
            error "$tag: the bracket's low end captures"
        }
    }
}

proc constraints::read {session plan log} {
    set registers [registers $plan]
    set bits      [expr {[llength $registers] / 2}]
    set kind      [dict get $session kind]

    if {$kind eq "pulse"} {
        set tags {high_rise high_fall low_rise low_fall}
        set names {}
        foreach tag $tags {
            lappend names top_$tag bottom_$tag pulse_${tag}_width
        }
        set values [measure::read_prints $log $names]
        check_ends $values $tags
        set result [dict create]
        foreach side {high low} {
            dict set result $side [measure::greatest \
                [lmap edge {rise fall} {dict get $values pulse_${side}_${edge}_width}]]
        }
        return $result
    }

    set tags {}
    foreach grid {0 1 2 3} {
        lappend tags g${grid}p0 g${grid}p1
    }
    set names {}
    foreach tag $tags {
        lappend names top_$tag bottom_$tag
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend names ${kind}_${tag}_time$bit
        }
    }
    set values [measure::read_prints $log $names]
    check_ends $values $tags

    # Table of each data input and edge, rows by clock slew, columns by
    # data slew, as the grid points run. A case is named by the level that
    # it captures, and Liberty names a table by the data edge that the check
    # times. That edge is the captured level's own for setup, and the edge
    # back to the old level, the opposite one, for hold.
    set result [dict create]
    set bit 0
    foreach {output data} $registers {
        foreach edge {rise fall} {
            set pass [expr {[edge $bit 0] eq $edge ? 0 : 1}]
            set rows {}
            foreach clock {0 1} {
                set row {}
                foreach column {0 1} {
                    lappend row [dict get $values ${kind}_g[expr {2 * $clock + $column}]p${pass}_time$bit]
                }
                lappend rows $row
            }
            set label $edge
            if {$kind eq "hold"} {
                set label [expr {$edge eq "rise" ? "fall" : "rise"}]
            }
            dict set result $data $label $rows
        }
        incr bit
    }
    return $result
}
