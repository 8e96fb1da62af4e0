# ----------------------------------------------------------------------------
# test_constraints.tcl : cases of the setup, hold and pulse width bisection
# ----------------------------------------------------------------------------

foreach part {measure plan sessions constraints pool liberty} {
    source [file join $root char $part.tcl]
}
set constraint_cases [file join $root tests cases char constraints]

# A plan of two register bits, enough for the readers and the judge
set two_bits [dict create inputs {LCK D0 D1} outputs {Q0 IQ0 Q1 IQ1} clock LCK \
    registers {IQ0 D0 IQ1 D1} constraint_slews {0.05 0.2} slews {0.0186 0.05} \
    loads {0.001 0.0234} settle_ns 3]

proc read_case {kind plan name} {
    set log [measure::read_text [file join $::constraint_cases $name.out]]
    return [constraints::read [dict create kind $kind] $plan $log]
}

# ============================================================================
# Brackets and logs
# ============================================================================

foreach {case pattern} {
    pulse_never_captures   {high_fall: the bracket's high end does not capture}
    pulse_low_end_captures {high_rise: the bracket's low end captures}
    pulse_seed_open        {low pulse of LCK with data falling, at slew 0.0186 ns: the bracket seeded from high_rise holds no bound after 2 widenings}
    pulse_garbled          {*'1.2E-10x' for pulse_low_fall_width, which is no number}
    pulse_missing          {ngspice printed no value for pulse_high_fall_width}
} {
    expect_error constraints/$case [list read_case pulse $two_bits $case] $pattern
}
expect_error constraints/setup_low_end_captures \
    [list read_case setup $two_bits setup_low_end_captures] {g0p1: the bracket's low end captures}
expect_error constraints/setup_seed_open [list read_case setup $two_bits setup_seed_open] \
    {setup of D1 falling to LCK, at clock slew 0.2 ns and data slew 0.2 ns: the bracket seeded from g2p0 holds no bound after 2 widenings}
expect_error constraints/no_log [list read_case pulse $two_bits nokit] {*no such file*}

# A bound that strays from its lattice point by the six digits in which
# ngspice passes it is put back, in either direction
expect_result constraints/lattice_above {
    format %.10g [expr {[constraints::lattice setup $two_bits 2.38282e-10] * 1e12}]
} 238.28125
expect_result constraints/lattice_below {
    format %.10g [expr {[constraints::lattice setup $two_bits 2.38280e-10] * 1e12}]
} 238.28125
expect_result constraints/lattice_pulse {
    format %.10g [expr {[constraints::lattice pulse $two_bits 1.30141e-10] * 1e12}]
} 130.140625

# ============================================================================
# Runs of a session
# ============================================================================

# Each pass of setup and hold bisects its first grid point over the whole
# bracket, 2 end runs and 8 steps, and seeds the other three, of 6 steps
# each, one of them with a reference run of its own. A cell of two bits
# runs 8 passes and one of four bits 12. The pulse width bisects the high
# pulse of a rising data edge over the whole bracket and seeds the other
# three, each with its reference.
expect_result constraints/transients/setup {constraints::transients setup 2} [expr {8 * (10 + 6 + 7 + 6)}]
expect_result constraints/transients/hold  {constraints::transients hold 4} [expr {12 * (10 + 6 + 7 + 6)}]
expect_result constraints/transients/pulse {constraints::transients pulse 4} [expr {10 + 3 * 7}]

# The passes of two bits: opposite edges, both together and each alone
expect_result constraints/passes_two_bits {
    lmap pass {0 1 2 3 4 5 6 7} {constraints::pass_edges 2 $pass}
} {{rise fall} {fall rise} {rise rise} {fall fall} {rise still} {fall still} {still rise} {still fall}}
expect_result constraints/moving_alone {constraints::moving {still fall still}} time1
expect_result constraints/verdict_alone {constraints::verdict {still rise fall} every} {pass1 * pass2}

# A seed's bound lies on the lattice of the whole bracket, and the seeded
# bracket reaches 32 steps of 5.86 ps to either side of it. Its ends are
# not run, and each widening bisects again in a loop of six steps.
expect_result constraints/seeded_half_width {
    set seeded [constraints::bisection setup g1p0 g0p0 0 {rise} $two_bits 1.2 \
        [constraints::times $two_bits]]
    lindex [lsearch -all -inline $seeded {let want = *}] 0
} {let want = $seed_g0p0_time0 - 1.875e-10}
expect_result constraints/seeded_no_end_runs {
    llength [lsearch -all $seeded {tran *}]
} [expr {6 + $constraints::widenings}]
expect_result constraints/seeded_widening_loops {
    lsearch -all -inline $seeded {repeat *}
} [lrepeat $constraints::widenings {repeat 6}]

# Every run starts from the stored state, each hold net of each bit at the
# level that its old data leaves
set stored_plan [dict replace $two_bits holds {m D mb !D}]
expect_result constraints/stored_state {
    constraints::stored $stored_plan 1.2 {old0 old1}
} {{.ic v(xdut.m0)={old0}} {.ic v(xdut.mb0)={1.2 - old0}} {.ic v(xdut.m1)={old1}} {.ic v(xdut.mb1)={1.2 - old1}}}

# The capture follows the earliest data edge of a bracket, 1 ns before it,
# by half of the slowest ramp of 0.2 ns and 0.1 ns
expect_result constraints/capture_time {
    format %.4g [dict get [constraints::times $two_bits] capture]
} 1.267e-09

# ============================================================================
# Greatest width over both data edges, in both orders
# ============================================================================

# The widths are steps of 3.77 ps above 36 ps, 28 and 60 steps for the high
# pulse and 25 and 20 for the low one
proc width_case {name side} {
    set width [dict get [read_case pulse $::two_bits $name] $side]
    return [expr {round(($width - 36e-12) / 3.765625e-12)}]
}
expect_result constraints/pulse_fall_larger {width_case pulse_fall_larger high} 60
expect_result constraints/pulse_rise_larger {width_case pulse_rise_larger high} 60
expect_result constraints/pulse_low_first_larger {width_case pulse_fall_larger low} 25
expect_result constraints/pulse_low_second_larger {width_case pulse_rise_larger low} 25

# ============================================================================
# Each bit's times reach its own data input and edge
# ============================================================================

# The case's times are 100 + 20 grid + 2 step + bit steps of 5.86 ps above
# -0.5 ns, where step is the pass in the setup log and 7 less the pass in
# the hold log, written by tests/cases/char/constraints/two_bit_logs.tcl.
# Each table takes the largest over the passes that move the bit with its
# edge: bit 0 rises in passes 0, 2 and 4, bit 1 falls in passes 0, 3 and
# 7. The setup log's largest pass and the hold log's smallest win, so the
# worst is taken with the larger value either last or first. Rows run by
# clock slew. A hold case returns the data to its old level after
# capture, so the case that captures a one is timed on a falling data edge
# and fills the fall table.
foreach {kind data edge expected} {
    setup D0 rise {108 128 148 168}
    setup D0 fall {110 130 150 170}
    setup D1 fall {115 135 155 175}
    setup D1 rise {113 133 153 173}
    hold  D0 fall {114 134 154 174}
    hold  D0 rise {112 132 152 172}
    hold  D1 rise {115 135 155 175}
    hold  D1 fall {113 133 153 173}
} {
    expect_result constraints/${kind}_$data$edge \
        [list apply {{kind data edge} {
            set result [read_case $kind $::two_bits ${kind}_two_bits]
            lmap value [concat {*}[dict get $result $data $edge]] {
                expr {round(($value + 0.5e-9) / 5.859375e-12)}
            }
        }} $kind $data $edge] $expected
}

# ============================================================================
# Push-out against the reference delay
# ============================================================================

# The judge's own lines run on an output that crosses half the supply a
# given delay after capture, with a reference delay of 100 ps. Just under
# 10% more must pass and just over must not.
proc judge_case {plan name delay} {
    set times   [constraints::times $plan]
    set capture [dict get $times capture]
    set cross   [expr {$capture + $delay}]
    set folder  [file join $::scratch constraints $name]
    pool::prepare $folder
    set lines [list "* judge of $name" \
        "vq0 q0 0 pwl(0 0 [expr {$cross - 10e-12}] 0 [expr {$cross + 10e-12}] 1.2 1e-8 1.2)" \
        "rq0 q0 0 1k" ".control" "set reference0 = 100e-12" \
        "tran 1e-12 [expr {[dict get $times stop] + 10e-12}]" \
        {*}[constraints::judge $plan 1.2 $times {rise} 0] \
        "print pass0" quit .endc .end]
    measure::write_text [file join $folder judge.sp] [join $lines "\n"]\n
    lassign [run sh -c "cd $folder && ngspice -b judge.sp"] code output
    measure::check_log $output
    return [dict get [measure::read_prints $output pass0] pass0]
}
# The same for two bits, with the verdicts that the bisection takes: every
# bit must pass for the pulse width, and no bit may pass at a bracket's low
# end for setup and hold
proc verdict_case {name first second} {
    set times   [dict create start 0 capture 1.3e-9 check 2.79e-9 stop 2.8e-9]
    set capture [dict get $times capture]
    set folder  [file join $::scratch constraints $name]
    pool::prepare $folder
    set lines [list "* verdicts of $name"]
    foreach net {q0 q1} delay [list $first $second] {
        set cross [expr {$capture + $delay}]
        lappend lines "v$net $net 0 pwl(0 0 [expr {$cross - 10e-12}] 0 [expr {$cross + 10e-12}] 1.2 1e-8 1.2)" \
            "r$net $net 0 1k"
    }
    lappend lines ".control" "set reference0 = 100e-12" "set reference1 = 100e-12" \
        "tran 1e-12 [expr {[dict get $times stop] + 10e-12}]" \
        {*}[constraints::judge $::two_bits 1.2 $times {rise rise} 0] \
        "let every = [constraints::verdict {rise rise} every]" "let any = [constraints::verdict {rise rise} any]" \
        "print every any" quit .endc .end
    measure::write_text [file join $folder verdict.sp] [join $lines "\n"]\n
    lassign [run sh -c "cd $folder && ngspice -b verdict.sp"] code output
    measure::check_log $output
    set values [measure::read_prints $output {every any}]
    return [list [expr {round([dict get $values every])}] [expr {round([dict get $values any])}]]
}
expect_result constraints/verdict_both_pass  {verdict_case both 105e-12 105e-12} {1 2}
expect_result constraints/verdict_first_late {verdict_case first 130e-12 105e-12} {0 1}
expect_result constraints/verdict_second_late {verdict_case second 105e-12 130e-12} {0 1}
expect_result constraints/verdict_both_late  {verdict_case late 130e-12 130e-12} {0 0}

set one_bit [dict replace $two_bits registers {IQ0 D0} outputs {Q0 IQ0}]
expect_result constraints/push_out_under {judge_case $one_bit under 109e-12} 1*
expect_result constraints/push_out_over  {judge_case $one_bit over 111e-12} 0*
expect_result constraints/no_capture     {judge_case $one_bit never 2e-9} 0*

# ============================================================================
# One setup time against a second simulation
# ============================================================================

# Largest setup time of D0 in the typical Liberty file, with its edge and
# grid point
proc largest_setup {path} {
    set text  [measure::read_text $path]
    set cell  [string first "cell (cu_dff2_mb)" $text]
    set pin   [string first "pin (D0)" $text $cell]
    set timing [string first "setup_rising" $text $pin]
    if {$cell < 0 || $pin < 0 || $timing < 0} {
        error "$path has no setup of D0 in cu_dff2_mb"
    }
    set best {}
    foreach edge {rise fall} {
        set start [string first "${edge}_constraint" $text $timing]
        set open  [string first "values (" $text $start]
        set close [string first ");" $text $open]
        set values [regexp -all -inline {[-+0-9.eE]+} [string range $text [expr {$open + 8}] $close]]
        if {[llength $values] != 4} {
            error "the $edge setup of D0 holds [llength $values] values, not 4"
        }
        foreach value $values index {0 1 2 3} {
            if {$best eq "" || $value > [lindex $best 0]} {
                set best [list $value $edge [expr {$index / 2}] [expr {$index % 2}]]
            }
        }
    }
    return $best
}

# Clock-to-Q of bit 0 at tt with the data edge a given lead before the
# capture edge, or -1 when Q does not end at its new rail. The stimulus and
# the judgement are written here, apart from the characteriser's.
proc setup_delay {name edge clock_slew data_slew lead} {
    set folder [file join $::scratch constraints $name]
    pool::prepare $folder
    set settings   [plan::corner tt]
    set vdd        [dict get $settings vdd]
    set clock_ramp [expr {$clock_slew * 1e-9 / 0.6}]
    set data_ramp  [expr {$data_slew * 1e-9 / 0.6}]
    set old        [expr {$edge eq "rise" ? 0 : $vdd}]
    set new        [expr {$edge eq "rise" ? $vdd : 0}]
    set capture    4e-9
    set move       [expr {$capture - $lead}]

    set lines [list "* setup of bit 0, $name" \
        ".lib [sessions::models] [dict get $settings models]" \
        ".temp [dict get $settings temp]" \
        ".include [file normalize build/extracted/cu_dff2_mb.spice]" \
        "xdut ck lck vddc d0 d1 q0 q1 vdd vss cu_dff2_mb" \
        "vvdd vdd 0 $vdd" "vvddc vddc 0 $vdd" "vvss vss 0 0" "vck ck 0 0" "vd1 d1 0 0" \
        "cq0 q0 0 0.0234p" "cq1 q1 0 0.0234p" \
        [format "vlck lck 0 pwl(0 0 %g 0 %g %g %g %g %g 0 %g 0 %g %g)" \
            [expr {1e-9 - $clock_ramp / 2}] [expr {1e-9 + $clock_ramp / 2}] $vdd \
            [expr {2.5e-9 - $clock_ramp / 2}] $vdd [expr {2.5e-9 + $clock_ramp / 2}] \
            [expr {$capture - $clock_ramp / 2}] [expr {$capture + $clock_ramp / 2}] $vdd] \
        [format "vd0 d0 0 pwl(0 %g %g %g %g %g)" $old \
            [expr {$move - $data_ramp / 2}] $old [expr {$move + $data_ramp / 2}] $new] \
        ".option $sessions::options" \
        ".control" "set wr_singlescale" "set wr_vecnames" "tran 1e-12 6e-9 0 1e-12" \
        "wrdata q0.txt v(q0)" quit .endc .end]
    measure::write_text [file join $folder setup.sp] [join $lines "\n"]\n
    lassign [run sh -c "cd $folder && ngspice -b setup.sp"] code output
    measure::check_log $output

    set waves  [measure::read_waveforms [file join $folder q0.txt] {v(q0)}]
    set times  [dict get $waves time]
    set values [dict get $waves v(q0)]
    if {abs([lindex $values end] - $new) > 0.1 * $vdd} {
        return -1
    }
    set cross [measure::crossing $times $values [expr {$vdd / 2}] $edge $capture 6e-9]
    return [expr {$cross - $capture}]
}

if {[catch {
    lassign [largest_setup lib/cutclock_typ_1p20V_25C.lib] setup edge row column
    set slews     {0.05 0.2}
    set clock     [lindex $slews $row]
    set data      [lindex $slews $column]
    set setup     [expr {$setup * 1e-9}]
    set reference [setup_delay reference $edge $clock $data 1e-9]
    set early     [setup_delay early $edge $clock $data [expr {$setup + 0.05 * abs($setup)}]]
    set late      [setup_delay late $edge $clock $data [expr {$setup - 0.30 * abs($setup)}]]
} message]} {
    puts "FAIL  constraints/second_simulation: $message"
    incr failed
} else {
    set shown [lmap delay [list $early $late $reference] {
        expr {$delay < 0 ? "no capture" : [format "%.1f ps" [expr {$delay * 1e12}]]}
    }]
    puts "      D0 $edge setup [format %.1f [expr {$setup * 1e12}]] ps: [lindex $shown 0] 5% earlier,\
          [lindex $shown 1] 30% later, reference [lindex $shown 2]"
    expect_result constraints/setup_five_percent_earlier \
        [list expr {$early > 0 && $early <= 1.1 * $reference}] 1
    expect_result constraints/setup_thirty_percent_later \
        [list expr {$late < 0 || $late > 1.1 * $reference}] 1
}

# ============================================================================
# Judgement of the second simulations
# ============================================================================

# The flip-flop runs below are written apart from the characteriser's decks
# and judge their outputs by the characteriser's rule: the output ends
# within 10% of the supply of its new level, with at most 10% more delay
# than a run with 1 ns of margin.
set capture_tolerance 0.1
set capture_push_out  1.10
set flop_capture      3e-9
set flop_stop         5e-9

# Source through half-supply points, each edge a ramp centred on its time
proc edge_source {net start points ramp stop} {
    set pwl   [list 0 $start]
    set level $start
    foreach {time next} $points {
        lappend pwl [expr {$time - $ramp / 2}] $level [expr {$time + $ramp / 2}] $next
        set level $next
    }
    lappend pwl $stop $level
    return "v$net $net 0 pwl([join [lmap value $pwl {format %.12g $value}] { }])"
}

# Job of one transient of a clocked cell at a corner for pool::run. data
# gives each driven data input its start level and points, and the other
# inputs are held low. Every register output carries the plan's reference
# load, and the job's result is the waveforms of those outputs.
proc flop_job {name cell plan corner netlist clock data ramp} {
    set settings [plan::corner $corner]
    set vdd      [dict get $settings vdd]
    set ports    [sessions::ports $netlist $cell $plan]
    set load     [lindex [dict get $plan loads] [lindex [plan::reference $plan] 1]]
    set stop     $::flop_stop

    set lines [list "* $name of $cell" \
        ".lib [sessions::models] [dict get $settings models]" \
        ".temp [dict get $settings temp]" \
        ".include [file normalize $netlist]" \
        "xdut [join [lmap port $ports {sessions::net $port}]] $cell"]
    foreach {supply role} [dict get $plan supplies] {
        set voltage [expr {$role eq "power" ? $vdd : 0}]
        lappend lines "v[sessions::net $supply] [sessions::net $supply] 0 $voltage"
    }
    lappend lines [edge_source [sessions::net [dict get $plan clock]] 0 $clock $ramp $stop]
    foreach input [dict get $plan inputs] {
        if {[dict exists $data $input]} {
            lassign [dict get $data $input] start points
            lappend lines [edge_source [sessions::net $input] $start $points $ramp $stop]
        } elseif {$input ne [dict get $plan clock]} {
            lappend lines "v[sessions::net $input] [sessions::net $input] 0 0"
        }
    }

    set saved {}
    foreach {output input} [constraints::registers $plan] {
        lappend lines "c[sessions::net $output] [sessions::net $output] 0 ${load}p"
        lappend saved v([sessions::net $output])
    }
    lappend lines ".option $sessions::options" .control "set wr_singlescale" "set wr_vecnames" \
        "tran 1e-12 $stop 0 1e-12" "wrdata $name.txt [join $saved]" quit .endc .end
    return [dict create name $name deck [join $lines "\n"]\n \
        reader [list apply {{name saved folder log} {
            measure::check_log $log
            measure::read_waveforms [file join $folder $name.txt] $saved
        }} $name $saved]]
}

# Delay from the capture edge to the output's half-supply crossing toward
# level, or -1 when the output ends outside the tolerance of that level
proc capture_delay {waves output vdd level} {
    set times  [dict get $waves time]
    set values [dict get $waves v([sessions::net $output])]
    if {abs([lindex $values end] - $level) > $::capture_tolerance * $vdd} {
        return -1
    }
    set edge  [expr {$level > $vdd / 2 ? "rise" : "fall"}]
    set cross [measure::crossing $times $values [expr {$vdd / 2}] $edge \
        $::flop_capture [lindex $times end]]
    return [expr {$cross - $::flop_capture}]
}

proc captured {delay reference} {
    return [expr {$delay > 0 && $delay <= $::capture_push_out * $reference}]
}

# Misses of one edge's hold runs: the run later than the hold must
# capture and the run earlier must not
proc hold_verdict {edge reference later earlier} {
    if {$reference <= 0} {
        error "the reference run of the $edge edge does not capture"
    }
    set misses {}
    if {![captured $later $reference]} {
        lappend misses "$edge later"
    }
    if {[captured $earlier $reference]} {
        lappend misses "$edge earlier"
    }
    return $misses
}

# Misses of one pulse's runs, each a list of the bits' delays: every bit
# must capture the wider pulse, and at least one must miss the narrower
proc pulse_verdict {side references wider narrower} {
    set misses {}
    set bit 0
    set every 1
    foreach reference $references late $wider short $narrower {
        if {$reference <= 0} {
            error "the reference run of the $side pulse does not capture bit $bit"
        }
        if {![captured $late $reference]} {
            lappend misses "$side wider bit $bit"
        }
        if {![captured $short $reference]} {
            set every 0
        }
        incr bit
    }
    if {$every} {
        lappend misses "$side narrower"
    }
    return $misses
}

# Push-out and end level just inside and just past their limits, on a
# falling output that crosses half of 1.2 V 100 ps after capture
proc falling_output {end} {
    set capture $::flop_capture
    set times   [list 0 [expr {$capture + 90e-12}] [expr {$capture + 110e-12}] $::flop_stop]
    return [dict create time $times v(q0) [list 1.2 1.2 0 $end]]
}
expect_result constraints/second/push_out_under {captured 109e-12 100e-12} 1
expect_result constraints/second/push_out_over  {captured 111e-12 100e-12} 0
expect_result constraints/second/no_capture     {captured -1 100e-12} 0
expect_result constraints/second/end_inside \
    {format %.4g [capture_delay [falling_output 0.119] Q0 1.2 0]} 1e-10
expect_result constraints/second/end_outside \
    {capture_delay [falling_output 0.121] Q0 1.2 0} -1

expect_result constraints/second/hold_right \
    {hold_verdict rise 100e-12 105e-12 -1} {}
expect_result constraints/second/hold_later_disturbed \
    {hold_verdict rise 100e-12 111e-12 -1} {{rise later}}
expect_result constraints/second/hold_earlier_captures \
    {hold_verdict fall 100e-12 105e-12 109e-12} {{fall earlier}}
expect_error constraints/second/hold_no_reference \
    {hold_verdict fall -1 105e-12 -1} {the reference run of the fall edge does not capture}

# A bit that misses the wider pulse is named in either order, and one bit
# that misses the narrower pulse is enough
set pulse_references {100e-12 100e-12}
expect_result constraints/second/pulse_right \
    {pulse_verdict high $pulse_references {105e-12 105e-12} {-1 105e-12}} {}
expect_result constraints/second/pulse_first_late \
    {pulse_verdict high $pulse_references {111e-12 105e-12} {105e-12 -1}} {{high wider bit 0}}
expect_result constraints/second/pulse_second_late \
    {pulse_verdict low $pulse_references {105e-12 111e-12} {105e-12 -1}} {{low wider bit 1}}
expect_result constraints/second/pulse_narrower_captures \
    {pulse_verdict low $pulse_references {105e-12 105e-12} {105e-12 109e-12}} {{low narrower}}

# ============================================================================
# Liberty readers of the second simulations
# ============================================================================

# Body of the first group at or after start whose head is given, and the
# index of its closing brace
proc liberty_group {text start head} {
    set open [string first $head $text $start]
    if {$open < 0} {
        error "no group $head"
    }
    set brace [string first "\{" $text $open]
    set depth 0
    for {set index $brace} {$brace >= 0 && $index < [string length $text]} {incr index} {
        set character [string index $text $index]
        if {$character eq "\{"} {
            incr depth
        } elseif {$character eq "\}" && [incr depth -1] == 0} {
            return [list [string range $text [expr {$brace + 1}] [expr {$index - 1}]] $index]
        }
    }
    error "group $head is not closed"
}

# Values of a table in a timing group, which must be four numbers
proc table_values {timing kind} {
    lassign [liberty_group $timing 0 "$kind ("] table
    if {![regexp {values\s*\((.*)\)\s*;} $table -> inside]} {
        error "the $kind table has no values"
    }
    set values [regexp -all -inline {[^\s",\\]+} $inside]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "the $kind table holds '$value', which is no number"
        }
    }
    if {[llength $values] != 4} {
        error "the $kind table holds [llength $values] values, not 4"
    }
    return $values
}

# Hold tables of a data input in Liberty text, rise and fall, in grid order
proc hold_tables {text pin} {
    lassign [liberty_group $text 0 "pin ($pin)"] body
    set start 0
    while {[set open [string first "timing ()" $body $start]] >= 0} {
        lassign [liberty_group $body $open "timing ()"] timing start
        if {[regexp {timing_type\s*:\s*hold_rising\s*;} $timing]} {
            return [dict create rise [table_values $timing rise_constraint] \
                fall [table_values $timing fall_constraint]]
        }
    }
    error "pin $pin has no hold_rising group"
}

# Minimum pulse widths of a cell's clock in a Liberty file, in ns
proc pulse_widths {path cell clock} {
    lassign [liberty_group [measure::read_text $path] 0 "cell ($cell)"] body
    lassign [liberty_group $body 0 "pin ($clock)"] pin
    set widths [dict create]
    foreach side {high low} {
        if {![regexp -line "^\\s*min_pulse_width_$side\\s*:\\s*(\\S+)\\s*;\\s*\$" $pin -> value]} {
            error "$cell gives no min_pulse_width_$side on $clock in $path"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "$cell gives min_pulse_width_$side '$value' on $clock, which is no width"
        }
        dict set widths $side $value
    }
    return $widths
}

proc hold_case {name} {
    return [hold_tables [measure::read_text [file join $::constraint_cases $name.lib]] D0]
}
expect_result constraints/liberty/hold_read {
    set hold_read [hold_tables [measure::read_text lib/cutclock_typ_1p20V_25C.lib] D0]
    lmap edge {rise fall} {llength [dict get $hold_read $edge]}
} {4 4}
expect_error constraints/liberty/hold_no_group \
    {hold_case hold_no_group} {pin D0 has no hold_rising group}
expect_error constraints/liberty/hold_garbled \
    {hold_case hold_garbled} {the fall_constraint table holds '0.0039O625', which is no number}
expect_error constraints/liberty/hold_three_values \
    {hold_case hold_three_values} {the rise_constraint table holds 3 values, not 4}
expect_error constraints/liberty/hold_no_pin \
    {hold_tables "library (cases) \{\}" D0} {no group pin (D0)}
expect_error constraints/liberty/width_missing \
    [list pulse_widths [file join $constraint_cases width_missing.lib] cu_dff2_mb LCK] \
    {cu_dff2_mb gives no min_pulse_width_low on LCK*}
expect_error constraints/liberty/width_garbled \
    [list pulse_widths [file join $constraint_cases width_garbled.lib] cu_dff2_mb LCK] \
    {*min_pulse_width_low '0.19x4157' on LCK, which is no width}
expect_error constraints/liberty/width_no_cell \
    [list pulse_widths [file join $constraint_cases width_missing.lib] cu_dff4_mb LCK] \
    {no group cell (cu_dff4_mb)}

# ============================================================================
# Hold of both data edges against a second simulation
# ============================================================================

# Each edge's run is placed a margin later and a margin earlier than its
# hold. The holds of D0 in cu_dff2_mb differ between the data edges by
# several margins, so a swap of the rise and fall tables moves each figure
# past the other edge's boundary. The margin spans over three bisection
# steps of 5.9 ps.
set hold_margin 20e-12

# Logs of a cell's hold session at each corner, run with the characteriser's
# deck. The corners run side by side, so a failed run stops them all.
proc hold_logs {cell plan corners netlist} {
    set jobs  {}
    set names {}
    foreach corner $corners {
        set session [dict create cell $cell corner $corner kind hold]
        set name    [plan::session_name $session]
        lappend jobs [dict create name $name deck [sessions::deck $session $plan $netlist] \
            reader [list apply {{folder log} {measure::check_log $log; return $log}}]]
        lappend names $corner $name
    }
    set results [pool::run $jobs 2 [file join $::scratch constraints hold_session]]
    return [dict map {corner name} $names {dict get $results $name}]
}

# Hold tables of a data input as the Liberty writer gives them. The writer
# takes setup tables too, and the hold tables stand in for them, since only
# the hold group is read back.
proc written_hold {plan result pin} {
    set lines [liberty::constraint_timing $plan [dict create setup $result hold $result] $pin]
    return [hold_tables "pin ($pin) \{\n[join $lines \n]\n\}" $pin]
}

# Reading of a log by a patched copy of constraints.tcl. The copy is loaded
# into an interpreter of its own, which leaves the product's procedures as
# they are.
proc patched_read {patch session plan log} {
    set folder [file join $::scratch constraints patched]
    file delete -force $folder
    file mkdir $folder
    set copy [file join $folder constraints.tcl]
    file copy [file join $::root char constraints.tcl] $copy
    lassign [run patch --forward --silent $copy $patch] code output
    if {$code != 0} {
        error "[file tail $patch] does not apply: $output"
    }
    set reader [interp create]
    try {
        foreach part {measure plan sessions} {
            $reader eval [list source [file join $::root char $part.tcl]]
        }
        $reader eval [list source $copy]
        return [$reader eval [list constraints::read $session $plan $log]]
    } finally {
        interp delete $reader
    }
}

# Hold run of bit 0 at the first grid point. The first clock edge stores
# the level after the data edge, the data takes the level before it in the
# low phase, and the data edge follows the capture edge by time.
proc hold_job {name cell plan corner netlist edge time} {
    set vdd     [dict get [plan::corner $corner] vdd]
    set ramp    [expr {[lindex [dict get $plan constraint_slews] 0] * 1e-9 / 0.6}]
    set after   [expr {$edge eq "rise" ? $vdd : 0}]
    set before  [expr {$vdd - $after}]
    set capture $::flop_capture
    set input   [lindex [constraints::registers $plan] 1]
    set clock   [list 0.5e-9 $vdd 1.5e-9 0 $capture $vdd]
    set data    [dict create $input [list $after [list 2e-9 $before [expr {$capture + $time}] $after]]]
    return [flop_job $name $cell $plan $corner $netlist $clock $data $ramp]
}

# Delay of bit 0 in a hold run of a data edge, toward the level before
# that edge
proc hold_delay {plan corner edge waves} {
    set vdd   [dict get [plan::corner $corner] vdd]
    set level [expr {$edge eq "rise" ? 0 : $vdd}]
    return [capture_delay $waves [lindex [constraints::registers $plan] 0] $vdd $level]
}

# Delays of both edges with the data edge 1 ns after the capture edge. Both
# readings of a corner share them, as these runs do not depend on the hold.
proc hold_references {cell plan corner netlist} {
    set jobs  [lmap edge {rise fall} {
        hold_job reference_$edge $cell $plan $corner $netlist $edge 1e-9
    }]
    set waves [pool::run $jobs 2 [file join $::scratch constraints $corner reference]]

    set delays {}
    foreach edge {rise fall} {
        dict set delays $edge [hold_delay $plan $corner $edge [dict get $waves reference_$edge]]
    }
    return $delays
}

# Runs of both edges of bit 0's hold tables at a corner, a margin later and
# earlier than each hold, judged against the references. Returns the misses.
proc hold_misses {name cell plan corner netlist tables references} {
    set input [lindex [constraints::registers $plan] 1]
    set jobs  {}
    foreach edge {rise fall} {
        set hold [expr {[lindex [dict get $tables $edge] 0] * 1e-9}]
        foreach {run time} [list later [expr {$hold + $::hold_margin}] \
                                earlier [expr {$hold - $::hold_margin}]] {
            lappend jobs [hold_job ${name}_${edge}_$run $cell $plan $corner $netlist $edge $time]
        }
    }
    set waves [pool::run $jobs 2 [file join $::scratch constraints $corner $name]]

    set misses {}
    foreach edge {rise fall} {
        set delays [list [dict get $references $edge] {*}[lmap run {later earlier} {
            hold_delay $plan $corner $edge [dict get $waves ${name}_${edge}_$run]
        }]]
        set shown [lmap delay $delays {
            expr {$delay < 0 ? "no capture" : [format "%.1f ps" [expr {$delay * 1e12}]]}
        }]
        set hold  [format %.1f [expr {[lindex [dict get $tables $edge] 0] * 1e3}]]
        puts "      $input $edge hold $hold ps at $corner in the $name reading: [lindex $shown 1] later,\
              [lindex $shown 2] earlier, reference [lindex $shown 0]"
        lappend misses {*}[hold_verdict $edge {*}$delays]
    }
    return $misses
}

# Holds of both edges at the first grid point, which must lie more than two
# margins apart for a swap to show
proc hold_gap {tables} {
    set rise [lindex [dict get $tables rise] 0]
    set fall [lindex [dict get $tables fall] 0]
    set gap  [expr {abs($rise - $fall) * 1e-9}]
    if {$gap <= 2 * $::hold_margin} {
        error "the holds of both edges lie [format %.1f [expr {$gap * 1e12}]] ps apart,\
            too close for a swap to show"
    }
    return [format %.1f [expr {$gap * 1e12}]]
}
expect_result constraints/hold/gap_over  {hold_gap {rise {-0.0401 0 0 0} fall {0 0 0 0}}} 40.1
expect_error  constraints/hold/gap_under {hold_gap {rise {0 0 0 0} fall {0.0399 0 0 0}}} \
    {the holds of both edges lie 39.9 ps apart, too close for a swap to show}
expect_error  constraints/hold/no_netlist {
    hold_logs cu_dff2_mb [dict get [plan::load char/cells] cu_dff2_mb] {tt ss} \
        build/tests/none/cu_dff2_mb.spice
} {no extracted netlist*}

# Corner of the second simulations
expect_error  constraints/hold/no_corner {
    hold_job nocorner cu_dff2_mb [dict get [plan::load char/cells] cu_dff2_mb] nocorner \
        build/extracted/cu_dff2_mb.spice rise 1e-9
} {no corner nocorner; the corners are tt ss}
expect_result constraints/hold/ss_deck {
    set deck [split [dict get [hold_job deck cu_dff2_mb [dict get [plan::load char/cells] cu_dff2_mb] \
        ss build/extracted/cu_dff2_mb.spice rise 1e-9] deck] "\n"]
    list [lsearch -inline -glob $deck {.lib * mos_*}] [lsearch -inline -glob $deck {.temp *}] \
        [lsearch -inline -glob $deck {vvdd *}]
} {{.lib * mos_ss} {.temp 125} {vvdd vdd 0 1.08}}

# Each corner's log is read by the product and then by a copy patched with
# the labelling that preceded issue 19, whose swap the runs must catch
set hold_corners {tt ss}
if {[catch {
    set hold_plan    [dict get [plan::load char/cells] cu_dff2_mb]
    set hold_netlist build/extracted/cu_dff2_mb.spice
    set hold_session [dict create kind hold]
    set hold_patch   [file join $constraint_cases hold_label_swapped.patch]
    set hold_texts   [hold_logs cu_dff2_mb $hold_plan $hold_corners $hold_netlist]
} message]} {
    foreach hold_corner $hold_corners {
        record_fail constraints/hold/$hold_corner/session $message
    }
} else {
    foreach hold_corner $hold_corners {
        set hold_text [dict get $hold_texts $hold_corner]
        if {[catch {
            set hold_product [written_hold $hold_plan \
                [constraints::read $hold_session $hold_plan $hold_text] D0]
        } message]} {
            record_fail constraints/hold/$hold_corner/session $message
            continue
        }
        expect_result constraints/hold/$hold_corner/edges_apart {hold_gap $hold_product} *

        if {[catch {
            set hold_references [hold_references cu_dff2_mb $hold_plan $hold_corner $hold_netlist]
        } message]} {
            record_fail constraints/hold/$hold_corner/reference $message
            continue
        }
        expect_result constraints/hold/$hold_corner/second_simulation {
            hold_misses product cu_dff2_mb $hold_plan $hold_corner $hold_netlist \
                $hold_product $hold_references
        } {}
        expect_result constraints/hold/$hold_corner/swap_caught {
            set hold_swapped [written_hold $hold_plan \
                [patched_read $hold_patch $hold_session $hold_plan $hold_text] D0]
            join [hold_misses swapped cu_dff2_mb $hold_plan $hold_corner $hold_netlist \
                $hold_swapped $hold_references] ", "
        } {rise earlier, fall later}
    }
}

# ============================================================================
# Pulse width against a second simulation
# ============================================================================

# Pulse run of every bit at the first slew of the delay grid. Even bits take
# a rising and odd bits a falling data edge, so one run holds both. A high
# pulse starts at the capture edge, after the data has moved in the low
# phase. A low pulse ends at the capture edge, and the data moves in the
# high phase before it, while the masters are closed.
proc pulse_job {name cell plan netlist side width} {
    set vdd     [dict get [plan::corner tt] vdd]
    set ramp    [expr {[lindex [dict get $plan slews] 0] * 1e-9 / 0.6}]
    set capture $::flop_capture
    if {$side eq "high"} {
        set clock [list 0.5e-9 $vdd 1.5e-9 0 $capture $vdd [expr {$capture + $width}] 0]
        set move  1.8e-9
    } else {
        set clock [list 0.5e-9 $vdd [expr {$capture - $width}] 0 $capture $vdd]
        set move  1.0e-9
    }
    set data [dict create]
    set bit 0
    foreach {output input} [constraints::registers $plan] {
        set new [expr {$bit % 2 ? 0 : $vdd}]
        dict set data $input [list [expr {$vdd - $new}] [list $move $new]]
        incr bit
    }
    return [flop_job $name $cell $plan tt $netlist $clock $data $ramp]
}

# Runs of a cell's high and low pulse at 1 ns for reference, 5% wider and
# 30% narrower than the widths given in ns. Returns the misses.
proc pulse_misses {cell plan netlist widths} {
    set vdd [dict get [plan::corner tt] vdd]
    set jobs {}
    foreach side {high low} {
        set width [expr {[dict get $widths $side] * 1e-9}]
        set runs [list reference 1e-9 wider [expr {1.05 * $width}] narrower [expr {0.70 * $width}]]
        foreach {run time} $runs {
            lappend jobs [pulse_job ${cell}_${side}_$run $cell $plan $netlist $side $time]
        }
    }
    set waves [pool::run $jobs 2 [file join $::scratch constraints pulse_$cell]]

    set misses {}
    foreach side {high low} {
        set delays {}
        foreach run {reference wider narrower} {
            set bit 0
            set runs {}
            foreach {output input} [constraints::registers $plan] {
                lappend runs [capture_delay [dict get $waves ${cell}_${side}_$run] $output $vdd \
                    [expr {$bit % 2 ? 0 : $vdd}]]
                incr bit
            }
            lappend delays $runs
        }
        set shown [lmap runs $delays {
            join [lmap delay $runs {
                expr {$delay < 0 ? "none" : [format %.1f [expr {$delay * 1e12}]]}
            }] /
        }]
        set width [format %.1f [expr {[dict get $widths $side] * 1e3}]]
        puts "      $cell $side pulse $width ps: [lindex $shown 1] ps 5% wider,\
              [lindex $shown 2] ps 30% narrower, reference [lindex $shown 0] ps"
        lappend misses {*}[pulse_verdict $side {*}$delays]
    }
    return $misses
}

expect_error constraints/pulse/no_netlist \
    {pulse_job missing cu_dff2_mb [dict get [plan::load char/cells] cu_dff2_mb] \
        build/tests/none/cu_dff2_mb.spice high 1e-9} {no extracted netlist*}

foreach cell {cu_dff2_mb cu_dff4_mb} {
    if {[catch {
        set pulse_plan   [dict get [plan::load char/cells] $cell]
        set clock_widths [pulse_widths lib/cutclock_typ_1p20V_25C.lib $cell \
            [dict get $pulse_plan clock]]
    } message]} {
        puts "FAIL  constraints/pulse/$cell: $message"
        incr failed
        continue
    }
    expect_result constraints/pulse/$cell \
        [list pulse_misses $cell $pulse_plan build/extracted/$cell.spice $clock_widths] {}
}

# ============================================================================
# Guided leakage points
# ============================================================================

# Each bit's hold nets follow that bit's data level, or its inverse
set guided [dict replace $two_bits supplies {VDD power VSS ground} holds {m D mb !D}]
set leakage [sessions::clocked_leakage_deck $guided 1.2]
expect_result constraints/nodeset_of_data \
    {expr {".nodeset v(xdut.m1)={1.2 * level_d1}" in $leakage}} 1
expect_result constraints/nodeset_of_inverse \
    {expr {".nodeset v(xdut.mb0)={1.2 * (1 - level_d0)}" in $leakage}} 1
expect_result constraints/one_point_per_state \
    {llength [lsearch -all -exact $leakage op]} 8
