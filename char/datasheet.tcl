# ----------------------------------------------------------------------------
# datasheet.tcl : one-page datasheet of a characterised cell
# ----------------------------------------------------------------------------

namespace eval datasheet {}

proc datasheet::row {cells} {
    return "| [join $cells { | }] |"
}

proc datasheet::rule {count} {
    return "|[string repeat ------|  $count]"
}

proc datasheet::ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

proc datasheet::description {cell plan} {
    if {[dict exists $plan description]} {
        return [dict get $plan description]
    }
    return "$cell is a cell of the cutclock library."
}

# Columns headed by each corner, in the order given
proc datasheet::corner_heads {corners words} {
    set heads {}
    foreach corner $corners {
        foreach word $words {
            lappend heads "$word, $corner"
        }
    }
    return $heads
}

# Writes the datasheet of cell from entries, a dict of corner to plan, area
# and result
proc datasheet::write {path cell entries script} {
    set corners [dict keys $entries]
    set first   [dict get $entries [lindex $corners 0]]
    set plan    [dict get $first plan]
    set area    [dict get $first area]
    set run     "`make char` at [join $corners { and }]"
    set conditions [join [lmap corner $corners {
        set settings [plan::corner $corner]
        format "%s (%s V, %s C)" $corner [dict get $settings vdd] [dict get $settings temp]
    }] { and }]

    set lines [list \
        "<!-- [file tail $path] : datasheet written by $script, do not edit -->" \
        "" \
        "# $cell Datasheet" \
        "" \
        "## 1 Function" \
        "" \
        "[description $cell $plan] The figures are those of the Liberty files, characterised by $run on the netlist of `signoff extract`. The corners are $conditions." \
        "" \
        "## 2 Pins" \
        "" \
        "The pins of the cell are given in the following table." \
        "" \
        [row {Pin Direction Function}] \
        [rule 3]]
    set data {}
    if {[dict exists $plan clock]} {
        set data [lreverse [constraints::registers $plan]]
    }
    foreach input [dict get $plan inputs] {
        set driven [lsort -unique [lmap arc [dict get $plan arcs] {
            expr {[lindex $arc 0] eq $input ? [lindex $arc 1] : [continue]}
        }]]
        if {[llength $driven] > 0} {
            set function "Drives [join $driven {, }]"
        } elseif {[dict exists $data $input]} {
            set function "Data of [dict get $data $input]"
        } else {
            set function "Passes through, no function"
        }
        lappend lines [row [list $input Input $function]]
    }
    dict for {output function} [dict get $plan outputs] {
        lappend lines [row [list $output Output "$output = $function"]]
    }
    foreach {supply role} [dict get $plan supplies] {
        lappend lines [row [list $supply Supply [expr {$role eq "power" ? "Power" : "Ground"}]]]
    }

    lappend lines "" "## 3 Area" "" \
        "The cell covers [format %.2f $area] um2, as its LEF gives it."
    if {[plan::passive $plan]} {
        lappend lines {*}[leakage $entries $corners $plan $run 4]
    } else {
        lappend lines {*}[signals $entries $corners $plan $run] \
            {*}[leakage $entries $corners $plan $run 7]
    }

    if {[dict exists $plan clock]} {
        lappend lines {*}[checks $entries $corners $plan $run]
    }

    measure::write_text $path [join $lines "\n"]\n
}

# Timing, input capacitance and energy at the reference grid point
proc datasheet::signals {entries corners plan run} {
    lassign [plan::reference $plan] slew_index load_index
    set slews [dict get $plan slews]
    set loads [dict get $plan loads]
    set slew  [lindex $slews $slew_index]
    set load  [lindex $loads $load_index]

    set lines [list "" "## 4 Timing" "" \
        "The delays below were measured by $run with an input slew of $slew ns, from the input's 50% point to the output's. A rising output is given as rise." \
        "" \
        [row [list "Arc" "Load (pF)" {*}[corner_heads $corners {"Rise (ps)" "Fall (ps)"}]]] \
        [rule [expr {2 + 2 * [llength $corners]}]]]
    set transitions [list "" \
        "The output transitions from 20% to 80% of the supply, measured by $run at the same points, are given below." \
        "" \
        [row [list "Arc" "Load (pF)" {*}[corner_heads $corners {"Rise (ps)" "Fall (ps)"}]]] \
        [rule [expr {2 + 2 * [llength $corners]}]]]
    foreach arc [dict get $plan arcs] {
        lassign $arc from to
        for {set index 0} {$index < [llength $loads]} {incr index} {
            set delays {}
            set slopes {}
            foreach corner $corners {
                set tables [dict get $entries $corner result arcs "$from $to"]
                foreach kind {cell_rise cell_fall} {
                    lappend delays [ps [lindex [dict get $tables $kind] $slew_index $index]]
                }
                foreach kind {rise_transition fall_transition} {
                    lappend slopes [ps [lindex [dict get $tables $kind] $slew_index $index]]
                }
            }
            lappend lines [row [list "$from to $to" [lindex $loads $index] {*}$delays]]
            lappend transitions [row [list "$from to $to" [lindex $loads $index] {*}$slopes]]
        }
    }
    lappend lines {*}$transitions

    lappend lines "" "## 5 Input capacitance" "" \
        "The capacitance of each input is its charge over the swing of the supply, measured by $run with an input slew of $slew ns and $load pF on every output." \
        "" \
        [row [list Pin {*}[corner_heads $corners {"Rise (fF)" "Fall (fF)"}]]] \
        [rule [expr {1 + 2 * [llength $corners]}]]
    foreach input [dict get $plan inputs] {
        set values {}
        foreach corner $corners {
            set capacitance [dict get $entries $corner result capacitance $input]
            foreach edge {rise fall} {
                lappend values [format %.3f [expr {[dict get $capacitance $edge] * 1e15}]]
            }
        }
        lappend lines [row [list $input {*}$values]]
    }

    set text "The internal energy of an edge is the supply voltage times the mean of the charge that the power pins draw and the charge that the ground pins return, less leakage and less half of the load's charge, as specification section 7.5 states."
    if {[dict exists $plan clock]} {
        append text " A clocked output's energy is that of its clock edge less the clock pin's own energy of section 6.2."
    }
    lappend lines "" "## 6 Energy" "" "### 6.1 Output edges" "" \
        "$text It was measured by $run with an input slew of $slew ns and $load pF of load." \
        "" \
        [row [list Arc {*}[corner_heads $corners {"Rise (fJ)" "Fall (fJ)"}]]] \
        [rule [expr {1 + 2 * [llength $corners]}]]
    set negative 0
    foreach arc [dict get $plan arcs] {
        lassign $arc from to
        set values {}
        foreach corner $corners {
            set tables [dict get $entries $corner result arcs "$from $to"]
            foreach kind {rise_energy fall_energy} {
                set energy [lindex [dict get $tables $kind] $slew_index $load_index]
                lappend values [format %.3f [expr {$energy * 1e15}]]
                set negative [expr {$negative || $energy < 0}]
            }
        }
        lappend lines [row [list "$from to $to" {*}$values]]
    }
    if {$negative} {
        lappend lines "" "A negative figure is energy that the edge returns to the supplies. The sum of both edges is the energy of a whole cycle."
    }
    if {[dict exists $plan clock]} {
        lappend lines {*}[clock_energy $entries $corners $plan $run]
    }
    return $lines
}

