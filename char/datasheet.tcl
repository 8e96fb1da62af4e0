# ----------------------------------------------------------------------------
# datasheet.tcl : one-page datasheet of each cell against the kit
# ----------------------------------------------------------------------------

namespace eval datasheet {
    variable script char/datasheet.tcl
    variable picture_script char/datasheet_picture.py

    # Lines of markdown source that one page holds
    variable page_lines 60

    # corner  library                     kit library                      VDD (V)  temperature (C)
    variable corners {
        tt  {library cutclock_typ_1p20V_25C   kit sg13g2_stdcell_typ_1p20V_25C   vdd 1.20  temp  25}
        ss  {library cutclock_slow_1p08V_125C kit sg13g2_stdcell_slow_1p08V_125C vdd 1.08  temp 125}
    }

    # Kit cell that each cell of the library is compared with
    variable kit_cells {
        cu_inv_x1          sg13g2_inv_1
        cu_clkdrv_x4       sg13g2_buf_1
        cu_dff2_mb         sg13g2_dfrbp_1
        cu_dff4_mb         sg13g2_dfrbp_1
        cu_tapdecap_slice  sg13g2_decap_8
    }

    # States of a kit flip-flop whose clock pin energies are averaged as its
    # clock energy with Q held. A cell not listed gives its clock energy as
    # one internal_power group without a when.
    variable held_states {
        sg13g2_dfrbp_1  {{(!D * RESET_B * !Q * Q_N)} {(D * RESET_B * Q * !Q_N)}}
    }

    # Folders of the characterisation's inputs, whose last commit names the run
    variable run_paths {char cells layout magic}

    # Units that the figures are scaled from
    variable units {
        time_unit            1ns
        capacitive_load_unit 1,pf
        leakage_power_unit   1pW
        voltage_unit         1V
    }
}

# ============================================================================
# Liberty files
# ============================================================================

proc datasheet::read_text {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A Liberty file with its header checked against a corner. Its cells are
# parsed each time they are asked for.
proc datasheet::liberty {path corner} {
    variable corners
    variable units
    set text [read_text $path]
    if {![regexp -indices {\mcell\s*\(} $text start]} {
        error "Liberty $path holds no cell"
    }
    set head   [string range $text 0 [lindex $start 0]]
    set header [dict create path $path]
    foreach name {time_unit leakage_power_unit voltage_unit nom_voltage nom_temperature revision} {
        if {[regexp -line "^\\s*$name\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" $head -> value]} {
            dict set header $name [string map {"$Revision: " "" " $" ""} [string trim $value]]
        }
    }
    if {[regexp -line {^\s*capacitive_load_unit\s*\(\s*([^)]*)\)} $head -> value]} {
        dict set header capacitive_load_unit [string map {" " ""} $value]
    }
    dict for {name unit} $units {
        if {![dict exists $header $name] || [dict get $header $name] ne $unit} {
            error "Liberty $path gives no $name of $unit"
        }
    }

    set settings [dict get $corners $corner]
    foreach {name key} {nom_voltage vdd nom_temperature temp} {
        if {![dict exists $header $name]
            || ![string is double -strict [dict get $header $name]]
            || abs([dict get $header $name] - [dict get $settings $key]) > 1e-6} {
            error "Liberty $path is not of corner $corner, whose $name is [dict get $settings $key]"
        }
    }
    return [dict create header $header text $text]
}

# Body of a cell, from its opening brace to the one that closes it
proc datasheet::cell {library name} {
    set text [dict get $library text]
    set path [dict get $library header path]
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?[string map {. \\.} $name]\"?\\s*\\)\\s*\\x7b" $text found]} {
        error "Liberty $path has no cell $name"
    }
    set open  [lindex $found 1]
    set depth 1
    set index [expr {$open + 1}]
    while {$depth > 0} {
        set next_open  [string first "\{" $text $index]
        set next_close [string first "\}" $text $index]
        if {$next_close < 0} {
            error "cell $name in Liberty $path has no closing brace"
        }
        if {$next_open >= 0 && $next_open < $next_close} {
            incr depth
            set index [expr {$next_open + 1}]
        } else {
            incr depth -1
            set index [expr {$next_close + 1}]
        }
    }
    set body [string range $text [expr {$open + 1}] [expr {$index - 2}]]
    if {[catch {parse $body} parsed]} {
        error "cell $name in Liberty $path: $parsed"
    }
    return $parsed
}

# Statements of a Liberty body, each one of
#   attribute NAME VALUE
#   complex   NAME ARGUMENTS
#   group     NAME ARGUMENTS BODY
proc datasheet::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
    set index  0
    set body   [parse_body $tokens index]
    if {$index < [llength $tokens]} {
        error "a closing brace has no opening one"
    }
    return $body
}

