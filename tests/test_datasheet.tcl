# ----------------------------------------------------------------------------
# test_datasheet.tcl : cases of the datasheet writer and its page check
# ----------------------------------------------------------------------------

source [file join $root char datasheet.tcl]
set sheet_cases  [file join $root tests cases datasheet]
set sheet_output [file join $scratch datasheet]
file mkdir $sheet_output
dict set datasheet::kit_cells cu_dfft sg13g2_dfrbp_1

# Options of a run on the test cell, with folders of Liberty, kit and LEF
proc sheet_options {lib {kit ""} {lef ""}} {
    if {$kit eq ""} {
        set kit [file join $::sheet_cases kit]
    }
    if {$lef eq ""} {
        set lef [file join $::sheet_cases lef]
    }
    return [datasheet::options [list -lib $lib -lef $lef -kit $kit \
        -plans [file join $::sheet_cases plans] -run abc1234 cu_dfft] $::root]
}

# Copies of both Liberty files of a folder into a new one, with a string
# map applied to the file of each corner
proc sheet_copy {from name typ_map {slow_map ""}} {
    set folder [file join $::sheet_output $name]
    file mkdir $folder
    foreach {file map} [list cutclock_typ_1p20V_25C.lib $typ_map cutclock_slow_1p08V_125C.lib $slow_map \
            sg13g2_stdcell_typ_1p20V_25C.lib $typ_map sg13g2_stdcell_slow_1p08V_125C.lib $slow_map] {
        set source [file join $from $file]
        if {[file exists $source]} {
            datasheet::write_text [file join $folder $file] [string map $map [datasheet::read_text $source]]
        }
    }
    return $folder
}

# Figure rows of a page as a dict of label to its printed values
proc sheet_rows {path} {
    set rows [dict create]
    set inside 0
    foreach line [split [datasheet::read_text $path] "\n"] {
        if {[string match "| Figure |*" $line]} {
            set inside 1
        } elseif {$inside && [string match "|---*" $line]} {
            continue
        } elseif {$inside && [string match "|*" $line]} {
            set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
            dict set rows [lindex $cells 0] [lrange $cells 1 end]
        } else {
            set inside 0
        }
    }
    return $rows
}

# A page written from options, then changed by a string map
proc sheet_page {name options {map ""}} {
    set path [file join $::sheet_output $name.md]
    datasheet::write $path cu_dfft $options
    datasheet::write_text $path [string map $map [datasheet::read_text $path]]
    return $path
}

# ============================================================================
# Tables
# ============================================================================

set sheet_table {first {0.1 0.2} second {1 2} rows {{1 2} {3 4}}}
expect_result datasheet/lookup/grid_point {datasheet::lookup $sheet_table 0.1 1} 1.0
expect_result datasheet/lookup/between {datasheet::lookup $sheet_table 0.15 1.5} 2.5
expect_result datasheet/lookup/slews_only {
    format %.9f [datasheet::lookup {first {0.1 0.3} second {} rows {{1 3}}} 0.2 0]
} 2.000000000
expect_result datasheet/lookup/scalar {datasheet::lookup {first {} second {} rows {0}} 0.2 0.01} 0
expect_error datasheet/lookup/past_slews {datasheet::lookup $sheet_table 0.21 1} {*0.21 lies outside*}
expect_error datasheet/lookup/below_loads {datasheet::lookup $sheet_table 0.1 0.9} {*0.9 lies outside*}

# ============================================================================
# Page of the test flip-flop
# ============================================================================

# Each figure is worked by hand in tests/cases/datasheet/README.md. Q0 and
# D0 hold the larger figures at tt and Q1 and D1 at ss, or the other way.
set sheet_options_case [sheet_options [file join $sheet_cases lib]]
set sheet_path [sheet_page figures $sheet_options_case]
expect_result datasheet/figures {sheet_rows $sheet_path} [list \
    "Clock to Q, Q rising (ps)"                        {150.0 300.0 0.50 270.0 300.0 0.90} \
    "Clock to Q, Q falling (ps)"                       {180.0 200.0 0.90 300.0 200.0 1.50} \
    "Setup, D rising (ps)"                             {200.0 100.0 2.00 250.0 100.0 2.50} \
    "Setup, D falling (ps)"                            {40.0 60.0 0.67 50.0 60.0 0.83} \
    "Hold, D rising (ps)"                              {-40.0 -50.0 n/a -40.0 -50.0 n/a} \
    "Hold, D falling (ps)"                             {20.0 40.0 0.50 20.0 40.0 0.50} \
    "Clock pin capacitance per bit (fF)"               {2.000 3.000 0.67 1.800 3.000 0.60} \
    "Clock energy per bit, rising edge, Q held (fJ)"   {6.00 12.00 0.50 5.00 12.00 0.42} \
    "Clock energy per bit, falling edge, Q held (fJ)"  {4.00 15.00 0.27 3.00 15.00 0.20} \
    "Leakage per bit, largest state (pW)"              {150.0 600.0 0.25 500.0 600.0 0.83}]

