# ----------------------------------------------------------------------------
# cell_area.tcl : placement area of each slice against its goal
# ----------------------------------------------------------------------------

# signoff gives CELL.area_um2 as the box of the GDS, which holds the NWell
# overhang of section 3 of the specification. A slice is placed by its LEF
# SIZE, so this check judges the area goal of each named cell on the SIZE.

source [file join [file dirname [file normalize [info script]]] .. char measure.tcl]

set usage "usage: tclsh check/cell_area.tcl ?-config FILE? ?-lef FOLDER? CELL ..."

# ============================================================================
# Goals
# ============================================================================

# Largest area that the [[goal]] blocks of a configuration allow a cell. The
# goal must be given once, as a number.
proc area_goal {path cell} {
    if {![file exists $path]} {
        error "no configuration $path"
    }
    set figure  "$cell.area_um2"
    set maxima  {}
    set block   ""
    set current ""
    set number  0
    foreach line [concat [split [measure::read_text $path] "\n"] {[[end]]}] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {[string match {\[*} $line]} {
            if {$block eq {[[goal]]} && [dict exists $current figure]
                    && [dict get $current figure] eq $figure} {
                if {![dict exists $current max]} {
                    error "$path gives the goal on $figure no max"
                }
                lappend maxima [dict get $current max]
            }
            set block   $line
            set current {}
            continue
        }
        if {$block eq {[[goal]]} && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            set value [string trim $value \"]
            if {$key eq "max" && ![string is double -strict $value]} {
                error "$path line $number gives max '$value', which is no number"
            }
            dict set current $key $value
        }
    }
    if {[llength $maxima] == 0} {
        error "$path has no goal on $figure"
    }
    if {[llength $maxima] > 1} {
        error "$path gives [llength $maxima] goals on $figure, not 1"
    }
    return [lindex $maxima 0]
}

# ============================================================================
# Main
# ============================================================================

set config signoff/cutclock.toml
set folder lef
set cells  {}
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -glob -- $word {
        -config { set argv [lassign $argv config] }
        -lef    { set argv [lassign $argv folder] }
        -*      {
            puts stderr $usage
            exit 2
        }
        default { lappend cells $word }
    }
}
if {$config eq "" || $folder eq "" || [llength $cells] == 0} {
    puts stderr $usage
    exit 2
}

set failures 0
foreach cell $cells {
    if {[catch {
        set goal [area_goal $config $cell]
        set area [measure::lef_area $folder $cell]
    } message]} {
        puts "cell_area: ERROR $message"
        incr failures
        continue
    }
    set verdict [expr {$area <= $goal ? "pass" : "FAIL"}]
    if {$verdict ne "pass"} {
        incr failures
    }
    puts [format "cell_area: %-4s %s %.2f um2 by its LEF, goal at most %s um2" \
        $verdict $cell $area $goal]
}
exit [expr {$failures > 0}]
