# ----------------------------------------------------------------------------
# profile.tcl : characterisation cost by session kind and by cell
# ----------------------------------------------------------------------------

namespace eval profile {}

# ============================================================================
# Session times
# ============================================================================

# Sessions of a run's sessions.txt, each a dict of cell, corner, kind, step
# kind, seconds and transients, with the wall time and workers of the run
proc profile::read {path} {
    if {![file exists $path]} {
        error "no session times $path"
    }
    set sessions {}
    set wall ""
    foreach line [split [measure::read_text $path] "\n"] {
        if {[regexp {^# wall (\S+) s on (\S+) workers$} $line -> seconds workers]} {
            set wall [list $seconds $workers]
        }
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 6} {
            error "$path has the line '$line', which is no session time"
        }
        lassign $line name corner step_kind step seconds transients
        lassign [split $name .] cell named_corner kind
        if {$named_corner ne $corner || $kind eq ""} {
            error "$path has a session $name, which names no cell, corner and kind"
        }
        if {![string is double -strict $seconds] || $seconds < 0} {
            error "$path gives '$seconds' s for $name, which is no time"
        }
        if {![string is integer -strict $transients] || $transients < 1} {
            error "$path gives '$transients' transients for $name, which is no count"
        }
        if {$kind eq "delay"} {
            set kind [expr {$step_kind eq "clock_to_output" ? "delay clocked" : "delay"}]
        }
        lappend sessions [dict create cell $cell corner $corner kind $kind step_kind $step_kind \
            seconds $seconds transients $transients]
    }
    if {$wall eq ""} {
        error "$path gives no wall time"
    }
    if {[llength $sessions] == 0} {
        error "$path holds no session"
    }
    return [dict create sessions $sessions wall $wall]
}

# Sums of sessions, transients and seconds by a key of each session and
# its corner
proc profile::sums {sessions key} {
    set result [dict create]
    foreach session $sessions {
        set group [list [dict get $session $key] [dict get $session corner]]
        foreach {name value} [list sessions 1 transients [dict get $session transients] \
                                  seconds [dict get $session seconds]] {
            set sum [expr {[dict exists $result $group $name] ? [dict get $result $group $name] : 0}]
            dict set result $group $name [expr {$sum + $value}]
        }
    }
    return $result
}

# Milliseconds per transient of each step kind, the largest mean of a
# cell's sessions of that kind at either corner. Leakage counts its
# operating points as transients.
proc profile::per_transient {sessions} {
    set means [dict create]
    foreach session $sessions {
        set kind [dict get $session step_kind]
        if {$kind eq "-"} {
            set kind operating_point
        }
        set group [list $kind [dict get $session cell] [dict get $session corner]]
        dict lappend means $group [list [dict get $session seconds] [dict get $session transients]]
    }
    set result [dict create]
    dict for {group parts} $means {
        set seconds 0.0
        set count 0
        foreach part $parts {
            set seconds [expr {$seconds + [lindex $part 0]}]
            incr count [lindex $part 1]
        }
        set kind [lindex $group 0]
        set ms [expr {int(ceil(1000.0 * $seconds / $count))}]
        if {![dict exists $result $kind] || $ms > [dict get $result $kind]} {
            dict set result $kind $ms
        }
    }
    return $result
}

# ============================================================================
# Report
# ============================================================================

proc profile::table {title sums} {
    set lines [list $title [format "%-22s %-6s %8s %10s %9s %12s" {} corner sessions transients seconds \
        "s/transient"]]
    foreach group [lsort [dict keys $sums]] {
        set sum [dict get $sums $group]
        lappend lines [format "%-22s %-6s %8d %10d %9.1f %12.3f" {*}$group [dict get $sum sessions] \
            [dict get $sum transients] [dict get $sum seconds] \
            [expr {[dict get $sum seconds] / [dict get $sum transients]}]]
    }
    return $lines
}

proc profile::report {path source} {
    set run      [read $source]
    set sessions [dict get $run sessions]
    lassign [dict get $run wall] wall workers
    set lines [list "# profile.txt : characterisation cost by session kind and by cell, written by" \
        "# char/profile.tcl from $source" \
        "# wall $wall s on $workers workers, [format %.1f [tcl::mathop::+ 0.0 \
            {*}[lmap session $sessions {dict get $session seconds}]]] s of the sessions" ""]
    lappend lines {*}[table "By session kind" [sums $sessions kind]] ""
    lappend lines {*}[table "By cell" [sums $sessions cell]] ""
    lappend lines "Largest mean ms per transient of a cell, by step kind"
    dict for {kind ms} [per_transient $sessions] {
        lappend lines [format "%-22s %6d" $kind $ms]
    }
    measure::write_text $path [join $lines "\n"]\n
    return $lines
}
