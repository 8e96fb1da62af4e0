# ----------------------------------------------------------------------------
# test_nand2.tcl : plan of the two-input NAND test cell
# ----------------------------------------------------------------------------

# Two of cu_inv_x1's slews and its smallest and largest loads keep the
# sessions short
plan test_nand2 {
    supplies  {VDD power  VSS ground}
    inputs    {A B}
    outputs   {Y !(A&B)}
    arcs      {{A Y negative_unate {B 1}} {B Y negative_unate {A 1}}}
    slews     {0.0966 1.263}
    loads     {0.001  0.3}
    verilog   {nand (Y, A, B);}
}