proc datasheet::parse_body {tokens index_name {nested 0}} {
    upvar 1 $index_name index
    set count [llength $tokens]
    set body  {}
    while {$index < $count} {
        set name [lindex $tokens $index]
        if {$name eq "\}"} {
            if {$nested} {
                incr index
            }
            return $body
        }
        if {[regexp {^[{}();:,]$} $name]} {
            error "'$name' stands where a name is expected"
        }
        set mark [lindex $tokens [incr index]]
        if {$mark eq ":"} {
            set value [lindex $tokens [incr index]]
            if {$index >= $count || [regexp {^[{}();:,]$} $value]} {
                error "attribute $name has no value"
            }
            if {[lindex $tokens [incr index]] eq ";"} {
                incr index
            }
            lappend body [list attribute $name [string trim $value \"]]
        } elseif {$mark eq "("} {
            set arguments {}
            while {[set word [lindex $tokens [incr index]]] ne ")"} {
                if {$index >= $count || $word in {( \{ \} ;}} {
                    error "the arguments of $name are not closed"
                }
                if {$word ne ","} {
                    lappend arguments [string trim $word \"]
                }
            }
            set after [lindex $tokens [incr index]]
            if {$after eq "\{"} {
                incr index
                set inner [parse_body $tokens index 1]
                lappend body [list group $name $arguments $inner]
            } else {
                if {$after eq ";"} {
                    incr index
                }
                lappend body [list complex $name $arguments]
            }
        } else {
            error "$name is followed by '$mark'"
        }
    }
    if {$nested} {
        error "a group is not closed"
    }
    return $body
}

# ============================================================================
# Liberty statements
# ============================================================================

proc datasheet::attribute {body name {default ""}} {
    foreach statement $body {
        if {[lindex $statement 0] eq "attribute" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return $default
}

# Groups of a type as pairs of arguments and body
proc datasheet::groups {body type} {
    set result {}
    foreach statement $body {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $type} {
            lappend result [lrange $statement 2 3]
        }
    }
    return $result
}

proc datasheet::complex {body name} {
    foreach statement $body {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    return ""
}

# Pins of a cell in their order, as a dict of name to body
proc datasheet::pins {cell} {
    set result [dict create]
    foreach pin [groups $cell pin] {
        lassign $pin arguments body
        dict set result [lindex $arguments 0] $body
    }
    return $result
}

proc datasheet::numbers {text} {
    set values [lmap word [split $text ","] {string trim $word}]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is no number"
        }
    }
    return $values
}

# Table of a group: its indices and rows of values
proc datasheet::table {body} {
    set first  [numbers [join [complex $body index_1]]]
    set second [numbers [join [complex $body index_2]]]
    set rows   [lmap row [complex $body values] {numbers $row}]
    if {[llength $rows] == 0} {
        error "a table has no values"
    }
    if {[llength $first] == 0} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {
            error "a table without an index holds more than one value"
        }
    } elseif {[llength $second] == 0} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $first]} {
            error "a table of [llength $first] slews holds no row of as many values"
        }
    } else {
        if {[llength $rows] != [llength $first]} {
            error "a table of [llength $first] rows holds [llength $rows]"
        }
        foreach row $rows {
            if {[llength $row] != [llength $second]} {
                error "a row of a table of [llength $second] columns holds [llength $row]"
            }
        }
    }
    return [dict create first $first second $second rows $rows]
}

# The table of a group named kind inside body, which must hold exactly one
proc datasheet::table_of {body kind} {
    set found [groups $body $kind]
    if {[llength $found] != 1} {
        error "[llength $found] $kind tables where one is expected"
    }
    return [table [lindex $found 0 1]]
}

# Place of value between two neighbouring points of an index, as their
# position and the weight of the second
proc datasheet::bracket {index value} {
    set last [expr {[llength $index] - 1}]
    if {$last == 0} {
        if {abs($value - [lindex $index 0]) > 1e-9} {
            error "$value lies off the table's one point [lindex $index 0]"
        }
        return {0 0.0}
    }
    if {$value < [lindex $index 0] - 1e-9 || $value > [lindex $index end] + 1e-9} {
        error "$value lies outside the table's index from [lindex $index 0] to [lindex $index end]"
    }
    for {set position 0} {$position < $last - 1} {incr position} {
        if {$value <= [lindex $index [expr {$position + 1}]]} {
            break
        }
    }
    set low  [lindex $index $position]
    set high [lindex $index [expr {$position + 1}]]
    return [list $position [expr {min(1.0, max(0.0, ($value - $low) / ($high - $low)))}]]
}

# Value of a table at the first and second index values, linear between
# the neighbouring points along each index. A table is never extrapolated.
proc datasheet::lookup {table first second} {
    set rows [dict get $table rows]
    if {[llength [dict get $table first]] == 0} {
        return [lindex $rows 0 0]
    }
    lassign [bracket [dict get $table first] $first] row row_weight
    if {[llength [dict get $table second]] == 0} {
        set values [lindex $rows 0]
        return [expr {(1 - $row_weight) * [lindex $values $row]
            + $row_weight * [lindex $values [expr {$row + 1}] ]}]
    }
    lassign [bracket [dict get $table second] $second] column column_weight
    set next_row    [expr {min($row + 1, [llength $rows] - 1)}]
    set next_column [expr {min($column + 1, [llength [lindex $rows 0]] - 1)}]
    set low  [expr {(1 - $column_weight) * [lindex $rows $row $column]
        + $column_weight * [lindex $rows $row $next_column]}]
    set high [expr {(1 - $column_weight) * [lindex $rows $next_row $column]
        + $column_weight * [lindex $rows $next_row $next_column]}]
    return [expr {(1 - $row_weight) * $low + $row_weight * $high}]
}

