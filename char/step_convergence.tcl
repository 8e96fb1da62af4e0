# ----------------------------------------------------------------------------
# step_convergence.tcl : Liberty figures with every largest time step halved
# ----------------------------------------------------------------------------

foreach part {measure plan sessions constraints liberty} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}

namespace eval convergence {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # A figure passes when halving the steps moves it by at most this share
    # of its value, or by at most the floor of its quantity
    variable limit 0.01

    # Floors in s, J and F. A transition of 5 ps is judged against 0.1 ps
    # rather than 0.05 ps, and an energy near zero against 0.01 fJ.
    variable floors {
        delay        0.1e-12
        transition   0.1e-12
        energy       0.01e-15
        capacitance  0.01e-15
    }

    # Quantity of each table by slew and load that the Liberty writer gives
    variable tables {
        cell_rise        delay
        cell_fall        delay
        rise_transition  transition
        fall_transition  transition
        rise_power       energy
        fall_power       energy
    }
    # Unit of each quantity in the report, with its scale from SI
    variable units {
        delay        {ps 1e12}
        transition   {ps 1e12}
        energy       {fJ 1e15}
        capacitance  {fF 1e15}
        setup        {ps 1e12}
        hold         {ps 1e12}
        pulse        {ps 1e12}
    }
    variable quantities {delay transition energy capacitance setup hold pulse}
    variable kinds      {combinational clock_to_output capacitance constraint}
}

# ============================================================================
# Floors
# ============================================================================

# Setup and hold land on the steps of their bisection, so a change of one
# step can come from any small shift of the true bound. Their floor is one
# step, and the pulse width's is one step of its widest bracket. Both allow
# 1e-6 ns more, the last digit that the Liberty file prints of a time
# under 1 ns.
proc convergence::floor {quantity} {
    variable floors
    set steps [expr {2 ** $constraints::steps}]
    set digit 1e-15
    switch -- $quantity {
        setup - hold {
            return [expr {($constraints::time_high - $constraints::time_low) / $steps + $digit}]
        }
        pulse {
            return [expr {$constraints::width_high / $steps + $digit}]
        }
    }
    return [dict get $floors $quantity]
}

# ============================================================================
# Liberty reader
# ============================================================================

# Words, quoted strings and punctuation of a Liberty text, comments and
# line continuations left out
proc convergence::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[-+.0-9A-Za-z_!&|]+|\S} $text]
}

