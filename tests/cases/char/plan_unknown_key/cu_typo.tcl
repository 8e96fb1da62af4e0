# ----------------------------------------------------------------------------
# cu_typo.tcl : a plan with a misspelt key, which must be refused
# ----------------------------------------------------------------------------

plan cu_typo {
    supplies  {VDD power VSS ground}
    inputs    {A}
    outputs   {Y !A}
    arcs      {{A Y negative_unate}}
    slew      {0.0186 0.0966}
    slews     {0.0186 0.0966}
    loads     {0.001 0.0234}
    verilog   {not (Y, A);}
}
