# ----------------------------------------------------------------------------
# char.tcl : characterises the library and writes its Liberty and Verilog
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach part {measure plan sessions constraints pool profile liberty verilog} {
    source [file join $here $part.tcl]
}

set usage "usage: tclsh char/char.tcl ?-workers N? ?-corners LIST? ?-plans DIR?\
    ?-netlists DIR? ?-lef DIR? ?-out DIR? ?-steps {KIND STEP ...}? ?-step-scale FACTOR?\
    ?-plan-only?"

# ============================================================================
# Options
# ============================================================================

proc cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict [string trim $count]]} {
        error "the number of cores is unknown, give -workers"
    }
    return [string trim $count]
}

set options [dict create -workers "" -corners {tt ss} -plans char/cells \
    -netlists build/extracted -lef lef -out build -steps {} -step-scale 1 -plan-only 0]
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    if {$word eq "-plan-only"} {
        dict set options -plan-only 1
    } elseif {[dict exists $options $word] && [llength $argv] > 0} {
        set argv [lassign $argv value]
        dict set options $word $value
    } else {
        puts stderr $usage
        exit 2
    }
}

# ============================================================================
# Plan
# ============================================================================

set script  char/char.tcl
set started [clock milliseconds]
if {[catch {
    set plans    [plan::load [dict get $options -plans]]
    set corners  [dict get $options -corners]
    set sessions [plan::sessions $plans $corners]
    set workers  [dict get $options -workers]
    if {$workers eq ""} {
        set workers [cores]
    }
    puts "char: [llength $sessions] ngspice sessions planned for\
        [dict size $plans] cells at [join $corners { and }]"
    plan::check_budget [llength $sessions]

    set counts [dict create]
    foreach session $sessions {
        dict incr counts [sessions::cost_kind $session] \
            [sessions::transients $session [dict get $plans [dict get $session cell]]]
    }
    puts "char: transients planned, [join [lmap {kind count} $counts {format "%s %d" $kind $count}] {, }]"
    set planned [plan::check_transients $counts]
    puts "char: [format %.1f [expr {$planned / 1000.0}]] s of one worker at the recorded times,\
        within the budget of $plan::budget_seconds s"
    sessions::set_steps [dict get $options -steps] [dict get $options -step-scale]
    puts "char: largest steps [join [lmap {kind step} $sessions::max_steps {
        format "%s %g ps" $kind [expr {$step * 1e12}]
    }] {, }]"
} message]} {
    puts stderr "char: $message"
    exit 1
}
if {[dict get $options -plan-only]} {
    exit 0
}

# ============================================================================
# Runs
# ============================================================================

# The longest sessions at the recorded times go first, so that no worker
# is left with a long one at the end
proc longest_first {sessions plans} {
    set costs {}
    foreach session $sessions {
        set count [sessions::transients $session [dict get $plans [dict get $session cell]]]
        lappend costs [list [plan::planned_ms [dict create [sessions::cost_kind $session] $count]] $session]
    }
    return [lmap cost [lsort -integer -decreasing -index 0 $costs] {lindex $cost 1}]
}

set out [dict get $options -out]
set jobs {}
if {[catch {
    foreach session [longest_first $sessions $plans] {
        set cell    [dict get $session cell]
        set plan    [dict get $plans $cell]
        set netlist [file join [dict get $options -netlists] $cell.spice]
        lappend jobs [dict create \
            name   [plan::session_name $session] \
            deck   [sessions::deck $session $plan $netlist] \
            reader [list sessions::result $session $plan]]
    }
    set results [pool::run $jobs $workers [file join $out char]]
} message]} {
    puts stderr "char: $message"
    exit 1
}

# ============================================================================
# Views
# ============================================================================

# Energy tables by load of each arc of a delay session. The outputs of a
# session of several switched together, so their energies come from the
# session of the reference slew, the bits session and the clock session
# besides their own.
proc energies {results session plan} {
    set result [dict get $results [plan::session_name $session]]
    set arcs   [dict keys [dict get $result arcs]]
    if {[llength $arcs] == 1} {
        return [dict create [lindex $arcs 0] [dict get $result energy]]
    }
    set cell      [dict get $session cell]
    set corner    [dict get $session corner]
    lassign [plan::reference $plan] slew_index load_index
    set reference [dict get $results [plan::session_name [dict replace $session slew $slew_index]]]
    set bits      [dict get $results [plan::session_name [dict create cell $cell corner $corner kind bits]]]
    set held      [dict get $results [plan::session_name [dict create cell $cell corner $corner kind clock]] low_rise]
    return [sessions::arc_energies $result $reference $bits [lindex $held [dict get $session slew]] \
        [lindex $held $slew_index] $load_index]
}

