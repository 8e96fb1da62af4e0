// ----------------------------------------------------------------------------
// cu_inv_x1.v : functional model of the leaf inverter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cu_inv_x1 (A, Y);
    input  A;
    output Y;

    not (Y, A);
endmodule
