# ----------------------------------------------------------------------------
# wiring.tcl : per-um capacitance of the clock study's test lines
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. .. char measure.tcl]

namespace eval wiring {
    variable script benches/clock_study/wiring.tcl
    variable here   [file dirname [file normalize [info script]]]
    variable usage  "usage: tclsh benches/clock_study/wiring.tcl ?-lines FOLDER? ?-table FILE? ?-reuse? ?STRUCTURE ...?"

    # Victim net of each structure that lines.tcl draws
    variable victims {
        m1_phase_today  PHASE
        m1_phase_apart  PHASE
        m2_phase        PHASE
        m3_between      PHASE
        m3_one_side     PHASE
        m3_phase_apart  PHASE
        ck_edge         CK
    }

    # The CK row of architecture section 5.3.2, judged on the CK edge line
    variable ck_structure ck_edge
    variable ck_limit     0.10

    # Nets held at a supply, with Magic's names for an untapped substrate
    variable ground_nets {VSS VDD sub sub!}

    variable row "%-16s %-8s %-10s %7s"
}

# ============================================================================
# Netlists
# ============================================================================

# SPICE number with an optional scale letter, in fF
proc wiring::femtofarads {text} {
    set scales {t 1e27 g 1e24 meg 1e21 k 1e18 m 1e12 u 1e9 n 1e6 p 1e3 f 1 a 1e-3}
    set number {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?$}
    if {![regexp -nocase $number $text -> mantissa unit]} {
        error "'$text' is no number"
    }
    if {$unit eq ""} {
        return [expr {double($mantissa) * 1e15}]
    }
    return [expr {double($mantissa) * [dict get $scales [string tolower $unit]]}]
}

# Capacitance of the victim to each other net in fF. Every statement must be
# read, and Magic's `$ **FLOATING` remarks are dropped from capacitor lines.
proc wiring::read_netlist {path victim} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set couplings {}
    set state before
    set found 0
    foreach statement [measure::statements $path] {
        lassign $statement number line
        set where "$path line $number"
        regsub {\$.*} $line {} line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $state,$first {
            before,.subckt {
                set state inside
            }
            inside,c* {
                if {[llength $words] != 4} {
                    error "$where is a capacitor with [llength $words] fields, not 4"
                }
                lassign $words name one two value
                if {[catch {femtofarads $value} value]} {
                    error "$where gives capacitance '[lindex $words 3]', which is no number"
                }
                if {$victim ni [list $one $two]} {
                    continue
                }
                set found 1
                set other [expr {$one eq $victim ? $two : $one}]
                if {$other eq $victim} {
                    continue
                }
                if {[string index $other end] eq "#"} {
                    error "$where couples the victim to $other, a net without a label"
                }
                dict set couplings $other [expr {[share $couplings $other] + $value}]
            }
            inside,.ends {
                set state after
            }
            after,.end {
            }
            default {
                error "$where is not read: $line"
            }
        }
    }
    if {$state eq "before"} {
        error "$path has no subcircuit"
    }
    if {$state eq "inside"} {
        error "the subcircuit of $path has no .ends line"
    }
    if {!$found} {
        error "victim $victim not found in $path"
    }
    return $couplings
}

# ============================================================================
# Figures
# ============================================================================

# Capacitance to a net, nothing when the net is not in the dict
proc wiring::share {couplings net} {
    if {[dict exists $couplings $net]} {
        return [dict get $couplings $net]
    }
    return 0.0
}

# The two lengths of a structure, in um, from its run folders
proc wiring::lengths {folder structure} {
    set base [file join $folder $structure]
    if {![file isdirectory $base]} {
        error "no run folder $base"
    }
    set lengths [lsort -real [lmap entry [glob -nocomplain -types d -directory $base *] {
        file tail $entry
    }]]
    foreach length $lengths {
        if {![string is double -strict $length] || $length <= 0} {
            error "$base holds the folder $length, which is no length"
        }
    }
    if {[llength $lengths] == 0} {
        error "$base holds no length of $structure"
    }
    if {[llength $lengths] != 2} {
        error "$structure has the lengths [join $lengths {, }] um in $base, where two are needed"
    }
    return $lengths
}

# Per-um figures of one structure, the longer line less the shorter over
# their difference, which takes out both ends. Neighbours come largest first.
proc wiring::measure {folder structure victim} {
    lassign [lengths $folder $structure] short long
    set near [read_netlist [file join $folder $structure $short flat.spice] $victim]
    set far  [read_netlist [file join $folder $structure $long flat.spice] $victim]
    set span [expr {$long - $short}]

    set neighbours {}
    set ground 0.0
    foreach net [lsort -unique [concat [dict keys $near] [dict keys $far]]] {
        set value [expr {([share $far $net] - [share $near $net]) / $span}]
        if {$net in $::wiring::ground_nets} {
            set ground [expr {$ground + $value}]
        } else {
            lappend neighbours [list $net $value]
        }
    }
    set total $ground
    set figures {}
    foreach neighbour [lsort -real -decreasing -index 1 $neighbours] {
        lassign $neighbour net value
        set total [expr {$total + $value}]
        dict set figures $net $value
    }
    return [dict create total $total {*}$figures ground $ground]
}

# ============================================================================
# Table
# ============================================================================

# Three decimals, with no sign left on a figure that rounds to zero
proc wiring::figure {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        return 0.000
    }
    return $text
}

