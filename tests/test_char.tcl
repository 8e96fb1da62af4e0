# ----------------------------------------------------------------------------
# test_char.tcl : cases of the characteriser and its writers
# ----------------------------------------------------------------------------

foreach part {measure plan sessions liberty verilog} {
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
    {*86 ngspice sessions planned for 5 cells at tt and ss*}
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

# cu_load50f is cu_inv_x1 with 50 fF inside the cell on Y. Its internal
# energy on a rising output must be that capacitor's C V squared, 72 fJ at
# 1.2 V, and the falling output must draw almost nothing from VDD. The
# inverter's own share is about 3.6 fJ, well inside the 15% allowed.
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
