# ----------------------------------------------------------------------------
# test_clock_study.tcl : group copies, widths and readings of the clock study
# ----------------------------------------------------------------------------

source [file join $root benches clock_study study.tcl]

set study_figures [candidates::figures {
    m1_phase_today {total 0.260 OPPOSITE 0.151 ground 0.018}
    m1_phase_apart {total 0.191 OPPOSITE 0.036 ground 0.049}
    m2_phase       {total 0.339 ground 0.011}
    m3_between     {total 0.430 UPPER 0.209 ground 0.005}
    m3_one_side    {total 0.253 UPPER 0.209 ground 0.037}
    m3_phase_apart {total 0.109 OPPOSITE 0.063 ground 0.039}
    ck_edge        {total 0.085 INWARD 0.037 ground 0.042}
}]

proc study_candidate {name} {
    foreach candidate [candidates::all $::study_figures] {
        if {[dict get $candidate name] eq $name} {
            return $candidate
        }
    }
    error "no candidate $name"
}

# Devices and gates of one phase in a written netlist
proc study_count {text phase} {
    set devices 0
    set gates 0
    foreach line [split $text "\n"] {
        if {[string match X* $line]} {
            incr devices
            if {[lindex $line 2] eq $phase} {
                incr gates
            }
        }
    }
    return [list $devices $gates]
}

# ============================================================================
# Group copies
# ============================================================================

# The drawn copy holds the 84 devices of the first cu_dff4_mb and the 4 of
# the study's driver, with four gates of each bit on LCK_N. A bit with
# keepers has 14 devices and two gates on each phase.
expect_result clock_study/drawn_devices {
    study_count [group::netlist [study_candidate drawn] $study_figures] lck_n
} {88 16}

# Model, W and L of every device, from the drawn copy and from the CDL of
# the study's driver and first 4-bit cell, kept as cu_clkdrv_first and
# cu_dff4_first
proc study_sizes {text pattern} {
    set sizes {}
    foreach line [split $text "\n"] {
        if {[regexp $pattern $line -> model width length]} {
            lappend sizes [list $model [format %.2f $width] [format %.2f $length]]
        }
    }
    return [lsort $sizes]
}

expect_result clock_study/drawn_copy_is_cdl {
    set pattern {^[MX]\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_\w+)\s+w=([0-9.]+)u\s+l=([0-9.]+)u}
    set copy [study_sizes [group::netlist [study_candidate drawn] $study_figures] $pattern]
    set folder [file join benches clock_study first_drawing]
    set driver [measure::read_text [file join $folder cu_clkdrv_first.cdl]]
    set first  [measure::read_text [file join $folder cu_dff4_first.cdl]]
    set cdl [study_sizes $driver\n$first $pattern]
    expr {$copy eq $cdl ? "same [llength $copy] devices" : "copy $copy, CDL $cdl"}
} {same 88 devices}

expect_result clock_study/keeper_gates {
    study_count [group::netlist [study_candidate d] $study_figures {bits}] lck_n
} {62 8}

expect_result clock_study/inverters_alone {
    study_count [group::netlist [study_candidate a] $study_figures {}] lck_p
} {10 0}

expect_error clock_study/unknown_style {
    group::bit domino 0 lck_n lck_p {clocked {0.3 0.3} feedback {0.3 0.3} latch {0.3 0.3} output {1 1.5}}
} {no latch style 'domino'*}

expect_error clock_study/zero_width {
    group::device x1 n a b c 0
} {device x1 has width '0', which is no positive number}

expect_error clock_study/missing_structure {
    candidates::figures {ck_edge {total 0.085 INWARD 0.037}}
} {the wiring table has no structure m1_phase_today}

# The wiring of the drawn copy, summed per net, against the hand sums of
# its runs: LCK_P 56.16 um of line at 0.260 fF/um, 16 gates of 0.097 fF and
# the three fingers of each MNB at 0.705 fF
proc study_net_total {text net} {
    set total 0.0
    foreach line [split $text "\n"] {
        if {[string match Cw* $line] && $net in [lrange $line 1 2]} {
            set total [expr {$total + [string trimright [lindex $line 3] f]}]
        }
    }
    return $total
}

expect_near clock_study/drawn_lck_p_wiring \
    [study_net_total [group::netlist [study_candidate drawn] $study_figures] lck_p] \
    [expr {56.16 * 0.260 + 16 * 0.097 + 6 * 0.705}] 0.001

