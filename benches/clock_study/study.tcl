# ----------------------------------------------------------------------------
# study.tcl : runs every candidate clock network and writes the table
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}
foreach part {group decks candidates wiring} {
    source [file join $here $part.tcl]
}

namespace eval study {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Largest share by which the drawn copy's charge may differ from the
    # extracted group's, from the clock study's issue
    variable calibration 0.10

    # Rows of architecture section 5.3.2 at ss: charge in fC, slew and skew
    # in s, the clock-to-Q ratio, CK in fF per um and width in tracks
    variable limits {
        charge  17.5
        slew    150e-12
        skew    50e-12
        ratio   1.25
        ck      0.10
        width   53
    }

    # Bisection of setup and hold: bracket in s and number of halvings,
    # which leaves 3 ps
    variable bracket  {-0.4e-9 1.2e-9}
    variable halvings 9

    # A constraint fails when Q comes later than this share of its delay
    # with the data far from the edge
    variable push_out 1.1

    # Points of the race window and length of the bank's clock line in um,
    # the 16-bit bank of design review finding DR-12
    variable race_points 9
    variable bank_length 146.6
}

# ============================================================================
# Runs
# ============================================================================

# Runs a list of jobs on the pool and returns the readings by job name
proc study::run {jobs workers folder} {
    if {[llength $jobs] == 0} {
        return {}
    }
    return [pool::run $jobs $workers $folder]
}

proc study::job {name deck reader} {
    return [dict create name $name deck $deck reader $reader]
}

proc study::read_charge {corner phases folder output} {
    measure::check_log $output
    set vdd     [dict get [decks::corner $corner] vdd]
    set result  [measure::read_prints $output {charge_rise_fc charge_fall_fc}]
    if {[llength $phases] == 0} {
        return $result
    }
    set columns [list v(ck)]
    foreach phase $phases {
        lappend columns v(xgroup.$phase)
    }
    set waveforms [measure::read_waveforms [file join $folder phases.txt] $columns]
    dict set result phases [decks::phase_figures $waveforms $phases $vdd]
    dict set result rising_window [decks::window $waveforms $phases $vdd [decks::edge 3] {fall rise}]
    dict set result falling_window [decks::window $waveforms $phases $vdd [decks::falling 3] {rise fall}]
    return $result
}

proc study::read_q {corner folder output} {
    measure::check_log $output
    set vdd [dict get [decks::corner $corner] vdd]
    set waveforms [measure::read_waveforms [file join $folder q.txt] {v(ckin) v(ck) v(q0)}]
    return [decks::q_delays $waveforms $vdd]
}

proc study::read_constraint {corner folder output} {
    measure::check_log $output
    set vdd [dict get [decks::corner $corner] vdd]
    set waveforms [measure::read_waveforms [file join $folder constraint.txt] {v(ck) v(q0) v(q1) v(q2) v(q3)}]
    return [decks::constraint_results $waveforms $vdd]
}

proc study::read_race {corner cases folder output} {
    measure::check_log $output
    set vdd [dict get [decks::corner $corner] vdd]
    set waveforms [measure::read_waveforms [file join $folder race.txt] {v(q0) v(q1) v(q2) v(q3)}]
    return [decks::race_results $waveforms $vdd $cases]
}

# ============================================================================
# Netlists
# ============================================================================

# Every candidate is written whole, without its wiring, and as its clock
# inverters alone, for the split of the charge. Each variant is a list of
# files for the decks to include.
proc study::netlists {candidates figures folder} {
    set paths {}
    foreach candidate $candidates {
        set name [dict get $candidate name]
        foreach {variant parts} {whole {wiring bits} bare {bits} inverters {}} {
            set path [file join $folder netlists $name.$variant.sp]
            measure::write_text $path [group::netlist $candidate $figures $parts]
            dict set paths $name $variant [list $path]
        }
    }
    return $paths
}

