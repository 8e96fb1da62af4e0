# ----------------------------------------------------------------------------
# energy_projection.tcl : projected energy ratio of cu_bank16 per edge
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. char measure.tcl]

namespace eval projection {
    variable groups 4
    variable needs {
        group_charge {charge_rise_fc charge_fall_fc}
        kit_group    {bank_buffer_rise_fc bank_buffer_fall_fc kit_rise_fc kit_fall_fc}
    }
}

# ============================================================================
# Bench figures
# ============================================================================

# Figures of the lines "BENCH CORNER: name=value, ..." that signoff sim
# prints for the two benches, as a dict of corner, bench and name
proc projection::read_figures {text} {
    variable needs
    set figures {}
    foreach line [split $text "\n"] {
        if {![regexp {^(\w+) (\w+): (.*)$} $line -> bench corner items]
                || ![dict exists $needs $bench]} {
            continue
        }
        if {[dict exists $figures $corner $bench]} {
            error "$bench is printed twice at $corner"
        }
        foreach item [split $items ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value]} {
                error "$bench at $corner prints '[string trim $item]', which is no figure"
            }
            dict set figures $corner $bench $name $value
        }
    }
    return $figures
}

# ============================================================================
# Projection
# ============================================================================

# Charge of the bank and of the kit side at each edge, in fC, and their
# ratios. The bank's charge is that of four groups plus the buffer of its
# clock pin, and energy goes as charge, since both sides draw from one
# supply.
proc projection::ratios {figures corner} {
    variable groups
    variable needs
    dict for {bench names} $needs {
        foreach name $names {
            if {![dict exists $figures $corner $bench $name]} {
                error "no $name of $bench at $corner"
            }
            set value [dict get $figures $corner $bench $name]
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$name of $bench at $corner is '$value', which is no number"
            }
            set $name [expr {double($value)}]
        }
    }
    foreach name {kit_rise_fc kit_fall_fc} {
        if {[set $name] <= 0} {
            error "$name at $corner is [set $name], and the ratio needs a positive charge"
        }
    }

    set bank_rise [expr {$groups * $charge_rise_fc + $bank_buffer_rise_fc}]
    set bank_fall [expr {$groups * $charge_fall_fc + $bank_buffer_fall_fc}]
    return [dict create \
        bank_rise_fc      $bank_rise \
        kit_rise_fc       $kit_rise_fc \
        energy_ratio_rise [expr {$bank_rise / $kit_rise_fc}] \
        bank_fall_fc      $bank_fall \
        kit_fall_fc       $kit_fall_fc \
        energy_ratio_fall [expr {$bank_fall / $kit_fall_fc}]]
}

# ============================================================================
# Command
# ============================================================================

# Reads the saved output of both benches and prints one line for each
# corner that either of them ran
proc projection::main {paths} {
    if {[llength $paths] == 0} {
        error "usage: tclsh check/energy_projection.tcl OUTPUT..."
    }
    set text ""
    foreach path $paths {
        if {![file exists $path]} {
            error "no bench output $path"
        }
        append text [measure::read_text $path] "\n"
    }
    set figures [read_figures $text]
    if {[dict size $figures] == 0} {
        error "no figures of group_charge or kit_group in [join $paths {, }]"
    }
    foreach corner [lsort [dict keys $figures]] {
        set items {}
        dict for {name value} [ratios $figures $corner] {
            lappend items "$name=[format %.4g $value]"
        }
        puts "projection $corner: [join $items {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {projection::main $argv} message]} {
        puts stderr "energy_projection: $message"
        exit 1
    }
}
