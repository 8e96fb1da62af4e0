# ----------------------------------------------------------------------------
# cu_half.tcl : a plan with inputs and no arcs, which must be refused
# ----------------------------------------------------------------------------

plan cu_half {
    supplies  {VDD power VSS ground}
    inputs    {A}
    outputs   {Y !A}
    slews     {0.0186 0.0966}
    loads     {0.001 0.0234}
    verilog   {not (Y, A);}
}