# ============================================================================
# LEF and plans
# ============================================================================

# Size of a macro and its pins in their order, each with its direction,
# use and first layer
proc datasheet::lef {path name} {
    set state before
    set size  {}
    set pins  [dict create]
    set pin   ""
    foreach line [split [read_text $path] "\n"] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- $state {
            before {
                if {$words eq [list MACRO $name]} {
                    set state macro
                }
            }
            macro {
                switch -- [lindex $words 0] {
                    SIZE {
                        lassign $words - width by height
                        if {$by ne "BY" || ![string is double -strict $width]
                            || ![string is double -strict $height]} {
                            error "LEF $path gives $name the size '[string trim $line]'"
                        }
                        set size [list $width $height]
                    }
                    PIN {
                        set pin [lindex $words 1]
                        dict set pins $pin {direction "" use SIGNAL layer ""}
                        set state pin
                    }
                    END {
                        if {[lindex $words 1] eq $name} {
                            set state after
                        }
                    }
                }
            }
            pin {
                switch -- [lindex $words 0] {
                    DIRECTION { dict set pins $pin direction [lindex $words 1] }
                    USE       { dict set pins $pin use [lindex $words 1] }
                    LAYER {
                        if {[dict get $pins $pin layer] eq ""} {
                            dict set pins $pin layer [lindex $words 1]
                        }
                    }
                    END {
                        if {[lindex $words 1] eq $pin} {
                            set state macro
                        }
                    }
                }
            }
        }
    }
    if {$state eq "before"} {
        error "LEF $path has no macro $name"
    }
    if {$state ne "after"} {
        error "macro $name in LEF $path is not ended"
    }
    if {[llength $size] != 2} {
        error "LEF $path gives $name no size"
    }
    return [dict create size $size pins $pins]
}

# Description of a cell from its characterisation plan. The plan is
# evaluated in a safe interpreter, as the characteriser does, and only its
# description is kept.
proc datasheet::description {path name} {
    variable planned
    set planned [dict create]
    set reader [interp create -safe]
    $reader alias plan datasheet::keep_plan
    set code [catch {$reader eval [read_text $path]} message]
    interp delete $reader
    if {$code} {
        error "plan $path: $message"
    }
    if {![dict exists $planned $name description]} {
        error "plan $path gives $name no description"
    }
    return [dict get $planned $name description]
}

proc datasheet::keep_plan {name body} {
    variable planned
    dict set planned $name $body
}

# ============================================================================
# Run
# ============================================================================

# Last commit that changed an input of the characterisation, which names
# the run of make char. The datasheet's own scripts are left out, so that a
# commit of the datasheets alone keeps the name.
proc datasheet::run_commit {root} {
    variable run_paths
    variable script
    variable picture_script
    set paths [list {*}$run_paths ":(exclude)$script" ":(exclude)$picture_script"]
    if {[catch {exec git -C $root log -1 --format=%H -- {*}$paths} commit]
        || ![regexp {^[0-9a-f]{40}$} $commit]} {
        error "no commit of the characterisation's inputs in $root: $commit"
    }
    set run [string range $commit 0 6]
    if {[catch {exec git -C $root status --porcelain -- {*}$paths} changed]} {
        error "git status failed in $root: $changed"
    }
    if {$changed ne ""} {
        append run " with uncommitted changes"
    }
    return $run
}

# ============================================================================
# Figures
# ============================================================================

proc datasheet::kind {cell} {
    if {[llength [groups $cell ff]] > 0} {
        return clocked
    }
    dict for {pin body} [pins $cell] {
        if {[llength [groups $body timing]] > 0} {
            return combinational
        }
    }
    return passive
}

