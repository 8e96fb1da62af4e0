# ----------------------------------------------------------------------------
# cu_dff2_mb.tcl : characterisation plan of the 2-bit flip-flop slice
# ----------------------------------------------------------------------------

# The bits are clocked by LCK, the local clock that cu_clkdrv_x4 drives. CK
# only passes through on Metal3, so it has a capacitance and no arc. LCK's
# slew varies little behind the driver, so three clock slews keep the
# characterisation inside its budget. The loads stop at 0.1 pF, where the
# output still settles within 1% of the supply in a window of its ramp and
# 2 ns at ss, and they span the 30 fF that the bank's benches put on each Q.
# The holds are each bit's master and slave nets, which guide the leakage's
# operating points.
plan cu_dff2_mb {
    description       "cu_dff2_mb is a 2-bit flip-flop slice of two static master-slave bits behind one shared clock inverter from VDDC, twenty-eight Metal2 tracks wide."
    supplies          {VDD power  VDDC power  VSS ground}
    inputs            {LCK D0 D1 CK}
    outputs           {Q0 IQ0 Q1 IQ1}
    clock             LCK
    registers         {IQ0 D0 IQ1 D1}
    arcs              {{LCK Q0 rising_edge} {LCK Q1 rising_edge}}
    slews             {0.0186 0.0966 0.3294}
    loads             {0.001  0.0125 0.025  0.05  0.1}
    constraint_slews  {0.05 0.2}
    holds             {m D  mb !D  s !D  sb D}
    settle_ns         2
    verilog {
        reg IQ0, IQ1;
        always @(posedge LCK) begin
            IQ0 <= D0;
            IQ1 <= D1;
        end
        assign Q0 = IQ0;
        assign Q1 = IQ1;
    }
}
