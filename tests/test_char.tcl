# ----------------------------------------------------------------------------
# test_char.tcl : cases of the characteriser and its writers
# ----------------------------------------------------------------------------

foreach part {measure plan sessions constraints pool profile liberty verilog} {
    source [file join $root char $part.tcl]
}
set char_cases [file join $root tests cases char]

# Values of the first table of a group in a cell of a Liberty file
proc liberty_values {path cell group} {
    set text [measure::read_text $path]
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "$path has no cell $cell"
    }
    set start [string first "$group (" $text $start]
    set open  [string first "values (" $text $start]
    set close [string first ");" $text $open]
    if {$start < 0 || $open < 0 || $close < 0} {
        error "$path has no $group table in $cell"
    }
    set values [string range $text [expr {$open + 8}] [expr {$close - 1}]]
    return [regexp -all -inline {[-+0-9.eE]+} $values]
}

# Pin capacitance of an input of a cell in a Liberty file
proc liberty_capacitance {path cell pin} {
    set text [measure::read_text $path]
    set start [string first "cell ($cell)" $text]
    set start [expr {$start < 0 ? -1 : [string first "pin ($pin)" $text $start]}]
    if {$start < 0 || ![regexp -start $start {\n\s+capacitance : ([-+0-9.eE]+);} $text -> value]} {
        error "$path gives no capacitance of $cell pin $pin"
    }
    return $value
}

# ============================================================================
# Waveform files
# ============================================================================

set waveforms [file join $char_cases waveforms]
set columns   {v(a) v(y) i(vvdd)}
expect_result char/waveforms/ramp {
    llength [dict get [measure::read_waveforms [file join $waveforms ramp.txt] $columns] time]
} 6
foreach {case pattern} {
    nan        {*holds 'nan', which is no number*}
    garbled    {*holds '6.0000000e-0x', which is no number*}
    short_row  {*line 5 has 3 fields, not 4*}
    no_column  {*has no column v(y)*}
    cut        {*too few for a transient*}
    backwards  {*line 5 goes back in time*}
    missing    {*no waveform file*}
} {
    expect_error char/waveforms/$case \
        [list measure::read_waveforms [file join $waveforms $case.txt] $columns] $pattern
}

# ============================================================================
# Measures
# ============================================================================

set waves [measure::read_waveforms [file join $waveforms ramp.txt] $columns]
set time  [dict get $waves time]

# A crosses half of 1.2 V at 20 ps, Y falls through it at 35 ps, and Y
# passes 80% at 28 ps and 20% at 42 ps.
expect_result char/measure/delay {
    format %.4g [measure::delay $time [dict get $waves v(a)] [dict get $waves v(y)] 1.2 rise fall 0 5e-11]
} 1.5e-11
expect_result char/measure/slew {
    format %.4g [measure::slew $time [dict get $waves v(y)] 1.2 fall 0 5e-11]
} 1.4e-11

# 0.1 fC, 0.15 fC and 0.05 fC in the three steps around the edge
expect_result char/measure/integral {
    format %.4g [measure::integral $time [dict get $waves i(vvdd)] 0 5e-11]
} -3e-16

# Crossing at 2.0 in the step from 1 to 2, and windows just short of it
set times  {0 1 2 3 4}
set values {0 0 0.6 1.2 1.2}
expect_result char/crossing/inside     {measure::crossing $times $values 0.6 rise 0 4} 2.0
expect_error  char/crossing/after_stop {measure::crossing $times $values 0.6 rise 0 1.99} {no rise crossing*}
expect_error  char/crossing/before_start {measure::crossing $times $values 0.6 rise 2.01 4} {no rise crossing*}
expect_error  char/crossing/wrong_edge {measure::crossing $times $values 0.6 fall 0 4} {no fall crossing*}

expect_result char/settled/inside {measure::settled {0 1} {0.0119 0.0119} 0 1 0.012} 0.0119
expect_error  char/settled/outside {measure::settled {0 1} {0.0121 0.0121} 0 1 0.012} {output is at 0.0121 V*}