# Energy of the clock pin at each clock slew, with no output moving
proc datasheet::clock_energy {entries corners plan run} {
    set clock [dict get $plan clock]
    set lines [list "" "### 6.2 Clock pin" "" \
        "The clock pin's own energy is that of each edge of $clock with the data held, so that no output moves, as the mean of the data held low and held high. It was measured by $run and is given below." \
        "" \
        [row [list "Slew (ns)" {*}[corner_heads $corners {"Rise (fJ)" "Fall (fJ)"}]]] \
        [rule [expr {1 + 2 * [llength $corners]}]]]
    set index 0
    foreach slew [dict get $plan slews] {
        set values {}
        foreach corner $corners {
            set energy [dict get $entries $corner result clock]
            foreach edge {rise fall} {
                lappend values [format %.3f [expr {[lindex [dict get $energy $edge] $index] * 1e15}]]
            }
        }
        lappend lines [row [list $slew {*}$values]]
        incr index
    }
    return $lines
}

# Leakage of each input state. A cell without inputs has one state, which
# the table calls All.
proc datasheet::leakage {entries corners plan run number} {
    if {[plan::passive $plan]} {
        set text "The cell has no inputs, so its leakage power has a single state, drawn from every supply above ground. It was measured by $run and is given below."
    } else {
        set text "The leakage power in each input state is drawn from every source, the driver of each high input included. It was measured by $run and is given below. The Liberty files give the largest state as the cell's leakage."
    }
    set lines [list "" "## $number Leakage" "" $text "" \
        [row [list State {*}[lmap corner $corners {format "%s (pW)" $corner}]]] \
        [rule [expr {1 + [llength $corners]}]]]
    set states [dict get $entries [lindex $corners 0] result leakage]
    for {set index 0} {$index < [llength $states]} {incr index} {
        set values {}
        foreach corner $corners {
            set state [lindex [dict get $entries $corner result leakage] $index]
            lappend values [format %.1f [expr {[dict get $state power] * 1e12}]]
        }
        set when [dict get [lindex $states $index] when]
        lappend lines [row [list [expr {$when eq "" ? "All" : "`$when`"}] {*}$values]]
    }
    return $lines
}

# Largest setup and hold of each data input over its grid and both edges,
# and the clock's pulse widths
proc datasheet::checks {entries corners plan run} {
    set clock [dict get $plan clock]
    set grid  [dict get $plan constraint_slews]
    set lines [list "" "## 8 Timing checks" "" \
        "Setup and hold were found by $run as the latest data edge, against $clock rising, that is still captured with at most 10% more clock-to-output delay. The table gives the largest value over both data edges and the clock and data slews of [join $grid { and }] ns. The Liberty files hold the full tables." \
        "" \
        [row [list Check {*}[lmap corner $corners {format "%s (ps)" $corner}]]] \
        [rule [expr {1 + [llength $corners]}]]]
    foreach {output data} [constraints::registers $plan] {
        foreach kind {setup hold} {
            set values {}
            foreach corner $corners {
                lappend values [ps [constraints::largest [dict get $entries $corner result] $kind $data]]
            }
            lappend lines [row [list "[string totitle $kind] of $data" {*}$values]]
        }
    }
    foreach side {high low} {
        set values [lmap corner $corners {ps [dict get $entries $corner result pulse $side]}]
        lappend lines [row [list "Pulse width of $clock, $side" {*}$values]]
    }
    return $lines
}