proc datasheet::largest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# Names joined as in a sentence, the last two by and
proc datasheet::series {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

proc datasheet::names {expression} {
    return [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression]
}

# Clock pin, state variables, data inputs, the outputs of the states and
# the number of bits of a clocked cell
proc datasheet::registers {cell} {
    set pins   [pins $cell]
    set clocks [dict keys [dict filter $pins script {pin body} {
        expr {[attribute $body clock] eq "true"}
    }]]
    if {[llength $clocks] != 1} {
        error "[llength $clocks] clock pins where one is expected"
    }
    set clock  [lindex $clocks 0]
    set states {}
    set data   {}
    foreach ff [groups $cell ff] {
        lassign $ff arguments body
        if {[names [attribute $body clocked_on]] ne [list $clock]} {
            error "flip-flop [lindex $arguments 0] is clocked on '[attribute $body clocked_on]', not $clock"
        }
        lappend states [lindex $arguments 0]
        foreach name [names [attribute $body next_state]] {
            if {[dict exists $pins $name] && $name ni $data} {
                lappend data $name
            }
        }
    }
    set outputs [dict keys [dict filter $pins script {pin body} {
        expr {[attribute $body direction] eq "output" && [names [attribute $body function]] in $states}
    }]]
    if {[llength $data] == 0 || [llength $outputs] == 0} {
        error "the flip-flops give no data input or no output"
    }
    return [dict create clock $clock states $states data $data outputs $outputs bits [llength $states]]
}

# Timing groups of a pin against a related pin, of one timing type
proc datasheet::timings {pin related type} {
    set result {}
    foreach timing [groups $pin timing] {
        set body [lindex $timing 1]
        set given [attribute $body timing_type combinational]
        if {[attribute $body related_pin] eq $related && $given eq $type} {
            lappend result $body
        }
    }
    return $result
}

# Input slew and load of the reference point, the second of each index of
# a cell's first delay table
proc datasheet::reference {cell} {
    set pins [pins $cell]
    switch -- [kind $cell] {
        passive {
            return {}
        }
        clocked {
            set registers [registers $cell]
            set output [lindex [dict get $registers outputs] 0]
            set timing [lindex [timings [dict get $pins $output] [dict get $registers clock] rising_edge] 0]
        }
        combinational {
            set timing {}
            dict for {pin body} $pins {
                foreach group [groups $body timing] {
                    set timing [lindex $group 1]
                    break
                }
                if {$timing ne ""} {
                    break
                }
            }
        }
    }
    if {$timing eq ""} {
        error "no delay table to take the reference point from"
    }
    set table [table_of $timing cell_rise]
    if {[llength [dict get $table first]] < 2 || [llength [dict get $table second]] < 2} {
        error "the delay table has fewer than two slews or loads"
    }
    return [list [lindex [dict get $table first] 1] [lindex [dict get $table second] 1]]
}

# Largest state of the leakage, or the cell's leakage where no state is
# given
proc datasheet::leakage {cell} {
    set states [lmap group [groups $cell leakage_power] {attribute [lindex $group 1] value}]
    if {[llength $states] > 0} {
        return [largest [numbers [join $states ,]]]
    }
    set value [attribute $cell cell_leakage_power]
    if {![string is double -strict $value]} {
        error "no leakage"
    }
    return $value
}

# Conditions of every data input held high and of every one held low, as
# the library's clock pins give them
proc datasheet::held_levels {data} {
    return [list [join $data &] [join [lmap input $data {format !%s $input}] &]]
}

# Energy of each clock edge with Q held, in the library's units
proc datasheet::clock_energy {name cell registers slew load} {
    variable held_states
    set clock [dict get $registers clock]
    set power [groups [dict get [pins $cell] $clock] internal_power]
    set energies {}
    if {[dict exists $held_states $name]} {
        foreach when [dict get $held_states $name] {
            set found [lmap group $power {
                expr {[attribute [lindex $group 1] when] eq $when ? [lindex $group 1] : [continue]}
            }]
            if {[llength $found] != 1} {
                error "$clock of $name has [llength $found] internal_power groups with when $when"
            }
            foreach edge {rise fall} {
                dict lappend energies $edge [lookup [table_of [lindex $found 0] ${edge}_power] $slew $load]
            }
        }
    } else {
        set plain [lmap group $power {
            expr {[attribute [lindex $group 1] when] eq "" ? [lindex $group 1] : [continue]}
        }]

        # A cell of the library gives the data held high and held low
        if {[llength $plain] == 0 && [llength $power] > 0} {
            foreach when [held_levels [dict get $registers data]] {
                set found [lmap group $power {
                    expr {[attribute [lindex $group 1] when] eq $when ? [lindex $group 1] : [continue]}
                }]
                if {[llength $found] != 1} {
                    error "$clock of $name has [llength $found] internal_power groups with when $when\
                        and none without a when"
                }
                foreach edge {rise fall} {
                    dict lappend energies $edge [lookup [table_of [lindex $found 0] ${edge}_power] $slew $load]
                }
            }
            return [dict map {edge values} $energies {
                expr {[tcl::mathop::+ {*}$values] / [llength $values]}
            }]
        }
        if {[llength $plain] > 1} {
            error "$clock of $name has [llength $plain] internal_power groups without when"
        }
        if {[llength $plain] == 0} {
            return {}
        }
        foreach edge {rise fall} {
            dict lappend energies $edge [lookup [table_of [lindex $plain 0] ${edge}_power] $slew $load]
        }
    }
    return [dict map {edge values} $energies {
        expr {[tcl::mathop::+ {*}$values] / [llength $values]}
    }]
}

# Figures of a cell at the reference point, as a dict of label to value in
# the page's units. An empty value is a figure that the Liberty file does
# not hold.
proc datasheet::figures {name cell reference} {
    lassign $reference slew load
    set pins [pins $cell]
    set figures [dict create]
    switch -- [kind $cell] {
        clocked {
            set registers [registers $cell]
            set clock [dict get $registers clock]
            set bits  [dict get $registers bits]
            foreach edge {rise fall} word {rising falling} {
                set values [lmap output [dict get $registers outputs] {
                    set timing [timings [dict get $pins $output] $clock rising_edge]
                    if {[llength $timing] != 1} {
                        error "$output has [llength $timing] rising_edge arcs from $clock"
                    }
                    lookup [table_of [lindex $timing 0] cell_$edge] $slew $load
                }]
                dict set figures "Clock to Q, Q $word (ps)" [expr {1e3 * [largest $values]}]
            }

            # At equal clock and data slews the order of the two indices,
            # which differs between the libraries, does not matter
            foreach check {setup hold} {
                foreach edge {rise fall} word {rising falling} {
                    set values [lmap input [dict get $registers data] {
                        set timing [timings [dict get $pins $input] $clock ${check}_rising]
                        if {[llength $timing] != 1} {
                            error "$input has [llength $timing] ${check}_rising checks against $clock"
                        }
                        lookup [table_of [lindex $timing 0] ${edge}_constraint] $slew $slew
                    }]
                    dict set figures "[string totitle $check], D $word (ps)" [expr {1e3 * [largest $values]}]
                }
            }

            set capacitance [attribute [dict get $pins $clock] capacitance]
            if {![string is double -strict $capacitance]} {
                error "$clock has no capacitance"
            }
            dict set figures "Clock pin capacitance per bit (fF)" [expr {1e3 * $capacitance / $bits}]
            set energy [clock_energy $name $cell $registers $slew $load]
            foreach edge {rise fall} word {rising falling} {
                set label "Clock energy per bit, $word edge, Q held (fJ)"
                if {[dict size $energy] == 0} {
                    dict set figures $label {}
                } else {
                    dict set figures $label [expr {1e3 * [dict get $energy $edge] / $bits}]
                }
            }
            dict set figures "Leakage per bit, largest state (pW)" [expr {double([leakage $cell]) / $bits}]
        }
        combinational {
            set arcs {}
            dict for {output body} $pins {
                foreach timing [groups $body timing] {
                    set timing [lindex $timing 1]
                    if {[attribute $timing timing_type combinational] eq "combinational"} {
                        lappend arcs [list [attribute $timing related_pin] $output $timing]
                    }
                }
            }
            foreach edge {rise fall} word {rising falling} {
                set values [lmap arc $arcs {lookup [table_of [lindex $arc 2] cell_$edge] $slew $load}]
                dict set figures "Delay, output $word (ps)" [expr {1e3 * [largest $values]}]
            }
            set values [lmap arc $arcs {
                set value [attribute [dict get $pins [lindex $arc 0]] capacitance]
                if {![string is double -strict $value]} {
                    error "[lindex $arc 0] has no capacitance"
                }
                set value
            }]
            dict set figures "Input capacitance (fF)" [expr {1e3 * [largest $values]}]
            set values [lmap arc $arcs {
                lassign $arc input output
                set power [lmap group [groups [dict get $pins $output] internal_power] {
                    expr {[attribute [lindex $group 1] related_pin] eq $input ? [lindex $group 1] : [continue]}
                }]
                if {[llength $power] != 1} {
                    error "$output has [llength $power] internal_power groups related to $input"
                }
                expr {[lookup [table_of [lindex $power 0] rise_power] $slew $load]
                    + [lookup [table_of [lindex $power 0] fall_power] $slew $load]}
            }]
            dict set figures "Internal energy, rise plus fall (fJ)" [expr {1e3 * [largest $values]}]
            dict set figures "Leakage, largest state (pW)" [leakage $cell]
        }
        passive {
            dict set figures "Leakage, largest state (pW)" [leakage $cell]
        }
    }
    return $figures
}

# Printed form of a figure, by its unit
proc datasheet::format_figure {label value} {
    if {$value eq ""} {
        return "not characterised"
    }
    regexp {\(([^)]+)\)$} $label -> unit
    switch -- $unit {
        ps      { return [format %.1f $value] }
        fF      { return [format %.3f $value] }
        fJ      { return [format %.2f $value] }
        pW      { return [format %.1f $value] }
        default { error "figure $label has no unit the page knows" }
    }
}

