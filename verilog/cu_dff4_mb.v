// ----------------------------------------------------------------------------
// cu_dff4_mb.v : Verilog model written by char/char.tcl, do not edit
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cu_dff4_mb (LCK, D0, D1, D2, D3, CK, Q0, Q1, Q2, Q3);
    input  LCK;
    input  D0;
    input  D1;
    input  D2;
    input  D3;
    input  CK;
    output Q0;
    output Q1;
    output Q2;
    output Q3;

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

    // Typical corner, input slew 0.0966 ns, load 0.0125 pF
    specify
        (posedge LCK => (Q0 : D0)) = (0.180, 0.227);
        (posedge LCK => (Q1 : D1)) = (0.179, 0.228);
        (posedge LCK => (Q2 : D2)) = (0.179, 0.228);
        (posedge LCK => (Q3 : D3)) = (0.179, 0.228);
        $setuphold (posedge LCK, D0, 0.238, 0.039);
        $setuphold (posedge LCK, D1, 0.238, 0.039);
        $setuphold (posedge LCK, D2, 0.238, 0.039);
        $setuphold (posedge LCK, D3, 0.238, 0.039);
        $width (posedge LCK, 0.123);
        $width (negedge LCK, 0.126);
    endspecify
endmodule
