# ----------------------------------------------------------------------------
# test_race.tcl : race bench on stand-ins of cu_dff4_mb that cannot hold
# ----------------------------------------------------------------------------

foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}

set race_cases [file join $root tests cases race]
set race_deck  [split [measure::read_text benches/race.sp] "\n"]

# Runs the race bench at tt on the extracted cu_clkdrv_x4 and a stand-in
proc race_run {name standin} {
    set netlists [list build/extracted/cu_clkdrv_x4.spice [file join $::race_cases $standin]]
    return [run_bench race_$name $::race_deck tt $netlists {race_cases race_failures}]
}

# ============================================================================
# Transparent bits
# ============================================================================

# Q follows D at once. Each rising-edge case then crosses half the supply
# once and rests at a rail, which the bench accepts, and each falling-edge
# case lets the data through, which it must refuse.
if {[catch {race_run transparent transparent.spice} race_figures]} {
    puts "FAIL  race/transparent: $race_figures"
    incr failed
} else {
    expect_result race/transparent_cases {
        expr {round([dict get $race_figures race_cases])}
    } 144
    expect_result race/transparent_failures {
        expr {round([dict get $race_figures race_failures])}
    } 72
    set race_log [measure::read_text [file join $scratch race_transparent bench.log]]
    expect_result race/transparent_falling_only {
        list [regexp -all {failed at the falling edge} $race_log] \
            [regexp -all {failed at the rising edge} $race_log]
    } {72 0}

    # Each bit fails the falling edge of its 18 cases. Each of the 36 cases
    # fails on the mirrored first bit of one pair and the second bit of the
    # other.
    expect_result race/transparent_every_bit {
        lmap bit {0 1 2 3} {
            regexp -all "on bit $bit failed at the falling edge" $race_log
        }
    } {18 18 18 18}
    expect_result race/transparent_every_case {
        set race_bits [dict create]
        foreach {line case bit} [regexp -all -inline {case (\d+) on bit (\d) failed} $race_log] {
            dict lappend race_bits $case $bit
        }
        list [dict size $race_bits] [lsort -unique [lmap {case bits} $race_bits {lsort $bits}]]
    } {36 {{0 3} {1 2}}}
}

# ============================================================================
# Window that cannot be measured
# ============================================================================

# LCK_N never moves, so neither window is found. ngspice reports the failed
# measures, which void the run, and the bench counts every case as failed.
expect_error race/still_void {
    race_run still still.spice
} {ngspice reported: *measure*lckn_fall_leaves*}

expect_result race/still_failures {
    set race_log [measure::read_text [file join $scratch race_still bench.log]]
    set race_figures [measure::read_prints $race_log {race_cases race_failures}]
    list [expr {round([dict get $race_figures race_cases])}] \
        [expr {round([dict get $race_figures race_failures])}]
} {144 144}
