# ----------------------------------------------------------------------------
# test_clk_to_q.tcl : group clock-to-Q bench against its waveforms and copies
# ----------------------------------------------------------------------------

foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}

set clk_to_q_cases  [file join $root tests cases clk_to_q]
set clk_to_q_copies [file join $scratch clk_to_q copies]
set clk_to_q_bench  [split [measure::read_text benches/clk_to_q.sp] "\n"]

# Drawn slice of each width_NAME parameter. The end slice is not drawn.
set clk_to_q_slices {driver cu_clkdrv_x4 dff4 cu_dff4_mb tapdecap cu_tapdecap_slice}

set clk_to_q_netlists [lmap cell {sg13g2_buf_4 sg13g2_dfrbp_1 cu_clkdrv_x4 cu_dff4_mb} {
    file join build extracted $cell.spice
}]

# Figures of the bench's param measures, and the delays of its trig and
# targ measures in s
set clk_to_q_figures {bank_rise_ps bank_fall_ps kit_rise_ps kit_fall_ps least_ps
                      ratio_rise ratio_fall ratio phase_skew_ps}
set clk_to_q_delays  {bank_rise0 bank_rise1 bank_rise2 bank_rise3
                      bank_fall0 bank_fall1 bank_fall2 bank_fall3 kit_rise kit_fall}

# Tolerances. ngspice prints a param measure to six digits, so a ratio of
# printed figures may differ from the printed ratio by a few parts in 1e6.
set clk_to_q_kit_share   0.02
set clk_to_q_wave_ps     0.5
set clk_to_q_print_share 2e-5
set clk_to_q_print_ps    0.005

# Starts of the clock edges at which each Q rises and falls, 6 ns and
# 11 ns in the bench, and the end of its transient
set clk_to_q_rise_edge 6e-9
set clk_to_q_fall_edge 11e-9
set clk_to_q_stop      13e-9

# ============================================================================
# Outputs and copies
# ============================================================================

# Delays of the trig and targ measures in an ngspice output. ngspice ends
# each such line with the targ and trig times, which are cut off first.
proc clk_to_q_read_delays {text} {
    regsub -all -line {^(\s*\S+\s*=\s*\S+)\s+targ=.*$} $text {\1} text
    return [measure::read_prints $text $::clk_to_q_delays]
}

# Figures and delays of an ngspice output that ends normally
proc clk_to_q_read {output} {
    measure::check_log $output
    return [dict merge [measure::read_prints $output $::clk_to_q_figures] \
        [clk_to_q_read_delays $output]]
}

# Pool job of a copy of the bench at a corner
proc clk_to_q_job {name bench corner} {
    set deck [bench_deck $bench $corner $::clk_to_q_netlists]
    return [dict create name $name deck [join $deck "\n"]\n reader [list clk_to_q_keep $name]]
}

# The output of each run, and the waveforms that it writes to NAME.txt,
# are kept and read by the case that needs them, so that a void run fails
# that case alone.
proc clk_to_q_keep {name folder output} {
    set kept [file join $::scratch clk_to_q $name]
    measure::write_text $kept.log $output
    if {[file exists [file join $folder $name.txt]]} {
        file rename -force [file join $folder $name.txt] $kept.txt
    }
    return $kept
}

# Reads a kept run into a variable, or records a failed case
proc clk_to_q_kept {case name variable} {
    upvar 1 $variable figures
    if {[catch {
        clk_to_q_read [measure::read_text [file join $::scratch clk_to_q $name.log]]
    } figures]} {
        record_fail clk_to_q/$case $figures
        return 0
    }
    return 1
}

# Bench lines with the one line that matches pattern replaced by lines.
# A pattern that matches no line, or several, stops the copy, so that a
# changed bench cannot leave a case running the unchanged deck.
proc clk_to_q_edit {bench pattern args} {
    set found [lsearch -all -regexp $bench $pattern]
    if {[llength $found] != 1} {
        error "benches/clk_to_q.sp has [llength $found] lines matching '$pattern', not 1"
    }
    return [lreplace $bench $found $found {*}$args]
}

