# ----------------------------------------------------------------------------
# cu_twice.tcl : a plan with one arc given twice, which must be refused
# ----------------------------------------------------------------------------

plan cu_twice {
    supplies  {VDD power VSS ground}
    inputs    {A}
    outputs   {Y !A}
    arcs      {{A Y negative_unate} {A Y positive_unate}}
    slews     {0.0186 0.0966}
    loads     {0.001 0.0234}
    verilog   {not (Y, A);}
}
