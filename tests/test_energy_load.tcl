# ----------------------------------------------------------------------------
# test_energy_load.tcl : internal energy of a NAND test cell at large loads
# ----------------------------------------------------------------------------

foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}

set energy_load_cases   [file join $root tests cases char nand2]
set energy_load_netlist [file join $energy_load_cases test_nand2.spice]
set energy_load_folder  [file join $scratch energy_load]
set energy_load_corner  ss
file mkdir $energy_load_folder

# Largest share by which a figure may differ from the second simulation,
# and largest distance of the output from its rail before each edge and at
# the end of each window, as a share of the supply
set energy_load_share   0.10
set energy_load_settled 0.001

# Quiet stretch before the first edge and after each edge of the second
# simulation, and its largest time step. A step of 1 ps moved its figures
# by less than 0.5% in a run of this file with that step.
set energy_load_quiet 40e-9
set energy_load_step  5e-12

# Arc and slew indices of the second simulation. In the run of this file
# for issue 29, the rise of A to Y at 0.0966 ns and 0.3 pF lay 14% below
# its fall and that of B to Y 3%, so only A to Y at the first slew tells a
# swapped edge. The second slew is compared too, as its input falls over
# 2.1 ns, and a load that the first edge of a session left 1.5 mV off its
# rail made the rise 17% too large there until the second edge was moved
# a window later.
set energy_load_arc    {A Y negative_unate {B 1}}
set energy_load_points {0 1}

# ============================================================================
# Judges
# ============================================================================

# Every rise and fall energy above zero, tables holding each session's
# energies by arc and slew index
proc energy_load_signs {plan tables} {
    set slews [dict get $plan slews]
    set loads [dict get $plan loads]
    set wrong {}
    foreach arc [dict get $plan arcs] {
        lassign $arc from to
        for {set index 0} {$index < [llength $slews]} {incr index} {
            set slew [lindex $slews $index]
            foreach kind {rise_energy fall_energy} {
                if {![dict exists $tables "$from $to" $index $kind]} {
                    error "no $kind of $from to $to at $slew ns"
                }
                set values [dict get $tables "$from $to" $index $kind]
                if {[llength $values] != [llength $loads]} {
                    error "$kind of $from to $to at $slew ns has [llength $values] figures\
                        for [llength $loads] loads"
                }
                foreach value $values load $loads {
                    sessions::check_number $kind $value
                    if {$value <= 0} {
                        lappend wrong [format "%s of %s to %s at %s ns and %s pF is %.4g fJ" \
                            $kind $from $to $slew $load [expr {$value * 1e15}]]
                    }
                }
            }
        }
    }
    if {[llength $wrong] > 0} {
        error "[llength $wrong] energies are not positive: [join $wrong {, }]"
    }
    return positive
}

# Agreement of two figures in fJ
proc energy_load_within {figure reference share} {
    foreach value [list $figure $reference] {
        if {![string is double -strict $value]} {
            error "energy '$value' is no number"
        }
    }
    if {abs($figure - $reference) > $share * abs($reference)} {
        error "[format %.4g $figure] fJ is not within [expr {round(100 * $share)}]% of\
            [format %.4g $reference] fJ"
    }
    return agree
}

# ============================================================================
# Second simulation
# ============================================================================

# Each window's name, start and output edge for a negative unate arc
proc energy_load_windows {} {
    set quiet $::energy_load_quiet
    return [list first $quiet fall second [expr {2 * $quiet}] rise]
}

# Supply nets, power first
proc energy_load_supplies {plan} {
    return [list {*}[dict keys [sessions::sources $plan 1.0 {}]] {*}[sessions::grounds $plan]]
}

# Figures that the deck prints for each window: the charge through each
# supply source, that source's mean current over the last tenth of the
# quiet stretch before the edge, and the output at the start of that
# tenth, at the edge, at the start of the window's last tenth and at its
# end
proc energy_load_names {plan} {
    set names {}
    foreach {window begin edge} [energy_load_windows] {
        foreach net [energy_load_supplies $plan] {
            lappend names ${window}_$net ${window}_${net}_steady
        }
        foreach point {before begin settled end} {
            lappend names ${window}_out_$point
        }
    }
    return $names
}

