# ----------------------------------------------------------------------------
# test_ck_cap.tcl : CK capacitance bench against its widths and a hand figure
# ----------------------------------------------------------------------------

foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}

set ck_cap_cases [file join $root tests cases ck_cap]

# Cell of each width_NAME parameter of benches/ck_cap.sp
set ck_cap_cells {clkdrv cu_clkdrv_x4 dff2 cu_dff2_mb dff4 cu_dff4_mb}

# Largest share of the hand figure by which the bench may differ
set ck_cap_share 0.10

# ============================================================================
# Widths
# ============================================================================

# The width parameters of a deck must name every slice of the bench, and
# no other, and each must equal the SIZE width of the slice's LEF in folder
proc ck_cap_widths {deck folder} {
    set widths {}
    foreach statement [measure::statements $deck] {
        lassign $statement number line
        if {![regexp -nocase {^\.param\s+width_(\w+)\s*=\s*(\S+)$} $line -> name value]} {
            continue
        }
        if {![dict exists $::ck_cap_cells $name]} {
            error "$deck line $number gives the width of $name, which is no slice of the bench"
        }
        if {[catch {measure::spice_number $value} width]} {
            error "$deck line $number gives width_$name '$value', which is no number"
        }
        dict set widths $name $width
    }
    set result {}
    dict for {name cell} $::ck_cap_cells {
        if {![dict exists $widths $name]} {
            error "$deck gives no width_$name for $cell"
        }
        set width [dict get $widths $name]
        set size  [lindex [measure::lef_size [file join $folder $cell.lef] $cell] 0]
        if {abs($width - $size) > 1e-6} {
            error "$deck gives width_$name $width um, and the LEF of $cell a width of $size um"
        }
        lappend result $cell $size
    }
    return $result
}

expect_result ck_cap/widths {
    ck_cap_widths benches/ck_cap.sp lef
} {cu_clkdrv_x4 2.4 cu_dff2_mb 16.32 cu_dff4_mb 32.64}

expect_error ck_cap/width_differs {
    ck_cap_widths [file join $ck_cap_cases width_differs.sp] lef
} {*gives width_dff2 16.8 um, and the LEF of cu_dff2_mb a width of 16.32 um}

expect_error ck_cap/width_not_given {
    ck_cap_widths [file join $ck_cap_cases no_dff4.sp] lef
} {*no_dff4.sp gives no width_dff4 for cu_dff4_mb}

expect_error ck_cap/width_of_other_slice {
    ck_cap_widths [file join $ck_cap_cases extra_slice.sp] lef
} {*extra_slice.sp line 5 gives the width of latch4, which is no slice of the bench}

expect_error ck_cap/lef_missing {
    ck_cap_widths benches/ck_cap.sp [file join $ck_cap_cases lef_missing]
} {no LEF *lef_missing/cu_dff4_mb.lef}

expect_error ck_cap/lef_garbled {
    ck_cap_widths benches/ck_cap.sp [file join $ck_cap_cases lef_garbled]
} {*cu_dff2_mb.lef gives macro cu_dff2_mb 'SIZE 16.320 BY ;', which is no width BY height}

expect_error ck_cap/lef_other_macro {
    measure::lef_size lef/cu_inv_x1.lef cu_dff2_mb
} {LEF lef/cu_inv_x1.lef has no macro cu_dff2_mb}

# ============================================================================
# Hand figure
# ============================================================================

# Every extracted capacitor from CK to another net, in fF per um of width.
# Nothing on CK moves but CK itself in the bench, so its charge over the
# supply is this sum.
proc ck_cap_hand {netlist cell width} {
    set totals [measure::net_totals [measure::read_netlist $netlist $cell {}]]
    if {![dict exists $totals CK]} {
        error "$netlist has no net CK"
    }
    return [expr {[dict get $totals CK] / $width}]
}

proc ck_cap_agreement {bench hand} {
    if {abs($bench - $hand) > $::ck_cap_share * abs($hand)} {
        error "bench [format %.4f $bench] fF/um is not within\
            [expr {round(100 * $::ck_cap_share)}]% of the hand figure [format %.4f $hand] fF/um"
    }
    return agree
}

expect_result ck_cap/hand_sum {
    format %.4f [ck_cap_hand [file join $ck_cap_cases slice.spice] cu_dff2_mb 16.32]
} 0.1000

expect_result ck_cap/inside_tolerance {
    ck_cap_agreement 0.1099 [ck_cap_hand [file join $ck_cap_cases slice.spice] cu_dff2_mb 16.32]
} agree

expect_error ck_cap/outside_tolerance {
    ck_cap_agreement 0.1101 [ck_cap_hand [file join $ck_cap_cases slice.spice] cu_dff2_mb 16.32]
} {bench 0.1101 fF/um is not within 10% of the hand figure 0.1000 fF/um}

expect_error ck_cap/outside_tolerance_below {
    ck_cap_agreement 0.0899 [ck_cap_hand [file join $ck_cap_cases slice.spice] cu_dff2_mb 16.32]
} {bench 0.0899 fF/um is not within 10% of the hand figure 0.1000 fF/um}

expect_error ck_cap/netlist_missing {
    ck_cap_hand [file join $ck_cap_cases absent.spice] cu_dff2_mb 16.32
} {no netlist *absent.spice}

expect_error ck_cap/capacitor_garbled {
    ck_cap_hand [file join $ck_cap_cases garbled.spice] cu_dff2_mb 16.32
} {*garbled.spice line 5 gives capacitance '0.5xf', which is no number}

expect_error ck_cap/no_ck {
    ck_cap_hand [file join $ck_cap_cases no_ck.spice] cu_dff2_mb 16.32
} {*no_ck.spice has no net CK}

# ============================================================================
# Bench against the hand figure
# ============================================================================

# cu_dff2_mb has no device on CK, so the bench sees only its wiring. The
# capacitance does not depend on the corner, and tt is run.
if {[catch {
    set ck_cap_width   [lindex [measure::lef_size lef/cu_dff2_mb.lef cu_dff2_mb] 0]
    set ck_cap_figure  [ck_cap_hand build/extracted/cu_dff2_mb.spice cu_dff2_mb $ck_cap_width]
    set ck_cap_deck    [split [measure::read_text benches/ck_cap.sp] "\n"]
    set ck_cap_netlist [lmap cell {cu_clkdrv_x4 cu_dff2_mb cu_dff4_mb} {
        file join build extracted $cell.spice
    }]
    set ck_cap_bench [dict get [run_bench ck_cap $ck_cap_deck tt $ck_cap_netlist dff2_ff_per_um] \
        dff2_ff_per_um]
} message]} {
    puts "FAIL  ck_cap/bench_against_hand: $message"
    incr failed
} else {
    puts "      cu_dff2_mb CK: hand [format %.4f $ck_cap_figure] fF/um,\
        bench [format %.4f $ck_cap_bench] fF/um"
    expect_result ck_cap/bench_against_hand {
        ck_cap_agreement $ck_cap_bench $ck_cap_figure
    } agree
}
