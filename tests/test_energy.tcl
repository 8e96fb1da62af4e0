# ----------------------------------------------------------------------------
# test_energy.tcl : internal energy convention and the clock pin's energy
# ----------------------------------------------------------------------------

foreach part {measure plan sessions constraints liberty pool} {
    source [file join $root char $part.tcl]
}

set energy_cases  [file join $root tests cases energy]
set energy_folder [file join $scratch energy]
file mkdir $energy_folder

# Largest ratio of the greater to the smaller edge of cu_inv_x1 at any
# grid point, and largest share by which a figure may differ from its
# second simulation and from the group charge bench
set energy_balance      1.15
set energy_second_share 0.10
set energy_bench_share  0.15

# ============================================================================
# Liberty reading
# ============================================================================

# Index of the brace that closes the one at open
proc energy_close {text open} {
    set depth 0
    set length [string length $text]
    for {set index $open} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $index
                }
            }
        }
    }
    error "a group opened at character $open is not closed"
}

# Body of the first group of a kind and name inside text
proc energy_group {text kind name} {
    set pattern [format {(^|\s)%s \(%s\) \{} $kind $name]
    if {![regexp -indices $pattern $text found]} {
        error "no group $kind ($name)"
    }
    set open [lindex $found 1]
    return [string range $text [expr {$open + 1}] [expr {[energy_close $text $open] - 1}]]
}

# Numbers of a quoted list, each checked
proc energy_numbers {text} {
    set result {}
    foreach word [split [string map {\" "" \\ "" \n ""} $text] ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} {
            error "'$word' is no number"
        }
        lappend result $word
    }
    return $result
}

# Bodies of every group of a kind and name inside text, in their order
proc energy_groups {text kind name} {
    set pattern [format {(^|\s)%s \(%s\) \{} $kind $name]
    set bodies {}
    set start 0
    while {[regexp -indices -start $start $pattern $text found]} {
        set open  [lindex $found 1]
        set close [energy_close $text $open]
        lappend bodies [string range $text [expr {$open + 1}] [expr {$close - 1}]]
        set start $close
    }
    return $bodies
}

# Table KIND of the internal power of a pin, as index_1, index_2 (empty for
# a pin's own table) and rows, in library units. The group is the one whose
# when is the given condition, or the one without a when.
proc energy_table {path cell pin kind {when ""}} {
    set text [measure::read_text $path]
    if {[catch {
        set body  [energy_group $text cell $cell]
        set body  [energy_group $body pin $pin]
        set found {}
        foreach group [energy_groups $body internal_power {}] {
            set condition ""
            regexp {when : "([^"]*)";} $group -> condition
            if {$condition eq $when} {
                lappend found $group
            }
        }
        if {[llength $found] != 1} {
            error "[llength $found] internal_power groups with when '$when'"
        }
        set table [energy_group [lindex $found 0] $kind {[^)]*}]
    } message]} {
        error "$path has no $kind of $cell pin $pin: $message"
    }
    set result [dict create index_2 {}]
    foreach key {index_1 index_2} {
        if {[regexp "$key \\((\[^)]*)\\)" $table -> list]} {
            dict set result $key [energy_numbers $list]
        }
    }
    if {![regexp {values \(([^)]*)\)} $table -> values]} {
        error "$path gives no values for $kind of $cell pin $pin"
    }
    set columns [expr {max(1, [llength [dict get $result index_2]])}]
    set numbers [energy_numbers $values]
    set rows {}
    for {set index 0} {$index < [llength $numbers]} {incr index $columns} {
        lappend rows [lrange $numbers $index [expr {$index + $columns - 1}]]
    }
    if {[llength $rows] != [llength [dict get $result index_1]]} {
        error "$path gives [llength $rows] rows for $kind of $cell pin $pin"
    }
    dict set result rows $rows
    return $result
}

# Figure of a pin's own table at a slew in ns, between two of its points.
# A slew outside the table is refused rather than extrapolated.
proc energy_at_slew {table slew} {
    set slews  [dict get $table index_1]
    set values [lmap row [dict get $table rows] {lindex $row 0}]
    if {$slew < [lindex $slews 0] || $slew > [lindex $slews end]} {
        error "slew $slew ns lies outside the table from [lindex $slews 0] to [lindex $slews end] ns"
    }
    for {set index 1} {$index < [llength $slews]} {incr index} {
        set low  [lindex $slews [expr {$index - 1}]]
        set high [lindex $slews $index]
        if {$slew <= $high} {
            set share [expr {($slew - $low) / ($high - $low)}]
            set first [lindex $values [expr {$index - 1}]]
            return [expr {$first + $share * ([lindex $values $index] - $first)}]
        }
    }
    return [lindex $values end]
}

# ============================================================================
# Judges
# ============================================================================

# Both edges of every grid point non-negative, and the greater within
# limit times the smaller
proc energy_split {rise fall limit} {
    foreach up $rise down $fall {
        foreach value [list $up $down] {
            if {![string is double -strict $value]} {
                error "energy '$value' is no number"
            }
            if {$value < 0} {
                error "an edge has negative energy $value"
            }
        }
        if {max($up, $down) > $limit * min($up, $down)} {
            error "rise $up and fall $down differ by more than a ratio of $limit"
        }
    }
    return balanced
}

proc energy_agreement {figure reference share} {
    foreach value [list $figure $reference] {
        if {![string is double -strict $value]} {
            error "energy '$value' is no number"
        }
    }
    if {abs($figure - $reference) > $share * abs($reference)} {
        error "[format %.4g $figure] is not within [expr {round(100 * $share)}]% of [format %.4g $reference]"
    }
    return agree
}

# ============================================================================
# Convention on hand-made currents
# ============================================================================

