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

expect_result ck_cap/widths {
    deck_widths benches/ck_cap.sp lef $ck_cap_cells
} {cu_clkdrv_x4 2.4 cu_dff2_mb 13.44 cu_dff4_mb 25.44}

expect_error ck_cap/width_differs {
    deck_widths [file join $ck_cap_cases width_differs.sp] lef $ck_cap_cells
} {*gives width_dff2 13.92 um, and the LEF of cu_dff2_mb a width of 13.44 um}

expect_error ck_cap/width_not_given {
    deck_widths [file join $ck_cap_cases no_dff4.sp] lef $ck_cap_cells
} {*no_dff4.sp gives no width_dff4 for cu_dff4_mb}

expect_error ck_cap/width_of_other_slice {
    deck_widths [file join $ck_cap_cases extra_slice.sp] lef $ck_cap_cells
} {*extra_slice.sp line 5 gives the width of latch4, which is no slice of the bench}

expect_error ck_cap/lef_missing {
    deck_widths benches/ck_cap.sp [file join $ck_cap_cases lef_missing] $ck_cap_cells
} {no LEF *lef_missing/cu_dff4_mb.lef}

expect_error ck_cap/lef_garbled {
    deck_widths benches/ck_cap.sp [file join $ck_cap_cases lef_garbled] $ck_cap_cells
} {*cu_dff2_mb.lef gives macro cu_dff2_mb 'SIZE 13.440 BY ;', which is no width BY height}

expect_error ck_cap/lef_other_macro {
    measure::lef_size lef/cu_inv_x1.lef cu_dff2_mb
} {LEF lef/cu_inv_x1.lef has no macro cu_dff2_mb}

# ============================================================================
# Devices of the driver
# ============================================================================

# Devices of one subcircuit of a deck or a CDL file, each as its name
# without the x of a subcircuit instance, its four nets, model, W and L in nm
proc ck_cap_devices {path cell} {
    set devices {}
    set inside  0
    foreach statement [measure::statements $path] {
        lassign $statement number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match {[mx]*} $first]} {
            set sizes {}
            foreach word [lrange $words 6 end] {
                if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                    dict set sizes [string tolower $key] $value
                }
            }
            foreach key {w l} {
                if {![dict exists $sizes $key]
                        || [catch {measure::spice_number [dict get $sizes $key]} size]} {
                    error "$path line $number gives the device no number for $key"
                }
                dict set sizes $key [format %.1f [expr {$size * 1e9}]]
            }
            dict set devices [string trimleft $first x] [list \
                {*}[string toupper [lrange $words 1 4]] [lindex $words 5] \
                [dict get $sizes w] [dict get $sizes l]]
        }
    }
    if {[dict size $devices] == 0} {
        error "$path holds no device of $cell"
    }
    return $devices
}

# The deck's copy of the driver must hold the devices of its CDL
proc ck_cap_copy {deck cdl} {
    set copy   [ck_cap_devices $deck clkdrv_devices]
    set source [ck_cap_devices $cdl cu_clkdrv_x4]
    dict for {name device} $source {
        if {![dict exists $copy $name]} {
            error "$deck has no copy of device $name"
        }
        if {[dict get $copy $name] ne $device} {
            error "$deck copies device $name as [dict get $copy $name], and $cdl gives $device"
        }
    }
    if {[dict size $copy] != [dict size $source]} {
        error "$deck copies [dict size $copy] devices, and $cdl holds [dict size $source]"
    }
    return match
}

expect_result ck_cap/driver_copy {
    ck_cap_copy benches/ck_cap.sp cells/cu_clkdrv_x4.cdl
} match

expect_error ck_cap/driver_copy_wider {
    ck_cap_copy [file join $ck_cap_cases copy_wider.sp] cells/cu_clkdrv_x4.cdl
} {*copies device mn1 as CK_N CK VSS VSS sg13_lv_nmos 550.0 130.0, and cells/cu_clkdrv_x4.cdl gives CK_N CK VSS VSS sg13_lv_nmos 450.0 130.0}

expect_error ck_cap/driver_copy_missing {
    ck_cap_copy [file join $ck_cap_cases no_dff4.sp] cells/cu_clkdrv_x4.cdl
} {*no_dff4.sp holds no device of clkdrv_devices}

# ============================================================================
# Hand figure
# ============================================================================