# Ratio of a figure to the kit's, given where both are positive
proc datasheet::ratio {value kit} {
    if {$value eq "" || $kit eq "" || $value <= 0 || $kit <= 0} {
        return "n/a"
    }
    return [format %.2f [expr {double($value) / $kit}]]
}

# Printed rows of the figure table, each a list of the label and of the
# cell's figure, the kit's and their ratio at each corner
proc datasheet::figure_rows {name kit libraries kit_libraries} {
    variable corners
    set reference {}
    set columns {}
    foreach corner [dict keys $corners] {
        set cell [cell [dict get $libraries $corner] $name]
        set here [reference $cell]
        if {$reference ne "" && $here ne $reference} {
            error "$name has the reference point $reference at one corner and $here at $corner"
        }
        set reference $here
        set ours   [figures $name $cell $reference]
        set theirs [figures $kit [cell [dict get $kit_libraries $corner] $kit] $reference]
        if {[dict keys $ours] ne [dict keys $theirs]} {
            error "$name and $kit are cells of different kinds"
        }
        dict set columns $corner [list $ours $theirs]
    }
    set rows {}
    foreach label [dict keys [lindex [dict get $columns tt] 0]] {
        set row [list $label]
        dict for {corner pair} $columns {
            lassign $pair ours theirs
            set value [dict get $ours $label]
            set other [dict get $theirs $label]
            if {$other eq ""} {
                error "$kit gives no $label at $corner"
            }
            lappend row [format_figure $label $value] [format_figure $label $other] \
                [ratio $value $other]
        }
        lappend rows $row
    }
    return [list $reference $rows]
}