expect_result datasheet/pins {
    lsearch -all -inline -regexp [split [datasheet::read_text $sheet_path] "\n"] {^\| (LCK|Q1|VSS) \|}
} {{| LCK | Input | Metal3 | Clock, its rising edge stores D0 and D1 |}\
   {| Q1 | Output | Metal2 | D1 stored at the rising edge of LCK |}\
   {| VSS | Supply | Metal1 | Ground |}}

expect_result datasheet/area {
    regexp -inline {covers [^.]+\.[0-9]+ um2, [^,]+, against [^ ]+ um2} [datasheet::read_text $sheet_path]
} {{covers 15.12 um2, 7.56 um2 for each bit, against 50.00 um2}}

expect_result datasheet/run {
    regexp -inline {`make char` at commit [^,]+,} [datasheet::read_text $sheet_path]
} {{`make char` at commit abc1234,}}

# The clock pin without internal power, as the drawn cells were before
# their clock energy was characterised
set sheet_unpowered [file join $sheet_output unpowered]
foreach sheet_file {cutclock_typ_1p20V_25C.lib cutclock_slow_1p08V_125C.lib} {
    set sheet_text [datasheet::read_text [file join $sheet_cases lib $sheet_file]]
    regsub {\n      internal_power \(\) \{.*?\n      \}\n} $sheet_text "\n" sheet_text
    datasheet::write_text [file join $sheet_unpowered $sheet_file] $sheet_text
}
set sheet_unpowered_options [sheet_options $sheet_unpowered]
set sheet_unpowered_path [sheet_page unpowered $sheet_unpowered_options]
expect_result datasheet/not_characterised {
    set sheet_rows [sheet_rows $sheet_unpowered_path]
    list [dict get $sheet_rows "Clock energy per bit, rising edge, Q held (fJ)"] \
        [regexp {LCK of cu_dfft has no internal power} [datasheet::read_text $sheet_unpowered_path]]
} {{{not characterised} 12.00 n/a {not characterised} 12.00 n/a} 1}

# The clock pin's power by data level, as the library writes it. The data
# held high gives 20 fJ on the rise at 0.1 ns and held low 10 fJ, so the
# cell's figure is their mean of 15 fJ, 7.50 fJ per bit, where the plain
# group gave 6.00.
set sheet_plain  [string trimright [datasheet::read_text [file join $sheet_cases clock_plain.txt]] "\n"]
set sheet_levels [string trimright [datasheet::read_text [file join $sheet_cases clock_levels.txt]] "\n"]
set sheet_levels_path [sheet_page levels [sheet_options [sheet_copy [file join $sheet_cases lib] levels \
    [list $sheet_plain $sheet_levels]]]]
expect_result datasheet/clock_levels {
    set sheet_text [datasheet::read_text $sheet_levels_path]
    list [lrange [dict get [sheet_rows $sheet_levels_path] "Clock energy per bit, rising edge, Q held (fJ)"] 0 2] \
        [regexp {That of cu_dfft is the mean of the entries of LCK with the when `D0&D1` and `!D0&!D1`} $sheet_text]
} {{7.50 12.00 0.62} 1}

# ============================================================================
# Page check
# ============================================================================

expect_result datasheet/check/clean {datasheet::faults $sheet_path cu_dfft $sheet_options_case} {}

# Blank lines fill the page to the 60 lines that it holds, and one more
set sheet_count [llength [split [string trimright [datasheet::read_text $sheet_path] "\n"] "\n"]]
set sheet_full [sheet_page full $sheet_options_case \
    [list "## 4 Figures" "[string repeat "\n" [expr {60 - $sheet_count}]]## 4 Figures"]]
expect_result datasheet/check/page_of_60 {datasheet::faults $sheet_full cu_dfft $sheet_options_case} {}
set sheet_over [sheet_page over $sheet_options_case \
    [list "## 4 Figures" "[string repeat "\n" [expr {61 - $sheet_count}]]## 4 Figures"]]
expect_result datasheet/check/page_of_61 {datasheet::faults $sheet_over cu_dfft $sheet_options_case} \
    {{* has 61 lines, more than the 60 of a page}}

# A clock energy given where the Liberty files hold none
set sheet_claimed [sheet_page claimed $sheet_unpowered_options \
    {"| not characterised | 12.00 | n/a | not characterised |" "| 6.00 | 12.00 | n/a | not characterised |"}]
expect_result datasheet/check/figure_not_held {
    datasheet::faults $sheet_claimed cu_dfft $sheet_unpowered_options
} {{*gives '6.00' for 'Clock energy per bit, rising edge, Q held (fJ)', which the Liberty files do not hold}}

