# ----------------------------------------------------------------------------
# decks.tcl : ngspice decks and readings of the clock study
# ----------------------------------------------------------------------------

namespace eval decks {
    # corner   models   VDD (V)  temperature (C)
    variable corners {
        tt       {models mos_tt  vdd 1.20  temp  25}
        ss       {models mos_ss  vdd 1.08  temp 125}
        sf_hot   {models mos_sf  vdd 1.08  temp 125}
        sf_cold  {models mos_sf  vdd 1.08  temp -40}
        fs_hot   {models mos_fs  vdd 1.08  temp 125}
        fs_cold  {models mos_fs  vdd 1.08  temp -40}
    }

    # Clock of 200 MHz with edges of 0.1 ns from 20% to 80%, rising at
    # 1 ns and every 5 ns after
    variable period 5e-9
    variable first  1e-9
    variable ramp   [expr {0.1e-9 / 0.6}]

    # Largest time step. One charge run of the drawn copy at ss gave the
    # same charge within 0.01% and the same phase slew within 0.2 ps with
    # 2 ps, in two and a half times the time.
    variable max_step 5e-12

    # Load on every Q and the share of the supply by which a held output
    # may move
    variable load      30e-15
    variable tolerance 0.1
}

# ============================================================================
# Common parts
# ============================================================================

proc decks::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "no study corner $name; the corners are [dict keys $corners]"
    }
    return [dict get $corners $name]
}

# Rising edge n of the clock, counted from 1
proc decks::edge {n} {
    variable period
    variable first
    return [expr {$first + ($n - 1) * $period}]
}

proc decks::falling {n} {
    variable period
    return [expr {[edge $n] + $period / 2}]
}

proc decks::header {title corner includes} {
    set settings [corner $corner]
    set lines [list "* $title, corner $corner, written by benches/clock_study/decks.tcl" \
        ".lib [sessions::models] [dict get $settings models]" \
        ".temp [dict get $settings temp]" \
        ".param vdd = [dict get $settings vdd]" \
        ".option $sessions::options"]
    foreach include $includes {
        lappend lines ".include [file normalize $include]"
    }
    lappend lines "vdd  vdd  0 {vdd}" "vddc vddc 0 {vdd}" "vss  vss  0 0"
    return $lines
}

# Clock source on a node, edges given by the study's ramp
proc decks::clock {node} {
    variable period
    variable first
    variable ramp
    return [format "vclock %s 0 pulse(0 {vdd} %g %g %g %g %g)" $node $first $ramp $ramp \
        [expr {$period / 2 - $ramp}] $period]
}

# Piecewise linear source from a list of time and level pairs, where a level
# is 0 or 1 and each change takes one ramp starting at its time
proc decks::data {name node start changes} {
    variable ramp
    set points [list 0 [expr {$start ? "{vdd}" : 0}]]
    set level $start
    set last  -1.0
    set ends  0.0
    foreach {time next} $changes {
        if {$time < $ends} {
            error "data of $node change at [format %g $time] s, before the change at [format %g $last] s ends"
        }
        if {$next == $level} {
            continue
        }
        set last $time
        set ends [expr {$time + $ramp}]
        lappend points [format %g $time] [expr {$level ? "{vdd}" : 0}]
        lappend points [format %g [expr {$time + $ramp}]] [expr {$next ? "{vdd}" : 0}]
        set level $next
    }
    return "v$name $node 0 pwl([join $points])"
}

# Instance of a group copy with its loads
proc decks::group {name clock data} {
    variable load
    set lines [list "xgroup $clock [join $data] q0 q1 q2 q3 vdd vddc vss group_$name"]
    foreach q {q0 q1 q2 q3} {
        lappend lines "c$q $q 0 [format %g $load]"
    }
    return $lines
}

