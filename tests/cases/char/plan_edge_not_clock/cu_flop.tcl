# ----------------------------------------------------------------------------
# cu_flop.tcl : clocked test plan with an edge arc from its data input
# ----------------------------------------------------------------------------

plan cu_flop {
    supplies          {VDD power  VSS ground}
    inputs            {CLK D}
    outputs           {Q IQ}
    clock             CLK
    registers         {IQ D}
    arcs              {{D Q rising_edge}}
    slews             {0.05 0.2}
    loads             {0.001 0.01}
    constraint_slews  {0.05 0.2}
    holds             {m D  mb !D  s !D  sb D}
    verilog           {reg IQ; always @(posedge CLK) IQ <= D; assign Q = IQ;}
}