# The extracted drawn group as a copy of its own, so that every figure of
# the study is also taken on the netlists that signoff simulates. The group
# is cu_clkdrv_x4 as drawn at commit 480be74 with cu_dff4_mb as first drawn.
# The study keeps them as cu_clkdrv_first and cu_dff4_first, as the library
# has resized the one and redrawn the other since.
proc study::extracted {folder} {
    variable root
    set cells {}
    foreach relative {build/clock_study/first_drawing/cu_clkdrv_first.spice
                      build/clock_study/first_drawing/cu_dff4_first.spice} {
        set path [file join $root $relative]
        if {![file exists $path]} {
            error "no extracted netlist $path; make it with make $relative"
        }
        lappend cells $path
    }
    set path [file join $folder netlists extracted.whole.sp]
    measure::write_text $path [join [list \
        "* Extracted drawn group, written by benches/clock_study/study.tcl" \
        ".subckt group_extracted ck d0 d1 d2 d3 q0 q1 q2 q3 vdd vddc vss" \
        "x1 ck lck vddc vdd vss cu_clkdrv_first" \
        "x2 ck lck vddc d0 d1 d2 d3 q0 q1 q2 q3 vdd vss cu_dff4_first" \
        ".ends group_extracted"] "\n"]\n
    set candidate [dict create name extracted label "extracted drawn group" \
        open x2.lck_n shut x2.lck_p driver {first {0.30 0.45}} ck m3_one_side]
    return [list $candidate [list $path {*}$cells]]
}

# ============================================================================
# Race cases
# ============================================================================

# Nine times across each window. Every rising-edge case of stored level,
# motion and time is paired with a falling-edge case of level and time.
proc study::race_cases {rising falling} {
    variable race_points
    set ramp [expr {$decks::ramp / 2}]
    set period $decks::period
    set times_rise {}
    set times_fall {}
    lassign $rising r0 r1
    lassign $falling f0 f1
    for {set k 0} {$k < $race_points} {incr k} {
        set share [expr {double($k) / ($race_points - 1)}]
        lappend times_rise [expr {$r0 + $share * ($r1 - $r0) - $period - $ramp}]
        lappend times_fall [expr {$f0 + $share * ($f1 - $f0) - $ramp}]
    }
    set falls {}
    foreach y {0 1} {
        foreach time $times_fall {
            lappend falls [list $y $time]
        }
    }
    set cases {}
    set index 0
    foreach x {0 1} {
        foreach motion {back away} {
            foreach time $times_rise {
                lappend cases [list $x $motion $time {*}[lindex $falls [expr {$index % [llength $falls]}]]]
                incr index
            }
        }
    }
    return $cases
}

# ============================================================================
# Study
# ============================================================================

