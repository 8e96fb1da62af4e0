# ----------------------------------------------------------------------------
# cu_wide.tcl : a plan of 200 slews by 40 loads, for the transient budget test
# ----------------------------------------------------------------------------

set slews {}
for {set index 1} {$index <= 200} {incr index} {
    lappend slews [expr {$index * 0.001}]
}
set loads {}
for {set index 1} {$index <= 40} {incr index} {
    lappend loads [expr {$index * 0.001}]
}

plan cu_wide [dict create \
    supplies  {VDD power VSS ground} \
    inputs    {A} \
    outputs   {Y !A} \
    arcs      {{A Y negative_unate}} \
    slews     $slews \
    loads     $loads \
    verilog   {not (Y, A);}]
