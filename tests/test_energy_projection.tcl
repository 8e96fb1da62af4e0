# ----------------------------------------------------------------------------
# test_energy_projection.tcl : projected energy ratio against a hand case
# ----------------------------------------------------------------------------

source [file join $root check energy_projection.tcl]

set projection_cases [file join $root tests cases energy_projection]

proc projection_case {name} {
    return [projection::read_figures [measure::read_text [file join $::projection_cases $name]]]
}

# ============================================================================
# Hand case
# ============================================================================

# 4 x 20 + 30 = 110 fC over 170 fC, and 4 x 18 + 15 = 87 fC over 160 fC
set projection_hand [projection::ratios [projection_case hand.txt] ss]
expect_near projection/bank_rise  [dict get $projection_hand bank_rise_fc]      110.0    1e-9
expect_near projection/ratio_rise [dict get $projection_hand energy_ratio_rise] 0.647059 1e-5
expect_near projection/bank_fall  [dict get $projection_hand bank_fall_fc]      87.0     1e-9
expect_near projection/ratio_fall [dict get $projection_hand energy_ratio_fall] 0.54375  1e-5

# 4 x 22 + 34 = 122 fC over 190 fC
expect_near projection/ratio_rise_tt \
    [dict get [projection::ratios [projection_case hand.txt] tt] energy_ratio_rise] 0.642105 1e-5

expect_exit projection/command_hand 0 \
    [run tclsh check/energy_projection.tcl [file join $projection_cases hand.txt]] \
    {projection ss: bank_rise_fc=110, kit_rise_fc=170, energy_ratio_rise=0.6471,*}

# ============================================================================
# Missing and garbled figures
# ============================================================================

expect_error projection/missing_figure {
    projection::ratios [projection_case no_kit_fall.txt] ss
} {no kit_fall_fc of kit_group at ss}

expect_error projection/letter_in_number {
    projection::ratios [projection_case letter_in_number.txt] ss
} {charge_rise_fc of group_charge at ss is '2O', which is no number}

expect_error projection/kit_zero {
    projection::ratios [projection_case kit_zero.txt] ss
} {kit_rise_fc at ss is 0.0, *}

expect_error projection/no_equals {
    projection_case no_equals.txt
} {group_charge at ss prints 'charge_fall_fc 18', which is no figure}

expect_error projection/printed_twice {
    projection_case twice.txt
} {kit_group is printed twice at ss}

expect_error projection/no_corner {
    projection::ratios [projection_case hand.txt] ff
} {no charge_rise_fc of group_charge at ff}

expect_exit projection/command_one_bench 1 \
    [run tclsh check/energy_projection.tcl [file join $projection_cases group_only.txt]] \
    {*no bank_buffer_rise_fc of kit_group at ss*}

expect_exit projection/command_no_file 1 \
    [run tclsh check/energy_projection.tcl [file join $projection_cases absent.txt]] \
    {*no bench output *absent.txt*}

expect_exit projection/command_no_argument 1 [run tclsh check/energy_projection.tcl] {*usage:*}
