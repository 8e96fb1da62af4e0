# ----------------------------------------------------------------------------
# test_setup_hold.tcl : setup and hold bench against a second simulation
# ----------------------------------------------------------------------------

foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}

set setup_hold_cases    [file join $root tests cases setup_hold]
set setup_hold_bench    [split [measure::read_text benches/setup_hold.sp] "\n"]
set setup_hold_driver   build/extracted/cu_clkdrv_x4.spice
set setup_hold_slice    build/extracted/cu_dff4_mb.spice
set setup_hold_kit      build/extracted/sg13g2_dfrbp_1.spice
set setup_hold_netlists [list $setup_hold_driver $setup_hold_slice $setup_hold_kit]

# Constraints in the order of the bench's cases, the group's bits 0 to 3
# and then the kit's
set setup_hold_constraints {
    group_setup_rise_ps  group_setup_fall_ps  group_hold_rise_ps  group_hold_fall_ps
    kit_setup_rise_ps    kit_setup_fall_ps    kit_hold_rise_ps    kit_hold_fall_ps
}
set setup_hold_delays {
    group_clk_to_q_rise_ps  group_clk_to_q_fall_ps  kit_clk_to_q_rise_ps  kit_clk_to_q_fall_ps
}
set setup_hold_figures [list usable {*}$setup_hold_constraints {*}$setup_hold_delays]

# ============================================================================
# Runs
# ============================================================================

# Runs a deck at tt through run_bench and returns the named figures. A case
# that does not capture fails the bench's measure named delay, which ngspice
# reports as an error, so those reports alone are left out of the check of
# the log, as may_fail does for signoff sim.
proc setup_hold_run {name deck netlists figures} {
    if {![catch {run_bench $name $deck tt $netlists $figures} result]} {
        return $result
    }
    if {![regexp {^ngspice reported: (Error: measure\s+delay\s|meas\s+tran\s+delay\s)} $result]} {
        error $result
    }

    set log  [measure::read_text [file join $::scratch $name bench.log]]
    set kept {}
    foreach line [split $log "\n"] {
        if {[regexp {^\s*Error: measure\s+delay\s.*: out of interval\s*$} $line]
            || [regexp {^\s*meas\s+tran\s+delay\s.*\sfailed!\s*$} $line]} {
            continue
        }
        lappend kept $line
    }
    measure::check_log [join $kept "\n"]
    return [measure::read_prints $log $figures]
}

# ============================================================================
# Reading of the bench's output
# ============================================================================

expect_result setup_hold/delay_failed {
    set setup_hold_read [setup_hold_run setup_hold_delay_failed \
        [split [measure::read_text [file join $setup_hold_cases delay_failed.sp]] "\n"] {} \
        [list usable {*}$setup_hold_constraints]]
    list [dict get $setup_hold_read usable] [dict get $setup_hold_read kit_hold_fall_ps]
} {1.000000e+00 -1.80500e+02}

expect_error setup_hold/held_failed {
    setup_hold_run setup_hold_held_failed \
        [split [measure::read_text [file join $setup_hold_cases held_failed.sp]] "\n"] {} \
        [list usable {*}$setup_hold_constraints]
} {ngspice reported: Error: measure  at_end  find(AT) : out of interval}

expect_error setup_hold/cut {
    setup_hold_run setup_hold_cut \
        [split [measure::read_text [file join $setup_hold_cases cut.sp]] "\n"] {} \
        [list usable {*}$setup_hold_constraints]
} {ngspice printed no value for kit_setup_rise_ps}

expect_error setup_hold/garbled {
    setup_hold_run setup_hold_garbled \
        [split [measure::read_text [file join $setup_hold_cases garbled.sp]] "\n"] {} \
        [list usable {*}$setup_hold_constraints]
} {ngspice printed '-180.5O' for kit_hold_fall_ps, which is no number}

# ============================================================================
# Void bracket
# ============================================================================

