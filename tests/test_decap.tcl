# ----------------------------------------------------------------------------
# test_decap.tcl : decap bench against hand calculations
# ----------------------------------------------------------------------------

foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}

# ============================================================================
# Process figures
# ============================================================================

# Thin-oxide gate capacitance and the resistance of an always-on PMOS of
# L = 0.13 um, both at ss, as architecture section 5.4 gives them
set decap_oxide_f_per_um2   12.2e-15
set decap_series_ohm_um     2.86e3

# ============================================================================
# Hand figures from the drawn devices
# ============================================================================

# A decoupling device has drain and source on one net. It holds VDDC when
# its gate or its channel is on VDDC, and its drawn W times L counts.
proc decap_gate_area {devices} {
    set area 0.0
    foreach device $devices {
        lassign $device drain gate source model sizes
        if {$drain eq $source && "VDDC" in [list $drain $gate]} {
            set area [expr {$area + [dict get $sizes w] * [dict get $sizes l] * 1e12}]
        }
    }
    if {$area == 0.0} {
        error "no decoupling device on VDDC"
    }
    return $area
}

# The series element is every PMOS from VDD to VDDC, its fingers in parallel
proc series_width {devices} {
    set width 0.0
    foreach device $devices {
        lassign $device drain gate source model sizes
        if {[lsort [list $drain $source]] eq {VDD VDDC}} {
            if {$model ne "sg13_lv_pmos" || $gate ne "VSS"} {
                error "the device from VDD to VDDC is a $model with its gate on $gate"
            }
            set width [expr {$width + [dict get $sizes w] * 1e6}]
        }
    }
    if {$width == 0.0} {
        error "no series device from VDD to VDDC"
    }
    return $width
}

# ============================================================================
# Capacitance and resistance at ss
# ============================================================================

# The bench's capacitance also holds the PMOS junctions to the NWell and
# the wiring, which the gate area leaves out, so the hand figure is the
# lower one.
if {[catch {
    set netlist build/extracted/cu_tapdecap_slice.spice
    lassign [read_netlist $netlist {}] decap_capacitors decap_devices
    set hand_capacitance [expr {[decap_gate_area $decap_devices] * $decap_oxide_f_per_um2}]
    set hand_resistance  [expr {$decap_series_ohm_um / [series_width $decap_devices]}]

    set bench   [split [measure::read_text benches/decap.sp] "\n"]
    set figures [run_bench decap $bench ss [list $netlist] {vddc_cap_pf tau_ns}]
    set bench_capacitance [expr {[dict get $figures vddc_cap_pf] * 1e-12}]
    set bench_resistance  [expr {[dict get $figures tau_ns] * 1e-9 / $bench_capacitance}]
} message]} {
    puts "FAIL  decap/capacitance: $message"
    incr failed
    puts "FAIL  decap/resistance: $message"
    incr failed
} else {
    puts "      hand [format %.1f [expr {$hand_capacitance * 1e15}]] fF and\
        [format %.0f $hand_resistance] ohm, bench [format %.1f [expr {$bench_capacitance * 1e15}]] fF\
        and [format %.0f $bench_resistance] ohm"
    expect_near decap/capacitance $hand_capacitance $bench_capacitance 0.15
    expect_near decap/resistance  $hand_resistance  $bench_resistance  0.15
}

# ============================================================================
# Readers
# ============================================================================

expect_result decap/gate_area {
    decap_gate_area [lindex [read_netlist tests/cases/decap/slice.spice {}] 1]
} 3.0*
expect_result decap/series_width {
    series_width [lindex [read_netlist tests/cases/decap/slice.spice {}] 1]
} 2.0
expect_error decap/no_decoupling {
    decap_gate_area [lindex [read_netlist tests/cases/decap/series_only.spice {}] 1]
} {no decoupling device on VDDC}
expect_error decap/no_series {
    series_width [lindex [read_netlist tests/cases/decap/decap_only.spice {}] 1]
} {no series device*}
expect_error decap/series_gate_off {
    series_width [lindex [read_netlist tests/cases/decap/series_gate_vdd.spice {}] 1]
} {*gate on VDD}
expect_error decap/garbled_size {
    decap_gate_area [lindex [read_netlist tests/cases/decap/garbled.spice {}] 1]
} {*}
expect_error decap/no_netlist {
    read_netlist tests/cases/decap/nokit.spice {}
} {*no such file*}
