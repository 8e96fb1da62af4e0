# ----------------------------------------------------------------------------
# lvs_two_way.tcl : kit KLayout LVS must agree with signoff's LVS
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] report.tcl]

set usage "usage: tclsh check/lvs_two_way.tcl ?-report FILE? ?-results DIR? ?-reuse? CELL ..."

# ============================================================================
# Verdicts
# ============================================================================

# Verdict of the kit deck, from the log that run_lvs.py leaves in its folder
proc klayout_verdict {folder cell} {
    set log [file join $folder $cell.log]
    if {![file exists $log]} {
        error "no KLayout LVS log $log"
    }
    set text   [measure::read_text $log]
    set match  [string match "*Congratulations! Netlists match.*" $text]
    set differ [string match "*ERROR : Netlists don't match*" $text]
    if {$match && !$differ} {
        return pass
    }
    if {$differ && !$match} {
        return fail
    }
    error "KLayout LVS log $log states no verdict"
}

# Verdict of signoff, from the cell's lvs item in report.json
proc signoff_verdict {report cell} {
    set data [report::read $report]
    if {[catch {dict get $data checks lvs items} items]} {
        error "signoff report $report has no lvs check"
    }
    set statuses {}
    foreach item $items {
        if {[dict exists $item name] && [dict get $item name] eq $cell} {
            if {![dict exists $item status]} {
                error "lvs item $cell in $report has no status"
            }
            lappend statuses [dict get $item status]
        }
    }
    if {[llength $statuses] != 1} {
        error "signoff report $report has [llength $statuses] lvs items for $cell, not one"
    }
    set status [lindex $statuses 0]
    if {$status ni {pass fail}} {
        error "signoff lvs item of $cell is '$status', which is no verdict"
    }
    return $status
}

# ============================================================================
# Kit deck
# ============================================================================

proc run_klayout {cell folder} {
    if {![info exists ::env(PDK_ROOT)] || ![info exists ::env(PYTHON_EXE)]} {
        error "PDK_ROOT and PYTHON_EXE must be set"
    }
    set deck $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
    set gds  build/gds/$cell.gds
    set cdl  cells/$cell.cdl
    foreach path [list $deck $gds $cdl] {
        if {![file exists $path]} {
            error "no file $path"
        }
    }
    file delete -force $folder
    file mkdir $folder
    exec $::env(PYTHON_EXE) $deck --layout=$gds --netlist=$cdl --topcell=$cell \
        --run_dir=[file normalize $folder] --run_mode=flat >& $folder/run_lvs.out
}

# ============================================================================
# Main
# ============================================================================

set report  build/signoff/cutclock/report.json
set results build/lvs
set reuse   0
set cells   {}
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -- $word {
        -report  { set argv [lassign $argv report] }
        -results { set argv [lassign $argv results] }
        -reuse   { set reuse 1 }
        default  {
            if {[string match -* $word]} {
                puts stderr $usage
                exit 2
            }
            lappend cells $word
        }
    }
}
if {[llength $cells] == 0 || $report eq "" || $results eq ""} {
    puts stderr $usage
    exit 2
}

set failures 0
foreach cell $cells {
    set folder [file join $results $cell]
    if {[catch {
        if {!$reuse} {
            run_klayout $cell $folder
        }
        set kit     [klayout_verdict $folder $cell]
        set signoff [signoff_verdict $report $cell]
    } message]} {
        puts "$cell: ERROR $message"
        incr failures
        continue
    }
    if {$kit eq $signoff} {
        puts "$cell: agree, KLayout $kit, signoff $signoff"
    } else {
        puts "$cell: DISAGREE, KLayout $kit, signoff $signoff"
        incr failures
    }
}
exit [expr {$failures > 0}]