# One window from 1 to 2 ns. VDD draws 2 fC over and above a steady 1 nA,
# and VSS returns 4 fC, each as a block of 0.3 ns of charge.
set energy_times {0 1e-9 1.3e-9 1.4e-9 1.6e-9 1.7e-9 2e-9 3e-9}
proc energy_block {charge steady} {
    set level [expr {$charge / 0.3e-9}]
    return [lmap share {0 0 0 1 1 0 0 0} {expr {$steady + $share * $level}}]
}
set energy_waves [dict create time $energy_times \
    i(vvdd) [energy_block -2e-15 -1e-9] i(vvss) [energy_block 4e-15 1e-9]]

expect_result energy/convention/mean {
    format %.4g [sessions::edge_energy $energy_times $energy_waves {i(vvdd) 1.2} {i(vvss)} 1.2 1e-9 2e-9]
} 3.6e-15

# The same charges through the other rails give the same figure
expect_result energy/convention/mean_reversed {
    set energy_reversed [dict create time $energy_times \
        i(vvdd) [energy_block -4e-15 0] i(vvss) [energy_block 2e-15 0]]
    format %.4g [sessions::edge_energy $energy_times $energy_reversed {i(vvdd) 1.2} {i(vvss)} 1.2 1e-9 2e-9]
} 3.6e-15

# A load's current of 1 uA at the end of the window, from 1.9 ns, adds its
# 0.05 fC to the charge drawn and is not taken for leakage
expect_result energy/convention/tail {
    set energy_tail_times {0 1e-9 1.3e-9 1.4e-9 1.6e-9 1.7e-9 1.9e-9 2e-9 3e-9}
    set energy_tail [dict create time $energy_tail_times \
        i(vvdd) [lmap value [linsert [energy_block -2e-15 -1e-9] 6 -1e-9] tail {0 0 0 0 0 0 0 -1e-6 -1e-6} {
            expr {$value + $tail}
        }] \
        i(vvss) [linsert [energy_block 4e-15 1e-9] 6 1e-9]]
    format %.4g [sessions::edge_energy $energy_tail_times $energy_tail {i(vvdd) 1.2} {i(vvss)} 1.2 1e-9 2e-9]
} 3.63e-15

# The same blocks one window later, from 2 to 3 ns, after a previous edge
# whose load returns 1 uA more into VSS until the window starts. Taken
# from the stretch before the window, that current would count as 1 fC
# of leakage and the edge would give 3.0 fJ. Taken from the quiet lead-in
# that ends at 1 ns, it counts for nothing and the edge gives 3.6 fJ.
set energy_late_times {0 1e-9 1.8e-9 2e-9 2.0001e-9 2.3e-9 2.4e-9 2.6e-9 2.7e-9 3e-9 4e-9}
set energy_late [dict create time $energy_late_times \
    i(vvdd) [lmap share {0 0 0 0 0 0 1 1 0 0 0} {expr {-1e-9 - $share * 2e-15 / 0.3e-9}}] \
    i(vvss) [lmap share {0 0 0 0 0 0 1 1 0 0 0} tail {0 0 1 1 0 0 0 0 0 0 0} {
        expr {1e-9 + $tail * 1e-6 + $share * 4e-15 / 0.3e-9}
    }]]
expect_result energy/convention/quiet_lead_in {
    format %.3g [sessions::edge_energy $energy_late_times $energy_late {i(vvdd) 1.2} {i(vvss)} 1.2 \
        2e-9 3e-9 1e-9]
} 3.6e-15
expect_result energy/convention/quiet_own_start {
    format %.3g [sessions::edge_energy $energy_late_times $energy_late {i(vvdd) 1.2} {i(vvss)} 1.2 \
        2e-9 3e-9]
} 3e-15

expect_error energy/convention/no_ground {
    sessions::edge_energy $energy_times $energy_waves {i(vvdd) 1.2} {} 1.2 1e-9 2e-9
} {internal energy needs a power and a ground supply}

expect_error energy/convention/missing_column {
    sessions::edge_energy $energy_times $energy_waves {i(vvdd) 1.2} {i(vvssx)} 1.2 1e-9 2e-9
} {*i(vvssx)*not known*}

# ============================================================================
# Arc energy less the pin's own
# ============================================================================

expect_result energy/less_pin/rows {
    lmap row [sessions::less_pin {{3e-15 4e-15} {5e-15 6e-15}} {1e-15 2e-15}] {
        lmap value $row {format %.3g $value}
    }
} {{2e-15 3e-15} {3e-15 4e-15}}

expect_error energy/less_pin/short {
    sessions::less_pin {{3e-15 4e-15} {5e-15 6e-15}} {1e-15}
} {2 rows of arc energy against 1 figures of the pin}

expect_error energy/less_pin/garbled_pin {
    sessions::less_pin {{3e-15 4e-15}} {1e-1x}
} {pin energy '1e-1x' is no number}

expect_error energy/less_pin/garbled_arc {
    sessions::less_pin {{3e-15 nan}} {1e-15}
} {arc energy 'nan' is no number}

# ============================================================================
# Sign of every energy
# ============================================================================

expect_result energy/sign/smallest_positive {
    sessions::check_energies "Y rise" {{1e-15 2e-15} {3e-15 1e-21}}
} {}
expect_error energy/sign/zero {
    sessions::check_energies "Y rise" {{1e-15 2e-15} {3e-15 0.0}}
} {Y rise is 0.0 J at slew 1 and load 1 of the grid, not positive}
expect_error energy/sign/negative_first {
    sessions::check_energies "Y fall" {{-1e-21 2e-15} {3e-15 4e-15}}
} {Y fall is -1e-21 J at slew 0 and load 0 of the grid, not positive}
expect_error energy/sign/garbled {
    sessions::check_energies "Y fall" {{1e-15 2e-15x}}
} {Y fall '2e-15x' is no number}

# ============================================================================
# Clock session on hand-made waveforms
# ============================================================================

