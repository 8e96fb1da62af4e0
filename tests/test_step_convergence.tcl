# ----------------------------------------------------------------------------
# test_step_convergence.tcl : cases of the step convergence judge
# ----------------------------------------------------------------------------

source [file join $root char step_convergence.tcl]

set step_cases [file join $root tests cases step_convergence]

proc step_figures {name} {
    return [convergence::figures [file join $::step_cases $name.lib]]
}

# Each quantity that a case moves from base, with the number of its
# figures over their limit and the places of its largest change and of its
# largest change at the smallest load
proc step_case {name} {
    set result {}
    foreach row [convergence::summary [convergence::changes [step_figures base] [step_figures $name]]] {
        if {[dict get $row largest share] == 0} {
            continue
        }
        set smallest [dict get $row smallest]
        lappend result [list [dict get $row kind] [dict get $row quantity] [dict get $row over] \
            [dict get $row largest place] [expr {$smallest eq "" ? "" : [dict get $smallest place]}]]
    }
    return $result
}

# ============================================================================
# Figures of a Liberty file
# ============================================================================

expect_result step/figures/count {dict size [step_figures base]} 72
expect_result step/figures/kinds {
    lsort -unique [lmap figure [dict values [step_figures base]] {
        list [dict get $figure kind] [dict get $figure quantity]
    }]
} {{capacitance capacitance} {clock_to_output delay} {clock_to_output energy}\
    {clock_to_output transition} {combinational delay} {combinational energy}\
    {combinational transition} {constraint hold} {constraint pulse} {constraint setup}}
expect_result step/figures/units {
    set base_figures [step_figures base]
    list [dict get $base_figures {cu_gate Y A cell_rise 0.02 0.001} value] \
        [dict get $base_figures {cu_gate Y A fall_power 0.1 0.01} value] \
        [dict get $base_figures {cu_gate A rise_capacitance} value] \
        [dict get $base_figures {cu_flop D CK hold fall_constraint 0.2 0.2} value]
} {1e-10 3e-16 2e-15 -5.46875e-11}
expect_result step/figures/smallest_load {
    lmap place {{cu_gate Y A cell_rise 0.02 0.001} {cu_gate Y A cell_rise 0.02 0.01}
        {cu_flop Q CK rise_power 0.1 0.001} {cu_flop D CK setup rise_constraint 0.05 0.05}} {
        dict get $base_figures $place smallest
    }
} {1 0 1 0}

# ============================================================================
# Limits
# ============================================================================

expect_result step/limit/same         {step_case base} {}
expect_result step/limit/inside       {step_case inside} \
    {{combinational delay 0 {cu_gate Y A cell_rise 0.02 0.001} {cu_gate Y A cell_rise 0.02 0.001}}}
expect_result step/limit/over         {step_case over} \
    {{combinational delay 1 {cu_gate Y A cell_rise 0.02 0.001} {cu_gate Y A cell_rise 0.02 0.001}}}
expect_result step/limit/floor_inside {step_case floor_inside} \
    {{combinational transition 0 {cu_gate Y A rise_transition 0.02 0.001} {cu_gate Y A rise_transition 0.02 0.001}}}
expect_result step/limit/floor_over   {step_case floor_over} \
    {{combinational transition 1 {cu_gate Y A rise_transition 0.02 0.001} {cu_gate Y A rise_transition 0.02 0.001}}}
expect_result step/limit/energy_inside {step_case energy_inside} \
    {{combinational energy 0 {cu_gate Y A fall_power 0.02 0.001} {cu_gate Y A fall_power 0.02 0.001}}}
expect_result step/limit/energy_over  {step_case energy_over} \
    {{combinational energy 1 {cu_gate Y A fall_power 0.02 0.001} {cu_gate Y A fall_power 0.02 0.001}}}
expect_result step/limit/capacitance_inside {step_case capacitance_inside} \
    {{capacitance capacitance 0 {cu_gate A rise_capacitance} {}}}
expect_result step/limit/capacitance_over {step_case capacitance_over} \
    {{capacitance capacitance 1 {cu_gate A rise_capacitance} {}}}
expect_result step/limit/setup_inside {step_case setup_inside} \
    {{constraint setup 0 {cu_flop D CK setup rise_constraint 0.05 0.05} {}}}
expect_result step/limit/setup_over   {step_case setup_over} \
    {{constraint setup 1 {cu_flop D CK setup rise_constraint 0.05 0.05} {}}}
expect_result step/limit/pulse_inside {step_case pulse_inside} \
    {{constraint pulse 0 {cu_flop CK min_pulse_width_high} {}}}
expect_result step/limit/pulse_over   {step_case pulse_over} \
    {{constraint pulse 1 {cu_flop CK min_pulse_width_high} {}}}

# Floors of one bisection step, 1.5 ns and 1 ns over 256, and 0.001 ps
expect_result step/floor/setup {format %.6g [expr {[convergence::floor setup] * 1e12}]} 5.86038
expect_result step/floor/pulse {format %.6g [expr {[convergence::floor pulse] * 1e12}]} 3.90725

# ============================================================================
# Largest change
# ============================================================================

# 0.8% at the first point and 0.4% at the last, then the other way round.
# The smallest load holds only the first point.
expect_result step/largest/first {step_case order_first} \
    {{combinational delay 0 {cu_gate Y A cell_rise 0.02 0.001} {cu_gate Y A cell_rise 0.02 0.001}}}
expect_result step/largest/last {step_case order_last} \
    {{combinational delay 0 {cu_gate Y A cell_rise 0.1 0.01} {cu_gate Y A cell_rise 0.02 0.001}}}