# Deck for run_bench at a corner. The arc's input rises after the quiet
# lead-in and falls one quiet stretch later, and the side inputs and
# supplies are held at their levels. Each window runs from its edge for one
# quiet stretch.
proc energy_load_deck {plan netlist cell arc slew load} {
    lassign $arc from to sense side
    if {$sense ne "negative_unate"} {
        error "the second simulation takes a negative_unate arc, not $sense"
    }
    if {![string is double -strict $slew] || $slew <= 0} {
        error "slew '$slew' is no positive number"
    }
    set ports [sessions::ports $netlist $cell $plan]
    set quiet $::energy_load_quiet
    set ramp  [expr {$slew * 1e-9 / 0.6}]
    set stop  [expr {3 * $quiet}]

    set lines [list "* second simulation of $cell, $from to $to at $slew ns into $load pF"]
    foreach {supply role} [dict get $plan supplies] {
        set net [sessions::net $supply]
        lappend lines "v$net $net 0 [expr {$role eq "power" ? "{vdd}" : 0}]"
    }
    foreach input [dict get $plan inputs] {
        set net [sessions::net $input]
        if {$input eq $from} {
            set points [lmap time [list $quiet [expr {$quiet + $ramp}] [expr {2 * $quiet}] \
                [expr {2 * $quiet + $ramp}] $stop] {format %.12g $time}]
            lassign $points rise risen fall fallen last
            lappend lines "v$net $net 0 pwl(0 0 $rise 0 $risen {vdd} $fall {vdd} $fallen 0 $last 0)"
        } elseif {[dict exists $side $input] && [dict get $side $input]} {
            lappend lines "v$net $net 0 {vdd}"
        } else {
            lappend lines "v$net $net 0 0"
        }
    }
    lappend lines "xdut [join [lmap port $ports {sessions::net $port}]] $cell"
    foreach output [dict keys [dict get $plan outputs]] {
        set value [expr {$output eq $to ? $load : [lindex [dict get $plan loads] 0]}]
        lappend lines "cload_[sessions::net $output] [sessions::net $output] 0 ${value}p"
    }
    lappend lines ".tran 1p [sessions::stop $stop] 0 [format %.12g $::energy_load_step]"

    # ngspice prints the window of an integ or avg measure after its value,
    # so each is printed again by a param measure, which read_prints takes
    set out v([sessions::net $to])
    foreach {window begin edge} [energy_load_windows] {
        set end    [expr {$begin + $quiet}]
        set before [expr {$begin - 0.1 * $quiet}]
        foreach net [energy_load_supplies $plan] {
            lappend lines \
                [format ".meas tran %s_%s_charge integ i(v%s) from=%.12g to=%.12g" \
                    $window $net $net $begin $end] \
                ".meas tran ${window}_$net param='${window}_${net}_charge'" \
                [format ".meas tran %s_%s_mean avg i(v%s) from=%.12g to=%.12g" \
                    $window $net $net $before $begin] \
                ".meas tran ${window}_${net}_steady param='${window}_${net}_mean'"
        }
        set settled [expr {$end - 0.1 * $quiet}]
        foreach point {before begin settled end} time [list $before $begin $settled $end] {
            lappend lines [format ".meas tran %s_out_%s find %s at=%.12g" $window $point $out $time]
        }
    }
    lappend lines .end
    return $lines
}

# Internal energy of the output's fall and rise by the convention of
# specification section 7.5, from the output of a run of the deck. The
# steady current of each window is that of the tenth of a window before
# its edge, as the convention takes it, here with the output settled.
proc energy_load_second {plan output vdd load} {
    measure::check_log $output
    set prints [measure::read_prints $output [energy_load_names $plan]]
    set powers [dict keys [sessions::sources $plan 1.0 {}]]
    set margin [expr {$::energy_load_settled * $vdd}]
    set result [dict create]
    foreach {window begin edge} [energy_load_windows] {
        set rails [expr {$edge eq "rise" ? [list 0.0 $vdd] : [list $vdd 0.0]}]
        foreach point {before settled} rail $rails {
            set value [dict get $prints ${window}_out_$point]
            if {abs($value - $rail) > $margin} {
                error "the output of the $window window is at $value V at its $point point,\
                    not within $margin V of $rail V"
            }
        }

        set drawn    0.0
        set returned 0.0
        foreach net [energy_load_supplies $plan] {
            set charge [expr {-([dict get $prints ${window}_$net] \
                - [dict get $prints ${window}_${net}_steady] * $::energy_load_quiet)}]
            if {$net in $powers} {
                set drawn [expr {$drawn + $vdd * $charge}]
            } else {
                set returned [expr {$returned - $vdd * $charge}]
            }
        }
        set swing [expr {abs([dict get $prints ${window}_out_end] - [dict get $prints ${window}_out_begin])}]
        dict set result $edge [expr {0.5 * ($drawn + $returned) - 0.5 * $load * 1e-12 * $swing * $vdd}]
    }
    return $result
}

