# ----------------------------------------------------------------------------
# constraints.tcl : setup, hold and pulse width found by bisection
# ----------------------------------------------------------------------------

namespace eval constraints {
    # Bisection steps after the two end runs, and steps of a bracket seeded
    # from the bound of a neighbouring grid point, which spans 2 ** 6
    # bisection steps around it, 375 ps for setup and hold
    variable steps        8
    variable seeded_steps 6

    # Widenings of a seeded bracket that holds no bound. Each moves the
    # bracket by its own width past its last tried end and bisects it again.
    # Two reach about 0.93 ns from the seed for setup and hold, more than
    # half of the whole bracket.
    variable widenings    2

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

    # Every run starts from the stored state and holds one clock edge, the
    # capture. It comes after the earliest edge that a bracket can ask for,
    # with half of the slowest ramp and a quiet start before that, and the
    # output settles for settle after it.
    variable quiet  0.1e-9
    variable settle 1.5e-9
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

# Passes of setup and hold, each one data pattern on every grid point.
# Passes 0 and 1 move the even and the odd bits in opposite directions,
# passes 2 and 3 move every bit together, rising and then falling, and each
# later pair moves one bit alone, rising and then falling, while the others
# stay low. A bit's setup or hold is the worst over every pass that moves
# it with that edge.
proc constraints::passes {bits} {
    return [expr {4 + 2 * $bits}]
}

# Data edge of every bit in a pass, rise, fall or still
proc constraints::pass_edges {bits pass} {
    set edges {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {$pass < 2} {
            set moving [expr {($bit + $pass) % 2}]
        } elseif {$pass < 4} {
            set moving [expr {$pass - 2}]
        } elseif {$bit == ($pass - 4) / 2} {
            set moving [expr {$pass % 2}]
        } else {
            lappend edges still
            continue
        }
        lappend edges [expr {$moving ? "fall" : "rise"}]
    }
    return $edges
}

# Bits of a plan's registers
proc constraints::bit_count {plan} {
    return [expr {[llength [registers $plan]] / 2}]
}

# Parameters that a pass bisects, the times of the bits that it moves
proc constraints::moving {edges} {
    set result {}
    set bit 0
    foreach edge $edges {
        if {$edge ne "still"} {
            lappend result time$bit
        }
        incr bit
    }
    return $result
}

proc constraints::number {value} {
    return [format %.12g $value]
}

# Bisections of a session in the order they run, each a tag, the tag
# whose bound seeds its bracket or none, and whether it runs its own
# reference at the bracket's high end. A grid point seeds the next one of
# the other data slew or clock slew, and the points of one clock slew share
# the first one's reference, as the data has settled a nanosecond before
# either capture. Each pulse width is seeded from a high pulse, each with
# a reference of its own. The low pulse of a falling data edge of the
# flip-flops of group 1 lies 87 ps to 154 ps below that of a rising edge,
# but within 57 ps of the high pulse of a rising edge.
proc constraints::bisections {kind {bits 1}} {
    if {$kind eq "pulse"} {
        return {
            high_rise  {}         1
            high_fall  high_rise  1
            low_rise   high_fall  1
            low_fall   high_rise  1
        }
    }
    set result {}
    for {set pass 0} {$pass < [passes $bits]} {incr pass} {
        lappend result g0p$pass {}      1 \
                       g1p$pass g0p$pass 0 \
                       g2p$pass g0p$pass 1 \
                       g3p$pass g2p$pass 0
    }
    return $result
}

# Transients of a setup, hold or pulse-width session of a cell of bits
proc constraints::transients {kind {bits 1}} {
    variable steps
    variable seeded_steps
    set count 0
    foreach {tag seed reference} [bisections $kind $bits] {
        incr count [expr {$seed eq "" ? 2 + $steps : $seeded_steps + $reference}]
    }
    return $count
}

# ============================================================================
# Times
# ============================================================================

# Times of every run of a plan's session. The earliest edge is a data edge
# 1 ns before capture in a setup run, or a clock edge 1 ns before it for a
# low pulse, each with half of its ramp before it.
proc constraints::times {plan} {
    variable time_high
    variable width_high
    variable quiet
    variable settle
    set slews [concat [dict get $plan constraint_slews] [lindex [dict get $plan slews] 0]]
    set ramp  [expr {[measure::greatest $slews] * 1e-9 / 0.6}]
    set capture [expr {max($time_high, $width_high) + $ramp / 2 + $quiet}]
    return [dict create start 0 capture $capture check [expr {$capture + $settle - 10e-12}] \
        stop [expr {$capture + $settle}] last [expr {$capture + 2 * $settle}]]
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

# Initial conditions that put each bit's hold nets at the level that its
# old data leaves, given by a parameter in volts for each bit. Every run
# then starts from the state that a clock edge would have stored, and a
# transparent latch takes its data input's level from there. Node sets
# served the setup runs, but the operating point of a hold run, whose
# open master starts against its data, lost them in gmin stepping and
# stored the new level.
proc constraints::stored {plan vdd levels} {
    set lines {}
    set bit 0
    foreach {output data} [registers $plan] level $levels {
        foreach {prefix sense} [dict get $plan holds] {
            set value [expr {$sense eq "D" ? $level : "$vdd - $level"}]
            lappend lines ".ic v(xdut.$prefix$bit)={$value}"
        }
        incr bit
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
# the same transient, and two passes give each bit both data edges. The
# clock is low from the start and rises once, at capture.
proc constraints::timing_deck {kind plan vdd} {
    variable time_high
    set registers [registers $plan]
    set bits      [expr {[llength $registers] / 2}]
    set times     [times $plan]
    set capture   [dict get $times capture]
    set last      [dict get $times last]

    set parameters {clock_ramp=1e-10 data_ramp=1e-10}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend parameters time$bit=[number $time_high] old$bit=0 new$bit=0
    }
    set lines [list ".param [join $parameters { }]" {*}[surroundings $plan]]
    lappend lines {*}[stored $plan $vdd [lmap bit [lsearch -all [lrepeat $bits 0] 0] {format old%d $bit}]]
    lappend lines [source_line [dict get $plan clock] 0 [list [number $capture] $vdd] $last clock_ramp]

    # Setup moves the data from its old level to its new one at time before
    # capture. Hold starts on the new level and returns to the old one at
    # time after capture.
    set bit 0
    foreach {output data} $registers {
        if {$kind eq "setup"} {
            lappend lines [source_line $data "'old$bit'" \
                [list "[number $capture] - time$bit" "'new$bit'"] $last data_ramp]
        } else {
            lappend lines [source_line $data "'new$bit'" \
                [list "[number $capture] + time$bit" "'old$bit'"] $last data_ramp]
        }
        incr bit
    }

    lappend lines .control
    set grid [grid $plan]
    foreach {tag seed reference} [bisections $kind $bits] {
        regexp {^g(\d)p(\d+)$} $tag -> point pass
        lassign [lindex $grid $point] clock_slew data_slew
        set edges [pass_edges $bits $pass]
        lappend lines "alterparam clock_ramp = [number [expr {$clock_slew * 1e-9 / 0.6}]]" \
            "alterparam data_ramp = [number [expr {$data_slew * 1e-9 / 0.6}]]"
        set bit 0
        foreach edge $edges {
            lappend lines "alterparam old$bit = [expr {$edge eq "fall" ? $vdd : 0}]" \
                "alterparam new$bit = [expr {$edge eq "rise" ? $vdd : 0}]"
            incr bit
        }
        lappend lines {*}[bisection $kind $tag $seed $reference $edges $plan $vdd $times]
    }
    lappend lines quit .endc
    return $lines
}

# High and low clock pulse width, for both data edges. The width is the
# clock's own, so one bisection serves every bit, and a run passes only
# when every bit captures. The data takes its new level from the start.
# A high pulse starts at capture from a low clock, whose open masters
# follow the data. A low pulse ends at capture and starts from a high
# clock, whose closed masters keep the old level until the pulse opens
# them.
proc constraints::pulse_deck {plan vdd} {
    set registers [registers $plan]
    set bits      [expr {[llength $registers] / 2}]
    set slew      [lindex [dict get $plan slews] 0]
    set ramp      [expr {$slew * 1e-9 / 0.6}]
    set times     [times $plan]
    set capture   [number [dict get $times capture]]
    set last      [dict get $times last]

    set lines [list ".param width=[number $constraints::width_high] high=1 old=0 new=0\
        clock_ramp=[number $ramp] data_ramp=[number $ramp]" {*}[surroundings $plan]]
    lappend lines {*}[stored $plan $vdd [lrepeat $bits old]]

    set opening "high * $capture + (1 - high) * ($capture - width)"
    set closing "high * ($capture + width) + (1 - high) * $capture"
    lappend lines [source_line [dict get $plan clock] "'(1 - high) * $vdd'" \
        [list $opening "'high * $vdd'" $closing "'(1 - high) * $vdd'"] $last clock_ramp]
    foreach {output data} $registers {
        lappend lines [source_line $data "'new'" {} $last data_ramp]
    }

    lappend lines .control
    foreach {tag seed reference} [bisections pulse] {
        lassign [split $tag _] side edge
        lappend lines "alterparam high = [expr {$side eq "high"}]" \
            "alterparam old = [expr {$edge eq "rise" ? 0 : $vdd}]" \
            "alterparam new = [expr {$edge eq "rise" ? $vdd : 0}]"
        lappend lines {*}[bisection pulse $tag $seed $reference [lrepeat $bits $edge] $plan $vdd $times]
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
        if {$edge eq "still"} {
            incr bit
            continue
        }
        set rail [expr {$edge eq "rise" ? $vdd : 0}]
        lappend lines \
            "let pass$bit = 0" \
            "meas tran end$bit find v($net) at=[number [dict get $times check]]" \
            "if abs(end$bit - $rail) < [number [expr {$tolerance * $vdd}]]" \
            "let cross$bit = 0" \
            "meas tran cross$bit when v($net)=[number [expr {$vdd / 2}]] $edge=1 from=[number [dict get $times start]]" \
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

# Expression of the moving bits' passes that is 1 when every one passed,
# or that is above 0 when any did, from the edge of every bit
proc constraints::verdict {edges kind} {
    set passes [lmap parameter [moving $edges] {string replace $parameter 0 3 pass}]
    return [join $passes [expr {$kind eq "every" ? " * " : " + "}]]
}

proc constraints::transient {times} {
    return [list reset "tran $sessions::step [number [expr {[dict get $times stop] + 10e-12}]] 0 [sessions::max_step constraint]"]
}

# Ends of the whole bracket of a kind, in s. A pulse is never shorter than
# the clock ramp and 5 ps, so that its source's points stay in time order.
proc constraints::ends {kind plan} {
    variable time_low
    variable time_high
    variable width_high
    if {$kind eq "pulse"} {
        return [list [expr {[lindex [dict get $plan slews] 0] * 1e-9 / 0.6 + 5e-12}] $width_high]
    }
    return [list $time_low $time_high]
}

# Lines that place a parameter's seeded bracket of width at the low end
# that want gives, held inside the whole bracket from low to high
proc constraints::place {parameter want width low high} {
    set top [number [expr {$high - $width}]]
    return [list "let want = $want" \
        "if want < [number $low]" "let want = [number $low]" "end" \
        "if want > $top" "let want = $top" "end" \
        "set low_$parameter = \"\$&want\"" \
        "let want = want + [number $width]" "set high_$parameter = \"\$&want\""]
}

# Lines of one bisection step. Only the parameters still open move, and
# the others rest on their passing end.
proc constraints::step_lines {kind parameters guarded plan vdd times edges} {
    set lines {}
    foreach parameter $parameters {
        set middle [list "let middle = (\$low_$parameter + \$high_$parameter) / 2" \
            "set middle_$parameter = \"\$&middle\"" "alterparam $parameter = \$middle_$parameter"]
        if {$guarded} {
            lappend lines "if \$open_$parameter > 0" {*}$middle \
                "else" "alterparam $parameter = \$high_$parameter" "end"
        } else {
            lappend lines {*}$middle
        }
    }
    lappend lines {*}[transient $times] {*}[judge $plan $vdd $times $edges 0]
    if {$kind eq "pulse"} {
        lappend lines "let verdict = [verdict $edges every]"
    }
    foreach parameter $parameters {
        set bit    [string range $parameter 4 end]
        set test   [expr {$kind eq "pulse" ? "verdict > 0" : "pass$bit > 0"}]
        set update [list "if $test" "set high_$parameter = \"\$middle_$parameter\"" \
            "set passed_$parameter = 1" "else" "set low_$parameter = \"\$middle_$parameter\"" \
            "set failed_$parameter = 1" "end"]
        if {$guarded} {
            lappend lines "if \$open_$parameter > 0" {*}$update "end"
        } else {
            lappend lines {*}$update
        }
    }
    lappend lines "destroy all"
    return $lines
}

# Lines of one bisection. A bracket of its own runs at its high end, which
# gives the references, and at its low end, then steps times. A seeded
# bracket spans seeded_steps steps around the seed's bound on the same
# lattice, so that it ends on the bound that the whole bracket would give,
# and its ends are not run. A parameter that never passed or never failed
# inside it may have its bound outside, so its bracket is moved by its
# width past the end that it never left and bisected again, up to
# widenings times, always inside the whole bracket. The bracket's ends,
# the count of parameters left open and the bounds are echoed as
# name = value.
proc constraints::bisection {kind tag seed reference edges plan vdd times} {
    variable steps
    variable seeded_steps
    variable widenings
    set every [verdict $edges every]
    set any   [verdict $edges any]
    lassign [ends $kind $plan] low high
    if {$kind eq "pulse"} {
        set parameters {width}
        set failed $every
    } else {
        set parameters [moving $edges]
        set failed $any
    }
    set lattice [expr {($high - $low) / 2 ** $steps}]
    set width   [expr {$lattice * 2 ** $seeded_steps}]
    set half    [number [expr {$width / 2}]]

    set lines {}
    if {$reference} {
        foreach parameter $parameters {
            lappend lines "alterparam $parameter = [number $high]"
        }
        lappend lines {*}[transient $times] {*}[judge $plan $vdd $times $edges 1] \
            "let verdict = $every" "set top_$tag = \"\$&verdict\"" "destroy all"
    }
    if {$seed eq ""} {
        foreach parameter $parameters {
            lappend lines "alterparam $parameter = [number $low]"
        }
        lappend lines {*}[transient $times] {*}[judge $plan $vdd $times $edges 0] \
            "let verdict = $failed" "set bottom_$tag = \"\$&verdict\"" "destroy all"
        foreach parameter $parameters {
            lappend lines "set low_$parameter = [number $low]" "set high_$parameter = [number $high]"
        }
        for {set step 0} {$step < $steps} {incr step} {
            lappend lines {*}[step_lines $kind $parameters 0 $plan $vdd $times $edges]
        }
    } else {
        foreach parameter $parameters {
            lappend lines {*}[place $parameter "\$seed_${seed}_$parameter - $half" $width $low $high] \
                "set passed_$parameter = 0" "set failed_$parameter = 0" "set open_$parameter = 1"
        }
        for {set step 0} {$step < $seeded_steps} {incr step} {
            lappend lines {*}[step_lines $kind $parameters 0 $plan $vdd $times $edges]
        }

        # Widenings
        set open [join [lmap parameter $parameters {format "2 - \$passed_%s - \$failed_%s" $parameter $parameter}] " + "]
        for {set round 0} {$round < $widenings} {incr round} {
            lappend lines "let open = $open" "if open > 0"
            foreach parameter $parameters {
                lappend lines "if \$passed_$parameter + \$failed_$parameter < 2" \
                    "if \$passed_$parameter > 0" \
                    {*}[place $parameter "\$high_$parameter - [number $width]" $width $low $high] \
                    "else" {*}[place $parameter "\$low_$parameter" $width $low $high] "end" \
                    "set open_$parameter = 1" "else" "set open_$parameter = 0" "end"
            }
            lappend lines "repeat $seeded_steps" \
                {*}[step_lines $kind $parameters 1 $plan $vdd $times $edges] "end" "end"
        }
    }

    if {$reference} {
        lappend lines "echo top_$tag = \$top_$tag"
    }
    if {$seed eq ""} {
        lappend lines "echo bottom_$tag = \$bottom_$tag"
    } else {
        foreach parameter $parameters {
            lappend lines "let open = 2 - \$passed_$parameter - \$failed_$parameter" \
                "echo open_${tag}_$parameter = \"\$&open\""
        }
    }
    foreach parameter $parameters {
        lappend lines "set seed_${tag}_$parameter = \$high_$parameter" \
            "echo ${kind}_${tag}_$parameter = \$high_$parameter"
    }
    return $lines
}

# ============================================================================
# Readings
# ============================================================================

# Every bit must capture at the high end of a bracket of its own. At its
# low end every bit must fail for setup and hold, and at least one for the
# pulse width, or the bracket holds no bound. A seeded bracket must leave
# no parameter open after its widenings.
proc constraints::check_ends {session plan values bisections} {
    variable widenings
    set kind [dict get $session kind]
    foreach {tag seed reference} $bisections {
        if {$reference && [dict get $values top_$tag] != 1} {
            error "$tag: the bracket's high end does not capture"
        }
        if {$seed eq "" && [dict get $values bottom_$tag] != 0} {
            error "$tag: the bracket's low end captures"
        }
        if {$seed eq ""} {
            continue
        }
        foreach parameter [parameters $kind $plan $tag] {
            if {[dict get $values open_${tag}_$parameter] != 0} {
                error "[place_name $session $plan $tag $parameter]: the bracket seeded from $seed\
                    holds no bound after $widenings widenings"
            }
        }
    }
}

# Bisected parameters of a bisection, the pulse width or the time of each
# bit that its pass moves
proc constraints::parameters {kind plan tag} {
    if {$kind eq "pulse"} {
        return {width}
    }
    regexp {^g\d+p(\d+)$} $tag -> pass
    return [moving [pass_edges [bit_count $plan] $pass]]
}

# Cell, corner, arc and grid point of a bisected parameter, as an error
# names it
proc constraints::place_name {session plan tag parameter} {
    set kind  [dict get $session kind]
    set where ""
    foreach key {cell corner} {
        if {[dict exists $session $key]} {
            lappend where [dict get $session $key]
        }
    }
    set where [expr {[llength $where] ? "[join $where { at }], " : ""}]
    set clock [dict get $plan clock]
    if {$kind eq "pulse"} {
        lassign [split $tag _] side edge
        set moving [dict get {rise rising fall falling} $edge]
        return "${where}$side pulse of $clock with data $moving,\
            at slew [lindex [dict get $plan slews] 0] ns"
    }
    regexp {^g(\d)p(\d+)$} $tag -> point pass
    set bit  [string range $parameter 4 end]
    set data [lindex [registers $plan] [expr {2 * $bit + 1}]]
    lassign [lindex [grid $plan] $point] clock_slew data_slew
    set moving [dict get {rise rising fall falling} [lindex [pass_edges [bit_count $plan] $pass] $bit]]
    return "${where}$kind of $data $moving to $clock,\
        at clock slew $clock_slew ns and data slew $data_slew ns"
}

# Bound on the lattice of the whole bracket. ngspice passes every time as
# text of six digits, so a bound strays from its lattice point by up to a
# few 1e-16 s, more after a seeded bracket, and is put back on it.
proc constraints::lattice {kind plan value} {
    variable steps
    lassign [ends $kind $plan] low high
    set step [expr {($high - $low) / 2 ** $steps}]
    return [expr {$low + round(($value - $low) / $step) * $step}]
}

# Names that a session's log must print for its bisections
proc constraints::printed {kind plan bisections} {
    set names {}
    foreach {tag seed reference} $bisections {
        if {$reference} {
            lappend names top_$tag
        }
        foreach parameter [parameters $kind $plan $tag] {
            if {$seed ne ""} {
                lappend names open_${tag}_$parameter
            }
            lappend names ${kind}_${tag}_$parameter
        }
        if {$seed eq ""} {
            lappend names bottom_$tag
        }
    }
    return $names
}

proc constraints::read {session plan log} {
    set registers  [registers $plan]
    set bits       [expr {[llength $registers] / 2}]
    set kind       [dict get $session kind]
    set bisections [bisections $kind $bits]
    set values     [measure::read_prints $log [printed $kind $plan $bisections]]
    check_ends $session $plan $values $bisections

    if {$kind eq "pulse"} {
        set result [dict create]
        foreach side {high low} {
            dict set result $side [measure::greatest \
                [lmap edge {rise fall} {lattice pulse $plan [dict get $values pulse_${side}_${edge}_width]}]]
        }
        return $result
    }

    # Table of each data input and edge, rows by clock slew, columns by
    # data slew, as the grid points run, each the largest over the passes
    # that move the bit with that edge. A case is named by the level that
    # it captures, and Liberty names a table by the data edge that the check
    # times. That edge is the captured level's own for setup, and the edge
    # back to the old level, the opposite one, for hold.
    set result [dict create]
    set bit 0
    foreach {output data} $registers {
        foreach edge {rise fall} {
            set moved {}
            for {set pass 0} {$pass < [passes $bits]} {incr pass} {
                if {[lindex [pass_edges $bits $pass] $bit] eq $edge} {
                    lappend moved $pass
                }
            }
            set rows {}
            foreach clock {0 1} {
                set row {}
                foreach column {0 1} {
                    set point [expr {2 * $clock + $column}]
                    lappend row [measure::greatest [lmap pass $moved {
                        lattice $kind $plan [dict get $values ${kind}_g${point}p${pass}_time$bit]
                    }]]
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
