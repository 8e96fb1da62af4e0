# ----------------------------------------------------------------------------
# verilog.tcl : Verilog cell model with specify delays from the characterisation
# ----------------------------------------------------------------------------

namespace eval verilog {}

proc verilog::write {path cell plan result script} {
    set lines [list \
        "// ----------------------------------------------------------------------------" \
        "// [file tail $path] : Verilog model written by $script, do not edit" \
        "// ----------------------------------------------------------------------------" \
        "" \
        "`timescale 1ns / 1ps" \
        ""]
    if {[plan::passive $plan]} {
        lappend lines {*}[supplies $cell $plan]
    } else {
        lappend lines {*}[model $cell $plan $result]
    }
    measure::write_text $path [join $lines "\n"]\n
}

# A cell without signal pins is its supply ports alone. It keeps the
# timescale all the same, since iverilog -Wtimescale warns of a module
# without one among modules that have one.
proc verilog::supplies {cell plan} {
    set ports [dict keys [dict get $plan supplies]]
    set lines [list "module $cell ([join $ports {, }]);"]
    foreach port $ports {
        lappend lines "    inout  $port;"
    }
    lappend lines "endmodule"
    return $lines
}

# Delays of the typical corner at the plan's reference grid point, the same
# figures that the typical Liberty file holds there
proc verilog::model {cell plan result} {
    lassign [plan::reference $plan] slew_index load_index
    set slew [lindex [dict get $plan slews] $slew_index]
    set load [lindex [dict get $plan loads] $load_index]
    set inputs  [dict get $plan inputs]
    set outputs [dict keys [dict get $plan outputs]]

    set lines [list "module $cell ([join [concat $inputs $outputs] {, }]);"]
    foreach input $inputs {
        lappend lines "    input  $input;"
    }
    foreach output $outputs {
        lappend lines "    output $output;"
    }
    # The plan's body keeps its own indentation, less what all its lines share
    lappend lines ""
    set body   [split [string trimright [string trim [dict get $plan verilog] "\n"]] "\n"]
    set common [lindex [lsort -integer [lmap line $body {
        expr {[string trim $line] eq "" ? [continue] : [string length $line] - [string length [string trimleft $line]]}
    }]] 0]
    foreach line $body {
        lappend lines [string trimright "    [string range $line $common end]"]
    }

    lappend lines "" \
        "    // Typical corner, input slew $slew ns, load $load pF" \
        "    specify"
    foreach arc [dict get $plan arcs] {
        lassign $arc from to sense side
        set tables [dict get $result arcs "$from $to"]
        set rise [lindex [dict get $tables cell_rise] $slew_index $load_index]
        set fall [lindex [dict get $tables cell_fall] $slew_index $load_index]
        if {$sense eq "rising_edge"} {
            set data [dict get [constraints::registers $plan] $to]
            lappend lines [format "        (posedge %s => (%s : %s)) = (%.3f, %.3f);" \
                $from $to $data [expr {$rise * 1e9}] [expr {$fall * 1e9}]]
            continue
        }
        set condition ""
        if {[llength $side] > 0} {
            set condition "if ([string map {& " && " ! ~} [plan::when $side]]) "
        }
        lappend lines [format "        %s(%s => %s) = (%.3f, %.3f);" \
            $condition $from $to [expr {$rise * 1e9}] [expr {$fall * 1e9}]]
    }

    # Checks of a clocked cell, the largest setup and hold of each data
    # input over its tables, and the clock's pulse widths
    if {[dict exists $plan clock]} {
        set clock [dict get $plan clock]
        foreach {output data} [constraints::registers $plan] {
            set limits [lmap kind {setup hold} {
                expr {[constraints::largest $result $kind $data] * 1e9}
            }]
            lappend lines [format "        \$setuphold (posedge %s, %s, %.3f, %.3f);" \
                $clock $data {*}$limits]
        }
        foreach {edge side} {posedge high negedge low} {
            lappend lines [format "        \$width (%s %s, %.3f);" \
                $edge $clock [expr {[dict get $result pulse $side] * 1e9}]]
        }
    }
    lappend lines "    endspecify" "endmodule"
    return $lines
}