# A clocked cell of one bit with two slews. Each measured window holds one
# block of charge from VDD and one into VSS, 0.1 ns after its edge. With
# the data low, the rise draws 1 fC and returns 3 fC and the fall draws
# 6 fC and returns none. With the data high, the rise draws 2 fC and
# returns 4 fC and the fall draws 6 fC and returns 2 fC. At 1.2 V the
# rise is 2.4 fJ and 3.6 fJ and the fall 3.6 fJ and 4.8 fJ, so the mean is
# 3.0 fJ on the rise and 4.2 fJ on the fall. Each level keeps its own
# figures, and the rise with the data held low is 2.4 fJ.
set energy_clock_plan [dict create supplies {VDD power VSS ground} inputs {LCK D0} \
    outputs {Q0 IQ0} clock LCK registers {IQ0 D0} slews {0.06 0.12} loads {0.001 0.01} \
    settle_ns 1.0]
set energy_clock_charges {
    {0 rise} {1e-15 3e-15}  {0 fall} {6e-15 0}
    {1 rise} {2e-15 4e-15}  {1 fall} {6e-15 2e-15}
}

# Writes the session's waveform file on a 1 ps grid. change gives times
# in ps at which Q0 is moved to a level, as a list of time and volts.
proc energy_clock_waves {path plan vdd {change {}}} {
    set pulses [sessions::clock_pulses $plan]
    set end    [expr {round([dict get $pulses end] * 1e12) + 20}]
    set clock  [lrepeat [expr {$end + 1}] 0.0]
    set output [lrepeat [expr {$end + 1}] 0.0]
    set drawn  [lrepeat [expr {$end + 1}] 0.0]
    set taken  [lrepeat [expr {$end + 1}] 0.0]

    foreach pulse [dict get $pulses pulses] {
        set rise   [expr {round([dict get $pulse rise] * 1e12)}]
        set ramp   [expr {round([dict get $pulse ramp] * 1e12)}]
        set window [expr {round([dict get $pulse window] * 1e12)}]
        set level  [dict get $pulse level]
        for {set step 0} {$step <= $window + $ramp} {incr step} {
            set share [expr {$step < $ramp ? double($step) / $ramp : 1.0}]
            if {$step > $window} {
                set share [expr {1.0 - double($step - $window) / $ramp}]
            }
            lset clock [expr {$rise + $step}] [expr {$share * $vdd}]
        }
        if {$level} {
            for {set step [expr {$rise + $ramp}]} {$step <= $end} {incr step} {
                lset output $step $vdd
            }
        }
        if {![dict get $pulse measured]} {
            continue
        }
        foreach edge {rise fall} begin [list $rise [expr {$rise + $window}]] {
            lassign [dict get $::energy_clock_charges "$level $edge"] power ground
            for {set step 100} {$step <= 300} {incr step} {
                lset drawn [expr {$begin + $step}] [expr {-$power / 201e-12}]
                lset taken [expr {$begin + $step}] [expr {$ground / 201e-12}]
            }
        }
    }
    foreach {time volts} $change {
        lset output $time $volts
    }

    set lines [list "time v(lck) v(q0) i(vvdd) i(vvss)"]
    for {set step 0} {$step <= $end} {incr step} {
        lappend lines [format "%.12g %.6g %.6g %.6g %.6g" [expr {$step * 1e-12}] \
            [lindex $clock $step] [lindex $output $step] [lindex $drawn $step] [lindex $taken $step]]
    }
    measure::write_text $path [join $lines "\n"]\n
}

proc energy_read_clock {name {change {}}} {
    set folder [file join $::energy_folder clock_$name]
    file mkdir $folder
    energy_clock_waves [file join $folder session.txt] $::energy_clock_plan 1.2 $change
    set result [sessions::read_clock $::energy_clock_plan 1.2 $folder session]
    return [dict map {key values} $result {
        if {$key in {low high}} {
            dict map {edge figures} $values {lmap value $figures {format %.4g $value}}
        } else {
            lmap value $values {format %.4g $value}
        }
    }]
}

expect_result energy/clock/mean_of_levels {energy_read_clock normal} \
    {rise {3e-15 3e-15} low {rise {2.4e-15 2.4e-15} fall {3.6e-15 3.6e-15}} high {rise {3.6e-15 3.6e-15} fall {4.8e-15 4.8e-15}} fall {4.2e-15 4.2e-15} low_rise {2.4e-15 2.4e-15}}

# Time in ps 0.4 ns after the rise of the second measured pulse with the
# data low, past that edge's charge block
proc energy_inside {} {
    set pulse [lindex [dict get [sessions::clock_pulses $::energy_clock_plan] pulses] 2]
    return [expr {round([dict get $pulse rise] * 1e12) + 400}]
}

# Q0 may stray 10% of the supply, 0.12 V, inside a window
expect_result energy/clock/output_just_inside {
    dict size [energy_read_clock inside [list [energy_inside] 0.1199]]
} 5
expect_error energy/clock/output_just_outside {
    energy_read_clock outside [list [energy_inside] 0.1201]
} {Q0 moved at a clock rise with the data held at 0: output is at 0.1201 V*}

expect_error energy/clock/missing {
    sessions::read_clock $energy_clock_plan 1.2 [file join $energy_folder absent] session
} {no waveform file*}

expect_error energy/clock/garbled {
    set energy_garbled [file join $energy_folder clock_garbled]
    file mkdir $energy_garbled
    energy_clock_waves [file join $energy_garbled session.txt] $energy_clock_plan 1.2
    set energy_text [measure::read_text [file join $energy_garbled session.txt]]
    measure::write_text [file join $energy_garbled session.txt] \
        [regsub {\n(1e-10 \S+ \S+ \S+) \S+} $energy_text "\n\\1 -4.0e-0x"]
    sessions::read_clock $energy_clock_plan 1.2 $energy_garbled session
} {*'-4.0e-0x', which is no number*}

