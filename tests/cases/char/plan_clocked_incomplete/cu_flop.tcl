# ----------------------------------------------------------------------------
# cu_flop.tcl : clocked test plan without its constraint slews
# ----------------------------------------------------------------------------

plan cu_flop {
    supplies   {VDD power  VSS ground}
    inputs     {CLK D}
    outputs    {Q IQ}
    clock      CLK
    registers  {IQ D}
    arcs       {{CLK Q rising_edge}}
    slews      {0.05 0.2}
    loads      {0.001 0.01}
    verilog    {reg IQ; always @(posedge CLK) IQ <= D; assign Q = IQ;}
}