# ============================================================================
# Runs
# ============================================================================

# The output of each run, and the waveform files that it writes, are kept
# in a folder of their own and read by the cases that need them, so that a
# void run fails those cases alone
proc energy_load_keep {name folder output} {
    set kept [file join $::energy_load_folder kept $name]
    file delete -force $kept
    file mkdir $kept
    measure::write_text [file join $kept $name.log] $output
    foreach path [glob -nocomplain -directory $folder $name.load*.txt] {
        file rename -force $path $kept
    }
    return $kept
}

proc energy_load_log {name} {
    return [measure::read_text [file join $::energy_load_folder kept $name $name.log]]
}

# Delay sessions of a corner
proc energy_load_sessions {plans corner} {
    return [lmap session [plan::sessions $plans [list $corner]] {
        expr {[dict get $session kind] eq "delay" ? $session : [continue]}
    }]
}

# Energies of the kept sessions by arc and slew index, as the characteriser
# reads them
proc energy_load_tables {sessions plan} {
    set tables [dict create]
    foreach session $sessions {
        set name   [plan::session_name $session]
        set kept   [file join $::energy_load_folder kept $name]
        set result [sessions::result $session $plan $kept [energy_load_log $name]]
        lassign [lindex [dict get $session arcs] 0] from to
        dict set tables "$from $to" [dict get $session slew] [dict get $result energy]
    }
    return $tables
}

# Delay sessions of both arcs and the second simulations, on two workers
if {[catch {
    set energy_load_plans   [plan::load $energy_load_cases]
    set energy_load_plan    [dict get $energy_load_plans test_nand2]
    set energy_load_supply  [dict get [plan::corner $energy_load_corner] vdd]
    set energy_load_largest [lindex [dict get $energy_load_plan loads] end]
    set energy_load_planned [energy_load_sessions $energy_load_plans $energy_load_corner]
    set energy_load_jobs    {}
    foreach energy_load_session $energy_load_planned {
        set energy_load_name [plan::session_name $energy_load_session]
        lappend energy_load_jobs [dict create name $energy_load_name \
            deck   [sessions::deck $energy_load_session $energy_load_plan $energy_load_netlist] \
            reader [list energy_load_keep $energy_load_name]]
    }
    foreach energy_load_index $energy_load_points {
        set energy_load_name second_slew$energy_load_index
        set energy_load_slew [lindex [dict get $energy_load_plan slews] $energy_load_index]
        set energy_load_deck [energy_load_deck $energy_load_plan $energy_load_netlist test_nand2 \
            $energy_load_arc $energy_load_slew $energy_load_largest]
        set energy_load_deck [bench_deck $energy_load_deck $energy_load_corner [list $energy_load_netlist]]
        lappend energy_load_jobs [dict create name $energy_load_name \
            deck   [join $energy_load_deck "\n"]\n \
            reader [list energy_load_keep $energy_load_name]]
    }
    set energy_load_started [clock milliseconds]
    pool::run $energy_load_jobs 2 [file join $energy_load_folder workers]
    puts [format "      %d runs on 2 workers in %.1f s" [llength $energy_load_jobs] \
        [expr {([clock milliseconds] - $energy_load_started) / 1000.0}]]
} message]} {
    record_fail energy_load/runs $message
}

# ============================================================================
# Sign of every energy
# ============================================================================

set energy_load_hand_plan [dict create supplies {VDD power VSS ground} inputs {A B} \
    outputs {Y !(A&B)} slews {0.1 1.0} loads {0.001 0.3} \
    arcs {{A Y negative_unate {B 1}} {B Y negative_unate {A 1}}}]

# Tables of the hand plan with every figure 1 fJ, one of them replaced by
# value, or dropped where value is empty
proc energy_load_hand {{arc ""} {slew 0} {kind ""} {place 0} {value ""}} {
    set tables [dict create]
    foreach pair {{A Y} {B Y}} {
        foreach index {0 1} {
            dict set tables $pair $index [dict create rise_energy {1e-15 1e-15} fall_energy {1e-15 1e-15}]
        }
    }
    if {$arc ne ""} {
        set values [dict get $tables $arc $slew $kind]
        dict set tables $arc $slew $kind [lreplace $values $place $place {*}$value]
    }
    return $tables
}