# Words of the one line that matches pattern
proc clk_to_q_words {bench pattern} {
    set found [lsearch -all -regexp $bench $pattern]
    if {[llength $found] != 1} {
        error "benches/clk_to_q.sp has [llength $found] lines matching '$pattern', not 1"
    }
    return [regexp -all -inline {\S+} [lindex $bench $found]]
}

# Bench lines in which an ideal source drives the net of one Q. Its edges
# cross half the supply the given times in s after the clock does at the
# rising and the falling edge of Q. The cell's own output moves to a net of
# its own with the bench's load.
proc clk_to_q_driven {bench instance net rise fall} {
    set words [clk_to_q_words $bench "^$instance\\s"]
    set pin   [lsearch -all -exact $words $net]
    if {[llength $pin] != 1} {
        error "$instance of benches/clk_to_q.sp has [llength $pin] pins on $net, not 1"
    }
    lset words $pin ${net}_cell
    set start [list [expr {$::clk_to_q_rise_edge + $rise}] [expr {$::clk_to_q_fall_edge + $fall}]]
    set source [format "v%s %s 0 pwl(0 0 %.12g 0 {%.12g + ramp} {vdd} %.12g {vdd} {%.12g + ramp} 0)" \
        $net $net [lindex $start 0] [lindex $start 0] [lindex $start 1] [lindex $start 1]]
    return [clk_to_q_edit $bench "^$instance\\s" [join $words] "c${net}_cell ${net}_cell 0 30f" $source]
}

# ============================================================================
# Widths of the bank's CK pin
# ============================================================================

# The slices are being resized, so each width is read from its LEF here
proc clk_to_q_lef_width {cell} {
    return [lindex [measure::lef_size [file join lef $cell.lef] $cell] 0]
}

if {[catch {
    lmap {name cell} $clk_to_q_slices {list $cell [clk_to_q_lef_width $cell]}
} clk_to_q_sizes]} {
    record_fail clk_to_q/widths $clk_to_q_sizes
} else {
    expect_result clk_to_q/widths {
        deck_widths benches/clk_to_q.sp lef $clk_to_q_slices end
    } [join $clk_to_q_sizes]

    # One site of 0.48 um more than the LEF
    set clk_to_q_size  [dict get [join $clk_to_q_sizes] cu_dff4_mb]
    set clk_to_q_wrong [format %.2f [expr {$clk_to_q_size + 0.48}]]
    expect_error clk_to_q/width_differs {
        set clk_to_q_deck [file join $clk_to_q_copies width_differs.sp]
        measure::write_text $clk_to_q_deck [join [clk_to_q_edit $clk_to_q_bench \
            {^\.param\s+width_dff4\s} ".param width_dff4 = $clk_to_q_wrong"] "\n"]
        deck_widths $clk_to_q_deck lef $clk_to_q_slices end
    } "*width_differs.sp gives width_dff4 $clk_to_q_wrong um, and the LEF of cu_dff4_mb a width of $clk_to_q_size um"
}

# The last character of the driver's width turned into the letter O, which
# ngspice would read as the number before it
expect_error clk_to_q/width_garbled {
    set clk_to_q_value [lindex [clk_to_q_words $clk_to_q_bench {^\.param\s+width_driver\s}] end]
    set clk_to_q_deck  [file join $clk_to_q_copies width_garbled.sp]
    measure::write_text $clk_to_q_deck [join [clk_to_q_edit $clk_to_q_bench \
        {^\.param\s+width_driver\s} ".param width_driver = [string range $clk_to_q_value 0 end-1]O"] "\n"]
    deck_widths $clk_to_q_deck lef $clk_to_q_slices end
} {*width_garbled.sp line * gives width_driver '*O', which is no number}

# ============================================================================
# Copies of the bench
# ============================================================================