proc decks::finish {lines stop saved file} {
    variable max_step
    lappend lines [format ".tran 1p %g 0 %g" $stop $max_step]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "option numdgt=7" run
    if {[llength $saved] > 0} {
        lappend lines "wrdata $file [join $saved]"
    }
    lappend lines quit .endc .end
    return [join $lines "\n"]\n
}

# ============================================================================
# Charge and phases
# ============================================================================

# The group charge bench of the project on a copy: data held low, charge of
# the third period's edges from 0.1 ns before each edge to 0.1 ns before the
# next. The phases are written out for their slews and skew.
proc decks::charge {name corner includes phases} {
    set lines [header "Charge of group $name" $corner $includes]
    lappend lines [clock ck] "vd d 0 0"
    lappend lines {*}[group $name ck {d d d d}]
    set rise [expr {[edge 3] - 0.1e-9}]
    set fall [expr {[falling 3] - 0.1e-9}]
    set next [expr {[edge 4] - 0.1e-9}]
    lappend lines \
        [format ".meas tran vddc_rise integ i(vddc) from=%g to=%g" $rise $fall] \
        [format ".meas tran vdd_rise  integ i(vdd)  from=%g to=%g" $rise $fall] \
        [format ".meas tran vddc_fall integ i(vddc) from=%g to=%g" $fall $next] \
        [format ".meas tran vdd_fall  integ i(vdd)  from=%g to=%g" $fall $next] \
        ".meas tran charge_rise_fc param='-(vddc_rise + vdd_rise) * 1e15'" \
        ".meas tran charge_fall_fc param='-(vddc_fall + vdd_fall) * 1e15'"
    set saved [list v(ck)]
    foreach phase $phases {
        lappend saved v(xgroup.$phase)
    }
    return [finish $lines [expr {[edge 4] + 0.2e-9}] $saved phases.txt]
}

# Slowest 20% to 80% edge and largest distance between the half-supply points
# of the two phases, at the third period's rising and falling edge. The first
# phase falls at a rising CK edge.
proc decks::phase_figures {waveforms phases vdd} {
    set times [dict get $waveforms time]
    lassign $phases fall rise
    set slews {}
    set skews {}
    foreach {start edges} [list [edge 3] {fall rise} [falling 3] {rise fall}] {
        set stop [expr {$start + 1.5e-9}]
        set middle {}
        foreach phase [list $fall $rise] direction $edges {
            set values [dict get $waveforms v(xgroup.$phase)]
            lappend slews [measure::slew $times $values $vdd $direction $start $stop]
            lappend middle [measure::crossing $times $values [expr {0.5 * $vdd}] $direction $start $stop]
        }
        lappend skews [expr {abs([lindex $middle 0] - [lindex $middle 1])}]
    }
    return [dict create slew [measure::greatest $slews] skew [measure::greatest $skews]]
}

# Window in which the phases move at an edge: from the first time either has
# left its rail by a tenth of the supply to the last time either is within
# a tenth of its new rail
proc decks::window {waveforms phases vdd start edges} {
    set times [dict get $waveforms time]
    set stop  [expr {$start + 1.5e-9}]
    set opens  {}
    set closes {}
    foreach phase $phases direction $edges {
        set values [dict get $waveforms v(xgroup.$phase)]
        if {$direction eq "rise"} {
            set low  [expr {0.1 * $vdd}]
            set high [expr {0.9 * $vdd}]
        } else {
            set low  [expr {0.9 * $vdd}]
            set high [expr {0.1 * $vdd}]
        }
        lappend opens  [measure::crossing $times $values $low  $direction $start $stop]
        lappend closes [measure::crossing $times $values $high $direction $start $stop]
    }
    return [list [tcl::mathfunc::min {*}$opens] [tcl::mathfunc::max {*}$closes]]
}

# ============================================================================
# Clock to Q behind the kit's buffer
# ============================================================================

