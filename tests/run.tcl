# ----------------------------------------------------------------------------
# run.tcl : project tests, ending in a count of passes and failures
# ----------------------------------------------------------------------------

set root    [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests]
set passed  0
set failed  0

# Runs a command from the project root and returns its exit code and output
proc run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set status [lindex [dict get $options -errorcode] 0]
    if {$status eq "CHILDSTATUS"} {
        return [list [lindex [dict get $options -errorcode] 2] $output]
    }
    return [list -1 $output]
}

# Records one case: exit code and a line of its output as expected
proc expect_exit {name expected result {pattern *}} {
    lassign $result code output
    if {$code == $expected && [string match $pattern $output]} {
        puts "PASS  $name"
        incr ::passed
    } else {
        puts "FAIL  $name: exit $code, expected $expected with output $pattern"
        foreach line [split $output "\n"] {
            puts "      $line"
        }
        incr ::failed
    }
}

cd $root
file delete -force $scratch
file mkdir $scratch
foreach suite [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    if {[catch {source $suite} message]} {
        puts "FAIL  [file tail $suite] stopped: $message"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
