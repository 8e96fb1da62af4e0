# ----------------------------------------------------------------------------
# test_kit_group.tcl : kit side and bank clock pin against Liberty figures
# ----------------------------------------------------------------------------

foreach part {measure plan sessions pool} {
    source [file join $root char $part.tcl]
}

set kit_group_cases [file join $root tests cases kit_group]

# Drawn slice of each width_NAME parameter of benches/kit_group.sp. The end
# slice is not drawn, and its width comes from its planned area.
set kit_group_slices {driver cu_clkdrv_x4 dff4 cu_dff4_mb tapdecap cu_tapdecap_slice}

# Largest share of the hand figure by which the bench may differ
set kit_group_share 0.25

# ============================================================================
# Widths of the bank's CK pin
# ============================================================================

# Each drawn slice's width parameter must equal the SIZE width of its LEF,
# so that a redrawn slice cannot leave the lumped CK pin on its old width.
# The end slice alone may stand without a LEF.
expect_result kit_group/widths {
    deck_widths benches/kit_group.sp lef $kit_group_slices end
} {cu_clkdrv_x4 2.4 cu_dff4_mb 25.44 cu_tapdecap_slice 25.92}

expect_error kit_group/width_differs {
    deck_widths [file join $kit_group_cases width_differs.sp] lef $kit_group_slices end
} {*gives width_dff4 32.64 um, and the LEF of cu_dff4_mb a width of 25.44 um}

expect_error kit_group/width_not_given {
    deck_widths [file join $kit_group_cases no_tapdecap.sp] lef $kit_group_slices end
} {*no_tapdecap.sp gives no width_tapdecap for cu_tapdecap_slice}

expect_error kit_group/width_garbled {
    deck_widths [file join $kit_group_cases width_garbled.sp] lef $kit_group_slices end
} {*width_garbled.sp line 1 gives width_driver '2.4O', which is no number}

# ============================================================================
# Liberty figures of the kit at ss
# ============================================================================

# From sg13g2_stdcell_slow_1p08V_125C.lib, at the input slew of 0.0966 ns,
# the grid point nearest the 90 ps and 53 ps in which the bench's two
# buffered clocks rise. Energies are in J, capacitances in F. The buffer's
# internal energy of pin X is given at the two loads between which both
# loads of the bench lie.
set kit_group_buffer_loads {0.001e-12    0.0936e-12}
set kit_group_buffer_rise  {0.0137372e-12 0.0150247e-12}
set kit_group_buffer_fall  {0.0138135e-12 0.0156464e-12}

# sg13g2_dfrbp_1 pin CLK, its rise_capacitance and its internal energy in
# the state of the bench, when !D & RESET_B & !Q & Q_N
set kit_group_clock_pin  0.00278645e-12
set kit_group_clock_rise 0.00840483e-12
set kit_group_clock_fall 0.0083307e-12

# Charge that a buffer draws over one clock cycle into a load, the load's
# charge plus the internal energy of both edges over the supply, with the
# energy interpolated linearly in the load
proc kit_group_buffer_charge {load vdd} {
    lassign $::kit_group_buffer_loads low high
    if {$load < $low || $load > $high} {
        error "a load of $load F lies outside the buffer's figures"
    }
    set share  [expr {($load - $low) / ($high - $low)}]
    set energy 0.0
    foreach table [list $::kit_group_buffer_rise $::kit_group_buffer_fall] {
        lassign $table first second
        set energy [expr {$energy + $first + $share * ($second - $first)}]
    }
    return [expr {$load * $vdd + $energy / $vdd}]
}

# Sixteen flip-flops, each drawing its internal energy of both edges, and
# their buffer, which charges the sixteen clock pins
proc kit_group_kit_charge {vdd} {
    set pins     [expr {16 * $::kit_group_clock_pin}]
    set internal [expr {16 * ($::kit_group_clock_rise + $::kit_group_clock_fall) / $vdd}]
    return [expr {$internal + [kit_group_buffer_charge $pins $vdd]}]
}

# 20 fF at 1.08 V, 21.6 fC of load and 28.2 fJ of internal energy
expect_near kit_group/buffer_hand [kit_group_buffer_charge 20e-15 1.08] 47.70e-15 1e-3
expect_error kit_group/buffer_load_past {kit_group_buffer_charge 0.094e-12 1.08} {*outside*}

# ============================================================================
# Bench at ss
# ============================================================================

# Both sides over one cycle, the rising and the falling window together, as
# the Liberty files split the energy between the edges in their own way
if {[catch {
    set bench   [split [measure::read_text benches/kit_group.sp] "\n"]
    set figures [run_bench kit_group $bench ss \
        {build/extracted/sg13g2_buf_4.spice build/extracted/sg13g2_dfrbp_1.spice} \
        {kit_rise_fc kit_fall_fc bank_buffer_rise_fc bank_buffer_fall_fc bank_ck_ff}]
    set vdd        [dict get [plan::corner ss] vdd]
    set kit        [expr {([dict get $figures kit_rise_fc] + [dict get $figures kit_fall_fc]) * 1e-15}]
    set kit_hand   [kit_group_kit_charge $vdd]
    set buffer     [expr {([dict get $figures bank_buffer_rise_fc] + [dict get $figures bank_buffer_fall_fc]) * 1e-15}]
    set buffer_hand [kit_group_buffer_charge [expr {[dict get $figures bank_ck_ff] * 1e-15}] $vdd]
} message]} {
    puts "FAIL  kit_group/bench: $message"
    incr failed
} else {
    # Within 25%, which a doubled or halved charge breaks
    puts "      kit side: hand [format %.1f [expr {$kit_hand * 1e15}]] fC, bench [format %.1f [expr {$kit * 1e15}]] fC"
    expect_near kit_group/kit_cycle $kit $kit_hand $kit_group_share
    puts "      bank buffer: hand [format %.1f [expr {$buffer_hand * 1e15}]] fC, bench [format %.1f [expr {$buffer * 1e15}]] fC"
    expect_near kit_group/bank_buffer_cycle $buffer $buffer_hand $kit_group_share
}