# Both sides are clocked through their own sg13g2_buf_4 from one source. The
# data rise in the second period's high phase and fall in the third, so that
# Q rises at the third rising edge and falls at the fourth.
proc decks::data_pattern {} {
    return [list [expr {[falling 2] - 1e-9}] 1 [expr {[falling 3] - 1e-9}] 0]
}

# The bank's clock line and the three other drivers' first stages hang on
# the buffer's output beside the group
proc decks::clock_to_q {name corner includes bank_fF first} {
    set lines [header "Clock to Q of group $name" $corner $includes]
    lappend lines [clock ckin] [data d d 0 [data_pattern]]
    lappend lines "xbuffer ck ckin vdd vss sg13g2_buf_4" \
        [format "cbank ck 0 %gf" $bank_fF]
    foreach driver {1 2 3} {
        lappend lines {*}[group::inverter other$driver ck other$driver $first vddc]
    }
    lappend lines {*}[group $name ck {d d d d}]
    return [finish $lines [expr {[edge 4] + 1.5e-9}] {v(ckin) v(ck) v(q0)} q.txt]
}

proc decks::kit_clock_to_q {corner includes} {
    variable load
    set lines [header "Clock to Q of sixteen sg13g2_dfrbp_1" $corner $includes]
    lappend lines [clock ckin] [data d d 0 [data_pattern]] "vreset reset 0 {vdd}"
    lappend lines "xbuffer ck ckin vdd vss sg13g2_buf_4"
    for {set i 0} {$i < 16} {incr i} {
        lappend lines "xflop$i q$i qn$i ck d reset vdd vss sg13g2_dfrbp_1" \
            [format "cq$i q$i 0 %g" $load]
    }
    return [finish $lines [expr {[edge 4] + 1.5e-9}] {v(ckin) v(ck) v(q0)} q.txt]
}

# Delays from the clock source at half the supply to Q rising at the third
# edge and Q falling at the fourth
proc decks::q_delays {waveforms vdd} {
    set times [dict get $waveforms time]
    set clock [dict get $waveforms v(ckin)]
    set q     [dict get $waveforms v(q0)]
    set result {}
    foreach {n direction} {3 rise 4 fall} {
        set start [expr {[edge $n] - 0.2e-9}]
        set stop  [expr {[edge $n] + 1.5e-9}]
        dict set result $direction [measure::delay $times $clock $q $vdd rise $direction $start $stop]
    }
    return $result
}

# ============================================================================
# Setup and hold at one point
# ============================================================================

# Each bit tests one case at the second rising edge, with the data edge's
# half-supply point the given time before (setup) or after (hold) the
# clock's. A hold case is named by the data edge that follows the clock
# edge, as Liberty names it.
namespace eval decks {
    variable cases {
        setup_rise  {start 0 before 1}
        setup_fall  {start 1 before 1}
        hold_rise   {start 1 before 0}
        hold_fall   {start 0 before 0}
    }
}

proc decks::constraint {name corner includes offsets} {
    variable cases
    set lines [header "Setup and hold of group $name" $corner $includes]
    lappend lines [clock ck]
    set nodes {}
    foreach case [dict keys $cases] offset $offsets {
        set start  [dict get $cases $case start]
        set index  [llength $nodes]
        set node   d$index
        lappend nodes $node
        if {[dict get $cases $case before]} {
            set changes [list [expr {[edge 2] - $offset}] [expr {!$start}]]
        } else {
            set changes [list [falling 1] [expr {!$start}] [expr {[edge 2] + $offset}] $start]
        }
        lappend lines [data $node $node $start $changes]
    }
    lappend lines {*}[group $name ck $nodes]
    return [finish $lines [expr {[edge 3] - 0.1e-9}] {v(ck) v(q0) v(q1) v(q2) v(q3)} constraint.txt]
}