proc study::main {argv} {
    variable root
    variable bracket
    variable halvings
    variable push_out
    variable bank_length

    set options [dict create -workers 1 -wiring build/clock_study/wiring.txt \
        -out build/clock_study -candidates {}]
    foreach {word value} $argv {
        if {![dict exists $options $word]} {
            error "unknown option $word; the options are [dict keys $options]"
        }
        dict set options $word $value
    }
    set folder [dict get $options -out]
    set workers [dict get $options -workers]
    set figures [candidates::figures [wiring::read [dict get $options -wiring]]]
    set chosen [candidates::all $figures]
    if {[dict get $options -candidates] ne ""} {
        set chosen [lmap candidate $chosen {
            expr {[dict get $candidate name] in [dict get $options -candidates] ? $candidate : [continue]}
        }]
    }
    set kit [list [file join $root build extracted sg13g2_buf_4.spice] \
        [file join $root build extracted sg13g2_dfrbp_1.spice]]
    foreach path $kit {
        if {![file exists $path]} {
            error "no kit netlist $path; make it with signoff extract"
        }
    }
    set paths [netlists $chosen $figures $folder]
    lassign [extracted $folder] reference files
    dict set paths extracted whole $files
    set everyone [list $reference {*}$chosen]

    # Charge, phases and clock to Q
    set jobs {}
    foreach corner {tt ss} {
        lappend jobs [job kit.$corner.q [decks::kit_clock_to_q $corner $kit] \
            [list study::read_q $corner]]
    }
    foreach candidate $everyone {
        set name   [dict get $candidate name]
        set phases [list [dict get $candidate open] [dict get $candidate shut]]
        set whole  [dict get $paths $name whole]
        foreach corner [dict keys $decks::corners] {
            lappend jobs [job $name.$corner.charge [decks::charge $name $corner $whole $phases] \
                [list study::read_charge $corner $phases]]
        }
        foreach corner {tt ss} {
            if {$name ne "extracted"} {
                foreach variant {bare inverters} {
                    lappend jobs [job $name.$corner.$variant \
                        [decks::charge $name $corner [dict get $paths $name $variant] {}] \
                        [list study::read_charge $corner {}]]
                }
            }
            set bank [expr {$bank_length * [candidates::ck_per_um $candidate $figures]}]
            set first [dict get $candidate driver first]
            lappend jobs [job $name.$corner.q \
                [decks::clock_to_q $name $corner [list {*}$whole [lindex $kit 0]] $bank $first] \
                [list study::read_q $corner]]
            foreach end {low high} offset $bracket {
                lappend jobs [job $name.$corner.$end \
                    [decks::constraint $name $corner $whole [lrepeat 4 $offset]] \
                    [list study::read_constraint $corner]]
            }
        }
    }
    set readings [run $jobs $workers [file join $folder runs]]

    # Race, and setup and hold by bisection
    set jobs {}
    set race {}
    foreach candidate $everyone {
        set name  [dict get $candidate name]
        set whole [dict get $paths $name whole]
        foreach corner [dict keys $decks::corners] {
            set charge [dict get $readings $name.$corner.charge]
            set cases [race_cases [dict get $charge rising_window] [dict get $charge falling_window]]
            for {set first 0} {$first < [llength $cases]} {incr first 4} {
                set group [lrange $cases $first [expr {$first + 3}]]
                lappend jobs [job $name.$corner.race$first \
                    [decks::race $name $corner $whole $group] \
                    [list study::read_race $corner $group]]
                dict lappend race $name.$corner $name.$corner.race$first
            }
        }
    }
    set readings [dict merge $readings [run $jobs $workers [file join $folder runs]]]

    set brackets {}
    set nominal  {}
    foreach candidate $everyone {
        set name [dict get $candidate name]
        foreach corner {tt ss} {
            set low  [dict get $readings $name.$corner.low]
            set high [dict get $readings $name.$corner.high]
            foreach case [dict keys $decks::cases] {
                if {[dict get $high $case] eq "failed"} {
                    error "$name at $corner: $case fails at [lindex $bracket 1] s, the passing end of the bracket"
                }
                if {[dict get $low $case] ne "failed"} {
                    error "$name at $corner: $case passes at [lindex $bracket 0] s, the failing end of the bracket"
                }
                dict set nominal $name.$corner $case [dict get $high $case]
                dict set brackets $name.$corner $case $bracket
            }
        }
    }
    for {set step 0} {$step < $halvings} {incr step} {
        set jobs {}
        dict for {key cases} $brackets {
            lassign [split $key .] name corner
            set offsets {}
            dict for {case range} $cases {
                lappend offsets [expr {([lindex $range 0] + [lindex $range 1]) / 2}]
            }
            set whole [dict get $paths $name whole]
            lappend jobs [job $key.bisect [decks::constraint $name $corner $whole $offsets] \
                [list study::read_constraint $corner]]
        }
        set found [run $jobs $workers [file join $folder runs]]
        dict for {key cases} $brackets {
            dict for {case range} $cases {
                lassign $range low high
                set middle [expr {($low + $high) / 2}]
                set delay [dict get $found $key.bisect $case]
                set limit [expr {$push_out * [dict get $nominal $key $case]}]
                if {$delay ne "failed" && $delay <= $limit} {
                    dict set brackets $key $case [list $low $middle]
                } else {
                    dict set brackets $key $case [list $middle $high]
                }
            }
        }
    }

    lassign [calibrated $readings] passed lines
    set table [report $reference $chosen $figures $readings $race $brackets]
    append table \n[join $lines \n]\n
    measure::write_text [file join $folder results.txt] $table
    puts -nonewline $table
    return $passed
}

# The drawn copy's charge against the extracted group's at both corners
proc study::calibrated {readings} {
    variable calibration
    set passed 1
    set lines  {}
    foreach corner {tt ss} {
        foreach edge {rise fall} {
            set copy  [dict get $readings drawn.$corner.charge charge_${edge}_fc]
            set truth [dict get $readings extracted.$corner.charge charge_${edge}_fc]
            set share [expr {($copy - $truth) / $truth}]
            set verdict [expr {abs($share) <= $calibration ? "pass" : "FAIL"}]
            if {$verdict eq "FAIL"} {
                set passed 0
            }
            lappend lines [format "%-4s calibration %s %s: copy %.1f fC, extracted %.1f fC, %+.1f%% against %.0f%%" \
                $verdict $corner $edge $copy $truth [expr {100 * $share}] [expr {100 * $calibration}]]
        }
    }
    return [list $passed $lines]
}

