# ----------------------------------------------------------------------------
# test_extraction_compare.tcl : cases of the Magic and klayout-pex comparison
# ----------------------------------------------------------------------------

proc compare_cases {args} {
    set folder [file join $::root tests cases extraction_compare]
    return [run tclsh check/extraction_compare.tcl -magic [file join $folder magic] \
        -kpex [file join $folder kpex] -pending [file join $folder pending_empty.txt] {*}$args]
}

# Each row: case, cells, exit code, output
set table {
    agree               {agree}                 0  {*agree: pass, worst net Y,*}
    share_kpex_over     {share_kpex_over}       1  {*share_kpex_over: FAIL, worst net net_1_4_0_2, Magic 1.000 fF, klayout-pex 1.305 fF,*1 net outside the limits*}
    share_magic_over    {share_magic_over}      1  {*share_magic_over: FAIL, worst net net_1_4_0_2, Magic 1.000 fF, klayout-pex 0.695 fF,*1 net outside the limits*}
    share_kpex_inside   {share_kpex_inside}     0  {*share_kpex_inside: pass, worst net net_1_4_0_2, Magic 1.000 fF, klayout-pex 1.295 fF,*}
    share_magic_inside  {share_magic_inside}    0  {*share_magic_inside: pass, worst net net_1_4_0_2, Magic 1.000 fF, klayout-pex 0.705 fF,*}
    margin_kpex_over    {margin_kpex_over}      1  {*margin_kpex_over: FAIL, worst net A, Magic 0.300 fF, klayout-pex 0.455 fF,*against 0.15 fF*}
    margin_magic_over   {margin_magic_over}     1  {*margin_magic_over: FAIL, worst net A, Magic 0.455 fF, klayout-pex 0.300 fF,*against 0.15 fF*}
    margin_kpex_inside  {margin_kpex_inside}    0  {*margin_kpex_inside: pass, worst net A, Magic 0.300 fF, klayout-pex 0.445 fF,*}
    margin_magic_inside {margin_magic_inside}   0  {*margin_magic_inside: pass, worst net A, Magic 0.445 fF, klayout-pex 0.300 fF,*}
    worst_in_order      {worst_a worst_y}       0  {*worst_a: pass, worst net A,*worst_y: pass, worst net Y,*}
    worst_reversed      {worst_y worst_a}       0  {*worst_y: pass, worst net Y,*worst_a: pass, worst net A,*}
    floating_net        {floating}              0  {*net_0_1_58_m3*$9*floating*floating: pass*}
    twin_stages         {twin_stages}           0  {*net_1_4_0_2*$7*coupling*net_9_4_0_2*$3*coupling*twin_stages: pass*}
    only_in_kpex        {only_in_kpex}          1  {*$9*FAIL, only in klayout-pex*only_in_kpex: FAIL*1 net only in klayout-pex*}
    width_differs       {width_differs}         1  {*klayout-pex has 1 more sg13_lv_pmos W 1.200 um*width_differs: FAIL*devices differ*}
    missing_netlist     {missing_kpex}          1  {*missing_kpex: ERROR no netlist*kpex/missing_kpex.spice*}
    non_numeric         {non_numeric}           1  {*non_numeric: ERROR*line 20 gives capacitance 'nan', which is no number*}
    empty_subcircuit    {empty}                 1  {*empty: ERROR subcircuit empty in*holds no device*}
    partial_subcircuit  {partial}               1  {*partial: ERROR subcircuit partial in*has no .ends line*}
    unread_line         {unread_line}           1  {*unread_line: ERROR*line 28 is not read: L1 A Y 1n*}
    one_of_two_fails    {agree share_kpex_over} 1  {*agree: pass*share_kpex_over: FAIL*}
}

foreach {name cells expected pattern} $table {
    expect_exit extraction_compare/$name $expected [compare_cases {*}$cells] $pattern
}

# Misses listed in the pending list, each given after the default one
set listed [file join $root tests cases extraction_compare pending_listed.txt]
expect_exit extraction_compare/listed_miss 0 [compare_cases -pending $listed share_kpex_over] \
    {*share_kpex_over: OPEN, worst net net_1_4_0_2,*listed in*}
expect_exit extraction_compare/listed_but_agrees 1 [compare_cases -pending $listed agree] \
    {*agree: FAIL*row extraction:agree*covers nothing that fails: remove it*}
expect_exit extraction_compare/listed_but_unread 1 [compare_cases -pending $listed missing_kpex] \
    {*missing_kpex: ERROR no netlist*}
expect_exit extraction_compare/no_pending_list 1 [compare_cases -pending nokit.txt agree] \
    {*ERROR no pending list nokit.txt*}

# Usage errors
expect_exit extraction_compare/no_cell        2 [compare_cases] {usage:*}
expect_exit extraction_compare/unknown_option 2 [compare_cases -bogus agree] {usage:*}