# The lumped CLK pins of the other fifteen kit flip-flops are replaced by
# fifteen copies of the first, with its D, reset and supply and the bench's
# load on each Q.
proc clk_to_q_sixteen {bench} {
    set flip_flop [clk_to_q_words $bench {^xk0\s}]
    set load      [clk_to_q_words $bench {^cqk\s}]
    set lines {}
    for {set index 1} {$index < 16} {incr index} {
        lappend lines [join [list xk$index qk$index qnk$index {*}[lrange $flip_flop 3 end]]]
        lappend lines [join [list cqk$index qk$index {*}[lrange $load 2 end]]]
    }
    return [clk_to_q_edit $bench {^ckit\s} {*}$lines]
}

# One bank bit with 45 fF on its Q in place of the bench's load
proc clk_to_q_heavy {bench bit} {
    set load [clk_to_q_words $bench "^cq$bit\\s"]
    return [clk_to_q_edit $bench "^cq$bit\\s" [join [lreplace $load end end 45f]]]
}

# A resistor from the kit's Q to a rail, which slows the kit's Q edge
# towards the other rail. 3 kohm to ground kept Q below half the supply.
set clk_to_q_pulls {vss 4k vddk 3k}
proc clk_to_q_pulled {bench rail} {
    set load [clk_to_q_words $bench {^cqk\s}]
    return [clk_to_q_edit $bench {^cqk\s} [join $load] \
        "rpull qk $rail [dict get $::clk_to_q_pulls $rail]"]
}

# Bench lines with from replaced by to in the one line that matches pattern
proc clk_to_q_replace {bench pattern from to} {
    set line    [join [clk_to_q_words $bench $pattern]]
    set changed [string map [list $from $to] $line]
    if {$changed eq $line} {
        error "the line of benches/clk_to_q.sp matching '$pattern' holds no '$from'"
    }
    return [clk_to_q_edit $bench $pattern $changed]
}

# Bench measures with Q1 rising taken at its fall, Q2 falling taken from
# the clock edge before its own, and the fall ratio divided by the kit's rise
proc clk_to_q_planted {bench} {
    set bench [clk_to_q_replace $bench {^\.meas\s+tran\s+bank_rise1\s} "rise=1 td" "fall=1 td"]
    set bench [clk_to_q_replace $bench {^\.meas\s+tran\s+bank_fall2\s} "rise=3" "rise=2"]
    return [clk_to_q_replace $bench {^\.meas\s+tran\s+ratio_fall\s} "/ kit_fall_ps" "/ kit_rise_ps"]
}

# Bench waveforms for the second measurement
set clk_to_q_columns {v(ck) v(q0) v(q1) v(q2) v(q3) v(qk) v(lck) v(x2.lck_n)}
proc clk_to_q_waves {bench} {
    return [clk_to_q_edit $bench {^\.end$} .control "set wr_singlescale" "set wr_vecnames" \
        run "wrdata waves.txt [join $::clk_to_q_columns]" quit .endc .end]
}

# ============================================================================
# Runs
# ============================================================================

# Every copy that must run, the two slowest first, on two workers
set clk_to_q_edge  2e-12
set clk_to_q_early [expr {-$clk_to_q_edge}]
if {[catch {
    set clk_to_q_jobs [list \
        [clk_to_q_job sixteen_ss [clk_to_q_sixteen $clk_to_q_bench] ss] \
        [clk_to_q_job sixteen_tt [clk_to_q_sixteen $clk_to_q_bench] tt] \
        [clk_to_q_job ss         $clk_to_q_bench ss] \
        [clk_to_q_job tt         $clk_to_q_bench tt] \
        [clk_to_q_job waves      [clk_to_q_waves $clk_to_q_bench] tt] \
        [clk_to_q_job planted    [clk_to_q_planted $clk_to_q_bench] tt] \
        [clk_to_q_job heavy_q1   [clk_to_q_heavy $clk_to_q_bench 1] tt] \
        [clk_to_q_job heavy_q2   [clk_to_q_heavy $clk_to_q_bench 2] tt] \
        [clk_to_q_job kit_pulled_down [clk_to_q_pulled $clk_to_q_bench vss] tt] \
        [clk_to_q_job kit_pulled_up   [clk_to_q_pulled $clk_to_q_bench vddk] tt] \
        [clk_to_q_job early_rise [clk_to_q_driven $clk_to_q_bench x2 q3 $clk_to_q_early $clk_to_q_edge] tt] \
        [clk_to_q_job early_fall [clk_to_q_driven $clk_to_q_bench x2 q3 $clk_to_q_edge $clk_to_q_early] tt] \
        [clk_to_q_job late       [clk_to_q_driven $clk_to_q_bench x2 q3 $clk_to_q_edge $clk_to_q_edge] tt] \
        [clk_to_q_job kit_early  [clk_to_q_driven $clk_to_q_bench xk0 qk $clk_to_q_early $clk_to_q_edge] tt]]
    set clk_to_q_started [clock milliseconds]
    pool::run $clk_to_q_jobs 2 [file join $scratch clk_to_q workers]
    puts [format "      %d runs on 2 workers in %.1f s" [llength $clk_to_q_jobs] \
        [expr {([clock milliseconds] - $clk_to_q_started) / 1000.0}]]
} message]} {
    record_fail clk_to_q/runs $message
}

