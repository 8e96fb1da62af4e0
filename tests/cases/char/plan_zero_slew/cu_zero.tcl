# ----------------------------------------------------------------------------
# cu_zero.tcl : a plan whose first slew is zero, which must be refused
# ----------------------------------------------------------------------------

plan cu_zero {
    supplies  {VDD power VSS ground}
    inputs    {A}
    outputs   {Y !A}
    arcs      {{A Y negative_unate}}
    slews     {0 0.0966}
    loads     {0.001 0.0234}
    verilog   {not (Y, A);}
}
