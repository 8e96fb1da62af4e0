# ----------------------------------------------------------------------------
# test_constraints.tcl : cases of the setup, hold and pulse width bisection
# ----------------------------------------------------------------------------

foreach part {measure plan sessions constraints pool} {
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
    pulse_low_end_captures {low_rise: the bracket's low end captures}
    pulse_garbled          {*'1.2E-10x' for pulse_low_fall_width, which is no number}
    pulse_missing          {ngspice printed no value for pulse_high_fall_width}
} {
    expect_error constraints/$case [list read_case pulse $two_bits $case] $pattern
}
expect_error constraints/setup_low_end_captures \
    [list read_case setup $two_bits setup_low_end_captures] {g3p0: the bracket's low end captures}
expect_error constraints/no_log [list read_case pulse $two_bits nokit] {*no such file*}

# ============================================================================
# Greatest width over both data edges, in both orders
# ============================================================================

expect_result constraints/pulse_fall_larger \
    {dict get [read_case pulse $two_bits pulse_fall_larger] high} 2.60E-10
expect_result constraints/pulse_rise_larger \
    {dict get [read_case pulse $two_bits pulse_rise_larger] high} 2.60E-10
expect_result constraints/pulse_low_first_larger \
    {dict get [read_case pulse $two_bits pulse_fall_larger] low} 1.30E-10
expect_result constraints/pulse_low_second_larger \
    {dict get [read_case pulse $two_bits pulse_rise_larger] low} 1.30E-10

# ============================================================================
# Each bit's times reach its own data input and edge
# ============================================================================

# The case's times are 100 + 10 grid + 2 pass + bit ps. Bit 0 captures a
# one in pass 0 and bit 1 in pass 1, and rows run by clock slew. A hold case
# returns the data to its old level after capture, so the case that
# captures a one is timed on a falling data edge and fills the fall table.
# The hold log holds the times of the setup log.
foreach {kind data edge expected} {
    setup D0 rise {100 110 120 130}
    setup D0 fall {102 112 122 132}
    setup D1 fall {101 111 121 131}
    setup D1 rise {103 113 123 133}
    hold  D0 fall {100 110 120 130}
    hold  D0 rise {102 112 122 132}
    hold  D1 rise {101 111 121 131}
    hold  D1 fall {103 113 123 133}
} {
    expect_result constraints/${kind}_$data$edge \
        [list apply {{kind data edge} {
            set result [read_case $kind $::two_bits ${kind}_two_bits]
            lmap value [concat {*}[dict get $result $data $edge]] {expr {round($value * 1e12)}}
        }} $kind $data $edge] $expected
}

# ============================================================================
# Push-out against the reference delay
# ============================================================================

# The judge's own lines run on an output that crosses half the supply a
# given delay after capture, with a reference delay of 100 ps. Just under
# 10% more must pass and just over must not.
proc judge_case {plan name delay} {
    set times   [constraints::times]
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
    set times   [dict create first 0.5e-9 fall 1.7e-9 capture 3.2e-9 check 4.69e-9 stop 4.7e-9]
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
        "let every = [constraints::verdict 2 every]" "let any = [constraints::verdict 2 any]" \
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