# ============================================================================
# Report
# ============================================================================

proc study::ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

proc study::report {reference chosen figures readings race brackets} {
    variable limits
    set lines [list \
        "# Clock study results, written by benches/clock_study/study.tcl from the" \
        "# schematic copies of benches/clock_study/group.tcl and the wiring figures" \
        "# of benches/clock_study/wiring.tcl. Times in ps, charges in fC, widths in" \
        "# Metal2 tracks. Rows are judged at ss."]
    foreach corner {tt ss} {
        set q [dict get $readings kit.$corner.q]
        lappend lines [format "kit %-3s clock_to_q_rise %s clock_to_q_fall %s" $corner \
            [ps [dict get $q rise]] [ps [dict get $q fall]]]
    }
    foreach candidate [list $reference {*}$chosen] {
        set name [dict get $candidate name]
        set misses {}
        lappend lines "" "candidate $name: [dict get $candidate label]"
        if {$name ne "extracted"} {
            lassign [candidates::tracks $candidate] bit shared cell
            set ck [candidates::ck_per_um $candidate $figures]
            lappend lines [format "  width bit %d shared %d cell %d" $bit $shared $cell]
            lappend lines [format "  ck_fF_per_um %.3f" $ck]
            if {$cell > [dict get $limits width]} {
                lappend misses width
            }
            if {$ck > [dict get $limits ck]} {
                lappend misses ck
            }
        }
        foreach corner {tt ss} {
            set whole [dict get $readings $name.$corner.charge]
            set rise  [dict get $whole charge_rise_fc]
            set line  [format "  %-3s charge_rise %.1f charge_fall %.1f" \
                $corner $rise [dict get $whole charge_fall_fc]]
            if {$name ne "extracted"} {
                set bare  [dict get $readings $name.$corner.bare charge_rise_fc]
                set alone [dict get $readings $name.$corner.inverters charge_rise_fc]
                append line [format " wiring %.1f gates %.1f inverters %.1f" \
                    [expr {$rise - $bare}] [expr {$bare - $alone}] $alone]
            }
            lappend lines $line
            set phases [dict get $whole phases]
            set q   [dict get $readings $name.$corner.q]
            set kit [dict get $readings kit.$corner.q]
            set ratio [expr {max([dict get $q rise] / [dict get $kit rise],
                                 [dict get $q fall] / [dict get $kit fall])}]
            lappend lines [format "  %-3s phase_slew %s phase_skew %s clock_to_q_rise %s clock_to_q_fall %s ratio %.3f" \
                $corner [ps [dict get $phases slew]] [ps [dict get $phases skew]] \
                [ps [dict get $q rise]] [ps [dict get $q fall]] $ratio]
            set words {}
            dict for {case range} [dict get $brackets $name.$corner] {
                lappend words $case [ps [lindex $range 1]]
            }
            lappend lines "  $corner [join $words]"
            if {$corner eq "ss"} {
                foreach {row value} [list charge $rise slew [dict get $phases slew] \
                                          skew [dict get $phases skew] ratio $ratio] {
                    if {$value > [dict get $limits $row]} {
                        lappend misses $row
                    }
                }
            }
        }
        foreach corner [dict keys $decks::corners] {
            set passed 0
            set total 0
            foreach run [dict get $race $name.$corner] {
                foreach pair [dict get $readings $run] {
                    incr total 2
                    incr passed [expr {[lindex $pair 0] + [lindex $pair 1]}]
                }
            }
            lappend lines [format "  %-7s race %d of %d cases held" $corner $passed $total]
            if {$passed < $total && "race" ni $misses} {
                lappend misses race
            }
        }
        lappend lines "  misses [expr {[llength $misses] > 0 ? [join $misses] : "none"}]"
    }
    return [join $lines "\n"]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    exit [expr {[study::main $argv] ? 0 : 1}]
}
