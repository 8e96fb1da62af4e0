# ----------------------------------------------------------------------------
# verdicts.tcl : verdicts of the project tests, with listed misses
# ----------------------------------------------------------------------------

# A case that fails and stands in signoff/pending as a row test:NAME is a
# listed miss. It is printed and counted apart and does not fail the run,
# as every miss of the project is listed in that one file. A listed case
# that passes fails the run, because its row must then be removed.
proc listed_misses {path} {
    set misses {}
    set channel [open $path r]
    set text    [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp {^test:(\S+)\s+(\S.*)$} $line -> name reason]} {
            dict set misses $name $reason
        } elseif {[regexp {^test:} $line]} {
            error "$path lists '$line', which gives no reason"
        }
    }
    return $misses
}

proc record_pass {name {detail ""}} {
    dict set ::reported_cases $name 1
    if {[dict exists $::listed_misses_of_tests $name]} {
        puts "FAIL  $name: passes, but signoff/pending lists it as a miss$detail"
        incr ::failed
    } else {
        puts "PASS  $name$detail"
        incr ::passed
    }
}

proc record_fail {name message} {
    dict set ::reported_cases $name 1
    if {[dict exists $::listed_misses_of_tests $name]} {
        puts "MISS  $name: $message, listed in signoff/pending"
        incr ::missed
    } else {
        puts "FAIL  $name: $message"
        incr ::failed
    }
}

# Records one case: exit code and a line of its output as expected
proc expect_exit {name expected result {pattern *}} {
    lassign $result code output
    if {$code == $expected && [string match $pattern $output]} {
        record_pass $name
    } else {
        record_fail $name "exit $code, expected $expected with output $pattern"
        foreach line [split $output "\n"] {
            puts "      $line"
        }
    }
}

# Records one case: a script whose result must match a pattern
proc expect_result {name script pattern} {
    if {[catch {uplevel #0 $script} result]} {
        record_fail $name "stopped with $result"
    } elseif {[string match $pattern $result]} {
        record_pass $name
    } else {
        record_fail $name "gave '$result', expected $pattern"
    }
}

# Records one case: a script that must stop with an error matching a pattern
proc expect_error {name script pattern} {
    if {![catch {uplevel #0 $script} result]} {
        record_fail $name "gave '$result' where an error was expected"
    } elseif {[string match $pattern $result]} {
        record_pass $name
    } else {
        record_fail $name "stopped with '$result', expected $pattern"
    }
}

# Records one case: a figure within a share of its reference
proc expect_near {name value reference share} {
    if {[string is double -strict $value] && abs($value - $reference) <= $share * abs($reference)} {
        record_pass $name ": $value against $reference"
    } else {
        record_fail $name "$value is not within [expr {100 * $share}]% of $reference"
    }
}

# Names of listed misses that no case of a whole run reported, whose rows
# stand for nothing
proc unseen_misses {} {
    return [lmap name [dict keys $::listed_misses_of_tests] {
        expr {[dict exists $::reported_cases $name] ? [continue] : $name}
    }]
}