# ============================================================================
# Kit side against sixteen flip-flops
# ============================================================================

foreach corner {ss tt} {
    if {![clk_to_q_kept kit_sixteen_$corner $corner clk_to_q_lumped]
        || ![clk_to_q_kept kit_sixteen_$corner sixteen_$corner clk_to_q_sixteen]} {
        continue
    }
    foreach edge {rise fall} {
        set lumped  [dict get $clk_to_q_lumped  kit_${edge}_ps]
        set sixteen [dict get $clk_to_q_sixteen kit_${edge}_ps]
        puts [format "      kit %s at %s: lumped %.2f ps, sixteen %.2f ps, %+.2f ps or %+.2f%%" \
            $edge $corner $lumped $sixteen [expr {$lumped - $sixteen}] \
            [expr {100 * ($lumped - $sixteen) / $sixteen}]]
        expect_near clk_to_q/kit_sixteen_${edge}_$corner $lumped $sixteen $clk_to_q_kit_share
    }
}

# ============================================================================
# Delays from the waveforms
# ============================================================================

# Every delay of the run at tt is taken again from its waveforms. Each Q
# must rest at the other rail for the nanosecond before its edge and be
# back low at the end, so that a measure of the wrong edge or sense cannot
# stand.
proc clk_to_q_wave_delays {path vdd} {
    set waves [measure::read_waveforms $path $::clk_to_q_columns]
    set times [dict get $waves time]
    set clock [dict get $waves v(ck)]
    set rise  $::clk_to_q_rise_edge
    set fall  $::clk_to_q_fall_edge
    set stop  $::clk_to_q_stop
    set still [expr {0.1 * $vdd}]

    set delays {}
    foreach {name net} {bank_%s0 q0 bank_%s1 q1 bank_%s2 q2 bank_%s3 q3 kit_%s qk} {
        set values [dict get $waves v($net)]
        measure::within  $times $values 0.0  [expr {$rise - 1e-9}] $rise $still
        measure::within  $times $values $vdd [expr {$fall - 1e-9}] $fall $still
        measure::settled $times $values 0.0  $stop $still
        dict set delays [format $name rise] \
            [measure::delay $times $clock $values $vdd rise rise $rise $fall]
        dict set delays [format $name fall] \
            [measure::delay $times $clock $values $vdd rise fall $fall $stop]
    }

    # Phase skew at both capturing edges
    set level [expr {0.5 * $vdd}]
    set skews {}
    foreach {start end} [list $rise $fall $fall $stop] {
        set up   [measure::crossing $times [dict get $waves v(lck)] $level rise $start $end]
        set down [measure::crossing $times [dict get $waves v(x2.lck_n)] $level fall $start $end]
        lappend skews [expr {$down - $up}]
    }
    dict set delays phase_skew [measure::greatest $skews]
    return $delays
}

proc clk_to_q_wave_worst {delays edge} {
    return [measure::greatest [lmap bit {0 1 2 3} {dict get $delays bank_$edge$bit}]]
}