set sheet_unknown [sheet_page unknown $sheet_options_case \
    {"| Hold, D falling" "| Output slew (ps) | 1.0 | 1.0 | 1.00 | 1.0 | 1.0 | 1.00 |\n| Hold, D falling"}]
expect_result datasheet/check/unknown_figure {datasheet::faults $sheet_unknown cu_dfft $sheet_options_case} \
    {{*names the figure 'Output slew (ps)', which the Liberty files do not hold}}

set sheet_changed [sheet_page changed $sheet_options_case {"| 150.0 | 300.0 |" "| 151.0 | 300.0 |"}]
expect_result datasheet/check/changed_figure {datasheet::faults $sheet_changed cu_dfft $sheet_options_case} \
    {{*gives '151.0' for 'Clock to Q, Q rising (ps)', where the Liberty files give '150.0'}}

set sheet_short [sheet_page short $sheet_options_case \
    {"| Leakage per bit, largest state (pW) | 150.0 | 600.0 | 0.25 | 500.0 | 600.0 | 0.83 |\n" ""}]
expect_result datasheet/check/figure_left_out {datasheet::faults $sheet_short cu_dfft $sheet_options_case} \
    {{*leaves out the figure 'Leakage per bit, largest state (pW)'}}

set sheet_area [sheet_page area $sheet_options_case {"covers 15.12 um2" "covers 15.20 um2"}]
expect_result datasheet/check/area {datasheet::faults $sheet_area cu_dfft $sheet_options_case} \
    {{*does not give the area of 15.12 um2 that the Liberty files hold}}

# ============================================================================
# Missing and garbled inputs
# ============================================================================

set sheet_lib [file join $sheet_cases lib]
set sheet_kit [file join $sheet_cases kit]
expect_error datasheet/input/no_liberty {sheet_options [file join $sheet_output no_such]} \
    {no file *cutclock_typ_1p20V_25C.lib}