# Q of each case at the second edge: its delay from the clock's half-supply
# point to its own, or failed when it does not reach the captured level or
# leaves it again
proc decks::constraint_results {waveforms vdd} {
    variable cases
    variable tolerance
    set times  [dict get $waveforms time]
    set clock  [dict get $waveforms v(ck)]
    set middle [expr {0.5 * $vdd}]
    set start  [expr {[edge 2] - 0.1e-9}]
    set stop   [expr {[edge 3] - 0.2e-9}]
    set from   [measure::crossing $times $clock $middle rise $start $stop]
    set results {}
    set index 0
    foreach case [dict keys $cases] {
        set q [dict get $waveforms v(q$index)]
        incr index
        set captured [expr {[string match *rise $case] == [dict get $cases $case before]}]
        set direction [expr {$captured ? "rise" : "fall"}]
        set rail [expr {$captured ? $vdd : 0.0}]
        if {[catch {measure::crossing $times $q $middle $direction $start $stop} to]} {
            dict set results $case failed
            continue
        }
        set held 1
        foreach time [list [falling 2] $stop] {
            if {abs([measure::value_at $times $q $time] - $rail) > $tolerance * $vdd} {
                set held 0
            }
        }
        dict set results $case [expr {$held ? $to - $from : "failed"}]
    }
    return $results
}

# ============================================================================
# Race
# ============================================================================

# One bit's race case. At the second rising edge the data, set to the
# complement of the stored level x in the first period, either come back to
# x (back) or leave x (away) at time rise. The third edge then stores y, and
# at the third falling edge the data leave y at time fall.
proc decks::race_source {node x motion rise y fall} {
    if {$motion eq "back"} {
        set changes [list [falling 1] [expr {!$x}] $rise $x]
    } else {
        set changes [list $rise [expr {!$x}]]
    }
    lappend changes [expr {[falling 2] + 1e-9}] $y $fall [expr {!$y}]
    return [data $node $node $x $changes]
}

proc decks::race {name corner includes cases} {
    set lines [header "Race of group $name" $corner $includes]
    lappend lines [clock ck]
    set nodes {}
    foreach case $cases {
        set node d[llength $nodes]
        lappend nodes $node
        lappend lines [race_source $node {*}$case]
    }
    while {[llength $nodes] < 4} {
        set node d[llength $nodes]
        lappend nodes $node
        lappend lines "v$node $node 0 0"
    }
    lappend lines {*}[group $name ck $nodes]
    return [finish $lines [expr {[edge 4] - 0.05e-9}] {v(q0) v(q1) v(q2) v(q3)} race.txt]
}

# A rising-edge case passes when Q crosses half the supply at most once
# after the edge and rests within the tolerance of a rail before the
# falling edge. A falling-edge case passes when Q holds y within the
# tolerance from the falling edge to the next rising edge.
proc decks::race_results {waveforms vdd cases} {
    variable tolerance
    set times [dict get $waveforms time]
    set band  [expr {$tolerance * $vdd}]
    set results {}
    set index 0
    foreach case $cases {
        lassign $case x motion rise y fall
        set q [dict get $waveforms v(q$index)]
        incr index

        set crossings 0
        set above [expr {[measure::value_at $times $q [expr {[edge 2] - 0.1e-9}]] > 0.5 * $vdd}]
        foreach time $times value $q {
            if {$time < [edge 2] - 0.1e-9 || $time > [falling 2]} {
                continue
            }
            set now [expr {$value > 0.5 * $vdd}]
            if {$now != $above} {
                incr crossings
                set above $now
            }
        }
        set rest [measure::value_at $times $q [expr {[falling 2] - 0.05e-9}]]
        set rising [expr {$crossings <= 1 && (abs($rest) <= $band || abs($rest - $vdd) <= $band)}]

        set rail [expr {$y ? $vdd : 0.0}]
        set falling 1
        foreach time $times value $q {
            if {$time < [falling 3] - 0.05e-9 || $time > [edge 4] - 0.1e-9} {
                continue
            }
            if {abs($value - $rail) > $band} {
                set falling 0
                break
            }
        }
        lappend results [list $rising $falling]
    }
    return $results
}