# Each printed figure of the deck beside its value from the waveforms, in s
proc clk_to_q_wave_figures {wave} {
    return [list \
        bank_rise_ps  [clk_to_q_wave_worst $wave rise] \
        bank_fall_ps  [clk_to_q_wave_worst $wave fall] \
        kit_rise_ps   [dict get $wave kit_rise] \
        kit_fall_ps   [dict get $wave kit_fall] \
        phase_skew_ps [dict get $wave phase_skew]]
}

# Printed figures that disagree with the waveforms by more than 0.5 ps, or
# ratios that differ from those of the printed delays
proc clk_to_q_disagree {printed wave} {
    set names {}
    foreach name $::clk_to_q_delays {
        if {abs([dict get $printed $name] - [dict get $wave $name]) * 1e12 > $::clk_to_q_wave_ps} {
            lappend names $name
        }
    }
    foreach {figure delay} [clk_to_q_wave_figures $wave] {
        if {abs([dict get $printed $figure] - $delay * 1e12) > $::clk_to_q_wave_ps} {
            lappend names $figure
        }
    }

    set ratios {}
    foreach edge {rise fall} {
        dict set ratios ratio_$edge \
            [expr {[dict get $printed bank_${edge}_ps] / [dict get $printed kit_${edge}_ps]}]
    }
    dict set ratios ratio [measure::greatest [dict values $ratios]]
    dict for {name ratio} $ratios {
        if {abs([dict get $printed $name] - $ratio) > $::clk_to_q_print_share * $ratio} {
            lappend names $name
        }
    }
    return $names
}

if {[clk_to_q_kept waves waves clk_to_q_printed]} {
    if {[catch {
        clk_to_q_wave_delays [file join $scratch clk_to_q waves.txt] [dict get [plan::corner tt] vdd]
    } clk_to_q_wave]} {
        record_fail clk_to_q/waves $clk_to_q_wave
    } else {
        foreach {figure delay} [clk_to_q_wave_figures $clk_to_q_wave] {
            puts [format "      %-13s printed %.3f ps, waveform %.3f ps" \
                $figure [dict get $clk_to_q_printed $figure] [expr {$delay * 1e12}]]
        }
        expect_result clk_to_q/waves {clk_to_q_disagree $clk_to_q_printed $clk_to_q_wave} {}

        # The same circuit with a Q edge, a clock edge and a ratio's divisor
        # of the measures changed, against the same waveforms
        if {[clk_to_q_kept waves_planted planted clk_to_q_planted]} {
            expect_result clk_to_q/waves_planted {
                clk_to_q_disagree $clk_to_q_planted $clk_to_q_wave
            } {bank_rise1 bank_fall2 bank_rise_ps bank_fall_ps ratio_fall ratio}
        }
    }
}

# ============================================================================
# Worst bit and worse edge
# ============================================================================

# Slowest bit of an edge, which must lead the next by 1 ps, and the bits
# whose delay the bank's figure repeats to its printed digits
proc clk_to_q_worst {figures edge} {
    set delays [lmap bit {0 1 2 3} {dict get $figures bank_$edge$bit}]
    set order  [lsort -real -decreasing -indices $delays]
    set slowest [lindex $order 0]
    if {[lindex $delays $slowest] - [lindex $delays [lindex $order 1]] < 1e-12} {
        set slowest none
    }
    set worst [dict get $figures bank_${edge}_ps]
    set picked {}
    foreach bit {0 1 2 3} delay $delays {
        if {abs($delay * 1e12 - $worst) <= $::clk_to_q_print_ps} {
            lappend picked $bit
        }
    }
    return [list $slowest $picked]
}

# The loaded bit is the second of the bench's first pair and the first of
# its second, so that the pick is shown in both orders
foreach bit {1 2} {
    if {[clk_to_q_kept heavy_q$bit heavy_q$bit clk_to_q_heavy]} {
        foreach edge {rise fall} {
            expect_result clk_to_q/heavy_q${bit}_$edge {
                clk_to_q_worst $clk_to_q_heavy $edge
            } [list $bit $bit]
        }
    }
}