expect_result energy_load/signs/all_positive {
    energy_load_signs $energy_load_hand_plan [energy_load_hand]
} positive
expect_result energy_load/signs/just_above_zero {
    energy_load_signs $energy_load_hand_plan [energy_load_hand {B Y} 1 fall_energy 1 1e-30]
} positive
expect_error energy_load/signs/zero {
    energy_load_signs $energy_load_hand_plan [energy_load_hand {A Y} 0 rise_energy 1 0.0]
} {1 energies are not positive: rise_energy of A to Y at 0.1 ns and 0.3 pF is 0 fJ}
expect_error energy_load/signs/just_below_zero {
    energy_load_signs $energy_load_hand_plan [energy_load_hand {B Y} 1 fall_energy 0 -1e-30]
} {1 energies are not positive: fall_energy of B to Y at 1.0 ns and 0.001 pF is -1e-15 fJ}
expect_error energy_load/signs/every_one_named {
    set energy_load_two [energy_load_hand {A Y} 1 rise_energy 1 -2e-15]
    dict set energy_load_two {B Y} 0 fall_energy {1e-15 -3e-15}
    energy_load_signs $energy_load_hand_plan $energy_load_two
} {2 energies are not positive: rise_energy of A to Y at 1.0 ns and 0.3 pF is -2 fJ,\
    fall_energy of B to Y at 0.1 ns and 0.3 pF is -3 fJ}
expect_error energy_load/signs/garbled {
    energy_load_signs $energy_load_hand_plan [energy_load_hand {A Y} 0 fall_energy 0 1e-15x]
} {fall_energy '1e-15x' is no number}
expect_error energy_load/signs/nan {
    energy_load_signs $energy_load_hand_plan [energy_load_hand {A Y} 0 fall_energy 0 nan]
} {fall_energy 'nan' is no number}
expect_error energy_load/signs/short {
    energy_load_signs $energy_load_hand_plan [energy_load_hand {B Y} 0 rise_energy 1 {}]
} {rise_energy of B to Y at 0.1 ns has 1 figures for 2 loads}
expect_error energy_load/signs/missing_kind {
    set energy_load_missing [energy_load_hand]
    dict unset energy_load_missing {A Y} 1 fall_energy
    energy_load_signs $energy_load_hand_plan $energy_load_missing
} {no fall_energy of A to Y at 1.0 ns}
expect_error energy_load/signs/missing_slew {
    set energy_load_missing [energy_load_hand]
    dict unset energy_load_missing {B Y} 1
    energy_load_signs $energy_load_hand_plan $energy_load_missing
} {no rise_energy of B to Y at 1.0 ns}

# Energies of both arcs of test_nand2 at every slew and load
if {[catch {energy_load_tables $energy_load_planned $energy_load_plan} energy_load_read]} {
    record_fail energy_load/signs/test_nand2 $energy_load_read
    set energy_load_read ""
} else {
    dict for {energy_load_pair energy_load_slews} $energy_load_read {
        dict for {energy_load_index energy_load_energy} $energy_load_slews {
            puts [format "      %s at %s ns: rise %s fJ, fall %s fJ" [join $energy_load_pair " to "] \
                [lindex [dict get $energy_load_plan slews] $energy_load_index] \
                [join [lmap value [dict get $energy_load_energy rise_energy] {
                    format %.3f [expr {$value * 1e15}]
                }] {, }] \
                [join [lmap value [dict get $energy_load_energy fall_energy] {
                    format %.3f [expr {$value * 1e15}]
                }] {, }]]
        }
    }
    expect_result energy_load/signs/test_nand2 {
        energy_load_signs $energy_load_plan $energy_load_read
    } positive
}

# ============================================================================
# Second simulation at the largest load
# ============================================================================

expect_result energy_load/within/inside {
    list [energy_load_within 1.0999 1.0 0.10] [energy_load_within 0.9001 1.0 0.10] \
        [energy_load_within -1.0999 -1.0 0.10]
} {agree agree agree}
expect_error energy_load/within/above {
    energy_load_within 1.1001 1.0 0.10
} {1.1 fJ is not within 10% of 1 fJ}
expect_error energy_load/within/below {
    energy_load_within 0.8999 1.0 0.10
} {0.8999 fJ is not within 10% of 1 fJ}
expect_error energy_load/within/sign {
    energy_load_within -1.0 1.0 0.10
} {-1 fJ is not within 10% of 1 fJ}
expect_error energy_load/within/garbled {
    energy_load_within 1.0 1.0x 0.10
} {energy '1.0x' is no number}

