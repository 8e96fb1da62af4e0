# ----------------------------------------------------------------------------
# cu_clkdrv_x4.tcl : characterisation plan of the local clock driver
# ----------------------------------------------------------------------------

# VDDC comes first so that CK and LCK are related to it, the supply of both
# stages. The loads span the LCK line of one 4-bit group, about 8 fF, from a
# quarter to four times over.
plan cu_clkdrv_x4 {
    description  "cu_clkdrv_x4 is a two-stage clock buffer from VDDC that drives LCK for one 4-bit group, five Metal2 tracks wide."
    supplies     {VDDC power  VDD power  VSS ground}
    inputs       {CK}
    outputs      {LCK CK}
    arcs         {{CK LCK positive_unate}}
    slews        {0.0186 0.05   0.0966 0.2    0.3294}
    loads        {0.002  0.004  0.008  0.016  0.032}
    verilog      {buf (LCK, CK);}
}
