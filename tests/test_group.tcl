# ----------------------------------------------------------------------------
# test_group.tcl : group charge bench against a hand calculation
# ----------------------------------------------------------------------------

foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}

# ============================================================================
# Process figures
# ============================================================================

# Typical values of SG13G2 Process Specification section 2, Process Control
# Parameters: CMILLERN and CJUNCTIONN in 2.1 NMOS, CMILLERP and CJUNCTIONP in
# 2.2 PMOS. The oxide thicknesses are those of oxide_capacitance.
set group_oxide    {sg13_lv_nmos 2.65e-9   sg13_lv_pmos 2.45e-9}
set group_miller   {sg13_lv_nmos 0.36e-9   sg13_lv_pmos 0.35e-9}
set group_junction {sg13_lv_nmos 0.95e-3   sg13_lv_pmos 0.85e-3}

# ============================================================================
# Capacitance of the switching clock nets
# ============================================================================

# Charge that the supplies give the nets of rising at one edge, each net's
# wiring, gate and junction capacitance times the supply. Wiring to a net
# that moves the same way draws nothing; every other net counts as still.
proc switched_charge {capacitors devices rising vdd} {
    set total 0.0
    foreach net $rising {
        foreach capacitor $capacitors {
            lassign $capacitor first second value
            if {$net ni [list $first $second]} {
                continue
            }
            set other [expr {$first eq $net ? $second : $first}]
            if {$other ni $rising} {
                set total [expr {$total + $value}]
            }
        }
        foreach device $devices {
            lassign $device drain gate source model sizes
            set width [dict get $sizes w]
            if {$gate eq $net} {
                set oxide [expr {3.9 * 8.854e-12 / [dict get $::group_oxide $model]}]
                set total [expr {$total + $width * [dict get $sizes l] * $oxide \
                    + [dict get $::group_miller $model] * $width}]
            }
            foreach terminal [list $drain $source] area {ad as} {
                if {$terminal eq $net} {
                    set total [expr {$total + [dict get $sizes $area] * [dict get $::group_junction $model]}]
                }
            }
        }
    }
    return [expr {$total * $vdd}]
}

# ============================================================================
# Rising edge at ss
# ============================================================================

# At the rising edge LCK and LCK_P rise, and the driver's inner node, LCK_N
# and both LCK_D nets fall. The LCK_D nets carry no name in the extracted
# netlist and are found as the gates of LCK_P's drivers.
if {[catch {
    lassign [read_netlist build/extracted/cu_clkdrv_x4.spice {ck_n CK_N}] driver_capacitors driver_devices
    lassign [read_netlist build/extracted/cu_dff4_mb.spice {}] slice_capacitors slice_devices
    set capacitors [concat $driver_capacitors $slice_capacitors]
    set devices    [concat $driver_devices $slice_devices]
    set vdd        [dict get [plan::corner ss] vdd]
    set hand       [switched_charge $capacitors $devices {LCK lck_p} $vdd]

    set bench   [split [measure::read_text benches/group_charge.sp] "\n"]
    set figures [run_bench group_charge $bench ss \
        {build/extracted/cu_clkdrv_x4.spice build/extracted/cu_dff4_mb.spice
         build/extracted/cu_dff2_mb.spice} {charge_rise_fc}]
    set measured [expr {[dict get $figures charge_rise_fc] * 1e-15}]
} message]} {
    puts "FAIL  group/rising_charge: $message"
    incr failed
} else {
    # Within 15%, which a doubled load or a missing half of the nets breaks
    puts "      hand [format %.1f [expr {$hand * 1e15}]] fC, bench [format %.1f [expr {$measured * 1e15}]] fC"
    expect_near group/rising_charge $measured $hand 0.15
}

# ============================================================================
# Readers
# ============================================================================

expect_result group/spice_value_femto {spice_value 85.49999f} 8.5499*e-14
expect_result group/spice_value_plain {spice_value 1.9999e-16} 1.9999e-16
expect_result group/spice_value_milli {spice_value 0.13344m} 0.00013344*
expect_error  group/spice_value_garbled {spice_value 0.3x} {*}
expect_error  group/no_netlist {read_netlist build/extracted/nokit.spice {}} {*no such file*}
