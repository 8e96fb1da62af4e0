# ----------------------------------------------------------------------------
# pending_rows.tcl : every pending row must name an open item
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] report.tcl]

set usage "usage: tclsh check/pending_rows.tcl ?-pending FILE? ?-report FILE?"

# ============================================================================
# Inputs
# ============================================================================

# Rows of the pending list as {line key}, with comments and blank lines left
# out. A row is a key and a reason.
proc read_rows {path} {
    if {![file exists $path]} {
        error "no pending list $path"
    }
    set rows {}
    set number 0
    foreach line [split [measure::read_text $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+\S} $line -> key]} {
            error "$path line $number has a key and no reason: $line"
        }
        lappend rows [list $number $key]
    }
    return $rows
}

# Name of the run and its checks, each a list of {name status}
proc read_report {path} {
    set data [report::read $path]
    if {![dict exists $data name] || ![dict exists $data checks]} {
        error "signoff report $path has no name or no checks"
    }
    set checks {}
    dict for {check body} [dict get $data checks] {
        if {[catch {dict get $body items} items]} {
            error "check $check in $path has no items"
        }
        set listed {}
        foreach item $items {
            if {![dict exists $item name] || ![dict exists $item status]} {
                error "an item of check $check in $path has no name or no status"
            }
            lappend listed [list [dict get $item name] [dict get $item status]]
        }
        dict set checks $check $listed
    }
    return [list [dict get $data name] $checks]
}

# ============================================================================
# Keys
# ============================================================================

# A key's NAME and ITEM take * as any run of characters, and every other
# character stands for itself
proc matches {pattern text} {
    set expression [string map {\\* .*} [regsub -all {[][\\^$.|?+(){}*]} $pattern {\\&}]]
    return [regexp "^$expression\$" $text]
}

# Kind of a row for a run name: item (judged here), check (a whole check,
# which signoff judges itself) or own (the project's, judged by nobody)
proc kind {key run} {
    set parts [split $key :]
    if {[llength $parts] < 2 || ![matches [lindex $parts 0] $run]} {
        return own
    }
    if {"" in $parts || [llength $parts] > 3} {
        error "row $key is no key of signoff, NAME:CHECK or NAME:CHECK:ITEM"
    }
    return [expr {[llength $parts] == 2 ? "check" : "item"}]
}

# Statuses of the items of a check that a row's ITEM matches
proc matched {key checks} {
    lassign [lrange [split $key :] 1 2] check item
    if {![dict exists $checks $check]} {
        error "row $key names check $check, which the report does not hold"
    }
    set statuses {}
    foreach entry [dict get $checks $check] {
        lassign $entry name status
        if {[matches $item $name]} {
            lappend statuses $status
        }
    }
    return $statuses
}

# ============================================================================
# Main
# ============================================================================

set pending signoff/pending
set report  build/signoff/cutclock/report.json
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    switch -- $word {
        -pending { set argv [lassign $argv pending] }
        -report  { set argv [lassign $argv report] }
        default  {
            puts stderr $usage
            exit 2
        }
    }
}
if {$pending eq "" || $report eq ""} {
    puts stderr $usage
    exit 2
}

if {[catch {
    set rows [read_rows $pending]
    lassign [read_report $report] run checks
} message]} {
    puts "pending_rows: ERROR $message"
    exit 1
}

set counts   {item 0 check 0 own 0}
set failures 0
foreach row $rows {
    lassign $row number key
    if {[catch {
        set kind [kind $key $run]
        dict incr counts $kind
        if {$kind eq "item"} {
            set statuses [matched $key $checks]
            if {[llength $statuses] == 0} {
                error "row $key matches no item of its check"
            }
            if {[llength [lsearch -all -exact -not $statuses pass]] == 0} {
                error "row $key matches only passing items ([llength $statuses])"
            }
        }
    } message]} {
        puts "pending_rows: FAIL line $number, $message"
        incr failures
    }
}

puts "pending_rows: [dict get $counts item] rows of single items judged against $report,\
    [dict get $counts check] rows of whole checks left to signoff,\
    [dict get $counts own] rows of the project's own not judged"
if {$failures > 0} {
    puts "pending_rows: $failures rows name no open item"
    exit 1
}
puts "pending_rows: every row of single items names an open item"