# Rows of the table, the heading first
proc wiring::rows {results} {
    variable victims
    variable row
    set rows [list [format $row structure victim net fF/um]]
    dict for {structure figures} $results {
        dict for {net value} $figures {
            lappend rows [format $row $structure [dict get $victims $structure] $net [figure $value]]
        }
    }
    return $rows
}

proc wiring::write_table {path folder results} {
    variable script
    set rule "# [string repeat - 76]"
    set lines [list $rule \
        "# [file tail $path] : test line figures written by $script, do not edit" \
        $rule \
        "" \
        "# Capacitance of the victim line of each structure per um of its length," \
        "# taken from the Magic netlists of two lengths under $folder." \
        "# A row gives the total, the coupling to one neighbour net, or the share" \
        "# to the substrate and the rails, which is named ground." \
        "" \
        {*}[rows $results]]
    measure::write_text $path [join $lines "\n"]\n
}

# The table as a dict: structure to {total VALUE NET VALUE ... ground VALUE}
proc wiring::read {path} {
    if {![file exists $path]} {
        error "no wiring table $path"
    }
    set result  {}
    set victims {}
    set number  0
    set header  0
    foreach line [split [measure::read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {!$header} {
            if {$words ne {structure victim net fF/um}} {
                error "$path line $number is not the table's heading: $line"
            }
            set header 1
            continue
        }
        if {[llength $words] != 4} {
            error "$path line $number has [llength $words] fields, not 4"
        }
        lassign $words structure victim net value
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
            error "$path line $number gives '$value', which is no number"
        }
        if {[dict exists $victims $structure] && [dict get $victims $structure] ne $victim} {
            error "$path line $number names $victim the victim of $structure,\
                not [dict get $victims $structure]"
        }
        dict set victims $structure $victim
        if {[dict exists $result $structure $net]} {
            error "$path line $number gives $structure $net a second time"
        }
        dict set result $structure $net $value
    }
    if {[dict size $result] == 0} {
        error "$path holds no structure"
    }

    # Each part is rounded to half a unit of the last decimal
    dict for {structure figures} $result {
        foreach key {total ground} {
            if {![dict exists $figures $key]} {
                error "$path gives $structure no $key"
            }
        }
        set parts 0.0
        dict for {net value} $figures {
            if {$net ne "total"} {
                set parts [expr {$parts + $value}]
            }
        }
        set slack [expr {0.0005 * [dict size $figures] + 1e-9}]
        if {abs($parts - [dict get $figures total]) > $slack} {
            error "$path gives $structure a total of [dict get $figures total]\
                fF/um against [format %.3f $parts] in its parts"
        }
    }
    return $result
}

# ============================================================================
# Lines
# ============================================================================

# lines.tcl draws and extracts the structures into their run folders.
# Magic prints pages of set-up messages, so they go to a log.
proc wiring::draw {folder structures} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    set magicrc $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    if {![file exists $magicrc]} {
        error "no Magic set-up $magicrc"
    }
    foreach structure $structures {
        file delete -force [file join $folder $structure]
    }
    file mkdir $folder
    set log [file join $folder magic.log]
    variable here
    set lines [file join $here lines.tcl]
    set ::env(LINES_FOLDER)     [file normalize $folder]
    set ::env(LINES_STRUCTURES) $structures
    if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $lines >& $log < /dev/null}]} {
        set tail [lrange [split [string trim [measure::read_text $log]] "\n"] end-9 end]
        error "lines.tcl failed, see $log\n[join $tail "\n"]"
    }
}

# ============================================================================
# Main
# ============================================================================

proc wiring::main {arguments} {
    variable usage
    variable victims
    variable ck_structure
    variable ck_limit

    set folder     build/clock_study/lines
    set table      build/clock_study/wiring.txt
    set reuse      0
    set structures {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -lines { set arguments [lassign $arguments folder] }
            -table { set arguments [lassign $arguments table] }
            -reuse { set reuse 1 }
            default {
                if {[string match -* $word] || ![dict exists $victims $word]} {
                    puts stderr $usage
                    return 2
                }
                lappend structures $word
            }
        }
    }
    if {$folder eq "" || $table eq ""} {
        puts stderr $usage
        return 2
    }
    if {[llength $structures] == 0} {
        set structures [dict keys $victims]
    }

    # A table left from an earlier run must not outlive a failed one
    file delete -force $table

    if {!$reuse} {
        if {[catch {draw $folder $structures} problem]} {
            puts "wiring: ERROR $problem"
            return 1
        }
    }

    set results {}
    set failures 0
    foreach structure $structures {
        if {[catch {measure $folder $structure [dict get $victims $structure]} figures]} {
            puts "$structure: ERROR $figures"
            incr failures
            continue
        }
        dict set results $structure $figures
    }
    if {$failures > 0} {
        return 1
    }

    write_table $table $folder $results
    puts [join [rows $results] "\n"]
    puts "wrote $table"

    # The raw figure is judged, so that one which prints as 0.100 may fail
    if {[dict exists $results $ck_structure]} {
        set ck [dict get $results $ck_structure total]
        if {$ck > $ck_limit} {
            puts "FAIL  $ck_structure: CK [format %.4f $ck] fF/um, above the CK row's $ck_limit fF/um"
            return 1
        }
        puts "pass  $ck_structure: CK [figure $ck] fF/um, within the CK row's $ck_limit fF/um"
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [wiring::main $argv]
}