# Every extracted capacitor from CK to another net, in fF per um of width,
# each times the weight of its other net, 1 unless given. Where nothing on
# CK moves but CK itself, its charge over the supply is the plain sum.
proc ck_cap_hand {netlist cell width {renames {}} {weights {}}} {
    set read [measure::read_netlist $netlist $cell $renames]
    if {![dict exists [measure::net_totals $read] CK]} {
        error "$netlist has no net CK"
    }
    set total 0.0
    foreach capacitor [dict get $read capacitors] {
        lassign $capacitor first second value
        if {"CK" ni [list $first $second]} {
            continue
        }
        set other  [expr {$first eq "CK" ? $second : $first}]
        set weight [expr {[dict exists $weights $other] ? [dict get $weights $other] : 1}]
        set total  [expr {$total + $weight * $value}]
    }
    return [expr {$total / $width}]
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
# Bench against the hand figures
# ============================================================================

# The flip-flop slices have no device on CK, so the bench sees only their
# wiring, and the driver's figure leaves out its devices. In the driver
# CK_N swings against CK, so its coupling counts twice, and LCK follows CK
# to the same rail within the window, so its coupling draws no charge. The
# capacitance hardly depends on the corner, and tt is run.
if {[catch {
    set ck_cap_width   [lindex [measure::lef_size lef/cu_dff2_mb.lef cu_dff2_mb] 0]
    set ck_cap_figure  [ck_cap_hand build/extracted/cu_dff2_mb.spice cu_dff2_mb $ck_cap_width]
    set ck_cap_group   [ck_cap_hand build/extracted/cu_dff4_mb.spice cu_dff4_mb \
        [lindex [measure::lef_size lef/cu_dff4_mb.lef cu_dff4_mb] 0]]
    set ck_cap_driver  [ck_cap_hand build/extracted/cu_clkdrv_x4.spice cu_clkdrv_x4 \
        [lindex [measure::lef_size lef/cu_clkdrv_x4.lef cu_clkdrv_x4] 0] {ck_n CK_N} {CK_N 2 LCK 0}]
    set ck_cap_deck    [split [measure::read_text benches/ck_cap.sp] "\n"]
    set ck_cap_netlist [lmap cell {cu_clkdrv_x4 cu_dff2_mb cu_dff4_mb} {
        file join build extracted $cell.spice
    }]
    set ck_cap_bench [run_bench ck_cap $ck_cap_deck tt $ck_cap_netlist \
        {dff2_ff_per_um dff4_ff_per_um clkdrv_ff_per_um}]
} message]} {
    puts "FAIL  ck_cap/bench_against_hand: $message"
    incr failed
} else {
    set ck_cap_slice [dict get $ck_cap_bench dff2_ff_per_um]
    puts "      cu_dff2_mb CK: hand [format %.4f $ck_cap_figure] fF/um,\
        bench [format %.4f $ck_cap_slice] fF/um"
    expect_result ck_cap/bench_against_hand {
        ck_cap_agreement $ck_cap_slice $ck_cap_figure
    } agree

    set ck_cap_four [dict get $ck_cap_bench dff4_ff_per_um]
    puts "      cu_dff4_mb CK: hand [format %.4f $ck_cap_group] fF/um,\
        bench [format %.4f $ck_cap_four] fF/um"
    expect_result ck_cap/dff4_against_hand {
        ck_cap_agreement $ck_cap_four $ck_cap_group
    } agree

    set ck_cap_stage [dict get $ck_cap_bench clkdrv_ff_per_um]
    puts "      cu_clkdrv_x4 CK beyond its devices: hand [format %.4f $ck_cap_driver] fF/um,\
        bench [format %.4f $ck_cap_stage] fF/um"
    expect_result ck_cap/driver_against_hand {
        ck_cap_agreement $ck_cap_stage $ck_cap_driver
    } agree
}

# ============================================================================
# CK wire of the tapdecap slice
# ============================================================================

source benches/ck_cap_tapdecap.tcl

# The wire is the one net that touches no device and no port
expect_result ck_cap/tapdecap_wire {
    tapdecap::ck_wire [measure::read_netlist build/extracted/cu_tapdecap_slice.spice \
        cu_tapdecap_slice {}]
} {net_*_m3}

expect_error ck_cap/tapdecap_two_wires {
    tapdecap::ck_wire [measure::read_netlist [file join $ck_cap_cases two_wires.spice] \
        cu_tapdecap_slice {}]
} {the slice has 2 nets that touch no device and no port*}
