# ----------------------------------------------------------------------------
# test_group.tcl : group charge bench against a hand calculation
# ----------------------------------------------------------------------------

foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}

set group_cases [file join $root tests cases group]

# Largest share of the hand figure by which the bench may differ
set group_share 0.15

# ============================================================================
# Process figures
# ============================================================================

# Typical values of SG13G2 Process Specification section 2, Process Control
# Parameters: CMILLERN and CJUNCTIONN in 2.1 NMOS, CMILLERP and CJUNCTIONP in
# 2.2 PMOS. The oxide thicknesses are those of oxide_capacitance.
set group_oxide    {sg13_lv_nmos 2.65e-9  sg13_lv_pmos 2.45e-9}
set group_miller   {sg13_lv_nmos 0.36     sg13_lv_pmos 0.35}
set group_junction {sg13_lv_nmos 0.95     sg13_lv_pmos 0.85}

# ============================================================================
# Nets of the rising edge
# ============================================================================

# LCK is the one net that the supplies charge. CK_N falls before it and
# LCK_N after it. CK rises from its source two stages ahead of LCK, so its
# coupling to LCK is charged as that to a still net.
set group_rising  LCK
set group_falling {CK_N LCK_N}

# Extracted name of each falling net, in the driver and in the slice
set group_driver_names {ck_n CK_N}
set group_slice_names  {lck_n LCK_N}

# ============================================================================
# Hand calculation
# ============================================================================

# Oxide and overlap of a gate in fF, from W and L in nm
proc group_gate {model width length} {
    set oxide [expr {3.9 * 8.854e-12 / [dict get $::group_oxide $model] * 1e3}]
    return [expr {$oxide * $width * $length * 1e-6 + [dict get $::group_miller $model] * $width * 1e-3}]
}

# Charge in fC that the supplies give LCK at the rising edge, split into
# wiring, clocked gates and inverters. Wiring is every extracted capacitor
# from LCK to another net, twice to a falling net. Clocked gates are the
# gates on LCK whose channel does not touch a falling net. The inverters
# are the shared inverter, whose gates lie on LCK with their drains on
# LCK_N, and the driver's output stage, whose drains lie on LCK with their
# gates on CK_N. Each such overlap counts twice, as its two sides swing
# against each other.
proc group_hand {driver slice vdd} {
    set split   [dict create wiring 0.0 gates 0.0 inverters 0.0]
    set rising  $::group_rising
    set falling $::group_falling
    set read    [list \
        [measure::read_netlist $driver cu_clkdrv_x4 $::group_driver_names] CK_N $driver \
        [measure::read_netlist $slice  cu_dff4_mb   $::group_slice_names]  LCK_N $slice]

    foreach {netlist inner path} $read {
        set totals [measure::net_totals $netlist]
        foreach net [list $rising $inner] {
            if {![dict exists $totals $net]} {
                error "$path has no net $net"
            }
        }

        # Wiring
        foreach capacitor [dict get $netlist capacitors] {
            lassign $capacitor first second value
            if {$rising ni [list $first $second] || $first eq $second} {
                continue
            }
            set other  [expr {$first eq $rising ? $second : $first}]
            set weight [expr {$other in $falling ? 2 : 1}]
            dict set split wiring [expr {[dict get $split wiring] + $weight * $value}]
        }

        # Gates and junctions
        foreach device [dict get $netlist devices] area [dict get $netlist areas] {
            lassign $device size drain gate source
            lassign $size model width length
            set overlap [expr {[dict get $::group_miller $model] * $width * 1e-3}]
            if {$gate eq $rising} {
                set value [group_gate $model $width $length]
                if {$drain in $falling || $source in $falling} {
                    dict set split inverters [expr {[dict get $split inverters] + $value + $overlap}]
                } else {
                    dict set split gates [expr {[dict get $split gates] + $value}]
                }
            }
            foreach terminal [list $drain $source] key {ad as} {
                if {$terminal ne $rising} {
                    continue
                }
                if {![dict exists $area $key]} {
                    error "$path gives no $key for the $model on $rising"
                }
                set value [expr {[dict get $::group_junction $model] * [dict get $area $key]}]
                if {$gate in $falling} {
                    set value [expr {$value + 2 * $overlap}]
                }
                dict set split inverters [expr {[dict get $split inverters] + $value}]
            }
        }
    }

    if {[dict get $split gates] == 0.0} {
        error "$slice has no clocked gate on $rising"
    }
    if {[dict get $split inverters] == 0.0} {
        error "$driver and $slice have no inverter on $rising"
    }
    dict for {part value} $split {
        dict set split $part [expr {$value * $vdd}]
    }
    return $split
}

