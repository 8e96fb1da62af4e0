# ----------------------------------------------------------------------------
# test_moving_setup.tcl : plan of the behavioural flip-flop of the bracket tests
# ----------------------------------------------------------------------------

# The second constraint slew sets how far the setup moves from the first
# clock slew to the second, and each test case gives its own
plan test_moving_setup {
    supplies          {VDD power  VSS ground}
    inputs            {LCK D0 D1}
    outputs           {Q0 IQ0 Q1 IQ1}
    clock             LCK
    registers         {IQ0 D0 IQ1 D1}
    arcs              {{LCK Q0 rising_edge} {LCK Q1 rising_edge}}
    slews             {0.0186 0.0966}
    loads             {0.001  0.01}
    constraint_slews  {0.05 0.356}
    holds             {m D  s D}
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
