// ----------------------------------------------------------------------------
// cu_dff2_mb.v : Verilog model written by char/char.tcl, do not edit
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cu_dff2_mb (LCK, D0, D1, CK, Q0, Q1);
    input  LCK;
    input  D0;
    input  D1;
    input  CK;
    output Q0;
    output Q1;

    reg IQ0, IQ1;
    always @(posedge LCK) begin
        IQ0 <= D0;
        IQ1 <= D1;
    end
    assign Q0 = IQ0;
    assign Q1 = IQ1;

    // Typical corner, input slew 0.0966 ns, load 0.0125 pF
    specify
        (posedge LCK => (Q0 : D0)) = (0.180, 0.208);
        (posedge LCK => (Q1 : D1)) = (0.179, 0.209);
        $setuphold (posedge LCK, D0, 0.227, 0.016);
        $setuphold (posedge LCK, D1, 0.227, 0.010);
        $width (posedge LCK, 0.123);
        $width (negedge LCK, 0.123);
    endspecify
endmodule
