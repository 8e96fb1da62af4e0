# ----------------------------------------------------------------------------
# test_cell_area.tcl : cases of the cell area check
# ----------------------------------------------------------------------------

set cases [file join $root tests cases cell_area]

# Each row: case, configuration, LEF folder, cells, exit code, output
set table {
    at_goal          goals.toml        fits     {cu_a}       0  {*pass cu_a 96.16 um2 by its LEF, goal at most 96.2 um2*}
    just_past_goal   goals.toml        wide     {cu_a}       1  {*FAIL cu_a 96.24 um2 by its LEF, goal at most 96.2 um2*}
    both_fit         goals.toml        fits     {cu_a cu_b}  0  {*pass cu_a*pass cu_b 50.80 um2*}
    first_too_wide   goals.toml        wide     {cu_a cu_b}  1  {*FAIL cu_a*pass cu_b*}
    last_too_wide    goals.toml        wide     {cu_b cu_a}  1  {*pass cu_b*FAIL cu_a*}
    spec_is_no_goal  goals.toml        fits     {cu_c}       1  {*ERROR*has no goal on cu_c.area_um2*}
    no_bound         no_max.toml       fits     {cu_a}       1  {*ERROR*gives the goal on cu_a.area_um2 no max*}
    two_goals        twice.toml        fits     {cu_a}       1  {*ERROR*gives 2 goals on cu_a.area_um2, not 1*}
    bound_garbled    garbled_max.toml  fits     {cu_a}       1  {*ERROR*line 3 gives max 'wide', which is no number*}
    lef_garbled      goals.toml        garbled  {cu_a}       1  {*ERROR*'SIZE 25.440 BY ;', which is no width BY height*}
    lef_missing      goals.toml        garbled  {cu_b}       1  {*ERROR no LEF*cu_b.lef*}
    no_config        no_such.toml      fits     {cu_a}       1  {*ERROR no configuration*}
}

foreach {name config folder cells expected pattern} $table {
    set result [run tclsh check/cell_area.tcl -config [file join $cases $config] \
        -lef [file join $cases $folder] {*}$cells]
    expect_exit cell_area/$name $expected $result $pattern
}

# The drawn cu_dff4_mb against its goal in the project's configuration
expect_exit cell_area/dff4_drawn 0 [run tclsh check/cell_area.tcl cu_dff4_mb] \
    {*pass cu_dff4_mb 96.16 um2 by its LEF, goal at most 96.2 um2*}

# Usage errors
expect_exit cell_area/no_cell        2 [run tclsh check/cell_area.tcl] {usage:*}
expect_exit cell_area/unknown_option 2 [run tclsh check/cell_area.tcl -bogus cu_a] {usage:*}