# ============================================================================
# Page
# ============================================================================

proc datasheet::row {cells} {
    return "| [join $cells { | }] |"
}

proc datasheet::rule {count} {
    return "|[string repeat ------| $count]"
}

proc datasheet::number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

# Function of each pin, from the Liberty cell and the LEF
proc datasheet::pin_rows {cell abstract} {
    set pins    [pins $cell]
    set lef     [dict get $abstract pins]
    set supplies [dict create]
    foreach group [groups $cell pg_pin] {
        lassign $group arguments body
        dict set supplies [lindex $arguments 0] [attribute $body pg_type]
    }
    set named [lsort [concat [dict keys $pins] [dict keys $supplies]]]
    if {$named ne [lsort [dict keys $lef]]} {
        error "the Liberty cell has the pins [join $named {, }] and the LEF [join [lsort [dict keys $lef]] {, }]"
    }

    set registers {}
    if {[kind $cell] eq "clocked"} {
        set registers [registers $cell]
    }
    set data_of  [dict create]
    set drives   [dict create]
    set stored   [dict create]
    foreach ff [groups $cell ff] {
        lassign $ff arguments body
        set inputs [lmap name [names [attribute $body next_state]] {
            expr {[dict exists $pins $name] ? $name : [continue]}
        }]
        dict set stored [lindex $arguments 0] [join $inputs { and }]
    }
    dict for {pin body} $pins {
        foreach timing [groups $body timing] {
            set related [attribute [lindex $timing 1] related_pin]
            if {[attribute [lindex $timing 1] timing_type combinational] eq "combinational"
                && (![dict exists $drives $related] || $pin ni [dict get $drives $related])} {
                dict lappend drives $related $pin
            }
        }
        set function [attribute $body function]
        if {[dict exists $stored $function]} {
            foreach input [dict get $stored $function] {
                dict lappend data_of $input $pin
            }
        }
    }

    set rows {}
    dict for {pin body} $pins {
        set direction [string totitle [attribute $body direction]]
        if {$registers ne "" && $pin eq [dict get $registers clock]} {
            set function "Clock, its rising edge stores [series [dict get $registers data]]"
        } elseif {[dict exists $data_of $pin]} {
            set function "Data of [series [dict get $data_of $pin]]"
        } elseif {[dict exists $drives $pin]} {
            set function "Drives [series [dict get $drives $pin]]"
        } elseif {$direction eq "Output" && [dict exists $stored [attribute $body function]]} {
            set function "[dict get $stored [attribute $body function]] stored at the rising edge of [dict get $registers clock]"
        } elseif {$direction eq "Output"} {
            set function "$pin = [attribute $body function]"
        } else {
            set function "Passes through, no arc"
        }
        lappend rows [list $pin $direction [dict get $lef $pin layer] $function]
    }
    dict for {pin type} $supplies {
        set role [expr {[string match *ground $type] ? "Ground" : "Power"}]
        lappend rows [list $pin Supply [dict get $lef $pin layer] $role]
    }
    return $rows
}