# Wiring between two nets of a written netlist, both orders
proc study_net_coupling {text one two} {
    set total 0.0
    foreach line [split $text "\n"] {
        if {[string match Cw* $line] && [lsort [lrange $line 1 2]] eq [lsort [list $one $two]]} {
            set total [expr {$total + [string trimright [lindex $line 3] f]}]
        }
    }
    return $total
}

# Candidate d's phases couple over the four bits of 12 tracks, 23.04 um of
# m3_phase_apart, and through the 16 clocked gates of the two phases. To
# ground LCK has ck_edge over the driver and the 3 tracks of the shared
# inverter, the rest of m3_phase_apart over the bits and the stubs of its
# 8 gates.
expect_near clock_study/plan_phase_coupling \
    [study_net_coupling [group::netlist [study_candidate d] $study_figures] lck lck_n] \
    [expr {23.04 * 0.063 + 16 * $candidates::gate_coupling}] 0.001

expect_near clock_study/plan_lck_to_ground \
    [study_net_coupling [group::netlist [study_candidate d] $study_figures] lck vss] \
    [expr {(2.40 + 1.44) * 0.085 + 23.04 * (0.109 - 0.063) + 8 * $candidates::gate_stub}] 0.001

# The same coupling in a candidate whose phases are both made by the shared
# inverters, with 32 clocked gates on LCK_N and LCK_P
expect_near clock_study/plan_phase_coupling_a \
    [study_net_coupling [group::netlist [study_candidate a] $study_figures] lck_n lck_p] \
    [expr {23.04 * 0.063 + 32 * $candidates::gate_coupling}] 0.001

# ============================================================================
# Gate wiring of the redrawn cell
# ============================================================================

# The lines of LCK and LCK_N in the extracted cu_dff2_mb, with the committed
# figures of the test lines, give the study's two figures
set study_cases [file join $root tests cases clock_study gate_wiring]

expect_result clock_study/gate_wiring {
    set wiring [candidates::gate_wiring [file join $study_cases redrawn.spice] \
        [candidates::figures [wiring::read benches/clock_study/wiring.txt]]]
    list [dict get $wiring gates] [dict get $wiring fingers] \
        [format %.3f [dict get $wiring gate]] [format %.3f [dict get $wiring stub]] \
        [format %.3f [dict get $wiring coupling]]
} "{lck 4 lck_n 4} 1 0.588 $candidates::gate_stub $candidates::gate_coupling"

expect_error clock_study/gate_wiring_garbled {
    candidates::gate_wiring [file join $study_cases garbled.spice] $study_figures
} {*garbled.spice line 25 gives capacitance '1.22x48e-15', which is no number}

expect_error clock_study/gate_wiring_missing {
    candidates::gate_wiring [file join $study_cases no_such.spice] $study_figures
} {no extracted netlist *no_such.spice}

# ============================================================================
# Extracted group
# ============================================================================

# The extracted group is the study's driver with the first cu_dff4_mb,
# whose netlist gives the copy its fixed 2.68 fF from LCK to VDDC
set study_driver [file join $root build clock_study first_drawing cu_clkdrv_first.spice]
set study_first  [file join $root build clock_study first_drawing cu_dff4_first.spice]

expect_result clock_study/extracted_group {
    lassign [study::extracted [file join $scratch clock_study_extracted]] candidate files
    concat {*}[lrange [split [measure::read_text [lindex $files 0]] "\n"] end-3 end-2] [lrange $files 1 end]
} "x1 ck lck vddc vdd vss cu_clkdrv_first x2 ck lck vddc d0 d1 d2 d3 q0 q1 q2 q3 vdd vss cu_dff4_first $study_driver $study_first"

# Capacitance in fF between two nets of an extracted netlist
proc study_pair {path cell one two} {
    set total 0.0
    foreach capacitor [dict get [measure::read_netlist $path $cell {}] capacitors] {
        if {[lsort [string tolower [lrange $capacitor 0 1]]] eq [lsort [list $one $two]]} {
            set total [expr {$total + [lindex $capacitor 2]}]
        }
    }
    return $total
}

# A netlist that cannot be read leaves its message, which fails the case
catch {study_pair $study_first cu_dff4_first lck vddc} study_lck_to_vddc
expect_near clock_study/first_drawing_lck_to_vddc $study_lck_to_vddc \
    [lindex [dict get [study_candidate drawn] fixed] 0 2] 0.005