# ============================================================================
# Worst-case pick
# ============================================================================

expect_result char/greatest/rising  {measure::greatest {32.05 69.66}} 69.66
expect_result char/greatest/falling {measure::greatest {69.66 32.05}} 69.66
expect_error  char/greatest/empty   {measure::greatest {}} {no values*}
expect_error  char/greatest/garbled {measure::greatest {32.05 6x.66}} {*no number*}

# ============================================================================
# ngspice output
# ============================================================================

set logs [file join $char_cases logs]
set leakage_plan [dict create supplies {VDD power VSS ground} inputs {A} outputs {Y !A}]

expect_result char/log/normal {measure::check_log [measure::read_text [file join $logs leakage.out]]} {}
expect_error  char/log/failed_measure {measure::check_log [measure::read_text [file join $logs measure_failed.out]]} \
    {ngspice reported: Error: measure*}
expect_error  char/log/failed_measure_only {measure::check_log [measure::read_text [file join $logs measure_failed_only.out]]} \
    {ngspice reported: meas tran tcross*failed!}
expect_error  char/log/timestep {measure::check_log [measure::read_text [file join $logs timestep.out]]} \
    {*Timestep too small*}
expect_error  char/log/pwl_order {measure::check_log [measure::read_text [file join $logs pwl_order.out]]} \
    {*vlck has non-increasing PWL time points*}
expect_error  char/log/cut {measure::check_log [measure::read_text [file join $logs cut.out]]} \
    {*does not end normally*}

# State 0 draws 26.7 pA from VDD, state 1 draws 41.1 pA from VDD and 16.9 pA
# from the driver of A, all at 1.2 V.
expect_result char/leakage/normal {
    lmap state [sessions::read_leakage $leakage_plan 1.2 [measure::read_text [file join $logs leakage.out]]] {
        format %.4g [dict get $state power]
    }
} {3.205e-11 6.966e-11}
foreach {case pattern} {
    leakage_missing {*no value for state1_a*}
    leakage_nan     {*'nan' for state0_vdd, which is no number*}
    leakage_garbled {*'-2.67085e-1q' for state0_vdd, which is no number*}
    leakage_twice   {*printed state1_a 2 times*}
    leakage_reverse {*leakage of state !A is *, not positive*}
} {
    expect_error char/leakage/$case [list apply {{plan path} {
        sessions::read_leakage $plan 1.2 [measure::read_text $path]
    }} $leakage_plan [file join $logs $case.out]] $pattern
}

# ============================================================================
# Plans and the session budget
# ============================================================================

expect_exit char/plan/library 0 [run tclsh char/char.tcl -plan-only] \
    {*70 ngspice sessions planned for 5 cells at tt and ss*}
expect_exit char/plan/transients 0 [run tclsh char/char.tcl -plan-only] \
    {*transients planned, combinational 100, capacitance 8, operating_point 170,\
        clock_to_output 76, constraint 2444*within the budget of 1440 s*}
expect_exit char/budget/at_limit 0 \
    [run tclsh char/char.tcl -plan-only -corners tt -plans tests/cases/char/budget_1000] \
    {*1000 ngspice sessions planned*}
expect_exit char/budget/one_over 1 \
    [run tclsh char/char.tcl -plan-only -corners tt -plans tests/cases/char/budget_1001] \
    {*1001 ngspice sessions planned, over the budget of 1000*}
expect_exit char/budget/two_corners_over 1 \
    [run tclsh char/char.tcl -plan-only -plans tests/cases/char/budget_1002] \
    {*1002 ngspice sessions planned, over the budget of 1000*}
expect_exit char/plan/unknown_key 1 \
    [run tclsh char/char.tcl -plan-only -plans tests/cases/char/plan_unknown_key] {*unknown key slew*}
