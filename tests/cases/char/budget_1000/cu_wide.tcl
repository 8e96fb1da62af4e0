# ----------------------------------------------------------------------------
# cu_wide.tcl : a plan of 998 input slews and one load, for the session budget test
# ----------------------------------------------------------------------------

set slews {}
for {set index 1} {$index <= 998} {incr index} {
    lappend slews [expr {$index * 0.001}]
}

plan cu_wide [dict create \
    supplies  {VDD power VSS ground} \
    inputs    {A} \
    outputs   {Y !A} \
    arcs      {{A Y negative_unate}} \
    slews     $slews \
    loads     {0.001} \
    verilog   {not (Y, A);}]
