# ----------------------------------------------------------------------------
# cu_inv_x1.tcl : characterisation plan of the leaf inverter
# ----------------------------------------------------------------------------

# The grid is five of the seven slews and loads of the kit's inverters, so
# that its tables compare point by point with sg13g2_inv_1.
plan cu_inv_x1 {
    description  "cu_inv_x1 is an inverter of one PMOS over one NMOS, three CoreSite sites wide."
    footprint    inv
    supplies     {VDD power  VSS ground}
    inputs       {A}
    outputs      {Y !A}
    arcs         {{A Y negative_unate}}
    slews        {0.0186 0.0966 0.3294 1.263 2.5074}
    loads        {0.001  0.0234 0.0648 0.18  0.3}
    verilog      {not (Y, A);}
}
