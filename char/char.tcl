# ----------------------------------------------------------------------------
# char.tcl : characterises the library and writes its Liberty and Verilog
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach part {measure plan sessions constraints pool liberty verilog} {
    source [file join $here $part.tcl]
}

set usage "usage: tclsh char/char.tcl ?-workers N? ?-corners LIST? ?-plans DIR?\
    ?-netlists DIR? ?-lef DIR? ?-out DIR? ?-plan-only?"

# ============================================================================
# Options
# ============================================================================

proc cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict [string trim $count]]} {
        error "the number of cores is unknown, give -workers"
    }
    return [string trim $count]
}

proc area {lef cell} {
    lassign [measure::lef_size [file join $lef $cell.lef] $cell] width height
    return [expr {$width * $height}]
}

set options [dict create -workers "" -corners {tt ss} -plans char/cells \
    -netlists build/extracted -lef lef -out build -plan-only 0]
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

set out [dict get $options -out]
set jobs {}
if {[catch {
    foreach session $sessions {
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
                lassign [dict get $session arc] from to
                dict for {kind values} $result {
                    dict set tables $cell $corner "$from $to" $kind [dict get $session slew] $values
                }
            }
            capacitance { dict set entries $corner $cell result capacitance $result }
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
            dict set entries $corner $cell area [area $lef $cell]
            foreach arc [dict get $plan arcs] {
                lassign $arc from to
                dict for {kind rows} [dict get $tables $cell $corner "$from $to"] {
                    set ordered [lmap index [lsort -integer [dict keys $rows]] {dict get $rows $index}]
                    dict set entries $corner $cell result arcs "$from $to" $kind $ordered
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

puts "char: [llength $sessions] sessions on $workers workers in\
    [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