# Roots that hold one netlist of the group and not the other
proc study_extracted_from {folder present} {
    set kept $study::root
    set study::root [file join $::scratch $folder]
    file delete -force $study::root
    measure::write_text [file join $study::root build clock_study first_drawing $present] ""
    try {
        study::extracted [file join $::scratch clock_study_extracted]
    } finally {
        set study::root $kept
    }
}

expect_error clock_study/extracted_group_missing {
    study_extracted_from clock_study_no_first cu_clkdrv_first.spice
} {no extracted netlist *cu_dff4_first.spice; make it with make build/clock_study/first_drawing/cu_dff4_first.spice}

expect_error clock_study/extracted_group_no_driver {
    study_extracted_from clock_study_no_driver cu_dff4_first.spice
} {no extracted netlist *cu_clkdrv_first.spice; make it with make build/clock_study/first_drawing/cu_clkdrv_first.spice}

# ============================================================================
# Widths
# ============================================================================

# The first drawing is 68 sites: four bits of 13 and two sets of 8
expect_result clock_study/drawn_width {candidates::tracks [study_candidate drawn]} {13 8 68}

# A strip of 8 gates is 5.01 um with no long gate, and 12 tracks are 5.76 um
expect_result clock_study/strip_just_inside {candidates::strip_tracks 8 0 0 0.74} 12
expect_result clock_study/strip_just_over   {candidates::strip_tracks 8 0 0 0.76} 13

# ============================================================================
# Phase figures
# ============================================================================

# Two phases with linear edges, each given by its start at both edges of the
# third period and its 0% to 100% time
proc study_phases {fall_times fall_ramps rise_times rise_ramps} {
    set vdd 1.0
    set times {}
    for {set t 10.0e-9} {$t <= 15.0e-9} {set t [expr {$t + 1e-12}]} {
        lappend times $t
    }
    set waveforms [dict create time $times]
    foreach {phase starts ramps first} [list a $fall_times $fall_ramps 1 b $rise_times $rise_ramps 0] {
        set values {}
        foreach t $times {
            lassign $starts start1 start2
            lassign $ramps ramp1 ramp2
            set level $first
            if {$t >= $start1} {
                set level [expr {$first ? max(0.0, 1 - ($t - $start1) / $ramp1) : min(1.0, ($t - $start1) / $ramp1)}]
            }
            if {$t >= $start2} {
                set level [expr {$first ? min(1.0, ($t - $start2) / $ramp2) : max(0.0, 1 - ($t - $start2) / $ramp2)}]
            }
            lappend values $level
        }
        dict set waveforms v(xgroup.$phase) $values
    }
    return $waveforms
}

proc study_rounded {figures} {
    return [list [format %.1f [expr {[dict get $figures slew] * 1e12}]] \
        [format %.1f [expr {[dict get $figures skew] * 1e12}]]]
}

# The slowest edge and the widest skew are found at either CK edge
expect_result clock_study/slew_at_rising_edge {
    study_rounded [decks::phase_figures [study_phases {11.1e-9 13.6e-9} {200e-12 100e-12} \
        {11.1e-9 13.6e-9} {100e-12 100e-12}] {a b} 1.0]
} {120.0 50.0}

expect_result clock_study/slew_at_falling_edge {
    study_rounded [decks::phase_figures [study_phases {11.1e-9 13.6e-9} {100e-12 100e-12} \
        {11.1e-9 13.6e-9} {100e-12 200e-12}] {a b} 1.0]
} {120.0 50.0}

expect_result clock_study/skew_at_rising_edge {
    study_rounded [decks::phase_figures [study_phases {11.1e-9 13.6e-9} {100e-12 100e-12} \
        {11.17e-9 13.6e-9} {100e-12 100e-12}] {a b} 1.0]
} {60.0 70.0}

expect_result clock_study/skew_at_falling_edge {
    study_rounded [decks::phase_figures [study_phases {11.1e-9 13.67e-9} {100e-12 100e-12} \
        {11.1e-9 13.6e-9} {100e-12 100e-12}] {a b} 1.0]
} {60.0 70.0}

expect_error clock_study/phase_missing_edge {
    decks::phase_figures [study_phases {11.1e-9 16.0e-9} {100e-12 100e-12} \
        {11.1e-9 13.6e-9} {100e-12 100e-12}] {a b} 1.0
} {no rise crossing*}