# Lines of the datasheet of a cell
proc datasheet::page {name options} {
    variable script
    variable picture_script
    variable corners
    variable kit_cells
    variable held_states
    if {![dict exists $kit_cells $name]} {
        error "$name has no kit cell to be compared with"
    }
    set kit [dict get $kit_cells $name]
    set libraries     [dict get $options libraries]
    set kit_libraries [dict get $options kit_libraries]
    set cell     [cell [dict get $libraries tt] $name]
    set kit_cell [cell [dict get $kit_libraries tt] $kit]
    set abstract [lef [file join [dict get $options lef] $name.lef] $name]
    set run      [dict get $options run]
    set revision [dict get $kit_libraries tt header]
    if {![dict exists $revision revision]} {
        error "the kit's Liberty [dict get $revision path] gives no revision"
    }
    set revision [dict get $revision revision]

    # Area
    lassign [dict get $abstract size] width height
    set area [attribute $cell area]
    if {![string is double -strict $area] || abs($area - $width * $height) > 0.005} {
        error "$name has the area '$area' in its Liberty cell and [expr {$width * $height}] um2 by its LEF"
    }
    set kit_area [attribute $kit_cell area]
    set kind [kind $cell]
    if {$kind eq "clocked"} {
        set bits [dict get [registers $cell] bits]
        set comparison "Each of its $bits bits is compared with one $kit of the kit."
        set per_bit ", [format %.2f [expr {$area / $bits}]] um2 for each bit,"
    } else {
        set comparison "It is compared with $kit of the kit."
        set per_bit ","
    }

    lassign [figure_rows $name $kit $libraries $kit_libraries] reference rows
    set conditions [join [lmap {corner settings} $corners {
        format "%s (%.2f V, %s C)" $corner [dict get $settings vdd] [dict get $settings temp]
    }] { and }]

    set lines [list \
        "<!-- $name.md : datasheet written by $script, do not edit -->" \
        "" \
        "# $name Datasheet" \
        "" \
        "## 1 Function" \
        "" \
        "[description [file join [dict get $options plans] $name.tcl] $name] $comparison Every figure of $name on this page comes from its LEF and the Liberty files of the run of `make char` at commit $run, and every figure of $kit from the kit's Liberty files of revision $revision. The corners are $conditions." \
        "" \
        "## 2 Layout" \
        "" \
        "The layout below is drawn by KLayout from build/gds/$name.gds with the kit's layer properties. The cell is [format %.2f $width] um wide and [format %.2f $height] um high and covers [format %.2f $area] um2$per_bit against [format %.2f $kit_area] um2 for $kit." \
        "" \
        "!\[Layout of $name, drawn by $picture_script\]($name.png)" \
        "" \
        "## 3 Pins" \
        "" \
        "The pins of the cell are given in the following table." \
        "" \
        [row {Pin Direction Layer Function}] \
        [rule 4]]
    foreach pin [pin_rows $cell $abstract] {
        lappend lines [row $pin]
    }

    lappend lines "" "## 4 Figures against the kit" ""
    if {$kind eq "passive"} {
        lappend lines "The cell has no signal pins, so its leakage is the one figure that both Liberty files give. The leakage is the largest of the states that a Liberty cell lists, since the kit gives the mean of its states as the cell's leakage. The ratio is that of $name to $kit."
    } else {
        lassign $reference slew load
        set text "The figures below are read at the reference point of the cell's grid, an input slew of [number $slew] ns and a load of [number $load] pF. Between the points of a table the figure is interpolated linearly along the slew and then along the load, as a timing tool reads it."
        if {$kind eq "clocked"} {
            append text " Setup and hold are read with a clock and a data slew of [number $slew] ns, and each is the largest over the data inputs, as clock to Q is over the outputs. Capacitance, clock energy and leakage are given per bit, the cell's figure over its flip-flops."
        } else {
            append text " Energy is given as the sum of the rising and falling output, because the two libraries split it between the edges in different ways."
        }
        append text " The leakage is the largest of the states that a Liberty cell lists, since the kit gives the mean of its states as the cell's leakage. The ratio is that of $name to $kit, given where both figures are positive."
        lappend lines $text
    }
    lappend lines "" \
        [row [list Figure {*}[concat {*}[lmap corner [dict keys $corners] {
            list "$name, $corner" "$kit, $corner" "Ratio, $corner"
        }]]]] \
        [rule [expr {1 + 3 * [dict size $corners]}]]
    set missing 0
    foreach figure $rows {
        lappend lines [row $figure]
        if {"not characterised" in $figure} {
            set missing 1
        }
    }

    if {$kind eq "clocked"} {
        set clock [dict get [registers $cell] clock]
        set kit_clock [dict get [registers $kit_cell] clock]
        set text "The clock energy is the internal power of the clock pin at each edge."
        if {[dict exists $held_states $kit]} {
            set states [lmap when [dict get $held_states $kit] {format `%s` $when}]
            append text " That of $kit is the mean of the entries of $kit_clock with the when [join $states { and }], the states in which Q holds its level with the reset off."
        }
        set leveled [lmap group [groups [dict get [pins $cell] $clock] internal_power] {
            expr {[attribute [lindex $group 1] when] eq "" ? [continue] : 1}
        }]
        if {[llength $leveled] > 0} {
            set held [lmap when [held_levels [dict get [registers $cell] data]] {format `%s` $when}]
            append text " That of $name is the mean of the entries of $clock with the when [join $held { and }], in which every data input is held at one level."
        }
        if {$missing} {
            append text " $clock of $name has no internal power in the Liberty files of this run, so its clock energy is not characterised."
        }
        lappend lines "" $text
    }
    return $lines
}

proc datasheet::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc datasheet::write {path name options} {
    write_text $path [join [page $name $options] "\n"]\n
}

# ============================================================================
# Check of a page
# ============================================================================

