// ----------------------------------------------------------------------------
// cu_clkdrv_x4.v : Verilog model written by char/char.tcl, do not edit
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cu_clkdrv_x4 (CK, LCK);
    input  CK;
    output LCK;

    buf (LCK, CK);

    // Typical corner, input slew 0.05 ns, load 0.004 pF
    specify
        (CK => LCK) = (0.067, 0.101);
    endspecify
endmodule