# No Q of the stand-in moves, so no group case captures at the passing end
# of its bracket. The kit side is an ideal flip-flop of XSPICE, which gives
# both bracket ends their verdicts and keeps the run to about a second, so
# the void comes from the group alone.
if {[catch {
    setup_hold_run setup_hold_still $setup_hold_bench \
        [list $setup_hold_driver [file join $setup_hold_cases still.spice] \
             [file join $setup_hold_cases ideal_kit.spice]] \
        $setup_hold_figures
} setup_hold_still]} {
    record_fail setup_hold/still $setup_hold_still
} else {
    expect_result setup_hold/still_usable {
        expr {[dict get $setup_hold_still usable] == 0}
    } 1
    expect_result setup_hold/still_void {
        lmap name $setup_hold_constraints {expr {round([dict get $setup_hold_still $name])}}
    } {99000 99000 99000 99000 99000 99000 99000 99000}
    expect_result setup_hold/still_kit_captured {
        expr {[dict get $setup_hold_still kit_clk_to_q_rise_ps] > 0
            && [dict get $setup_hold_still kit_clk_to_q_fall_ps] > 0}
    } 1
}

# ============================================================================
# Second simulation
# ============================================================================

# Distance of each case from its printed constraint on either side, more
# than ten bisection steps of 1.7 ps
set setup_hold_margin 20e-12

# Largest share by which a clock-to-Q of the second simulation may differ
# from the bench's
set setup_hold_share 0.01

# Data edge of each bit, the side of the clock edge on which it lies, and
# the level that the clock edge must capture
set setup_hold_kinds {
    setup_rise  {rise  before  1}
    setup_fall  {fall  before  0}
    hold_rise   {rise  after   0}
    hold_fall   {fall  after   1}
}

# CK rises at 1 ns and 6 ns and falls 2.5 ns after each rise, with ramps of
# 0.1 ns from 20% to 80%. The first rise stores the old level.
set setup_hold_ramp   [expr {0.1e-9 / 0.6}]
set setup_hold_rises  {1e-9 6e-9}
set setup_hold_edge   [expr {6e-9 + $setup_hold_ramp / 2}]
set setup_hold_stop   10.9e-9
set setup_hold_samples {8.4e-9 10.85e-9}

# A hold case first takes the level that its edge will leave, so that the
# tested clock edge moves Q. It does so in the middle of the low phase.
set setup_hold_turn   4.75e-9

# Push-out of the clock-to-Q delay that a capture may take, and the band
# around the rail in which Q must lie
set setup_hold_push_out 1.1
set setup_hold_band     0.1

# PWL source of one case's data, with its edge's middle offset from the
# middle of the tested clock edge
proc setup_hold_data {name net kind offset vdd} {
    lassign [dict get $::setup_hold_kinds $kind] edge side
    set ramp $::setup_hold_ramp
    set new  [expr {$edge eq "rise" ? $vdd : 0.0}]
    set old  [expr {$vdd - $new}]
    if {$side eq "before"} {
        set middle [expr {$::setup_hold_edge - $offset}]
        set points [list 0 $old]
    } else {
        set middle [expr {$::setup_hold_edge + $offset}]
        set points [list 0 $new $::setup_hold_turn $new [expr {$::setup_hold_turn + $ramp}] $old]
    }
    lappend points [expr {$middle - $ramp / 2}] $old [expr {$middle + $ramp / 2}] $new
    set last -1
    foreach {time level} $points {
        if {$time <= $last} {
            error "the data of $name at an offset of $offset s comes before the turn of its level"
        }
        set last $time
    }
    return "$name $net 0 pwl([join $points])"
}

# Times and levels of a PWL source, to four digits
proc setup_hold_points {source} {
    if {![regexp {pwl\(([^)]*)\)} $source -> points]} {
        error "'$source' is no PWL source"
    }
    return [lmap value $points {format %.4g $value}]
}

# A setup case moves once before the clock edge. A hold case takes the
# level that it must capture in the low phase and moves after the edge.
expect_result setup_hold/data_setup_fall {
    setup_hold_points [setup_hold_data vd d setup_fall 100e-12 1.2]
} {0 1.2 5.9e-09 1.2 6.067e-09 0}