# A clock stuck high leaves the first window without a crossing
expect_error energy/clock/stuck_high {
    set energy_stuck [file join $energy_folder clock_stuck]
    file mkdir $energy_stuck
    energy_clock_waves [file join $energy_stuck session.txt] $energy_clock_plan 1.2
    set energy_lines [split [string trimright [measure::read_text [file join $energy_stuck session.txt]]] "\n"]
    set energy_lines [lmap line $energy_lines {
        if {[string is double -strict [lindex $line 0]]} {lset line 1 1.2}
        set line
    }]
    measure::write_text [file join $energy_stuck session.txt] [join $energy_lines "\n"]\n
    sessions::read_clock $energy_clock_plan 1.2 $energy_stuck session
} {no rise crossing*}

# ============================================================================
# Liberty of the clock pin
# ============================================================================

# Each data level has its group. The levels' figures differ in both
# orders between the two slews, so a swap of the groups shows. A cell of
# one bit has no states of mixed data.
set energy_clock_levels {clock {
    rise {3e-15 3.1e-15} fall {4.2e-15 4e-15}
    low  {rise {2e-15 4.1e-15} fall {4.4e-15 3.5e-15}}
    high {rise {4e-15 2.1e-15} fall {4e-15 4.5e-15}}
}}
expect_result energy/liberty/clock_power {
    string trim [join [liberty::clock_power $energy_clock_plan $energy_clock_levels] "\n"]
} {internal_power () \{
        when : "D0";
        rise_power (pin_energy_2) \{
          index_1 ("0.06, 0.12");
          values ("0.004, 0.0021");
        \}
        fall_power (pin_energy_2) \{
          index_1 ("0.06, 0.12");
          values ("0.004, 0.0045");
        \}
      \}
      internal_power () \{
        when : "!D0";
        rise_power (pin_energy_2) \{
          index_1 ("0.06, 0.12");
          values ("0.002, 0.0041");
        \}
        fall_power (pin_energy_2) \{
          index_1 ("0.06, 0.12");
          values ("0.0044, 0.0035");
        \}
      \}}

# The states of mixed data of a wider cell take the mean, under a condition
# that shares no state with the other two
expect_result energy/liberty/clock_power_bits {
    set plan [dict replace $energy_clock_plan registers {IQ0 D0 IQ1 D1 IQ2 D2}]
    set lines [liberty::clock_power $plan $energy_clock_levels]
    set mixed [lsearch -exact $lines {        when : "(D0|D1|D2)&(!D0|!D1|!D2)";}]
    list [lsearch -all -inline $lines {*when*}] [lindex $lines [expr {$mixed + 3}]]
} {{{        when : "D0&D1&D2";} {        when : "!D0&!D1&!D2";} {        when : "(D0|D1|D2)&(!D0|!D1|!D2)";}} {          values ("0.003, 0.0031");}}

expect_error energy/liberty/clock_power_no_level {
    liberty::clock_power $energy_clock_plan {clock {rise {3e-15 3.1e-15} fall {4.2e-15 4e-15}}}
} {no clock rise energy with the data held high}

