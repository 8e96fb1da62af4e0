# ----------------------------------------------------------------------------
# verilog.tcl : Verilog cell model with specify delays from the characterisation
# ----------------------------------------------------------------------------

namespace eval verilog {}

# Delays of the typical corner at the plan's reference grid point, the same
# figures that the typical Liberty file holds there
proc verilog::write {path cell plan result script} {
    lassign [plan::reference $plan] slew_index load_index
    set slew [lindex [dict get $plan slews] $slew_index]
    set load [lindex [dict get $plan loads] $load_index]
    set inputs  [dict get $plan inputs]
    set outputs [dict keys [dict get $plan outputs]]

    set lines [list \
        "// ----------------------------------------------------------------------------" \
        "// [file tail $path] : Verilog model written by $script, do not edit" \
        "// ----------------------------------------------------------------------------" \
        "" \
        "`timescale 1ns / 1ps" \
        "" \
        "module $cell ([join [concat $inputs $outputs] {, }]);"]
    foreach input $inputs {
        lappend lines "    input  $input;"
    }
    foreach output $outputs {
        lappend lines "    output $output;"
    }
    lappend lines ""
    foreach line [split [string trim [dict get $plan verilog]] "\n"] {
        lappend lines "    [string trim $line]"
    }

    lappend lines "" \
        "    // Typical corner, input slew $slew ns, load $load pF" \
        "    specify"
    foreach arc [dict get $plan arcs] {
        lassign $arc from to sense side
        set tables [dict get $result arcs "$from $to"]
        set rise [lindex [dict get $tables cell_rise] $slew_index $load_index]
        set fall [lindex [dict get $tables cell_fall] $slew_index $load_index]
        set condition ""
        if {[llength $side] > 0} {
            set condition "if ([string map {& " && " ! ~} [plan::when $side]]) "
        }
        lappend lines [format "        %s(%s => %s) = (%.3f, %.3f);" \
            $condition $from $to [expr {$rise * 1e9}] [expr {$fall * 1e9}]]
    }
    lappend lines "    endspecify" "endmodule"

    measure::write_text $path [join $lines "\n"]\n
}