# ============================================================================
# Constraint and race readings
# ============================================================================

# Q of one bit as a list of times and levels, linear between them
proc study_wave {times points} {
    set values {}
    foreach t $times {
        set level [lindex $points 1]
        foreach {t0 v0} $points {
            if {$t >= $t0} {
                set level $v0
            }
        }
        lappend values $level
    }
    return $values
}

proc study_grid {} {
    set times {}
    for {set t 0.0} {$t <= 16.0e-9} {set t [expr {$t + 5e-12}]} {
        lappend times $t
    }
    return $times
}

# Race readings of hand-made Q waveforms: held, a glitch after the rising
# edge, a Q that rests between the rails, and a Q that moves at the falling
# edge
expect_result clock_study/race_readings {
    set times [study_grid]
    set waveforms [dict create time $times \
        v(q0) [study_wave $times {0 0 6.3e-9 1}] \
        v(q1) [study_wave $times {0 0 6.3e-9 1 6.6e-9 0}] \
        v(q2) [study_wave $times {0 0 6.3e-9 0.5}] \
        v(q3) [study_wave $times {0 0 6.3e-9 1 13.7e-9 0}]]
    decks::race_results $waveforms 1.0 {{0 away 6.2e-9 1 13.6e-9} {0 away 6.2e-9 0 13.6e-9}
                                        {0 away 6.2e-9 1 13.6e-9} {0 away 6.2e-9 1 13.6e-9}}
} {{1 1} {0 1} {0 0} {1 0}}

expect_error clock_study/race_garbled {
    set folder [file join $scratch clock_study_race]
    measure::write_text [file join $folder race.txt] \
        "time v(q0) v(q1) v(q2) v(q3)\n0 0 0 0 0\n1e-9 0 nan 0 0\n2e-9 0 0 0 0\n"
    study::read_race tt {} $folder "ngspice-45 done"
} {*line 3 holds 'nan', which is no number}

expect_error clock_study/race_missing {
    study::read_race tt {} [file join $scratch clock_study_none] "ngspice-45 done"
} {no waveform file *race.txt}

# Setup and hold readings: in time, late, lost and back again
expect_result clock_study/constraint_readings {
    set times [study_grid]
    set clock [study_wave $times {0 0 6.05e-9 1 8.55e-9 0}]
    set waveforms [dict create time $times v(ck) $clock \
        v(q0) [study_wave $times {0 0 6.45e-9 1}] \
        v(q1) [study_wave $times {0 1 6.9e-9 0}] \
        v(q2) [study_wave $times {0 1}] \
        v(q3) [study_wave $times {0 0 6.45e-9 1 9.0e-9 0}]]
    set results [decks::constraint_results $waveforms 1.0]
    list [format %.0f [expr {[dict get $results setup_rise] * 1e12}]] \
         [format %.0f [expr {[dict get $results setup_fall] * 1e12}]] \
         [dict get $results hold_rise] [dict get $results hold_fall]
} {400 850 failed failed}

# ============================================================================
# Calibration and data sources
# ============================================================================

proc study_calibration {copy truth} {
    set readings {}
    foreach corner {tt ss} {
        dict set readings drawn.$corner.charge [dict create charge_rise_fc $copy charge_fall_fc $copy]
        dict set readings extracted.$corner.charge [dict create charge_rise_fc $truth charge_fall_fc $truth]
    }
    return [lindex [study::calibrated $readings] 0]
}

expect_result clock_study/calibration_over_inside  {study_calibration 70.49 64.1} 1
expect_result clock_study/calibration_over_past    {study_calibration 70.53 64.1} 0
expect_result clock_study/calibration_under_inside {study_calibration 57.71 64.1} 1
expect_result clock_study/calibration_under_past   {study_calibration 57.67 64.1} 0

expect_result clock_study/data_source {
    decks::data d0 d0 0 {1e-9 1 2e-9 1 3e-9 0}
} "vd0 d0 0 pwl(0 0 1e-09 0 [format %g [expr {1e-9 + $decks::ramp}]] {vdd} 3e-09 {vdd} [format %g [expr {3e-9 + $decks::ramp}]] 0)"

expect_error clock_study/data_out_of_order {
    decks::data d0 d0 0 {3e-9 1 1e-9 0}
} {data of d0 change at 1e-09 s, before the change at 3e-09 s ends}

expect_error clock_study/unknown_option {
    study::main {-cores 2}
} {unknown option -cores*}