expect_error energy/liberty/clock_power_short {
    liberty::clock_power $energy_clock_plan [dict create clock [dict replace \
        [dict get $energy_clock_levels clock] high {rise {3e-15} fall {4.2e-15 4e-15}}]]
} {the clock's rise energy has 1 figures for 2 slews}

expect_error energy/liberty/clock_power_missing {
    liberty::clock_power $energy_clock_plan {pulse {high 1e-10 low 1e-10}}
} {*clock*not known*}

# ============================================================================
# Reading the Liberty files
# ============================================================================

set energy_typ  lib/cutclock_typ_1p20V_25C.lib
set energy_slow lib/cutclock_slow_1p08V_125C.lib
set energy_old  [file join $energy_cases old_typ.lib]

expect_result energy/table/pin {
    dict get [energy_table [file join $energy_cases tables.lib] cu_tick CK rise_power] rows
} {0.003 0.0031 0.0035}
expect_result energy/table/arc {
    dict get [energy_table [file join $energy_cases tables.lib] cu_tick Q fall_power] rows
} {{0.001 0.002} {0.003 0.004}}
expect_error energy/table/no_pin_power {
    energy_table [file join $energy_cases tables.lib] cu_tick D rise_power
} {*has no rise_power of cu_tick pin D*}
expect_error energy/table/garbled {
    energy_table [file join $energy_cases tables.lib] cu_tick Q rise_power
} {*'0.00x2' is no number*}
expect_error energy/table/short {
    energy_table [file join $energy_cases tables.lib] cu_tick CK fall_power
} {*gives 2 rows for fall_power of cu_tick pin CK}
# A pin of several groups gives the one of the asked condition, in any
# order of the groups, and refuses a condition that two groups share
foreach {case when expected} {
    high  D0&D1     {0.006 0.0061}
    low   !D0&!D1   {0.002 0.0021}
    plain {}        {0.004 0.0041}
} {
    expect_result energy/table/when_$case [list apply {{when} {
        dict get [energy_table [file join $::energy_cases tables.lib] cu_levels CK rise_power $when] rows
    }} $when] $expected
}
expect_error energy/table/when_absent {
    energy_table [file join $energy_cases tables.lib] cu_levels CK rise_power D0
} {*0 internal_power groups with when 'D0'}
expect_error energy/table/when_twice {
    energy_table [file join $energy_cases tables.lib] cu_levels CKB rise_power D0
} {*2 internal_power groups with when 'D0'}
expect_error energy/table/missing_file {
    energy_table [file join $energy_cases absent.lib] cu_tick CK rise_power
} {*absent.lib*}

set energy_ramp [dict create index_1 {0.0186 0.0966 0.3294} rows {1.0 2.0 4.0}]
expect_result energy/slew/at_point {energy_at_slew $energy_ramp 0.0966} 2.0
expect_result energy/slew/between   {format %.4f [energy_at_slew $energy_ramp 0.2130]} 3.0000
expect_result energy/slew/first     {energy_at_slew $energy_ramp 0.0186} 1.0
expect_error  energy/slew/below     {energy_at_slew $energy_ramp 0.0185} {slew 0.0185 ns lies outside*}
expect_error  energy/slew/above     {energy_at_slew $energy_ramp 0.3295} {slew 0.3295 ns lies outside*}

# ============================================================================
# Split of cu_inv_x1
# ============================================================================

expect_result energy/split/at_limit        {energy_split {1.0 0.5} {1.15 0.5} 1.15} balanced
expect_error  energy/split/past_limit_fall {energy_split {1.0} {1.1501} 1.15} {rise 1.0 and fall 1.1501 differ*}
expect_error  energy/split/past_limit_rise {energy_split {1.1501} {1.0} 1.15} {rise 1.1501 and fall 1.0 differ*}
expect_result energy/split/zero            {energy_split {0.0} {0.0} 1.15} balanced
expect_error  energy/split/negative        {energy_split {1.0} {-1e-9} 1.15} {an edge has negative energy -1e-9}
expect_error  energy/split/garbled         {energy_split {1.0} {1.0x} 1.15} {energy '1.0x' is no number}

foreach {corner path} [list tt $energy_typ ss $energy_slow] {
    expect_result energy/split/cu_inv_x1_$corner {
        energy_split [concat {*}[dict get [energy_table $path cu_inv_x1 Y rise_power] rows]] \
            [concat {*}[dict get [energy_table $path cu_inv_x1 Y fall_power] rows]] $energy_balance
    } balanced
}

# The typical Liberty file as committed before the convention of
# specification section 7.5, whose falling edges are negative
expect_error energy/split/cu_inv_x1_old {
    energy_split [concat {*}[dict get [energy_table $energy_old cu_inv_x1 Y rise_power] rows]] \
        [concat {*}[dict get [energy_table $energy_old cu_inv_x1 Y fall_power] rows]] $energy_balance
} {an edge has negative energy -0.000519025}

# ============================================================================
# Second simulations
# ============================================================================

# Q0 of cu_dff2_mb falls at the rising LCK at tt, at the reference point of
# 0.0966 ns and 0.0125 pF. The deck clocks a period of 6 ns with a pulse
# source, and its windows run from 50 ps before each rising edge for
# 2.5 ns. The clock pin's own energy is the mean of the second edge, all
# data low, and the sixth, all data high. Q0 rises at the third edge and
# falls at the fourth. The clock's falls at 4 ns, all data low, and at
# 28 ns, all data high, give its falling edge at each level. Leakage is
# left in, under 0.01 fJ a window at tt.
set energy_second {
    {* second simulation of the falling Q0 of cu_dff2_mb}
    {vvdd  vdd  0 {vdd}}
    {vvddc vddc 0 {vdd}}
    {vvss  vss  0 0}
    {vck   ck   0 0}
    {.param ramp = 0.0966n / 0.6}
    {vlck  lck  0 pulse(0 {vdd} 1n {ramp} {ramp} {3n - ramp} 6n)}
    {vd0   d0   0 pwl(0 0 10.5n 0 10.6n {vdd} 16.5n {vdd} 16.6n 0 22.5n 0 22.6n {vdd})}
    {vd1   d1   0 pwl(0 0 22.5n 0 22.6n {vdd})}
    {xdut  ck lck vddc d0 d1 q0 q1 vdd vss cu_dff2_mb}
    {cq0   q0   0 12.5f}
    {cq1   q1   0 1f}
    {.tran 1p 34n 0 10p}
    {.meas tran low_vdd   integ i(vvdd)  from=6.95n  to=9.45n}
    {.meas tran low_vddc  integ i(vvddc) from=6.95n  to=9.45n}
    {.meas tran low_vss   integ i(vvss)  from=6.95n  to=9.45n}
    {.meas tran fall_vdd  integ i(vvdd)  from=18.95n to=21.45n}
    {.meas tran fall_vddc integ i(vvddc) from=18.95n to=21.45n}
    {.meas tran fall_vss  integ i(vvss)  from=18.95n to=21.45n}
    {.meas tran high_vdd  integ i(vvdd)  from=30.95n to=33.45n}
    {.meas tran high_vddc integ i(vvddc) from=30.95n to=33.45n}
    {.meas tran high_vss  integ i(vvss)  from=30.95n to=33.45n}
    {.meas tran lowfall_vdd   integ i(vvdd)  from=3.95n  to=6.45n}
    {.meas tran lowfall_vddc  integ i(vvddc) from=3.95n  to=6.45n}
    {.meas tran lowfall_vss   integ i(vvss)  from=3.95n  to=6.45n}
    {.meas tran highfall_vdd  integ i(vvdd)  from=27.95n to=30.45n}
    {.meas tran highfall_vddc integ i(vvddc) from=27.95n to=30.45n}
    {.meas tran highfall_vss  integ i(vvss)  from=27.95n to=30.45n}
    {.meas tran low_fc  param='(low_vss - low_vdd - low_vddc) * 1e15'}
    {.meas tran lowfall_fc  param='(lowfall_vss - lowfall_vdd - lowfall_vddc) * 1e15'}
    {.meas tran highfall_fc param='(highfall_vss - highfall_vdd - highfall_vddc) * 1e15'}
    {.meas tran fall_fc param='(fall_vss - fall_vdd - fall_vddc) * 1e15'}
    {.meas tran high_fc param='(high_vss - high_vdd - high_vddc) * 1e15'}
    {.meas tran q0_rest find v(q0) at=9.4n}
    {.meas tran q0_fall find v(q0) at=21.4n}
    {.meas tran q1_high find v(q1) at=33.4n}
    {.end}
}

expect_result energy/second/agreement_cases {
    list [energy_agreement 1.0999 1.0 0.10] [energy_agreement 0.9001 1.0 0.10]
} {agree agree}
expect_error energy/second/past_above {energy_agreement 1.1001 1.0 0.10} {1.1 is not within 10% of 1}
expect_error energy/second/past_below {energy_agreement 0.8999 1.0 0.10} {0.8999 is not within 10% of 1}
expect_error energy/second/garbled    {energy_agreement 1.0 1.0x 0.10} {energy '1.0x' is no number}

if {[catch {
    set energy_supply [dict get [plan::corner tt] vdd]
    set energy_prints [run_bench energy_second $energy_second tt build/extracted/cu_dff2_mb.spice \
        {low_fc fall_fc high_fc lowfall_fc highfall_fc q0_rest q0_fall q1_high}]
    foreach {name rail} [list q0_rest 0 q0_fall 0 q1_high $energy_supply] {
        if {abs([dict get $energy_prints $name] - $rail) > 0.01 * $energy_supply} {
            error "$name is [dict get $energy_prints $name] V, not at its rail of $rail V"
        }
    }
    set energy_own [expr {0.25 * $energy_supply * \
        ([dict get $energy_prints low_fc] + [dict get $energy_prints high_fc])}]
    set energy_simulated [expr {0.5 * $energy_supply * [dict get $energy_prints fall_fc] \
        - $energy_own - 0.5 * 12.5 * $energy_supply * $energy_supply}]
    set energy_fall [energy_table $energy_typ cu_dff2_mb Q0 fall_power]
    set energy_rise [energy_table $energy_typ cu_dff2_mb Q0 rise_power]
    set energy_listed [expr {[lindex [dict get $energy_fall rows] 1 1] * 1e3}]
    set energy_other  [expr {[lindex [dict get $energy_rise rows] 1 1] * 1e3}]
} message]} {
    puts "FAIL  energy/second/simulation: $message"
    incr failed
} else {
    puts "      falling Q0 of cu_dff2_mb at tt: [format %.3f $energy_simulated] fJ simulated,\
        [format %.3f $energy_listed] fJ in the Liberty file, clock pin [format %.3f $energy_own] fJ"
    expect_result energy/second/fall {
        energy_agreement $energy_listed $energy_simulated $energy_second_share
    } agree

    # The rising edge of the same point, and the falling one doubled, must
    # both be refused
    expect_error energy/second/swapped_edge {
        energy_agreement $energy_other $energy_simulated $energy_second_share
    } {*is not within 10% of*}
    expect_error energy/second/doubled {
        energy_agreement [expr {2 * $energy_listed}] $energy_simulated $energy_second_share
    } {*is not within 10% of*}
}

# The clock pin's energy at each data level against the same deck. The
# levels' rising edges lie about 11% apart, so they are held to 5%, which
# refuses the other level's figure.
set energy_level_share 0.05
if {[catch {
    set energy_levels [dict create]
    foreach {level when} {low !D0&!D1 high D0&D1} {
        foreach {edge charge} [list rise ${level}_fc fall ${level}fall_fc] {
            dict set energy_levels $level $edge simulated \
                [expr {0.5 * $energy_supply * [dict get $energy_prints $charge]}]
            dict set energy_levels $level $edge listed [expr {1e3 * [energy_at_slew \
                [energy_table $energy_typ cu_dff2_mb LCK ${edge}_power $when] 0.0966]}]
        }
    }
} message]} {
    puts "FAIL  energy/second/levels: $message"
    incr failed
} else {
    dict for {level edges} $energy_levels {
        dict for {edge figures} $edges {
            puts "      LCK $edge of cu_dff2_mb at tt with the data $level:\
                [format %.3f [dict get $figures simulated]] fJ simulated,\
                [format %.3f [dict get $figures listed]] fJ in the Liberty file"
            expect_result energy/second/clock_${level}_$edge [list energy_agreement \
                [dict get $figures listed] [dict get $figures simulated] $energy_level_share] agree
        }
    }
    expect_error energy/second/clock_levels_swapped {
        energy_agreement [dict get $energy_levels low rise listed] \
            [dict get $energy_levels high rise simulated] $energy_level_share
    } {*is not within 5% of*}
    expect_error energy/second/clock_levels_swapped_back {
        energy_agreement [dict get $energy_levels high rise listed] \
            [dict get $energy_levels low rise simulated] $energy_level_share
    } {*is not within 5% of*}
    expect_error energy/second/clock_level_doubled {
        energy_agreement [expr {2 * [dict get $energy_levels high rise listed]}] \
            [dict get $energy_levels high rise simulated] $energy_level_share
    } {*is not within 5% of*}
}

# The falling Y of cu_inv_x1 at tt at its reference point of 0.0966 ns and
# 0.0234 pF, in a window from 50 ps before the input's rise for 4 ns. Its
# rise at that point lies only 7% below it, so this case does not tell a
# swapped edge, which the clocked edge above does.
set energy_inverter {
    {* second simulation of the falling Y of cu_inv_x1}
    {vvdd vdd 0 {vdd}}
    {vvss vss 0 0}
    {.param ramp = 0.0966n / 0.6}
    {va   a   0 pulse(0 {vdd} 1n {ramp} {ramp} {4n - ramp} 10n)}
    {xdut a y vdd vss cu_inv_x1}
    {cy   y   0 23.4f}
    {.tran 1p 10n 0 1p}
    {.meas tran fall_vdd integ i(vvdd) from=0.95n to=4.95n}
    {.meas tran fall_vss integ i(vvss) from=0.95n to=4.95n}
    {.meas tran fall_fc param='(fall_vss - fall_vdd) * 1e15'}
    {.meas tran y_low find v(y) at=4.9n}
    {.end}
}

if {[catch {
    set energy_supply [dict get [plan::corner tt] vdd]
    set energy_prints [run_bench energy_inverter $energy_inverter tt build/extracted/cu_inv_x1.spice \
        {fall_fc y_low}]
    if {abs([dict get $energy_prints y_low]) > 0.01 * $energy_supply} {
        error "Y is at [dict get $energy_prints y_low] V, not at its rail of 0 V"
    }
    set energy_simulated [expr {0.5 * $energy_supply * [dict get $energy_prints fall_fc] \
        - 0.5 * 23.4 * $energy_supply * $energy_supply}]
    set energy_listed [expr {1e3 * [lindex [dict get [energy_table $energy_typ cu_inv_x1 Y fall_power] rows] 1 1]}]
} message]} {
    puts "FAIL  energy/second/inverter: $message"
    incr failed
} else {
    puts "      falling Y of cu_inv_x1 at tt: [format %.3f $energy_simulated] fJ simulated,\
        [format %.3f $energy_listed] fJ in the Liberty file"
    expect_result energy/second/inverter_fall {
        energy_agreement $energy_listed $energy_simulated $energy_second_share
    } agree
    expect_error energy/second/inverter_doubled {
        energy_agreement [expr {2 * $energy_listed}] $energy_simulated $energy_second_share
    } {*is not within 10% of*}
}

# ============================================================================
# Clock pin of cu_dff4_mb against the group charge bench
# ============================================================================

# benches/group_charge.sp with the supplies of cu_dff4_mb on sources of
# their own, so that the slice's share of each edge is measured apart from
# the driver's. The data is held at level, and the windows are the bench's.
# LCK's transition is measured at the third rising edge, in the window.
proc energy_group_deck {lines level vdd} {
    set slice [lsearch -regexp $lines {^x\S*\s.*\scu_dff4_mb\s*$}]
    if {$slice < 0} {
        error "the bench holds no cu_dff4_mb"
    }
    set data [lsearch -regexp $lines {^vd\s+d\s+0\s+0\s*$}]
    if {$data < 0} {
        error "the bench holds no data source vd at 0"
    }
    set windows {}
    foreach edge {rise fall} {
        set line [lsearch -inline -regexp $lines "^\\.meas\\s+tran\\s+vdd_$edge\\s"]
        if {![regexp {from=(\S+)\s+to=(\S+)} $line -> from to]} {
            error "the bench gives no window of the $edge"
        }
        dict set windows $edge [list $from $to]
    }

    set words [lmap word [regexp -all -inline {\S+} [lindex $lines $slice]] {
        expr {$word in {vdd vddc vss} ? "${word}_slice" : $word}
    }]
    lset lines $slice [join $words]
    lset lines $data "vd d 0 [expr {$level * $vdd}]"
    set lines [linsert $lines [expr {$slice + 1}] \
        "vvdd_slice  vdd_slice  0 $vdd" \
        "vvddc_slice vddc_slice 0 $vdd" \
        "vvss_slice  vss_slice  0 0"]

    set added {}
    dict for {edge window} $windows {
        lassign $window from to
        foreach source {vdd vddc vss} {
            lappend added ".meas tran slice_${edge}_$source integ i(v${source}_slice) from=$from to=$to"
        }
        lappend added \
            ".meas tran slice_${edge}_fc param='(slice_${edge}_vss - slice_${edge}_vdd - slice_${edge}_vddc) * 1e15'"
    }
    lassign [dict get $windows rise] from to
    lappend added \
        ".meas tran lck_rise trig v(lck) val=[expr {0.2 * $vdd}] td=$from rise=1\
            targ v(lck) val=[expr {0.8 * $vdd}] td=$from rise=1" \
        ".meas tran lck_rise_ps param='lck_rise * 1e12'" \
        ".meas tran q0_held find v(q0) at=$to"
    set end [lsearch -exact $lines .end]
    if {$end < 0} {
        error "the bench has no .end line"
    }
    return [linsert $lines $end {*}$added]
}

set energy_bench [split [measure::read_text benches/group_charge.sp] "\n"]

expect_result energy/group/deck {
    set energy_deck [energy_group_deck $energy_bench 1 1.08]
    list [llength [lsearch -all -regexp $energy_deck {_slice}]] \
        [lsearch -inline -regexp $energy_deck {^vd }] \
        [lsearch -inline -regexp $energy_deck {cu_dff4_mb$}]
} {10 {vd d 0 1.08} {x2 ck lck vddc_slice d d d d q0 q1 q2 q3 vdd_slice vss_slice cu_dff4_mb}}

expect_error energy/group/no_slice {
    energy_group_deck [lsearch -all -inline -not -regexp $energy_bench {cu_dff4_mb\s*$}] 0 1.08
} {the bench holds no cu_dff4_mb}
expect_error energy/group/no_data {
    energy_group_deck [lsearch -all -inline -not -regexp $energy_bench {^vd\s}] 0 1.08
} {the bench holds no data source vd at 0}
expect_error energy/group/no_window {
    energy_group_deck [lsearch -all -inline -not -regexp $energy_bench {vdd_fall\s+integ}] 0 1.08
} {the bench gives no window of the fall}
expect_error energy/group/garbled_window {
    energy_group_deck [lmap line $energy_bench {string map {from=13.4n from13.4n} $line}] 0 1.08
} {the bench gives no window of the fall}

expect_result energy/group/agreement_cases {
    list [energy_agreement 1.1499 1.0 0.15] [energy_agreement 0.8501 1.0 0.15]
} {agree agree}
expect_error energy/group/past_above {energy_agreement 1.1501 1.0 0.15} {1.15 is not within 15% of 1}
expect_error energy/group/past_below {energy_agreement 0.8499 1.0 0.15} {0.8499 is not within 15% of 1}

# The slice's share of the rising edge at ss with the data held low and
# held high, and their mean, against the rise_power of LCK at each level
# at the bench's LCK slew
if {[catch {
    set energy_supply [dict get [plan::corner ss] vdd]
    set energy_shares {}
    set energy_slews  {}
    foreach level {0 1} {
        set energy_prints [run_bench energy_group$level \
            [energy_group_deck $energy_bench $level $energy_supply] ss \
            {build/extracted/cu_clkdrv_x4.spice build/extracted/cu_dff4_mb.spice} \
            {slice_rise_fc slice_fall_fc lck_rise_ps q0_held}]
        if {abs([dict get $energy_prints q0_held] - $level * $energy_supply) > 0.01 * $energy_supply} {
            error "Q0 is at [dict get $energy_prints q0_held] V with the data held at $level"
        }
        lappend energy_shares [expr {0.5 * $energy_supply * [dict get $energy_prints slice_rise_fc]}]
        lappend energy_slews [expr {[dict get $energy_prints lck_rise_ps] * 1e-3}]
    }
    set energy_share [expr {0.5 * ([lindex $energy_shares 0] + [lindex $energy_shares 1])}]
    set energy_slew  [expr {0.5 * ([lindex $energy_slews 0] + [lindex $energy_slews 1])}]
    set energy_pins  [lmap when {!D0&!D1&!D2&!D3 D0&D1&D2&D3} {
        expr {1e3 * [energy_at_slew [energy_table $energy_slow cu_dff4_mb LCK rise_power $when] $energy_slew]}
    }]
    set energy_pin   [expr {0.5 * ([lindex $energy_pins 0] + [lindex $energy_pins 1])}]
} message]} {
    puts "FAIL  energy/group/clock_pin: $message"
    incr failed
} else {
    puts "      rising LCK of cu_dff4_mb at ss: slice [format %.3f $energy_share] fJ in the bench\
        (data low [format %.3f [lindex $energy_shares 0]], high [format %.3f [lindex $energy_shares 1]]),\
        [format %.3f $energy_pin] fJ in the Liberty file at [format %.4f $energy_slew] ns\
        (data low [format %.3f [lindex $energy_pins 0]], high [format %.3f [lindex $energy_pins 1]])"
    expect_result energy/group/clock_pin {
        energy_agreement $energy_pin $energy_share $energy_bench_share
    } agree
    foreach {level index} {low 0 high 1} {
        expect_result energy/group/clock_pin_$level [list energy_agreement \
            [lindex $energy_pins $index] [lindex $energy_shares $index] $energy_bench_share] agree
    }
}

# ============================================================================
# OpenSTA's power report
# ============================================================================

# Each slice clocked at 200 MHz with an LCK transition of 0.0966 ns and its
# data still. The internal power must be the clock pin's rise and fall
# energy of the Liberty file at that slew, times the frequency.
proc energy_report {library top cell} {
    if {[auto_execok sta] eq ""} {
        error "OpenSTA's sta is not on PATH"
    }
    set script [file join $::energy_folder $top.tcl]
    measure::write_text $script [join [list \
        "read_liberty [file normalize $library]" \
        "read_verilog [file normalize [file join $::energy_cases slices.v]]" \
        "link_design $top" \
        "create_clock -name lck -period 5 \[get_ports lck\]" \
        "set_clock_transition 0.0966 \[get_clocks lck\]" \
        "set_input_transition 0.0966 \[all_inputs\]" \
        "set_power_activity -input_ports \[get_ports {ck d*}\] -activity 0" \
        "report_power -instances \[get_cells slice\] -digits 6"] "\n"]\n
    lassign [run sta -no_init -exit $script] code output
    if {$code != 0 || [regexp -line {^(Error|Warning)} $output]} {
        error "sta ended with $code: $output"
    }
    if {![regexp -line {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+slice\s*$} $output -> internal]} {
        error "sta reported no power of the slice: $output"
    }
    if {![string is double -strict $internal]} {
        error "sta reported internal power '$internal', which is no number"
    }
    return $internal
}

# OpenSTA's internal power of a slice against the clock pin's figures.
# With the data still, each data input is high half of the time, and
# OpenSTA weights each group by the chance of its condition. The groups of
# mixed data hold the mean of the two levels, so the slice's power is that
# mean.
proc energy_clock_check {library top cell} {
    set data [lmap bit {0 1 2 3} {expr {$cell eq "cu_dff2_mb" && $bit > 1 ? [continue] : "D$bit"}}]
    set listed 0.0
    foreach kind {rise_power fall_power} {
        foreach when [list [join $data &] [join [lmap input $data {format !%s $input}] &]] {
            set listed [expr {$listed + 0.5e-12 * [energy_at_slew [energy_table $library $cell LCK $kind $when] 0.0966]}]
        }
    }
    set internal [energy_report $library $top $cell]
    puts "      $cell in OpenSTA: [format %.4g $internal] W of internal power,\
        [format %.4g [expr {$listed * 200e6}]] W from its Liberty file"
    return [energy_agreement $internal [expr {$listed * 200e6}] 0.01]
}

foreach {top cell} {clock_dff2 cu_dff2_mb clock_dff4 cu_dff4_mb} {
    expect_result energy/opensta/$cell {energy_clock_check $energy_typ $top $cell} agree
}

# The typical Liberty file as committed before the clock pin's energy,
# whose LCK has none, and in which OpenSTA finds no internal power
expect_error energy/opensta/old {
    energy_clock_check $energy_old clock_dff2 cu_dff2_mb
} {*has no rise_power of cu_dff2_mb pin LCK*}
expect_result energy/opensta/old_report {
    energy_report $energy_old clock_dff2 cu_dff2_mb
} 0.000000e+00
expect_error energy/opensta/missing {
    energy_report [file join $energy_cases absent.lib] clock_dff2 cu_dff2_mb
} {sta *}