# Groups of a token list from index on, each a dict of name, args,
# attributes, complex attributes and groups, up to a closing brace or the
# end. The index is left after what was read.
proc convergence::statements {tokens indexVar path} {
    upvar 1 $indexVar index
    set groups {}
    set attributes [dict create]
    set complex [dict create]
    while {$index < [llength $tokens]} {
        set name [lindex $tokens $index]
        if {$name eq "\}"} {
            break
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "$path is garbled near '$name'"
        }
        set next [lindex $tokens [incr index]]
        if {$next eq ":"} {
            set value [lindex $tokens [incr index]]
            if {[lindex $tokens [incr index]] ne ";"} {
                error "$path gives $name no single value ended by ';'"
            }
            incr index
            dict set attributes $name [string trim $value \"]
            continue
        }
        if {$next ne "("} {
            error "$path is garbled after '$name'"
        }
        set args {}
        while {[set word [lindex $tokens [incr index]]] ne ")"} {
            if {$word eq "" || $word in {( \{ \} ; :}} {
                error "$path has an unclosed '(' after '$name'"
            }
            if {$word ne ","} {
                lappend args [string trim $word \"]
            }
        }
        set next [lindex $tokens [incr index]]
        incr index
        if {$next eq ";"} {
            dict set complex $name $args
        } elseif {$next eq "\{"} {
            set body [statements $tokens index $path]
            if {[lindex $tokens $index] ne "\}"} {
                error "$path has no closing brace for $name ([join $args {, }])"
            }
            incr index
            lappend groups [dict merge [dict create name $name args $args] $body]
        } else {
            error "$path is garbled after $name ([join $args {, }])"
        }
    }
    return [dict create attributes $attributes complex $complex groups $groups]
}

proc convergence::parse {path} {
    if {![file exists $path]} {
        error "no Liberty $path"
    }
    set tokens [tokens [measure::read_text $path]]
    set index 0
    set top [statements $tokens index $path]
    if {$index < [llength $tokens]} {
        error "$path has a '\}' with no group to close"
    }
    set libraries [dict get $top groups]
    if {[llength $libraries] != 1 || [dict get [lindex $libraries 0] name] ne "library"} {
        error "$path holds no single library group"
    }
    return [lindex $libraries 0]
}

proc convergence::children {group name} {
    return [lmap child [dict get $group groups] {
        expr {[dict get $child name] eq $name ? $child : [continue]}
    }]
}

proc convergence::attribute {group name} {
    if {![dict exists $group attributes $name]} {
        return ""
    }
    return [dict get $group attributes $name]
}

proc convergence::number {path what text} {
    set text [string trim $text]
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$path gives '$text' for $what, which is no number"
    }
    return [expr {double($text)}]
}

# Rows of a table, one for each value of index_1, each holding one value
# for each value of index_2. A table by index_1 alone, as the clock pin's
# power, comes back with one row for each value and "-" as its index_2.
proc convergence::table_rows {path what table} {
    foreach key {index_1 values} {
        if {![dict exists $table complex $key]} {
            error "$path has no $key in $what"
        }
    }
    set first [split [lindex [dict get $table complex index_1] 0] ,]
    set rows  [dict get $table complex values]
    if {![dict exists $table complex index_2]} {
        set values [split [lindex $rows 0] ,]
        if {[llength $rows] != 1 || [llength $values] != [llength $first]} {
            error "$path gives $what [llength $values] values in [llength $rows] rows\
                for [llength $first] values of index_1"
        }
        return [list [lmap value $first {number $path $what $value}] - \
            [lmap value $values {list [number $path $what $value]}]]
    }
    set second [split [lindex [dict get $table complex index_2] 0] ,]
    if {[llength $rows] != [llength $first]} {
        error "$path gives $what [llength $rows] rows for [llength $first] values of index_1"
    }
    set result {}
    foreach row $rows {
        set values [split $row ,]
        if {[llength $values] != [llength $second]} {
            error "$path gives $what a row of [llength $values] values for\
                [llength $second] values of index_2"
        }
        lappend result [lmap value $values {number $path $what $value}]
    }
    return [list [lmap value $first {number $path $what $value}] \
        [lmap value $second {number $path $what $value}] $result]
}

# ============================================================================
# Figures
# ============================================================================

proc convergence::add {figuresVar path place kind quantity smallest value} {
    upvar 1 $figuresVar figures
    if {[dict exists $figures $place]} {
        error "$path gives $place twice"
    }
    dict set figures $place [dict create kind $kind quantity $quantity smallest $smallest value $value]
}

# Every figure of a Liberty file that a transient makes, as a dict from its
# place to a dict of step kind, quantity, value in SI units and, for the
# tables by load, whether it lies at the smallest load. Leakage comes from
# operating points and is left out.
proc convergence::figures {path} {
    variable tables
    set figures [dict create]
    foreach cell [children [parse $path] cell] {
        set name [lindex [dict get $cell args] 0]
        set clocks {}
        foreach pin [children $cell pin] {
            if {[attribute $pin clock] eq "true"} {
                lappend clocks [lindex [dict get $pin args] 0]
            }
        }
        foreach pin [children $cell pin] {
            set pin_name [lindex [dict get $pin args] 0]
            set place "$name $pin_name"

            # Pin capacitance and pulse widths
            foreach edge {rise fall} {
                set value [attribute $pin ${edge}_capacitance]
                if {$value ne ""} {
                    set what "$place ${edge}_capacitance"
                    add figures $path $what capacitance capacitance 0 \
                        [expr {[number $path $what $value] / $liberty::capacitance_scale}]
                }
            }
            foreach phase {high low} {
                set value [attribute $pin min_pulse_width_$phase]
                if {$value ne ""} {
                    set what "$place min_pulse_width_$phase"
                    add figures $path $what constraint pulse 0 \
                        [expr {[number $path $what $value] / $liberty::time_scale}]
                }
            }

            # Timing and power tables
            foreach group [concat [children $pin timing] [children $pin internal_power]] {
                set from [attribute $group related_pin]
                set type [attribute $group timing_type]
                set when [attribute $group when]
                foreach table [dict get $group groups] {
                    set table_name [dict get $table name]
                    set what "$place $from $table_name"
                    if {$when ne ""} {
                        set what "$place $from when $when $table_name"
                    }
                    if {$type in {setup_rising hold_rising}} {
                        set kind constraint
                        set quantity [lindex [split $type _] 0]
                        set scale $liberty::time_scale
                        set what "$place $from $quantity $table_name"
                    } elseif {[dict exists $tables $table_name]} {
                        set clocked [expr {$from in $clocks || ($from eq "" && $pin_name in $clocks)}]
                        set kind [expr {$clocked ? "clock_to_output" : "combinational"}]
                        set quantity [dict get $tables $table_name]
                        set scale [expr {$quantity eq "energy" ? $liberty::energy_scale : $liberty::time_scale}]
                    } else {
                        error "$path has a table $table_name in $place that no step kind makes"
                    }
                    lassign [table_rows $path $what $table] first second rows
                    foreach slew $first row $rows {
                        set column 0
                        foreach load $second value $row {
                            add figures $path "$what $slew $load" $kind $quantity \
                                [expr {$kind ne "constraint" && $load ne "-" && $column == 0}] \
                                [expr {$value / $scale}]
                            incr column
                        }
                    }
                }
            }
        }
    }
    if {[dict size $figures] == 0} {
        error "$path holds no figure of a transient"
    }
    return $figures
}

# ============================================================================
# Comparison
# ============================================================================

# Change of each figure from the chosen steps to the halved ones, with the
# share of its value and its share of what is allowed. Both runs must give
# the same figures.
proc convergence::changes {chosen halved} {
    variable limit
    foreach place [dict keys $chosen] {
        if {![dict exists $halved $place]} {
            error "$place is in the run with the chosen steps only"
        }
    }
    foreach place [dict keys $halved] {
        if {![dict exists $chosen $place]} {
            error "$place is in the run with the halved steps only"
        }
    }
    set result {}
    dict for {place figure} $chosen {
        set value  [dict get $figure value]
        set change [expr {[dict get $halved $place value] - $value}]
        set share  [expr {$value == 0 ? ($change == 0 ? 0.0 : Inf) : abs($change / $value)}]
        set allowed [expr {max($limit * abs($value), [floor [dict get $figure quantity]])}]
        lappend result [dict merge $figure [dict create place $place change $change \
            share $share judged [expr {abs($change) / $allowed}]]]
    }
    return $result
}

# Change of a list with the largest share of its value, or with the
# largest size for a key of size, the first of equal ones, or an empty
# dict for an empty list
proc convergence::largest {changes {key share}} {
    set worst {}
    foreach change $changes {
        if {$worst eq "" || [measure_of $change $key] > [measure_of $worst $key]} {
            set worst $change
        }
    }
    return $worst
}

proc convergence::measure_of {change key} {
    if {$key eq "size"} {
        return [expr {abs([dict get $change change])}]
    }
    return [dict get $change share]
}

# One row for each step kind and quantity that the changes hold, in the
# order of kinds and quantities: the count, the largest change, the largest
# at the smallest load and the number over their limit. Setup, hold and
# pulse width are judged in ps, so their largest change is the largest in
# size.
proc convergence::summary {changes} {
    variable kinds
    variable quantities
    set rows {}
    foreach kind $kinds {
        foreach quantity $quantities {
            set group [lmap change $changes {
                expr {[dict get $change kind] eq $kind && [dict get $change quantity] eq $quantity
                    ? $change : [continue]}
            }]
            if {[llength $group] == 0} {
                continue
            }
            set smallest [lmap change $group {expr {[dict get $change smallest] ? $change : [continue]}}]
            set over [llength [lmap change $group {expr {[dict get $change judged] > 1 ? 1 : [continue]}}]]
            set key [expr {$kind eq "constraint" ? "size" : "share"}]
            lappend rows [dict create kind $kind quantity $quantity count [llength $group] \
                largest [largest $group $key] smallest [largest $smallest] over $over]
        }
    }
    return $rows
}

# ============================================================================
# Report
# ============================================================================

proc convergence::shown {change} {
    variable units
    if {$change eq ""} {
        return [format "%-8s %-10s" - -]
    }
    lassign [dict get $units [dict get $change quantity]] unit scale
    return [format "%-8s %-10s" [format %.2f%% [expr {100 * [dict get $change share]}]] \
        [format "%+.3f %s" [expr {[dict get $change change] * $scale}] $unit]]
}

# Lines of the summary of one corner
proc convergence::corner_lines {corner rows} {
    set lines {}
    foreach row $rows {
        set worst [dict get $row largest]
        lappend lines [format "%-16s %-3s %-12s %5d  %s  %s  %3d  %s" [dict get $row kind] $corner \
            [dict get $row quantity] [dict get $row count] [shown $worst] \
            [shown [dict get $row smallest]] [dict get $row over] [dict get $worst place]]
    }
    return $lines
}

# Seconds of each step kind at each corner from a run's sessions.txt, and
# of the whole run under the key wall
proc convergence::seconds {path} {
    if {![file exists $path]} {
        error "no session times $path"
    }
    set result [dict create]
    foreach line [split [measure::read_text $path] "\n"] {
        if {[regexp {^# wall (\S+) s on (\S+) workers$} $line -> wall workers]} {
            dict set result wall [number $path wall $wall]
            dict set result workers $workers
        }
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        # Runs before issue 22 wrote no transients
        if {[llength $line] ni {5 6}} {
            error "$path has the line '$line', which is no session time"
        }
        lassign $line name corner kind step seconds
        set sum [expr {[dict exists $result "$kind $corner"] ? [dict get $result "$kind $corner"] : 0.0}]
        dict set result "$kind $corner" [expr {$sum + [number $path $name $seconds]}]
    }
    if {![dict exists $result wall]} {
        error "$path gives no wall time"
    }
    return $result
}

proc convergence::steps_text {} {
    return [join [lmap {kind step} $sessions::max_steps {format "%s %g ps" $kind [expr {$step * 1e12}]}] {, }]
}

# ============================================================================
# Command
# ============================================================================

proc convergence::characterise {options out scale} {
    variable root
    set command [list tclsh [file join $root char char.tcl] -workers [dict get $options -workers] \
        -corners [dict get $options -corners] -plans [dict get $options -plans] \
        -netlists [dict get $options -netlists] -lef [dict get $options -lef] -out $out \
        -steps [dict get $options -steps] -step-scale $scale]
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
        error "the characterisation into $out failed: $message"
    }
}

# Judges the Liberty files of both runs under out and returns the lines of
# the report and the number of figures over their limit
proc convergence::judge {options} {
    variable limit
    variable quantities
    variable units
    variable kinds
    set out [dict get $options -out]
    set saved $sessions::max_steps
    sessions::set_steps [dict get $options -steps] 1
    set chosen_steps [steps_text]
    sessions::set_steps {} 0.5
    set halved_steps [steps_text]
    set sessions::max_steps $saved
    set floors [lmap quantity $quantities {
        lassign [dict get $units $quantity] unit scale
        format "%s %.3g %s" $quantity [expr {[floor $quantity] * $scale}] $unit
    }]

    set lines [list \
        "# step_convergence.txt : written by char/step_convergence.tcl, do not edit" \
        "# Liberty figures of a characterisation with the chosen largest steps against" \
        "# one with every largest step halved. A change passes within\
            [format %g [expr {100 * $limit}]]% of its" \
        "# value or within the floor of its quantity. A place is the cell, pin," \
        "# related pin and table, with the slew in ns and the load in pF, or the" \
        "# clock and data slews of setup and hold." \
        "" \
        "chosen steps   $chosen_steps" \
        "halved steps   $halved_steps" \
        "floors         [join [lrange $floors 0 3] {, }]" \
        "               [join [lrange $floors 4 end] {, }]" \
        "cells          [join [lsort [dict keys [plan::load [dict get $options -plans]]]] {, }]" \
        "" \
        [format "%-16s %-3s %-12s %5s  %-19s  %-19s  %4s  %s" kind " " quantity count \
            "largest change" "at smallest load" over "largest at"]]
    set over 0
    foreach corner [dict get $options -corners] {
        set library [dict get [plan::corner $corner] library].lib
        set changes [changes [figures [file join $out chosen lib $library]] \
            [figures [file join $out halved lib $library]]]
        set rows [summary $changes]
        lappend lines {*}[corner_lines $corner $rows]
        foreach row $rows {
            incr over [dict get $row over]
        }
    }

    # Session times
    set times [dict create]
    foreach run {chosen halved} {
        dict set times $run [seconds [file join $out $run char sessions.txt]]
    }
    lappend lines "" [format "%-20s %9s %9s" "session seconds" chosen halved]
    foreach kind [list {*}$kinds -] {
        foreach corner [dict get $options -corners] {
            if {[dict exists $times chosen "$kind $corner"]} {
                lappend lines [format "%-16s %-3s %9.1f %9.1f" [expr {$kind eq "-" ? "leakage" : $kind}] \
                    $corner [dict get $times chosen "$kind $corner"] [dict get $times halved "$kind $corner"]]
            }
        }
    }
    set workers [lsort -unique [list [dict get $times chosen workers] [dict get $times halved workers]]]
    lappend lines [format "%-20s %9.1f %9.1f" "wall, [join $workers { and }] workers" \
        [dict get $times chosen wall] [dict get $times halved wall]]

    lappend lines "" [expr {$over == 0 ? "verdict        pass, every figure within its limit"
        : "verdict        FAIL, $over figures outside their limits"}]
    return [list $lines $over]
}

proc convergence::main {arguments} {
    set usage "usage: tclsh char/step_convergence.tcl ?-workers N? ?-corners LIST? ?-plans DIR?\
        ?-netlists DIR? ?-lef DIR? ?-steps {KIND STEP ...}? ?-out DIR? ?-report PATH? ?-judge-only?"
    set options [dict create -workers 2 -corners {tt ss} -plans char/cells \
        -netlists build/extracted -lef lef -steps {} -out build/step -report "" -judge-only 0]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "-judge-only"} {
            dict set options -judge-only 1
        } elseif {[dict exists $options $word] && [llength $arguments] > 0} {
            set arguments [lassign $arguments value]
            dict set options $word $value
        } else {
            error $usage
        }
    }
    set out [dict get $options -out]
    set report [dict get $options -report]
    if {$report eq ""} {
        set report [file join $out step_convergence.txt]
    }

    if {![dict get $options -judge-only]} {
        foreach {run scale} {chosen 1 halved 0.5} {
            characterise $options [file join $out $run] $scale
        }
    }
    lassign [judge $options] lines over
    measure::write_text $report [join $lines "\n"]\n
    puts [join $lines "\n"]
    return $over
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {convergence::main $argv} over]} {
        puts stderr "step_convergence: $over"
        exit 1
    }
    exit [expr {$over > 0}]
}