expect_result setup_hold/data_hold_rise {
    setup_hold_points [setup_hold_data vd d hold_rise 50e-12 1.2]
} {0 1.2 4.75e-09 1.2 4.917e-09 0 6.05e-09 0 6.217e-09 1.2}

expect_error setup_hold/data_before_turn {
    setup_hold_data vd d hold_rise -1.3e-9 1.2
} {the data of vd at an offset of -1.3e-9 s comes before the turn of its level}

# Deck of every case in three copies on the same CK source, with the data
# offset of each copy and case in offsets
proc setup_hold_deck {offsets vdd} {
    set ramp  $::setup_hold_ramp
    set clock {0 0}
    foreach rise $::setup_hold_rises {
        lappend clock $rise 0 [expr {$rise + $ramp}] $vdd \
            [expr {$rise + 2.5e-9}] $vdd [expr {$rise + 2.5e-9 + $ramp}] 0
    }

    set lines [list "* setup_hold_check : every case on both sides of its constraint" \
        "vdd    vdd    0 {vdd}" \
        "vddc   vddc   0 {vdd}" \
        "vss    vss    0 0" \
        "vrst   rstb   0 {vdd}" \
        "vck    ck     0 pwl([join $clock])"]
    set saved {v(ck)}
    foreach copy {reference passing failing} {
        lappend lines "x${copy}_driver ck lck_$copy vddc vdd vss cu_clkdrv_x4" \
            "x${copy}_group ck lck_$copy vddc\
                [join [lmap bit {0 1 2 3} {format d_%s_%s $copy $bit}]]\
                [join [lmap bit {0 1 2 3} {format q_%s_%s $copy $bit}]] vdd vss cu_dff4_mb"
        set index 0
        dict for {name offset} [dict get $offsets $copy] {
            set bit  [expr {$index % 4}]
            set kind [lindex [dict keys $::setup_hold_kinds] $bit]
            if {$index < 4} {
                set data d_${copy}_$bit
                set q    q_${copy}_$bit
            } else {
                set data k_${copy}_$bit
                set q    p_${copy}_$bit
                lappend lines "x${copy}_kit$bit $q pn_${copy}_$bit ck $data rstb vdd vss sg13g2_dfrbp_1"
            }
            lappend lines [setup_hold_data v$data $data $kind $offset $vdd] "c$q $q 0 30f"
            lappend saved v($q)
            incr index
        }
    }
    lappend lines .control "save [join $saved]" \
        "tran 1p $::setup_hold_stop 0 5p" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata waves.txt [join $saved]" \
        quit .endc .end
    return $lines
}

# Clock-to-Q delay of one Q towards a level, or an empty string when Q does
# not cross half the supply that way or does not stay at the rail
proc setup_hold_capture {waves column level vdd} {
    set times [dict get $waves time]
    set half  [expr {0.5 * $vdd}]
    set clock [measure::crossing $times [dict get $waves v(ck)] $half rise \
        [lindex $::setup_hold_rises 1] $::setup_hold_stop]
    set direction [expr {$level ? "rise" : "fall"}]
    if {[catch {measure::crossing $times [dict get $waves $column] $half $direction \
            $clock $::setup_hold_stop} crossed]} {
        return ""
    }
    set rail [expr {$level * $vdd}]
    foreach time $::setup_hold_samples {
        set value [measure::value_at $times [dict get $waves $column] $time]
        if {abs($value - $rail) > $::setup_hold_band * $vdd} {
            return ""
        }
    }
    return [expr {$crossed - $clock}]
}

# Offsets of the reference, with the data 1.2 ns from the clock edge, and
# of each constraint plus and minus the margin
proc setup_hold_offsets {figures} {
    set offsets {}
    foreach name $::setup_hold_constraints {
        set figure [expr {[dict get $figures $name] * 1e-12}]
        dict set offsets reference $name 1.2e-9
        dict set offsets passing   $name [expr {$figure + $::setup_hold_margin}]
        dict set offsets failing   $name [expr {$figure - $::setup_hold_margin}]
    }
    return $offsets
}

