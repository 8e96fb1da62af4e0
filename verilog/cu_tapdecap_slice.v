// ----------------------------------------------------------------------------
// cu_tapdecap_slice.v : Verilog model written by char/char.tcl, do not edit
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cu_tapdecap_slice (VDD, VDDC, VSS);
    inout  VDD;
    inout  VDDC;
    inout  VSS;
endmodule
