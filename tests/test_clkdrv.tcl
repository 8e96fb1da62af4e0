# ----------------------------------------------------------------------------
# test_clkdrv.tcl : LCK slew bench against a hand calculation
# ----------------------------------------------------------------------------

foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}

# ============================================================================
# Process figures
# ============================================================================

# Typical values of SG13G2 Process Specification section 2, Process Control
# Parameters: IDSP013 and VTP10x013 in 2.2 PMOS, CMILLERN and CJUNCTIONN in
# 2.1 NMOS, CMILLERP and CJUNCTIONP in 2.2 PMOS. IDSP013 is measured at
# |VDS| = |VGS| = 1.2 V (Attachment A, A.b1), the supply of tt.
set saturation_current  215e-6
set threshold           0.47
set miller              {sg13_lv_nmos 0.36e-15 sg13_lv_pmos 0.35e-15}
set junction            {sg13_lv_nmos 0.95e-3  sg13_lv_pmos 0.85e-3}
set supply              1.2

# Flip-flop slice of benches/clkdrv.sp on LCK
set slice               cu_dff4_mb

# ============================================================================
# Capacitance on LCK
# ============================================================================

# Gates of the slice on LCK, the shared inverter's and the clocked gates
# of the bits, each counted as its whole oxide
set load [oxide_capacitance cells/$slice.cdl LCK]

# Extracted wiring of LCK in the slice
foreach line [split [measure::read_text build/extracted/$slice.spice] "\n"] {
    if {[regexp {^Cw\S+\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]
            && "LCK" in [list $first $second]} {
        set load [expr {$load + $value}]
    }
}

# Overlap of the output stage, doubled because its gate swings the other way
set output_width {}
foreach line [split [measure::read_text cells/cu_clkdrv_x4.cdl] "\n"] {
    if {[regexp {^M\S+\s+LCK\s+\S+\s+\S+\s+\S+\s+(\S+)\s+w=([0-9.]+)u} $line -> model width]} {
        dict set output_width $model $width
        set load [expr {$load + 2 * [dict get $miller $model] * $width}]
    }
}

# Drain junctions and wiring of the extracted netlist
foreach line [split [measure::read_text build/extracted/cu_clkdrv_x4.spice] "\n"] {
    if {[regexp {^X\S+\s+LCK\s+\S+\s+\S+\s+\S+\s+(\S+)\s+ad=([0-9.]+)p} $line -> model area]} {
        set load [expr {$load + [dict get $junction $model] * $area * 1e-12}]
    } elseif {[regexp {^Cw\S+\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]
              && "LCK" in [list $first $second]} {
        set load [expr {$load + $value}]
    }
}

# ============================================================================
# Hand figure of the rising LCK
# ============================================================================

# The output PMOS carries its saturation current until |VDS| falls to
# VDD - |VT|, and the square law below that. Integrated from 20% to 80% of
# the swing, the time is C over I times the saturated swing plus
# VDSAT / 2 ln((2 - x) / x), with x = 0.2 VDD / VDSAT.
set current     [expr {$saturation_current * [dict get $output_width sg13_lv_pmos]}]
set saturation  [expr {$supply - $threshold}]
set knee        [expr {0.2 * $supply / $saturation}]
set swing       [expr {0.8 * $supply - $saturation + 0.5 * $saturation * log((2 - $knee) / $knee)}]
set hand_rise   [expr {$load * $swing / $current * 1e12}]

# ============================================================================
# Bench at tt
# ============================================================================

# The kit's buffer beside the driver takes the kit's schematic netlist
# here, where signoff extracts it, and no figure of it is read.
set clkdrv_netlists [list build/extracted/cu_clkdrv_x4.spice build/extracted/$slice.spice \
    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]

proc run_clkdrv {name bench} {
    return [run_bench $name $bench tt $::clkdrv_netlists {lck_rise_ps lck_fall_ps lck_slew_ps}]
}

set bench [split [measure::read_text benches/clkdrv.sp] "\n"]
if {[catch {run_clkdrv clkdrv $bench} figures]} {
    puts "FAIL  clkdrv/bench: $figures"
    incr failed
} else {
    set measured [dict get $figures lck_slew_ps]
    expect_result clkdrv/slew_is_rise \
        [list expr {$measured == [dict get $figures lck_rise_ps]
                    && $measured > [dict get $figures lck_fall_ps]}] 1

    # Within a factor of 1.5 either way, which a doubled load or a halved
    # current would break
    puts "      hand [format %.1f $hand_rise] ps from [format %.2f [expr {$load * 1e15}]] fF,\
          bench [format %.1f $measured] ps"
    expect_result clkdrv/slew_against_hand \
        [list expr {$measured / $hand_rise > 1 / 1.5 && $measured / $hand_rise < 1.5}] 1
}

# ============================================================================
# Slower edge in the other order
# ============================================================================

# A resistor in the driver's ground makes the fall the slower edge, which
# the bench's figure must then follow
set index [lsearch -glob $bench "x1 *cu_clkdrv_x4"]
if {$index < 0} {
    puts "FAIL  clkdrv/slew_is_fall: benches/clkdrv.sp has no x1 line"
    incr failed
} elseif {[catch {
    set slow_fall [lreplace $bench $index $index \
        "x1    ck lck vddc vdd vss_slow cu_clkdrv_x4" "rslow vss_slow vss 3k"]
    run_clkdrv clkdrv_slow_fall $slow_fall
} figures]} {
    puts "FAIL  clkdrv/slew_is_fall: $figures"
    incr failed
} else {
    set measured [dict get $figures lck_slew_ps]
    expect_result clkdrv/slew_is_fall \
        [list expr {$measured == [dict get $figures lck_fall_ps]
                    && $measured > [dict get $figures lck_rise_ps]}] 1
}
