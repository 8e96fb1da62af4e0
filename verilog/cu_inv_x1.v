// ----------------------------------------------------------------------------
// cu_inv_x1.v : Verilog model written by char/char.tcl, do not edit
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cu_inv_x1 (A, Y);
    input  A;
    output Y;

    not (Y, A);

    // Typical corner, input slew 0.0966 ns, load 0.0234 pF
    specify
        (A => Y) = (0.123, 0.112);
    endspecify
endmodule
