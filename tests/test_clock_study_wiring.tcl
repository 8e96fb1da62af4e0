# ----------------------------------------------------------------------------
# test_clock_study_wiring.tcl : clock study test lines against hand figures
# ----------------------------------------------------------------------------

source [file join $root benches clock_study wiring.tcl]

set wiring_cases   [file join $root tests cases clock_study]
set wiring_scratch [file join $scratch clock_study]

# ============================================================================
# Hand-written netlists
# ============================================================================

proc wiring_case {case} {
    set lines [file join $::wiring_cases $case]
    set table [file join $::wiring_scratch $case.txt]
    return [run tclsh benches/clock_study/wiring.tcl -reuse -lines $lines -table $table ck_edge]
}

# Each row: case, exit code, output
set wiring_table {
    ck_inside   0  {*ck_edge*CK*total*0.099*pass  ck_edge: CK 0.099 fF/um, within the CK row's 0.10 fF/um*}
    ck_over     1  {*ck_edge*CK*total*0.101*FAIL  ck_edge: CK 0.1010 fF/um, above the CK row's 0.10 fF/um*}
    floating    0  {*pass  ck_edge: CK 0.099 fF/um*}
    missing     1  {ck_edge: ERROR no netlist *missing/ck_edge/24.96/flat.spice*}
    garbled     1  {ck_edge: ERROR *24.96/flat.spice line 4 gives capacitance '0.4x6f', which is no number*}
    one_length  1  {ck_edge: ERROR ck_edge has the lengths 12.48 um in *, where two are needed*}
    no_victim   1  {ck_edge: ERROR victim CK not found in *12.48/flat.spice*}
    unlabelled  1  {*couples the victim to a_1234_56#, a net without a label*}
}

foreach {case expected pattern} $wiring_table {
    expect_exit clock_study/$case $expected [wiring_case $case] $pattern
}

expect_exit clock_study/unknown_structure 2 \
    [run tclsh benches/clock_study/wiring.tcl -reuse m4_phase] {usage:*}

# ============================================================================
# Table reader
# ============================================================================

expect_result clock_study/read_table {
    dict get [wiring::read [file join $wiring_scratch ck_inside.txt]] ck_edge
} {total 0.099 INWARD 0.040 Q 0.004 D 0.003 ground 0.052}

expect_error clock_study/read_missing_table {
    wiring::read [file join $wiring_scratch no_such_table.txt]
} {no wiring table *no_such_table.txt}

expect_error clock_study/read_garbled_table {
    wiring::read [file join $wiring_cases table_garbled.txt]
} {*line 3 gives 'n/a', which is no number}

expect_error clock_study/read_parts_differ {
    wiring::read [file join $wiring_cases table_parts.txt]
} {*gives ck_edge a total of 0.085 fF/um against 0.095 in its parts}

expect_error clock_study/read_no_ground {
    wiring::read [file join $wiring_cases table_no_ground.txt]
} {*gives ck_edge no ground}

# ============================================================================
# Measured lines against the kit's extraction rules
# ============================================================================

# Coefficients of the nominal style of the kit's Magic extraction rules, the
# one signoff extracts with, keyed by the rule's words before its numbers
proc extraction_rules {path} {
    if {![file exists $path]} {
        error "no extraction rules $path"
    }
    set rules {}
    set nominal 0
    foreach line [split [measure::read_text $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "variants"} {
            set nominal [expr {[lrange $words 1 end] eq "()"}]
            continue
        }
        if {!$nominal || ![string match default* [lindex $words 0]]} {
            continue
        }
        set split [lsearch -regexp $words {^-?[0-9.]+$}]
        dict set rules [lrange $words 0 $split-1] [lrange $words $split end]
    }
    return $rules
}

proc extraction_rule {rules key} {
    if {![dict exists $rules $key]} {
        error "the extraction rules have no '$key'"
    }
    return [dict get $rules $key]
}

# CK of ck_edge per um, in fF, with the geometry that lines.tcl draws: a
# 0.20 um line from y = 0.32 to 0.52 um, the INWARD line 1.06 um above it,
# and per 6.24 um bit the Q strap across its whole width and the D strap,
# which starts at y = 0.46 um, under its upper 0.06 um. The fringe of the
# upper edge is taken as all going to INWARD, except where the edge lies
# over a strap. Magic keeps a little of it for the substrate, so this
# figure comes out a few percent low.
proc ck_edge_by_hand {rules} {
    set pitch   6.24
    set width   0.20
    set space   1.06
    set strap   0.20
    set under_q 0.20
    set under_d 0.06

    set area       [extraction_rule $rules {defaultareacap allm3 metal3}]
    set perimeter  [extraction_rule $rules {defaultperimeter allm3 metal3}]
    lassign [extraction_rule $rules {defaultsidewall allm3 metal3}] sidewall offset
    set over_m2    [extraction_rule $rules {defaultoverlap allm3 metal3 allm2 metal2}]
    set edge_over  [extraction_rule $rules {defaultsideoverlap allm3 metal3 allm2 metal2}]
    set edge_under [extraction_rule $rules {defaultsideoverlap allm2 metal2 allm3 metal3}]

    # Plates over the substrate and the straps
    set crossed [expr {$strap * ($under_q + $under_d)}]
    set plates  [expr {$area * ($width * $pitch - $crossed) + $over_m2 * $crossed}]

    # Lower edge over the substrate and Q, upper edge over Q and D
    set lower [expr {$perimeter * ($pitch - $strap) + $edge_over * $strap}]
    set upper [expr {$edge_over * 2 * $strap}]

    # Strap sides under CK and the end of D
    set straps [expr {$edge_under * (2 * $under_q + 2 * $under_d + $strap)}]

    set inward [expr {$sidewall / ($space + $offset) * $pitch}]
    return [expr {($plates + $lower + $upper + $straps + $inward) / $pitch / 1000.0}]
}

# Coupling per um in fF of two Metal3 lines a space apart, by the sidewall
# rule alone
proc metal3_sidewall {rules space} {
    lassign [extraction_rule $rules {defaultsidewall allm3 metal3}] sidewall offset
    return [expr {$sidewall / ($space + $offset) / 1000.0}]
}

# A coupling within a share of the sidewall rule, or an error
proc sidewall_check {rules coupling space share} {
    set hand [metal3_sidewall $rules $space]
    set text "[format %.4f $coupling] fF/um at $space um"
    if {abs($coupling - $hand) > $share * $hand} {
        error "$text is not within [expr {100 * $share}]% of the sidewall rule's [format %.4f $hand] fF/um"
    }
    return "$text against [format %.4f $hand] fF/um"
}

set wiring_rules [extraction_rules \
    [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]]
set wiring_output [file join $wiring_scratch measured.txt]
expect_exit clock_study/measured_run 0 \
    [run tclsh benches/clock_study/wiring.tcl -lines [file join $wiring_scratch lines] \
        -table $wiring_output ck_edge m3_between m3_phase_apart] \
    {*pass  ck_edge: CK * fF/um, within the CK row's 0.10 fF/um*}

if {[catch {wiring::read $wiring_output} wiring_measured]} {
    puts "FAIL  clock_study/measured_table: $wiring_measured"
    incr failed
} else {
    expect_near clock_study/ck_edge_by_hand \
        [dict get $wiring_measured ck_edge total] [ck_edge_by_hand $wiring_rules] 0.15

    # Between two lines 0.22 um away, each side is the Metal3 sidewall rule
    set wiring_neighbour [metal3_sidewall $wiring_rules 0.22]
    expect_near clock_study/m3_between_lower \
        [dict get $wiring_measured m3_between LOWER] $wiring_neighbour 0.05
    expect_near clock_study/m3_between_upper \
        [dict get $wiring_measured m3_between UPPER] $wiring_neighbour 0.05

    # The phases on tracks 4 and 6 are 0.64 um apart across the empty track 5
    expect_result clock_study/m3_phase_apart_by_hand {
        sidewall_check $wiring_rules [dict get $wiring_measured m3_phase_apart OPPOSITE] 0.64 0.05
    } {*fF/um at 0.64 um against *}
}

# Hand-written lines 4.9% and 5.2% over the sidewall rule at 0.64 um
expect_result clock_study/m3_phase_apart_inside {
    sidewall_check $wiring_rules [dict get [wiring::measure \
        [file join $wiring_cases apart_inside] m3_phase_apart PHASE] OPPOSITE] 0.64 0.05
} {0.0664 fF/um at 0.64 um against 0.0633 fF/um}

expect_error clock_study/m3_phase_apart_past {
    sidewall_check $wiring_rules [dict get [wiring::measure \
        [file join $wiring_cases apart_past] m3_phase_apart PHASE] OPPOSITE] 0.64 0.05
} {0.0666 fF/um at 0.64 um is not within 5.0% of the sidewall rule's 0.0633 fF/um}