# Output of a run of the deck with hand-made prints. Every source carries
# a steady 1 nA, the fall returns 330 fC besides it and the rise draws
# 328 fC, and the output swings 1.08 V into 0.3 pF, whose half C V squared
# is 174.96 fJ. At 1.08 V that leaves 3.24 fJ on the fall and 2.16 fJ on
# the rise. changes replaces prints by name, and an empty value drops one.
proc energy_load_hand_log {changes} {
    set steady [expr {1e-9 * $::energy_load_quiet}]
    set prints [dict create \
        first_vdd  [expr {-$steady}]            first_vdd_steady  -1e-9 \
        first_vss  [expr {330e-15 + $steady}]   first_vss_steady   1e-9 \
        second_vdd [expr {-328e-15 - $steady}]  second_vdd_steady -1e-9 \
        second_vss $steady                      second_vss_steady  1e-9 \
        first_out_before  1.08  first_out_begin  1.08  first_out_settled  0.0   first_out_end  0.0 \
        second_out_before 0.0   second_out_begin 0.0   second_out_settled 1.08  second_out_end 1.08]
    dict for {name value} $changes {
        if {$value eq ""} {
            dict unset prints $name
        } else {
            dict set prints $name $value
        }
    }
    set lines {}
    dict for {name value} $prints {
        lappend lines [format "%-20s = %s" $name $value]
    }
    lappend lines "" "ngspice-45 done"
    return [join $lines "\n"]\n
}

# Figures in fJ of the hand-made output
proc energy_load_hand_second {changes} {
    set figures [energy_load_second $::energy_load_hand_plan [energy_load_hand_log $changes] 1.08 0.3]
    return [dict map {edge value} $figures {format %.4f [expr {$value * 1e15}]}]
}

expect_result energy_load/second/hand {energy_load_hand_second {}} {fall 3.2400 rise 2.1600}

# The output 0.1% of 1.08 V from its rail, just inside and just outside
expect_result energy_load/second/settled_inside {
    energy_load_hand_second {first_out_settled 0.0010799 second_out_before 0.0010799}
} {fall 3.2400 rise 2.1600}
expect_error energy_load/second/settled_outside_first {
    energy_load_hand_second {first_out_before 1.0789199}
} {the output of the first window is at 1.0789199 V at its before point, not within 0.00108 V of 1.08 V}
expect_error energy_load/second/settled_outside_second {
    energy_load_hand_second {second_out_settled 1.0789199}
} {the output of the second window is at 1.0789199 V at its settled point, not within 0.00108 V of 1.08 V}

expect_error energy_load/second/missing_print {
    energy_load_hand_second {second_vss_steady {}}
} {ngspice printed no value for second_vss_steady}
expect_error energy_load/second/garbled_print {
    energy_load_hand_second {first_vdd -4.0e-1x}
} {ngspice printed '-4.0e-1x' for first_vdd, which is no number}
expect_error energy_load/second/cut_log {
    set energy_load_cut [string map {"ngspice-45 done" ""} [energy_load_hand_log {}]]
    energy_load_second $energy_load_hand_plan $energy_load_cut 1.08 0.3
} {ngspice output does not end normally}
expect_error energy_load/second/clocked_arc {
    energy_load_deck $energy_load_plan $energy_load_netlist test_nand2 {A Y rising_edge} 0.0966 0.3
} {the second simulation takes a negative_unate arc, not rising_edge}
expect_error energy_load/second/garbled_slew {
    energy_load_deck $energy_load_plan $energy_load_netlist test_nand2 $energy_load_arc 0.09x 0.3
} {slew '0.09x' is no positive number}

