# ----------------------------------------------------------------------------
# cu_dff4_mb.tcl : characterisation plan of the 4-bit flip-flop slice
# ----------------------------------------------------------------------------

# The bits are clocked by LCK, the local clock that cu_clkdrv_x4 drives. CK
# only passes through on Metal3, so it has a capacitance and no arc. LCK's
# slew varies little behind the driver, so three clock slews keep the
# characterisation inside its budget. The loads stop at 0.1 pF, where the
# output still settles within 1% of the supply in a window of its ramp and
# 2 ns at ss, and they span the 30 fF that the bank's benches put on each Q.
# The holds are each bit's master and slave nets, which guide the leakage's
# operating points.
plan cu_dff4_mb {
    description       "cu_dff4_mb is a 4-bit flip-flop slice of four static master-slave bits behind one shared clock inverter from VDDC, fifty-three Metal2 tracks wide."
    supplies          {VDD power  VDDC power  VSS ground}
    inputs            {LCK D0 D1 D2 D3 CK}
    outputs           {Q0 IQ0 Q1 IQ1 Q2 IQ2 Q3 IQ3}
    clock             LCK
    registers         {IQ0 D0 IQ1 D1 IQ2 D2 IQ3 D3}
    arcs              {{LCK Q0 rising_edge} {LCK Q1 rising_edge}
                       {LCK Q2 rising_edge} {LCK Q3 rising_edge}}
    slews             {0.0186 0.0966 0.3294}
    loads             {0.001  0.0125 0.025  0.05  0.1}
    constraint_slews  {0.05 0.2}
    holds             {m D  mb !D  s !D  sb D}
    settle_ns         2
    verilog {
        reg IQ0, IQ1, IQ2, IQ3;
        always @(posedge LCK) begin
            IQ0 <= D0;
            IQ1 <= D1;
            IQ2 <= D2;
            IQ3 <= D3;
        end
        assign Q0 = IQ0;
        assign Q1 = IQ1;
        assign Q2 = IQ2;
        assign Q3 = IQ3;
    }
}