expect_exit char/plan/zero_slew 1 \
    [run tclsh char/char.tcl -plan-only -plans tests/cases/char/plan_zero_slew] \
    {*slews must be positive and increasing, at 0*}
expect_exit char/plan/arc_twice 1 \
    [run tclsh char/char.tcl -plan-only -plans tests/cases/char/plan_twice_arc] \
    {*arc A to Y is planned twice*}
expect_exit char/plan/clocked_incomplete 1 \
    [run tclsh char/char.tcl -plan-only -plans tests/cases/char/plan_clocked_incomplete] \
    {*a clocked cell needs all of clock registers constraint_slews holds*}
expect_exit char/plan/clock_not_input 1 \
    [run tclsh char/char.tcl -plan-only -plans tests/cases/char/plan_clock_not_input] \
    {*the clock CLK is no input*}
expect_exit char/plan/hold_sense 1 \
    [run tclsh char/char.tcl -plan-only -plans tests/cases/char/plan_hold_sense] \
    {*hold mb follows Q, not D or !D*}
expect_exit char/plan/edge_not_clock 1 \
    [run tclsh char/char.tcl -plan-only -plans tests/cases/char/plan_edge_not_clock] \
    {*arc D to Q is clocked, but D is not the clock*}
expect_exit char/plan/no_arcs 1 \
    [run tclsh char/char.tcl -plan-only -plans tests/cases/char/plan_no_arcs] {*no arcs*}
expect_exit char/plan/passive_clock 1 \
    [run tclsh char/char.tcl -plan-only -plans tests/cases/char/plan_passive_clock] \
    {*a cell without signal pins takes no clock*}
expect_exit char/plan/passive_settle 1 \
    [run tclsh char/char.tcl -plan-only -plans tests/cases/char/plan_passive_settle] \
    {*a cell without signal pins takes no settle_ns*}
expect_exit char/plan/no_plans 1 \
    [run tclsh char/char.tcl -plan-only -plans tests/cases/char/logs] {*no cell plans*}
expect_exit char/plan/unknown_corner 1 \
    [run tclsh char/char.tcl -plan-only -corners nokit] {*no corner nokit*}
expect_exit char/usage 2 [run tclsh char/char.tcl -bogus] {usage:*}

# ============================================================================
# Transient budget
# ============================================================================

# The count of constraint transients that fits the budget at the recorded
# time, alone, and one transient more
set fitting [expr {$plan::budget_seconds * 1000 / [dict get $plan::transient_ms constraint]}]
expect_result char/transients/at_limit \
    [list plan::check_transients [dict create constraint $fitting]] *
expect_error char/transients/one_over \
    [list plan::check_transients [dict create constraint [expr {$fitting + 1}]]] \
    "[expr {$fitting + 1}] transients and operating points planned take * s of one worker\
        at the recorded times, over the budget of $plan::budget_seconds s"
expect_error char/transients/unknown_kind \
    {plan::planned_ms {constraint 1 guess 1}} {no recorded time of a transient of kind guess}

# 200 slews by 40 loads of one inverter, 8,000 transients of 1 ps steps in
# 202 sessions, which the session budget allows
expect_exit char/transients/library_over 1 \
    [run tclsh char/char.tcl -plan-only -corners tt -plans tests/cases/char/transients_over] \
    {*202 ngspice sessions planned*8003 transients and operating points planned take * s*over the budget of 1440 s*}

# ============================================================================
# Bits in one transient
# ============================================================================

# Each output moves one load further in each transient
expect_result char/bits/rotation {
    lmap transient {0 1 2} {lmap output {0 1} {sessions::rotated $output $transient 3}}
} {{0 1} {1 2} {2 0}}
set bits_plan [dict create supplies {VDD power VSS ground} inputs {LCK D0 D1} \
    outputs {Q0 IQ0 Q1 IQ1} clock LCK registers {IQ0 D0 IQ1 D1} \
    arcs {{LCK Q0 rising_edge} {LCK Q1 rising_edge}} slews {0.06} loads {0.01 0.02 0.04} \
    settle_ns 0.3]
