// ----------------------------------------------------------------------------
// slices.v : one clocked slice each, for OpenSTA's power report
// ----------------------------------------------------------------------------

module clock_dff2 (lck, ck, d0, d1, q0, q1);
    input  lck, ck, d0, d1;
    output q0, q1;
    cu_dff2_mb slice (.LCK(lck), .CK(ck), .D0(d0), .D1(d1), .Q0(q0), .Q1(q1));
endmodule

module clock_dff4 (lck, ck, d0, d1, d2, d3, q0, q1, q2, q3);
    input  lck, ck, d0, d1, d2, d3;
    output q0, q1, q2, q3;
    cu_dff4_mb slice (.LCK(lck), .CK(ck), .D0(d0), .D1(d1), .D2(d2), .D3(d3),
                      .Q0(q0), .Q1(q1), .Q2(q2), .Q3(q3));
endmodule
