# ----------------------------------------------------------------------------
# test_verdicts.tcl : listed misses of the project tests
# ----------------------------------------------------------------------------

set verdict_cases [file join $root tests cases verdicts]

# ============================================================================
# Rows of the pending list
# ============================================================================

expect_result verdicts/listed {
    listed_misses [file join $verdict_cases pending]
} {group/rising_charge {bench 16% below the hand figure}}

expect_error verdicts/no_reason {
    listed_misses [file join $verdict_cases no_reason]
} {*no_reason lists 'test:group/rising_charge', which gives no reason}

expect_error verdicts/no_list {
    listed_misses [file join $verdict_cases nokit]
} {*no such file*}

# ============================================================================
# Counts
# ============================================================================

# Each call runs in an interpreter of its own with puts silenced, so that
# its verdict lines do not read as verdicts of this run
proc verdict_counts {listed calls} {
    set child [interp create]
    $child eval [list source [file join $::root tests verdicts.tcl]]
    $child eval {proc puts {args} {}}
    $child eval [list set ::listed_misses_of_tests $listed]
    $child eval {set ::passed 0; set ::failed 0; set ::missed 0; set ::reported_cases {}}
    foreach call $calls {
        $child eval $call
    }
    set counts [$child eval {list $::passed $::failed $::missed [unseen_misses]}]
    interp delete $child
    return $counts
}

set verdict_listed {a/listed reason}

expect_result verdicts/listed_fails {
    verdict_counts $verdict_listed {{record_fail a/listed "is off"}}
} {0 0 1 {}}

expect_result verdicts/listed_passes {
    verdict_counts $verdict_listed {{record_pass a/listed}}
} {0 1 0 {}}

expect_result verdicts/other_fails {
    verdict_counts $verdict_listed {{record_fail b/other "is off"}}
} {0 1 0 a/listed}

expect_result verdicts/other_passes {
    verdict_counts $verdict_listed {{record_pass b/other}}
} {1 0 0 a/listed}

expect_result verdicts/expect_near_listed {
    verdict_counts $verdict_listed {{expect_near a/listed 1.16 1.0 0.15}}
} {0 0 1 {}}

expect_result verdicts/expect_near_inside {
    verdict_counts $verdict_listed {{expect_near b/other 1.14 1.0 0.15}}
} {1 0 0 a/listed}