# Larger ratio, which must lead by 5%, and whether the row's ratio
# repeats it. A resistor on the kit's Q slows one of its edges.
proc clk_to_q_larger {figures} {
    set rise  [dict get $figures ratio_rise]
    set fall  [dict get $figures ratio_fall]
    set ratio [dict get $figures ratio]
    if {$rise > 1.05 * $fall} {
        set larger rise
    } elseif {$fall > 1.05 * $rise} {
        set larger fall
    } else {
        return none
    }
    return [list $larger [expr {abs($ratio - max($rise, $fall)) <= $::clk_to_q_print_share * $ratio}]]
}

foreach {name larger} {kit_pulled_down fall kit_pulled_up rise} {
    if {[clk_to_q_kept $name $name clk_to_q_pulled]} {
        expect_result clk_to_q/$name {clk_to_q_larger $clk_to_q_pulled} [list $larger 1]
    }
}

# ============================================================================
# Negative delay guard
# ============================================================================

# An ideal source drives one Q across half the supply 2 ps before or after
# the clock. Any delay below zero must give the row a ratio of 99, and
# delays of 2 ps the larger of the two ratios.
proc clk_to_q_guard {figures rise fall} {
    set ratio [dict get $figures ratio]
    return [list [format %.1f [expr {[dict get $figures $rise] * 1e12}]] \
        [format %.1f [expr {[dict get $figures $fall] * 1e12}]] \
        [expr {$ratio == 99 ? 99 :
               abs($ratio - max([dict get $figures ratio_rise], [dict get $figures ratio_fall]))
               <= $::clk_to_q_print_share * $ratio ? "larger" : $ratio}]]
}

foreach {name rise fall expected} {
    early_rise bank_rise3 bank_fall3 {-2.0 2.0 99}
    early_fall bank_rise3 bank_fall3 {2.0 -2.0 99}
    late       bank_rise3 bank_fall3 {2.0 2.0 larger}
    kit_early  kit_rise   kit_fall   {-2.0 2.0 99}
} {
    if {[clk_to_q_kept $name $name clk_to_q_guarded]} {
        expect_result clk_to_q/$name {clk_to_q_guard $clk_to_q_guarded $rise $fall} $expected
    }
}

# ============================================================================
# Missing or garbled figures
# ============================================================================

# Outputs cut from the run at tt, read as the runs above are read
proc clk_to_q_case {name} {
    return [clk_to_q_read [measure::read_text [file join $::clk_to_q_cases $name.out]]]
}

expect_result clk_to_q/read {
    set clk_to_q_read [clk_to_q_case measures]
    lmap name {bank_rise2 bank_fall3 kit_fall ratio} {dict get $clk_to_q_read $name}
} {4.449560e-10 5.075602e-10 3.870635e-10 1.31131e+00}

expect_error clk_to_q/delay_garbled {clk_to_q_case delay_garbled} \
    {ngspice printed '4.44956Oe-10' for bank_rise2, which is no number}
expect_error clk_to_q/delay_missing {clk_to_q_case delay_missing} \
    {ngspice printed no value for bank_fall3}
expect_error clk_to_q/ratio_garbled {clk_to_q_case ratio_garbled} \
    {ngspice printed '1.3l131e+00' for ratio, which is no number}
expect_error clk_to_q/cut {clk_to_q_case cut} \
    {ngspice output does not end normally}

# A copy without the ratio's measure, and one whose data never rises, so
# that no Q has an edge to measure
expect_error clk_to_q/no_ratio {
    run_bench clk_to_q/no_ratio [clk_to_q_edit $clk_to_q_bench {^\.meas\s+tran\s+ratio\s}] \
        tt $clk_to_q_netlists $clk_to_q_figures
} {ngspice printed no value for ratio}

expect_error clk_to_q/data_held {
    run_bench clk_to_q/data_held [clk_to_q_edit $clk_to_q_bench {^vd\s} "vd d 0 0"] \
        tt $clk_to_q_netlists $clk_to_q_figures
} {ngspice reported: *bank_rise0*}