# Runs the deck of the second simulation and returns its waveforms
proc setup_hold_check {figures vdd} {
    set deck [setup_hold_deck [setup_hold_offsets $figures] $vdd]
    setup_hold_run setup_hold_check $deck $::setup_hold_netlists {}
    set columns {}
    foreach copy {reference passing failing} {
        lappend columns {*}[lmap bit {0 1 2 3} {format v(q_%s_%s) $copy $bit}] \
            {*}[lmap bit {0 1 2 3} {format v(p_%s_%s) $copy $bit}]
    }
    return [measure::read_waveforms [file join $::scratch setup_hold_check waves.txt] \
        [list v(ck) {*}$columns]]
}

set setup_hold_vdd [dict get [plan::corner tt] vdd]

if {[catch {
    setup_hold_run setup_hold_tt $setup_hold_bench $setup_hold_netlists $setup_hold_figures
} setup_hold_tt]} {
    record_fail setup_hold/tt $setup_hold_tt
} else {
    puts "      bench at tt: [join [lmap name [lrange $setup_hold_figures 1 end] {
        format {%s %.1f} $name [dict get $setup_hold_tt $name]}] {, }]"
    expect_result setup_hold/tt_usable {expr {[dict get $setup_hold_tt usable] == 1}} 1

    # The group's setups of both data edges lie more than two margins
    # apart, so a swap of the two fails both cases. The kit's lie closer
    # than one margin, and a swap of those would pass.
    expect_result setup_hold/setup_edges_apart {
        expr {abs([dict get $setup_hold_tt group_setup_rise_ps]
            - [dict get $setup_hold_tt group_setup_fall_ps]) > 2 * $setup_hold_margin * 1e12}
    } 1

    if {[catch {setup_hold_check $setup_hold_tt $setup_hold_vdd} setup_hold_waves]} {
        record_fail setup_hold/check $setup_hold_waves
    } else {
        set index 0
        foreach name $setup_hold_constraints {
            set bit    [expr {$index % 4}]
            set kind   [lindex [dict keys $setup_hold_kinds] $bit]
            set level  [lindex [dict get $setup_hold_kinds $kind] 2]
            set output [expr {$index < 4 ? "q" : "p"}]
            set case   [string range $name 0 end-3]
            set delays {}
            foreach copy {reference passing failing} {
                dict set delays $copy [setup_hold_capture $setup_hold_waves \
                    v(${output}_${copy}_$bit) $level $setup_hold_vdd]
            }
            set reference [dict get $delays reference]
            puts "      $case [format %.1f [dict get $setup_hold_tt $name]] ps, Q in\
                [join [lmap copy {reference passing failing} {
                    set delay [dict get $delays $copy]
                    expr {$delay eq "" ? "none" : "[format %.1f [expr {$delay * 1e12}]] ps"}
                }] {, }] with the data 1.2 ns away, 20 ps inside and 20 ps outside"

            expect_result setup_hold/${case}_reference {expr {$reference ne ""}} 1
            expect_result setup_hold/${case}_passing {
                set delay [dict get $delays passing]
                expr {$reference ne "" && $delay ne "" && $delay <= $setup_hold_push_out * $reference}
            } 1
            expect_result setup_hold/${case}_failing {
                set delay [dict get $delays failing]
                expr {$reference ne "" && ($delay eq "" || $delay > $setup_hold_push_out * $reference)}
            } 1
            incr index
        }

        # The bench's clock-to-Q is that of its setup cases at the passing end
        foreach name $setup_hold_delays bit {0 1 0 1} output {q q p p} {
            set kind  [lindex [dict keys $setup_hold_kinds] $bit]
            set level [lindex [dict get $setup_hold_kinds $kind] 2]
            set delay [setup_hold_capture $setup_hold_waves v(${output}_reference_$bit) \
                $level $setup_hold_vdd]
            if {$delay ne ""} {
                set delay [expr {$delay * 1e12}]
            }
            expect_near setup_hold/$name $delay [dict get $setup_hold_tt $name] $setup_hold_share
        }
    }
}