expect_result step/largest/shares {
    lmap name {order_first order_last} {
        format %.2f [expr {100 * [dict get [lindex [convergence::summary [convergence::changes \
            [step_figures base] [step_figures $name]]] 0] largest share]}]
    }
} {0.80 0.80}

# Setup is judged in ps, so its largest change is the largest in size: 5.859
# ps against 2.930 ps in either table, although the smaller change is the
# larger share of its value in the first case
expect_result step/largest/setup_first {step_case setup_size_first} \
    {{constraint setup 0 {cu_flop D CK setup rise_constraint 0.05 0.05} {}}}
expect_result step/largest/setup_last {step_case setup_size_last} \
    {{constraint setup 0 {cu_flop D CK setup fall_constraint 0.2 0.05} {}}}

# ============================================================================
# Missing and garbled input
# ============================================================================

expect_error step/input/missing {step_figures nokit} {no Liberty *nokit.lib}

# A clock pin's power by input slew alone is a clock-to-output energy and
# lies at no smallest load
expect_result step/figures/clock_pin {
    set clock_figures [step_figures clock_power]
    lmap place [lsort [dict keys $clock_figures]] {
        list $place [dict get $clock_figures $place kind] [dict get $clock_figures $place smallest] \
            [format %.4g [expr {[dict get $clock_figures $place value] * 1e15}]]
    }
} {{{cu_flop CK  fall_power 0.02 -} clock_to_output 0 5} {{cu_flop CK  fall_power 0.1 -} clock_to_output 0 4.8} {{cu_flop CK  rise_power 0.02 -} clock_to_output 0 7} {{cu_flop CK  rise_power 0.1 -} clock_to_output 0 6.7}}
# A group of a data level is a figure of its own beside the plain group
expect_result step/figures/clock_pin_levels {
    lsort [dict keys [step_figures clock_power_levels]]
} {{cu_flop CK  fall_power 0.02 -} {cu_flop CK  fall_power 0.1 -} {cu_flop CK  rise_power 0.02 -} {cu_flop CK  rise_power 0.1 -} {cu_flop CK  when D rise_power 0.02 -} {cu_flop CK  when D rise_power 0.1 -}}
expect_error step/input/clock_pin_short {step_figures clock_power_short} \
    {*gives cu_flop CK  rise_power 1 values in 1 rows for 2 values of index_1}
expect_error step/input/garbled_number {step_figures garbled_number} \
    {*gives '0.00x2' for cu_gate A rise_capacitance, which is no number}
expect_error step/input/short_row {step_figures short_row} \
    {*gives cu_gate Y A cell_rise a row of 1 values for 2 values of index_2}
expect_error step/input/cut {step_figures cut} {*has no closing brace for *}
expect_error step/input/extra_brace {step_figures extra_brace} {*has a '\}' with no group to close}
expect_error step/input/empty {step_figures empty} {*holds no figure of a transient}
expect_error step/input/twice {step_figures twice} {*gives cu_gate A rise_capacitance twice}
expect_error step/input/table_in_chosen_only {
    convergence::changes [step_figures base] [step_figures no_fall_power]
} {cu_gate Y A fall_power * is in the run with the chosen steps only}
expect_error step/input/table_in_halved_only {
    convergence::changes [step_figures no_fall_power] [step_figures base]
} {cu_gate Y A fall_power * is in the run with the halved steps only}

# ============================================================================
# Session times
# ============================================================================

expect_result step/seconds/hand {
    set hand_seconds [convergence::seconds [file join $step_cases sessions_hand.txt]]
    list [dict get $hand_seconds "combinational tt"] [dict get $hand_seconds "combinational ss"] \
        [dict get $hand_seconds "- tt"] [dict get $hand_seconds wall] [dict get $hand_seconds workers]
} {3.75 3.0 0.1 4.5 2}
expect_result step/seconds/with_transients {
    set hand_seconds [convergence::seconds [file join $step_cases sessions_transients.txt]]
    list [dict get $hand_seconds "combinational tt"] [dict get $hand_seconds wall]
} {3.75 4.5}
expect_error step/seconds/no_wall {convergence::seconds [file join $step_cases sessions_no_wall.txt]} \
    {*gives no wall time}
expect_error step/seconds/garbled {convergence::seconds [file join $step_cases sessions_garbled.txt]} \
    {*gives '2.5O' for *, which is no number}
expect_error step/seconds/missing {convergence::seconds [file join $step_cases nokit.txt]} \
    {no session times *}

# ============================================================================
# Command
# ============================================================================

expect_exit step/command/usage 1 [run tclsh char/step_convergence.tcl -bogus] {*usage:*}

# The Liberty files and session times of cu_dff2_mb at tt from the run of
# this script with the clock-to-output step of 10 ps that the library used
# before, and with every step halved. The halving moves clock-to-output
# transitions at the smallest load by up to 1.91%.
set old_step [file join $step_cases old_step]
expect_exit step/command/old_step 1 \
    [run tclsh char/step_convergence.tcl -judge-only -corners tt -plans [file join $old_step plans] \
        -steps {clock_to_output 10e-12} -out $old_step -report build/tests/step_convergence/old_step.txt] \
    {*clock_to_output 10 ps*clock_to_output  tt  transition      60  1.91%    -0.878 ps   1.91%    -0.878 ps    16  cu_dff2_mb Q0 LCK rise_transition 0.3294 0.001*FAIL, 18 figures outside their limits*}
expect_exit step/command/no_runs 1 \
    [run tclsh char/step_convergence.tcl -judge-only -corners tt -out build/tests/step_convergence/none] \
    {*no Liberty build/tests/step_convergence/none/chosen/lib/cutclock_typ_1p20V_25C.lib*}