set bits_session [dict create cell cu_bits corner tt kind delay arcs [dict get $bits_plan arcs] slew 0]
expect_result char/bits/loads_rotated {
    lsearch -all -inline [sessions::clocked_deck $bits_session $bits_plan 1.2 bits] {alter *}
} {{alter cload_q0 = 0.01p} {alter cload_q1 = 0.02p} {alter cload_q0 = 0.02p} {alter cload_q1 = 0.04p}\
    {alter cload_q0 = 0.04p} {alter cload_q1 = 0.01p}}
expect_result char/bits/data_moved {
    llength [lsearch -all [sessions::clocked_deck $bits_session $bits_plan 1.2 bits] {vd[01] d[01] 0 pwl(*}]
} 2

# Waveform files of the session on a 1 ps grid. Each output crosses half
# the supply 10 ps plus 1 ps per fF of its load plus its bit in ps after
# the clock, over a ramp of 20 ps plus 1 ps per fF. No supply current
# flows, so each edge's energy is the loads' half C V squared, negative.
# drop names a column to leave out of one transient's file.
proc bits_waves {folder {drop {}}} {
    set plan   $::bits_plan
    set loads  [dict get $plan loads]
    set times  [sessions::clocked_times $plan 0.06]
    set ramp   [expr {round([dict get $times ramp] * 1e12)}]
    set window [expr {round([dict get $times window] * 1e12)}]
    set stop   [expr {round([dict get $times stop] * 1e12)}]
    set edges  [lmap key {first rise fall} {expr {round([dict get $times $key] * 1e12)}}]
    file mkdir $folder
    for {set transient 0} {$transient < 3} {incr transient} {
        set columns {v(lck) v(q0) v(q1) i(vvdd) i(vvss)}
        if {[lindex $drop 0] == $transient} {
            set columns [lsearch -all -inline -not -exact $columns [lindex $drop 1]]
        }
        set lines [list "time [join $columns]"]
        for {set time 0} {$time <= $stop} {incr time} {
            set values [dict create i(vvdd) 0 i(vvss) 0 v(lck) 0.0]
            foreach edge $edges {
                set share [expr {min(1.0, max(0.0, ($time - $edge) / double($ramp)))}]
                set share [expr {$time > $edge + $window ? max(0.0, 1.0 - ($time - $edge - $window) / double($ramp)) : $share}]
                dict set values v(lck) [expr {max([dict get $values v(lck)], 1.2 * $share)}]
            }
            foreach bit {0 1} {
                set load  [expr {[lindex $loads [sessions::rotated $bit $transient 3]] * 1000}]
                set delay [expr {$ramp / 2.0 + 10 + $load + $bit}]
                set slope [expr {20 + $load}]
                set up    [expr {[lindex $edges 1] + $delay}]
                set down  [expr {[lindex $edges 2] + $delay}]
                set level [expr {min(1.0, max(0.0, 0.5 + ($time - $up) / $slope))}]
                if {$time > [lindex $edges 2]} {
                    set level [expr {min(1.0, max(0.0, 0.5 - ($time - $down) / $slope))}]
                }
                dict set values v(q$bit) [expr {1.2 * $level}]
            }
            lappend lines [join [list [format %.12g [expr {$time * 1e-12}]] \
                {*}[lmap column $columns {dict get $values $column}]]]
        }
        measure::write_text [file join $folder bits.load$transient.txt] [join $lines "\n"]\n
    }
}

set bits_folder [file join $scratch char bits]
bits_waves [file join $bits_folder normal]
if {[catch {sessions::read_delay $bits_session $bits_plan 1.2 [file join $bits_folder normal] bits} bits_read]} {
    puts "FAIL  char/bits/read: $bits_read"
    incr failed
} else {
    expect_result char/bits/q0_by_load {
        lmap value [dict get $bits_read arcs {LCK Q0} cell_rise] {format %.1f [expr {$value * 1e12}]}
    } {20.0 30.0 50.0}
    expect_result char/bits/q1_by_load {
        lmap value [dict get $bits_read arcs {LCK Q1} cell_fall] {format %.1f [expr {$value * 1e12}]}
    } {21.0 31.0 51.0}
    expect_result char/bits/q1_transition {
        lmap value [dict get $bits_read arcs {LCK Q1} rise_transition] {format %.1f [expr {$value * 1e12}]}
    } {18.0 24.0 36.0}

    # Q0 and Q1 take 0.01 and 0.02 pF in the first transient, 0.02 and 0.04
    # pF in the second and 0.04 and 0.01 pF in the third
    expect_result char/bits/energy_by_transient {
        lmap value [dict get $bits_read energy rise_energy] {format %.4g [expr {$value * 1e15}]}
    } {-21.6 -43.2 -36}
}
expect_error char/bits/output_missing {
    bits_waves [file join $bits_folder missing] {2 v(q1)}
    sessions::read_delay $bits_session $bits_plan 1.2 [file join $bits_folder missing] bits
} {*bits.load2.txt has no column v(q1)}
expect_error char/bits/output_still {
    bits_waves [file join $bits_folder still]
    set bits_path [file join $bits_folder still bits.load1.txt]
    set bits_lines [split [string trim [measure::read_text $bits_path]] "\n"]
    set bits_lines [list [lindex $bits_lines 0] {*}[lmap line [lrange $bits_lines 1 end] {lset line 3 0.0; set line}]]
    measure::write_text $bits_path [join $bits_lines "\n"]\n
    sessions::read_delay $bits_session $bits_plan 1.2 [file join $bits_folder still] bits
} {Q1 in transient 1: output is at 0.0 V*}

# Two outputs on three loads with shares of 1, 2 and 4 fJ above a clock
# edge of 10 fJ give 13, 16 and 15 fJ. Three outputs on three loads give
# every transient the same sum, which tells no load from another.
expect_result char/bits/energy_solved {
    lmap value [sessions::output_energies {13e-15 16e-15 15e-15} 2 10e-15] {format %.4g [expr {$value * 1e15}]}
} {11 12 14}
expect_result char/bits/energy_one_output {
    sessions::output_energies {13e-15 16e-15 15e-15} 1 0.0
} {1.3e-14 1.6e-14 1.5e-14}
expect_error char/bits/energy_alike {sessions::output_energies {13e-15 16e-15 15e-15} 3 10e-15} \
    {3 outputs on 3 loads cannot be told apart: the system is singular}
expect_error char/bits/energy_garbled {sessions::output_energies {13e-15 1x6e-15 15e-15} 2 10e-15} \
    {transient energy '1x6e-15' is no number}

# Shares of 11, 12 and 14 fJ at the three loads of the session. At the
# reference point, the second load of a reference session of the same
# sums, Q0 alone takes 12.5 fJ and Q1 11.0 fJ, so Q0's table lies 0.5 fJ
# above the shares and Q1's 1.0 fJ below, in the order of either bit.
set bits_sums [dict create arcs {{LCK Q0} {} {LCK Q1} {}} \
    energy {rise_energy {13e-15 16e-15 15e-15} fall_energy {13e-15 16e-15 15e-15}}]
foreach {case own} {
    q0_above {Q0 {rise_energy 12.5e-15 fall_energy 12.5e-15} Q1 {rise_energy 11.0e-15 fall_energy 11.0e-15}}
    q1_above {Q0 {rise_energy 11.0e-15 fall_energy 11.0e-15} Q1 {rise_energy 12.5e-15 fall_energy 12.5e-15}}
} {
    expect_result char/bits/offsets_$case [list apply {{sums own} {
        set tables [sessions::arc_energies $sums $sums $own 10e-15 10e-15 1]
        lmap arc {{LCK Q0} {LCK Q1}} {
            lmap value [dict get $tables $arc rise_energy] {format %.4g [expr {$value * 1e15}]}
        }
    }} $bits_sums $own] [expr {$case eq "q0_above" ? {{11.5 12.5 14.5} {10 11 13}} : {{10 11 13} {11.5 12.5 14.5}}}]
}
expect_error char/bits/offset_missing {
    sessions::arc_energies $bits_sums $bits_sums {Q0 {rise_energy 12.5e-15 fall_energy 12.5e-15}} \
        10e-15 10e-15 1
} {no rise_energy of Q1 switched alone}

# ============================================================================
# Cells without signal pins
# ============================================================================

set passive        [file join $char_cases passive]
set passive_output [file join $scratch char passive]

expect_result char/passive/sessions {
    set passive_plans [plan::load [file join $passive plans]]
    join [lmap session [plan::sessions $passive_plans {tt ss}] {
        format "%s %s %s" [dict get $session cell] [dict get $session corner] [dict get $session kind]
    }] ,
} {cu_tap tt leakage,cu_tap ss leakage}

# One operating point with both supplies printed and no input to alter
expect_result char/passive/leakage_deck {
    set passive_deck [sessions::leakage_deck [dict get $passive_plans cu_tap] 1.2]
    list [llength [lsearch -all -exact $passive_deck op]] [llength [lsearch -all $passive_deck alter*]] \
        [lsearch -all -inline $passive_deck print*]
} {1 0 {{print state0_vdd} {print state0_vddc}}}

expect_result char/passive/verilog {
    set passive_path [file join $passive_output cu_tap.v]
    verilog::write $passive_path cu_tap [dict get $passive_plans cu_tap] {} char/char.tcl
    set passive_text [measure::read_text $passive_path]
    list [regexp -all -line {^module cu_tap \(VDD, VDDC, VSS\);$} $passive_text] \
        [regexp -all -line {^    inout  (VDD|VDDC|VSS);$} $passive_text] \
        [regexp -all {specify} $passive_text] [regexp -all -line {^endmodule$} $passive_text]
} {1 3 0 1}

# The tt run of cu_tapdecap_slice draws 0.237 nA from VDD and 8.196 nA from
# VDDC, both at 1.2 V.
if {[catch {
    set passive_leakage [sessions::read_leakage [dict get $passive_plans cu_tap] 1.2 \
        [measure::read_text [file join $passive leakage.out]]]
} message]} {
    puts "FAIL  char/passive/leakage: $message"
    incr failed
} else {
    expect_result char/passive/leakage {
        lmap state $passive_leakage {list [dict get $state when] [format %.4g [dict get $state power]]}
    } {{{} 1.012e-08}}

    # Area of the LEF of cu_tapdecap_slice, 25.92 by 3.78 um
    set passive_entry [dict create plan [dict get $passive_plans cu_tap] area 97.9776 \
        result [dict create leakage $passive_leakage]]
    expect_result char/passive/liberty {
        set passive_path [file join $passive_output cutclock_typ_1p20V_25C.lib]
        liberty::write $passive_path tt [dict create cu_tap $passive_entry] char/char.tcl
        set passive_text [measure::read_text $passive_path]
        list [regexp -all {pg_pin \((VDD|VDDC|VSS)\)} $passive_text] \
            [regexp -all {primary_ground} $passive_text] \
            [regexp -all {leakage_power \(\)} $passive_text] [regexp -all {when} $passive_text] \
            [regexp -all {\mpin \(} $passive_text] [regexp -all {template} $passive_text] \
            [regexp -all -inline {\mcell_leakage_power : [0-9.]+;} $passive_text]
    } {3 1 1 0 0 0 {{cell_leakage_power : 10120.5;}}}
}

# ============================================================================
# Runs that cannot start
# ============================================================================

set energy [file join tests cases char energy]
expect_exit char/run/no_netlist 1 \
    [run tclsh char/char.tcl -corners tt -plans $energy/plans -netlists $energy/lef \
        -lef $energy/lef -out build/tests/char/no_netlist] {*no extracted netlist*}
expect_exit char/run/no_workers 1 \
    [run tclsh char/char.tcl -workers 0 -corners tt -plans $energy/plans -netlists $energy/netlists \
        -lef $energy/lef -out build/tests/char/no_workers] {*whole number of at least 1*}

# ============================================================================
# Energy against C V squared
# ============================================================================

# cu_load50f is cu_inv_x1 with 50 fF inside the cell on Y. On a rising
# output VDD draws that capacitor's charge and the same charge leaves its
# other plate into VSS, so the mean of both is its C V squared, 72 fJ at
# 1.2 V. On a falling output the charge goes from Y into VSS and back into
# the plate, and neither rail carries it. The inverter's own share is
# about 1.6 fJ an edge, well inside the 15% allowed.
set result [run tclsh char/char.tcl -workers 2 -corners tt -plans $energy/plans \
    -netlists $energy/netlists -lef $energy/lef -out build/tests/char/energy]
expect_exit char/energy/run 0 $result {*3 sessions on 2 workers*}
set library build/tests/char/energy/lib/cutclock_typ_1p20V_25C.lib
set reference [expr {50e-15 * 1.2 * 1.2 * 1e12}]
if {[catch {
    set rise [liberty_values $library cu_load50f rise_power]
    set fall [liberty_values $library cu_load50f fall_power]
} message]} {
    puts "FAIL  char/energy/tables: $message"
    incr failed
} else {
    set load 0
    foreach rise_energy $rise fall_energy $fall {
        expect_near char/energy/rise_load$load $rise_energy $reference 0.15
        expect_result char/energy/fall_load$load \
            [list expr {abs($fall_energy) < 0.15 * $reference}] 1
        incr load
    }
}

# ============================================================================
# Pin capacitance against gate area
# ============================================================================

# The hand figure is the oxide capacitance of every gate on A, W L epsilon
# over t, with the thicknesses that oxide_capacitance takes.
set hand [oxide_capacitance cells/cu_inv_x1.cdl A]
expect_result char/capacitance/hand_figure {format %.3g [expr {$hand * 1e15}]} 2.92
if {[catch {liberty_capacitance lib/cutclock_typ_1p20V_25C.lib cu_inv_x1 A} value]} {
    puts "FAIL  char/capacitance/cu_inv_x1: $value"
    incr failed
} else {
    expect_near char/capacitance/cu_inv_x1 [expr {$value * 1e-12}] $hand 0.15
}

# ============================================================================
# One bit against the session of every bit
# ============================================================================

# Bit 0 of cu_dff4_mb at tt, from the sessions in which every bit switches
# and from sessions of its arc alone, as the characteriser ran each arc
# before issue 22. Each figure must agree within 1% at three grid points
# on the diagonal of the grid, the energies as the Liberty file gives them,
# less the clock pin's rise. A session of the arc alone runs the first load
# and the load of its grid point, so that the other outputs stay on the
# first load as they did.
set bits_cell    cu_dff4_mb
set bits_real    [dict get [plan::load char/cells] $bits_cell]
set bits_arcs    [dict get $bits_real arcs]
set bits_points  {{0 0} {1 2} {2 4}}
set bits_jobs    {}
set bits_runs    [list [dict create cell $bits_cell corner tt kind clock] $bits_real \
    [dict create cell $bits_cell corner tt kind bits arcs $bits_arcs] $bits_real]
foreach point $bits_points {
    lassign $point slew load
    set loads [lsort -unique -real [lmap index [list 0 $load] {lindex [dict get $bits_real loads] $index}]]
    lappend bits_runs [dict create cell $bits_cell corner tt kind delay arcs $bits_arcs slew $slew] \
        $bits_real [dict create cell $bits_cell corner tt kind delay arcs [lrange $bits_arcs 0 0] \
        slew $slew] [dict replace $bits_real loads $loads]
}
if {[catch {
    foreach {session plan} $bits_runs {
        lappend bits_jobs [dict create name [plan::session_name $session] \
            deck [sessions::deck $session $plan build/extracted/$bits_cell.spice] \
            reader [list sessions::result $session $plan]]
    }
    set bits_results [pool::run $bits_jobs 2 [file join $scratch char bits_sessions]]
} message]} {
    puts "FAIL  char/bits/sessions: $message"
    incr failed
} else {
    set bits_clock [dict get $bits_results $bits_cell.tt.clock]
    set bits_held  [dict get $bits_clock low_rise]
    foreach point $bits_points {
        lassign $point slew load
        set every [dict get $bits_results $bits_cell.tt.delay.LCK.slew$slew]
        set alone [dict get $bits_results $bits_cell.tt.delay.LCK_Q0.slew$slew]
        set place [expr {$load == 0 ? 0 : 1}]
        set pin   [lindex [dict get $bits_clock rise] $slew]
        set shared [sessions::arc_energies $every [dict get $bits_results $bits_cell.tt.delay.LCK.slew1] \
            [dict get $bits_results $bits_cell.tt.bits] [lindex $bits_held $slew] [lindex $bits_held 1] 1]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            expect_near char/bits/$kind/slew${slew}_load$load \
                [lindex [dict get $every arcs {LCK Q0} $kind] $load] \
                [lindex [dict get $alone arcs {LCK Q0} $kind] $place] 0.01
        }
        foreach kind {rise_energy fall_energy} {
            expect_near char/bits/$kind/slew${slew}_load$load \
                [expr {[lindex [dict get $shared {LCK Q0} $kind] $load] - $pin}] \
                [expr {[lindex [dict get $alone energy $kind] $place] - $pin}] 0.01
        }
    }
}

# ============================================================================
# Profile of a run
# ============================================================================

set profile_cases [file join $char_cases profile]
expect_result char/profile/by_kind {
    set profile_run [profile::read [file join $profile_cases hand.txt]]
    set profile_sums [profile::sums [dict get $profile_run sessions] kind]
    lmap group {{delay tt} {delay ss} {{delay clocked} tt} {bits tt} {setup ss}} {
        list {*}[dict get $profile_sums $group]
    }
} {{sessions 2 transients 10 seconds 6.0} {sessions 1 transients 5 seconds 4.0}\
    {sessions 1 transients 5 seconds 10.0} {sessions 1 transients 4 seconds 9.0}\
    {sessions 1 transients 58 seconds 34.8}}
expect_result char/profile/by_cell {
    dict get [profile::sums [dict get $profile_run sessions] cell] {cu_flop tt}
} {sessions 3 transients 67 seconds 48.0}

# The largest mean per transient of a cell at either corner, the larger
# one second in hand.txt and first in hand_first.txt
expect_result char/profile/per_transient_second {
    profile::per_transient [dict get $profile_run sessions]
} {combinational 800 operating_point 150 clock_to_output 2112 constraint 600}
expect_result char/profile/per_transient_first {
    dict get [profile::per_transient [dict get [profile::read [file join $profile_cases hand_first.txt]] \
        sessions]] combinational
} 600
foreach {case pattern} {
    garbled         {*gives '3x.80' s for cu_flop.ss.setup, which is no time}
    no_transients   {*gives '0' transients for cu_flop.ss.setup, which is no count}
    no_wall         {*gives no wall time}
    corner_mismatch {*has a session cu_flop.tt.setup, which names no cell, corner and kind}
    nokit           {no session times *}
} {
    expect_error char/profile/$case [list profile::read [file join $profile_cases $case.txt]] $pattern
}
expect_result char/profile/report {
    set profile_lines [profile::report [file join $scratch char profile.txt] [file join $profile_cases hand.txt]]
    list [lindex $profile_lines 2] [lsearch -inline $profile_lines {setup*ss*}]
} {{# wall 50.0 s on 2 workers, 93.1 s of the sessions}\
    {setup                  ss            1         58      34.8        0.600}}