# Faults of a datasheet: more lines than a page holds, a figure row that
# names a figure the Liberty files do not hold, or a figure that differs
# from them. An empty list is a page that passes.
proc datasheet::faults {path name options} {
    variable page_lines
    variable kit_cells
    set text  [read_text $path]
    set lines [split [string trimright $text "\n"] "\n"]
    set faults {}
    if {[llength $lines] > $page_lines} {
        lappend faults "$path has [llength $lines] lines, more than the $page_lines of a page"
    }

    set kit [dict get $kit_cells $name]
    set expected [dict create]
    foreach figure [lindex [figure_rows $name $kit [dict get $options libraries] \
            [dict get $options kit_libraries]] 1] {
        dict set expected [lindex $figure 0] [lrange $figure 1 end]
    }
    set table [lsearch -all -inline -regexp $lines "^\\| Figure \\| $name, "]
    if {[llength $table] != 1} {
        lappend faults "$path has [llength $table] figure tables, not 1"
        return $faults
    }
    set start [expr {[lsearch -exact $lines [lindex $table 0]] + 2}]
    set seen {}
    foreach line [lrange $lines $start end] {
        if {![string match "|*" $line]} {
            break
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        set label [lindex $cells 0]
        lappend seen $label
        if {![dict exists $expected $label]} {
            lappend faults "$path names the figure '$label', which the Liberty files do not hold"
            continue
        }
        set values [dict get $expected $label]
        if {[lrange $cells 1 end] ne $values} {
            foreach given [lrange $cells 1 end] held $values {
                if {$given ne $held} {
                    if {$held eq "not characterised"} {
                        lappend faults "$path gives '$given' for '$label', which the Liberty files do not hold"
                    } else {
                        lappend faults "$path gives '$given' for '$label', where the Liberty files give '$held'"
                    }
                }
            }
        }
    }
    foreach label [dict keys $expected] {
        if {$label ni $seen} {
            lappend faults "$path leaves out the figure '$label'"
        }
    }

    set area [format %.2f [attribute [cell [dict get $options libraries tt] $name] area]]
    if {![regexp "covers $area um2" $text]} {
        lappend faults "$path does not give the area of $area um2 that the Liberty files hold"
    }
    return $faults
}

# ============================================================================
# Command
# ============================================================================

proc datasheet::options {arguments root} {
    variable corners
    set kit_default ""
    if {[info exists ::env(PDK_ROOT)]} {
        set kit_default [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    }
    set options [dict create -lib lib -lef lef -plans char/cells -kit $kit_default \
        -out build/datasheets -run "" -check 0]
    set cells {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "-check"} {
            dict set options -check 1
        } elseif {[dict exists $options $word] && [llength $arguments] > 0} {
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {[string match -* $word]} {
            error usage
        } else {
            lappend cells $word
        }
    }
    if {[dict get $options -kit] eq ""} {
        error "PDK_ROOT is not set, give -kit"
    }
    if {[llength $cells] == 0} {
        set cells [lmap path [lsort [glob -nocomplain -directory [dict get $options -plans] *.tcl]] {
            file rootname [file tail $path]
        }]
        if {[llength $cells] == 0} {
            error "no plans in [dict get $options -plans]"
        }
    }
    set run [dict get $options -run]
    if {$run eq ""} {
        set run [run_commit $root]
    }
    set libraries     [dict create]
    set kit_libraries [dict create]
    dict for {corner settings} $corners {
        dict set libraries $corner [liberty \
            [file join [dict get $options -lib] [dict get $settings library].lib] $corner]
        dict set kit_libraries $corner [liberty \
            [file join [dict get $options -kit] [dict get $settings kit].lib] $corner]
    }
    return [dict create cells $cells out [dict get $options -out] check [dict get $options -check] \
        run $run lef [dict get $options -lef] plans [dict get $options -plans] \
        libraries $libraries kit_libraries $kit_libraries]
}

proc datasheet::main {arguments} {
    set usage "usage: tclsh char/datasheet.tcl ?-lib DIR? ?-lef DIR? ?-plans DIR? ?-kit DIR?\
        ?-out DIR? ?-run COMMIT? ?-check? ?CELL ...?"
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {options $arguments $root} options]} {
        if {$options eq "usage"} {
            puts stderr $usage
            exit 2
        }
        puts stderr "datasheet: $options"
        exit 1
    }

    # -check judges the pages in the output folder instead of writing them
    set failed 0
    foreach name [dict get $options cells] {
        set path [file join [dict get $options out] $name.md]
        if {[dict get $options check]} {
            if {[catch {faults $path $name $options} faults]} {
                set faults [list $faults]
            }
            foreach fault $faults {
                puts "FAIL  $fault"
            }
            if {[llength $faults] == 0} {
                puts "pass  $path"
            } else {
                set failed 1
            }
        } elseif {[catch {write $path $name $options} message]} {
            puts stderr "datasheet: $name: $message"
            set failed 1
        } else {
            puts "datasheet  $name"
        }
    }
    exit $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    datasheet::main $argv
}
