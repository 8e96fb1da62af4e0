# ----------------------------------------------------------------------------
# cu_load50f.tcl : plan of the energy test cell
# ----------------------------------------------------------------------------

plan cu_load50f {
    supplies  {VDD power VSS ground}
    inputs    {A}
    outputs   {Y !A}
    arcs      {{A Y negative_unate}}
    slews     {0.0966}
    loads     {0.001 0.0234}
    verilog   {not (Y, A);}
}