# The characteriser's rise and fall of the arc at each slew and the largest
# load against the second simulation. At the first slew, the other edge's
# figure and the figure doubled must both be refused.
foreach energy_load_index $energy_load_points {
    set energy_load_case energy_load/second/slew$energy_load_index
    if {$energy_load_read eq ""} {
        record_fail $energy_load_case "no energies of the characteriser's sessions"
        continue
    }
    if {[catch {
        energy_load_second $energy_load_plan [energy_load_log second_slew$energy_load_index] \
            $energy_load_supply $energy_load_largest
    } energy_load_simulated]} {
        record_fail $energy_load_case $energy_load_simulated
        continue
    }
    set energy_load_energy [dict get $energy_load_read [lrange $energy_load_arc 0 1] $energy_load_index]
    set energy_load_listed [dict create]
    foreach energy_load_edge {rise fall} {
        set energy_load_table [dict get $energy_load_energy ${energy_load_edge}_energy]
        dict set energy_load_listed $energy_load_edge [expr {1e15 * [lindex $energy_load_table end]}]
        dict set energy_load_simulated $energy_load_edge \
            [expr {1e15 * [dict get $energy_load_simulated $energy_load_edge]}]
    }
    puts [format "      %s to %s at %s ns into %s pF: rise %.3f fJ and fall %.3f fJ simulated,\
        rise %.3f fJ and fall %.3f fJ in the sessions" {*}[lrange $energy_load_arc 0 1] \
        [lindex [dict get $energy_load_plan slews] $energy_load_index] $energy_load_largest \
        [dict get $energy_load_simulated rise] [dict get $energy_load_simulated fall] \
        [dict get $energy_load_listed rise] [dict get $energy_load_listed fall]]

    foreach energy_load_edge {rise fall} energy_load_other {fall rise} {
        set energy_load_reference [dict get $energy_load_simulated $energy_load_edge]
        expect_result ${energy_load_case}_$energy_load_edge [list energy_load_within \
            [dict get $energy_load_listed $energy_load_edge] $energy_load_reference $energy_load_share] agree
        if {$energy_load_index == 0} {
            expect_error ${energy_load_case}_${energy_load_edge}_swapped [list energy_load_within \
                [dict get $energy_load_listed $energy_load_other] $energy_load_reference $energy_load_share] \
                {*is not within 10% of*}
            set energy_load_doubled [expr {2 * [dict get $energy_load_listed $energy_load_edge]}]
            expect_error ${energy_load_case}_${energy_load_edge}_doubled [list energy_load_within \
                $energy_load_doubled $energy_load_reference $energy_load_share] {*is not within 10% of*}
        }
    }
}

# ============================================================================
# Missing and garbled input
# ============================================================================

expect_error energy_load/input/no_plans {
    plan::load [file join $energy_load_folder none]
} {no cell plans in*}
expect_error energy_load/input/missing_netlist {
    sessions::deck [lindex $energy_load_planned 0] $energy_load_plan \
        [file join $energy_load_folder absent.spice]
} {no extracted netlist*absent.spice}
expect_error energy_load/input/missing_netlist_second {
    energy_load_deck $energy_load_plan [file join $energy_load_folder absent.spice] test_nand2 \
        $energy_load_arc 0.0966 0.3
} {no extracted netlist*absent.spice}

# Reading of a copy of the first session's kept files, with its second
# waveform file passed through edit
proc energy_load_edited {case edit} {
    set session [lindex $::energy_load_planned 0]
    set name    [plan::session_name $session]
    set folder  [file join $::energy_load_folder edited $case]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $::energy_load_folder kept $name] $folder
    set path [file join $folder $name.load1.txt]
    measure::write_text $path [{*}$edit [measure::read_text $path]]
    return [sessions::result $session $::energy_load_plan $folder [energy_load_log $name]]
}

# Waveform text without the column of i(vvss)
proc energy_load_drop_ground {text} {
    set lines  [split [string trimright $text] "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set column [lsearch -exact $header i(vvss)]
    if {$column < 0} {
        error "the waveform file has no column i(vvss) to drop"
    }
    return [join [lmap line $lines {
        join [lreplace [regexp -all -inline {\S+} $line] $column $column]
    }] "\n"]\n
}

# Waveform text with the last column of its tenth row garbled
proc energy_load_garble {text} {
    set lines [split $text "\n"]
    set words [regexp -all -inline {\S+} [lindex $lines 10]]
    lset words end 1.0e-0x
    return [join [lreplace $lines 10 10 [join $words]] "\n"]
}

expect_error energy_load/input/missing_column {
    energy_load_edited missing_column energy_load_drop_ground
} {*has no column i(vvss)}
expect_error energy_load/input/garbled_current {
    energy_load_edited garbled_current energy_load_garble
} {*line 11 holds '1.0e-0x', which is no number}
expect_error energy_load/input/cut_log {
    set energy_load_first [plan::session_name [lindex $energy_load_planned 0]]
    sessions::result [lindex $energy_load_planned 0] $energy_load_plan \
        [file join $energy_load_folder kept $energy_load_first] \
        [string map {done ""} [energy_load_log $energy_load_first]]
} {ngspice output does not end normally}