# Gathers each cell's results at each corner into tables of slew by load
proc assemble {plans sessions results lef} {
    set entries [dict create]
    set tables  [dict create]
    foreach session $sessions {
        set cell   [dict get $session cell]
        set corner [dict get $session corner]
        set result [dict get $results [plan::session_name $session]]
        switch -- [dict get $session kind] {
            delay {
                set slew [dict get $session slew]
                dict for {arc kinds} [dict get $result arcs] {
                    dict for {kind values} $kinds {
                        dict set tables $cell $corner $arc $kind $slew $values
                    }
                }

                dict for {arc kinds} [energies $results $session [dict get $plans $cell]] {
                    dict for {kind values} $kinds {
                        dict set tables $cell $corner $arc $kind $slew $values
                    }
                }
            }
            bits        {}
            capacitance { dict set entries $corner $cell result capacitance $result }
            clock       { dict set entries $corner $cell result clock $result }
            leakage     { dict set entries $corner $cell result leakage $result }
            setup - hold - pulse {
                dict set entries $corner $cell result [dict get $session kind] $result
            }
        }
    }
    dict for {corner cells} $entries {
        dict for {cell entry} $cells {
            set plan [dict get $plans $cell]
            dict set entries $corner $cell plan $plan
            dict set entries $corner $cell area [measure::lef_area $lef $cell]
            foreach arc [dict get $plan arcs] {
                lassign $arc from to
                dict for {kind rows} [dict get $tables $cell $corner "$from $to"] {
                    set ordered [lmap index [lsort -integer [dict keys $rows]] {dict get $rows $index}]
                    dict set entries $corner $cell result arcs "$from $to" $kind $ordered
                }

                # A clocked output's edges carry what the clock's rise
                # spends beyond its own energy with the data held
                if {[dict exists $plan clock] && $from eq [dict get $plan clock]} {
                    set own [dict get $entry result clock rise]
                    foreach kind {rise_energy fall_energy} {
                        set rows [dict get $entries $corner $cell result arcs "$from $to" $kind]
                        dict set entries $corner $cell result arcs "$from $to" $kind \
                            [sessions::less_pin $rows $own]
                    }
                }
                foreach kind {rise_energy fall_energy} {
                    sessions::check_energies "$cell at $corner, $kind of $from to $to" \
                        [dict get $entries $corner $cell result arcs "$from $to" $kind]
                }
            }

            # Clock pin's energy at each data level
            if {[dict exists $entry result clock]} {
                foreach level {low high} {
                    foreach edge {rise fall} {
                        sessions::check_energies \
                            "$cell at $corner, [dict get $plan clock] $edge energy with the data held $level" \
                            [lmap value [dict get $entry result clock $level $edge] {list $value}]
                    }
                }
            }
        }
    }
    return $entries
}

if {[catch {
    set entries [assemble $plans $sessions $results [dict get $options -lef]]
    dict for {corner cells} $entries {
        set library [dict get [plan::corner $corner] library]
        liberty::write [file join $out lib $library.lib] $corner $cells $script
    }
    foreach cell [dict keys $plans] {
        if {"tt" in $corners} {
            verilog::write [file join $out verilog $cell.v] $cell [dict get $plans $cell] \
                [dict get $entries tt $cell result] $script
        } else {
            puts "char: no Verilog for $cell, whose delays come from the tt corner"
        }
    }
} message]} {
    puts stderr "char: $message"
    exit 1
}

# Seconds of each session, which char/step_convergence.tcl adds up by kind,
# and of the whole run
set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
set lines [list "# sessions.txt : seconds of each ngspice session, written by $script" \
    "# session corner step_kind largest_step_ps seconds transients"]
foreach session $sessions {
    set name [plan::session_name $session]
    set kind [sessions::step_kind $session]
    set step [expr {$kind eq "" ? "-" : [format %g [expr {[sessions::max_step $kind] * 1e12}]]}]
    lappend lines [format "%-40s %-3s %-16s %-6s %8.2f %5d" $name [dict get $session corner] \
        [expr {$kind eq "" ? "-" : $kind}] $step [dict get $pool::seconds $name] \
        [sessions::transients $session [dict get $plans [dict get $session cell]]]]
}
lappend lines "# wall $seconds s on $workers workers"
measure::write_text [file join $out char sessions.txt] [join $lines "\n"]\n
if {[catch {profile::report [file join $out char profile.txt] [file join $out char sessions.txt]} message]} {
    puts stderr "char: $message"
    exit 1
}

puts "char: [llength $sessions] sessions on $workers workers in $seconds s"
