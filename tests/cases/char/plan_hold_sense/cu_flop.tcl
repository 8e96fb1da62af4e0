# ----------------------------------------------------------------------------
# cu_flop.tcl : clocked test plan with a hold of no sense
# ----------------------------------------------------------------------------

plan cu_flop {
    supplies          {VDD power  VSS ground}
    inputs            {CLK D}
    outputs           {Q IQ}
    clock             CLK
    registers         {IQ D}
    arcs              {{D Q positive_unate}}
    slews             {0.05 0.2}
    loads             {0.001 0.01}
    constraint_slews  {0.05 0.2}
    holds             {m D  mb Q}
    verilog           {reg IQ; always @(posedge CLK) IQ <= D; assign Q = IQ;}
}