expect_error datasheet/input/unit {
    sheet_options [sheet_copy $sheet_lib unit {{time_unit : "1ns"} {time_unit : "1ps"}}]
} {*gives no time_unit of 1ns}
expect_error datasheet/input/corner {
    sheet_options [sheet_copy $sheet_lib corner {{nom_voltage : 1.2} {nom_voltage : 1.08}}]
} {*is not of corner tt, whose nom_voltage is 1.20}
expect_error datasheet/input/kit_corner {
    sheet_options $sheet_lib [sheet_copy $sheet_kit kit_corner {} {{nom_temperature : 125} {nom_temperature : 25}}]
} {*sg13g2_stdcell_slow_1p08V_125C.lib is not of corner ss, whose nom_temperature is 125}
expect_error datasheet/input/unclosed {
    datasheet::page cu_dfft [sheet_options [sheet_copy $sheet_lib unclosed [list "  \}\n\}" ""]]]
} {cell cu_dfft in Liberty * has no closing brace}
expect_error datasheet/input/short_row {
    datasheet::page cu_dfft [sheet_options [sheet_copy $sheet_lib short_row {"0.010, 0.012, 0.016" "0.010, 0.012"}]]
} {*a table of 3 slews holds no row of as many values}
expect_error datasheet/input/no_number {
    datasheet::page cu_dfft [sheet_options [sheet_copy $sheet_lib no_number {"0.130, 0.150," "0.130, 0.1x0,"}]]
} {*'0.1x0' is no number}
expect_error datasheet/input/no_kit_cell {
    datasheet::page cu_dfft [sheet_options $sheet_lib [sheet_copy $sheet_kit no_kit_cell {sg13g2_dfrbp_1 sg13g2_dfrbp_2}]]
} {Liberty * has no cell sg13g2_dfrbp_1}
expect_error datasheet/input/no_held_state {
    datasheet::page cu_dfft [sheet_options $sheet_lib \
        [sheet_copy $sheet_kit no_held_state {{(D * RESET_B * Q * !Q_N)} {(D * RESET_B * Q * Q_N)}}]]
} {CLK of sg13g2_dfrbp_1 has 0 internal_power groups with when (D * RESET_B * Q * !Q_N)}
expect_error datasheet/input/past_kit_table {
    datasheet::page cu_dfft [sheet_options $sheet_lib [sheet_copy $sheet_kit past_kit_table {{"0.02, 0.34"} {"0.2, 0.34"}}]]
} {*0.1 lies outside the table's index from 0.2 to 0.34}
expect_error datasheet/input/clock_power_under_when {
    datasheet::page cu_dfft [sheet_options [sheet_copy $sheet_lib under_when \
        {"      internal_power () \{\n        rise_power (pin_energy_3)" "      internal_power () \{\n        when : \"D0\";\n        rise_power (pin_energy_3)"}]]
} {LCK of cu_dfft has 0 internal_power groups with when D0&D1 and none without a when}
expect_error datasheet/input/lef_pins {
    set sheet_lef [file join $sheet_output lef]
    datasheet::write_text [file join $sheet_lef cu_dfft.lef] \
        [string map {"PIN Q1" "PIN Q2" "END Q1" "END Q2"} [datasheet::read_text [file join $sheet_cases lef cu_dfft.lef]]]
    datasheet::page cu_dfft [sheet_options $sheet_lib "" $sheet_lef]
} {the Liberty cell has the pins D0, D1, LCK, Q0, Q1, VDD, VSS and the LEF D0, D1, LCK, Q0, Q2, VDD, VSS}
expect_error datasheet/input/no_kit_named {
    datasheet::page cu_unknown $sheet_options_case
} {cu_unknown has no kit cell to be compared with}

# ============================================================================
# Committed pages
# ============================================================================

# Every drawn cell's page fits a page and gives the figures of the
# committed Liberty files against the kit's
set sheet_cells [lmap path [lsort [glob -directory [file join $root char cells] *.tcl]] {
    file rootname [file tail $path]
}]
if {[catch {datasheet::options [list -out doc/datasheets {*}$sheet_cells] $root} sheet_committed]} {
    puts "FAIL  datasheet/committed: $sheet_committed"
    incr failed
} else {
    foreach sheet_cell $sheet_cells {
        expect_result datasheet/committed/$sheet_cell {
            datasheet::faults [file join doc datasheets $sheet_cell.md] $sheet_cell $sheet_committed
        } {}
    }
}

# The name of the run is the last commit of the characterisation's inputs
expect_result datasheet/run_commit {
    set sheet_run [datasheet::run_commit $root]
    set sheet_log [exec git -C $root log -1 --format=%H -- char cells layout magic \
        :(exclude)char/datasheet.tcl :(exclude)char/datasheet_picture.py]
    list [string match "[string range $sheet_log 0 6]*" $sheet_run] \
        [regexp {^[0-9a-f]{7}( with uncommitted changes)?$} $sheet_run]
} {1 1}

# ============================================================================
# Command
# ============================================================================

expect_exit datasheet/command/committed 0 [run tclsh char/datasheet.tcl -check -out doc/datasheets] \
    {*pass  doc/datasheets/cu_tapdecap_slice.md*}

# The committed page of cu_inv_x1 with a line more than a page holds
set sheet_long [file join $sheet_output long]
set sheet_text [datasheet::read_text [file join doc datasheets cu_inv_x1.md]]
set sheet_count [llength [split [string trimright $sheet_text "\n"] "\n"]]
datasheet::write_text [file join $sheet_long cu_inv_x1.md] [string map \
    [list "## 4 Figures" "[string repeat "\n" [expr {61 - $sheet_count}]]## 4 Figures"] $sheet_text]
expect_exit datasheet/command/long 1 [run tclsh char/datasheet.tcl -check -out $sheet_long cu_inv_x1] \
    {*FAIL*cu_inv_x1.md has 61 lines, more than the 60 of a page*}
expect_exit datasheet/command/unknown_option 2 [run tclsh char/datasheet.tcl -bogus] {usage:*}

# ============================================================================
# Pictures
# ============================================================================

# Two drawings of one GDS must be equal byte for byte, and each names its
# generator in a text chunk after the header
set sheet_gds [file join $root build gds cu_inv_x1.gds]
set sheet_lyp [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
set sheet_python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set sheet_first  [file join $sheet_output first.png]
set sheet_second [file join $sheet_output second.png]
expect_exit datasheet/picture/first 0 \
    [run $sheet_python char/datasheet_picture.py cu_inv_x1 $sheet_gds $sheet_lyp $sheet_first]
expect_exit datasheet/picture/second 0 \
    [run $sheet_python char/datasheet_picture.py cu_inv_x1 $sheet_gds $sheet_lyp $sheet_second]
expect_result datasheet/picture/equal {
    set sheet_bytes [list]
    foreach sheet_png [list $sheet_first $sheet_second] {
        set sheet_channel [open $sheet_png rb]
        lappend sheet_bytes [read $sheet_channel]
        close $sheet_channel
    }
    list [expr {[lindex $sheet_bytes 0] eq [lindex $sheet_bytes 1]}] [string range [lindex $sheet_bytes 0] 37 47] \
        [regexp {written by char/datasheet_picture.py} [lindex $sheet_bytes 0]]
} {1 tEXtComment 1}
expect_exit datasheet/picture/no_cell 1 \
    [run $sheet_python char/datasheet_picture.py cu_none $sheet_gds $sheet_lyp [file join $sheet_output none.png]] \
    {*has no cell cu_none*}
expect_exit datasheet/picture/usage 2 [run $sheet_python char/datasheet_picture.py cu_inv_x1] {usage:*}