proc group_total {split} {
    return [expr {[dict get $split wiring] + [dict get $split gates] + [dict get $split inverters]}]
}

proc group_format {split} {
    return [join [lmap part {wiring gates inverters} {format %.3f [dict get $split $part]}]]
}

proc group_agreement {bench hand} {
    if {abs($bench - $hand) > $::group_share * abs($hand)} {
        error "bench [format %.2f $bench] fC is not within\
            [expr {round(100 * $::group_share)}]% of the hand figure [format %.2f $hand] fC"
    }
    return agree
}

# ============================================================================
# Cases
# ============================================================================

set group_driver [file join $group_cases driver.spice]
set group_slice  [file join $group_cases slice.spice]

expect_result group/hand_split {
    group_format [group_hand $group_driver $group_slice 1.0]
} {8.147 1.271 5.582}

expect_result group/hand_total {
    format %.3f [group_total [group_hand $group_driver $group_slice 1.0]]
} 15.000

expect_result group/hand_supply {
    format %.3f [group_total [group_hand $group_driver $group_slice 1.2]]
} 18.000

expect_result group/inside_tolerance_above {
    group_agreement 17.24 [group_total [group_hand $group_driver $group_slice 1.0]]
} agree

expect_error group/outside_tolerance_above {
    group_agreement 17.26 [group_total [group_hand $group_driver $group_slice 1.0]]
} {bench 17.26 fC is not within 15% of the hand figure 15.00 fC}

expect_result group/inside_tolerance_below {
    group_agreement 12.76 [group_total [group_hand $group_driver $group_slice 1.0]]
} agree

expect_error group/outside_tolerance_below {
    group_agreement 12.74 [group_total [group_hand $group_driver $group_slice 1.0]]
} {bench 12.74 fC is not within 15% of the hand figure 15.00 fC}

expect_error group/netlist_missing {
    group_hand [file join $group_cases absent.spice] $group_slice 1.0
} {no netlist *absent.spice}

expect_error group/area_garbled {
    group_hand [file join $group_cases area_garbled.spice] $group_slice 1.0
} {*area_garbled.spice line 5 gives ad '0.3xp', which is no number}

expect_error group/area_missing {
    group_hand [file join $group_cases no_area.spice] $group_slice 1.0
} {*no_area.spice gives no ad for the sg13_lv_pmos on LCK}

expect_error group/inner_phase_missing {
    group_hand $group_driver [file join $group_cases no_lck_n.spice] 1.0
} {*no_lck_n.spice has no net LCK_N}

# ============================================================================
# Rising edge at ss
# ============================================================================

if {[catch {
    set group_supply [dict get [plan::corner ss] vdd]
    set group_split  [group_hand build/extracted/cu_clkdrv_x4.spice \
        build/extracted/cu_dff4_mb.spice $group_supply]
    set group_figure [group_total $group_split]

    set group_deck  [split [measure::read_text benches/group_charge.sp] "\n"]
    set group_bench [run_bench group_charge $group_deck ss \
        {build/extracted/cu_clkdrv_x4.spice build/extracted/cu_dff4_mb.spice} {charge_rise_fc}]
    set group_measured [dict get $group_bench charge_rise_fc]
} message]} {
    puts "FAIL  group/rising_charge: $message"
    incr failed
} else {
    puts "      hand [format %.2f $group_figure] fC\
        (wiring, clocked gates, inverters [join [group_format $group_split] {, }]),\
        bench [format %.2f $group_measured] fC"
    expect_result group/rising_charge {
        group_agreement $group_measured $group_figure
    } agree
}

# ============================================================================
# Readers
# ============================================================================

expect_result group/spice_value_femto {spice_value 85.49999f} 8.5499*e-14
expect_result group/spice_value_plain {spice_value 1.9999e-16} 1.9999e-16
expect_result group/spice_value_milli {spice_value 0.13344m} 0.00013344*
expect_error  group/spice_value_garbled {spice_value 0.3x} {*}
expect_error  group/no_netlist {read_netlist build/extracted/nokit.spice {}} {*no such file*}
