* ----------------------------------------------------------------------------
* review_kit.sp : kit side of the edge bench, for review cases
* ----------------------------------------------------------------------------

* Supplies, one per group so that each current is read alone
vddc   vddc   0 {vdd}
vdda   vdda   0 {vdd}
vddb   vddb   0 {vdd}
vddl   vddl   0 {vdd}
vss    vss    0 0

* Clock at 200 MHz, rising at 1 ns and every 5 ns after
vclk   clk    0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vrst   rstb   0 pwl(0 0 0.5n 0 0.55n {vdd})

* Every D rises while the clock is high in the fifth cycle
vd     d      0 pwl(0 0 22n 0 22.05n {vdd})

* Group A: sixteen flip-flops, 10 fF on each Q
xbufa  ckA clk vdda vss sg13g2_buf_4
xa0  qa0  qna0  ckA d rstb vdda vss sg13g2_dfrbp_1
xa1  qa1  qna1  ckA d rstb vdda vss sg13g2_dfrbp_1
xa2  qa2  qna2  ckA d rstb vdda vss sg13g2_dfrbp_1
xa3  qa3  qna3  ckA d rstb vdda vss sg13g2_dfrbp_1
xa4  qa4  qna4  ckA d rstb vdda vss sg13g2_dfrbp_1
xa5  qa5  qna5  ckA d rstb vdda vss sg13g2_dfrbp_1
xa6  qa6  qna6  ckA d rstb vdda vss sg13g2_dfrbp_1
xa7  qa7  qna7  ckA d rstb vdda vss sg13g2_dfrbp_1
xa8  qa8  qna8  ckA d rstb vdda vss sg13g2_dfrbp_1
xa9  qa9  qna9  ckA d rstb vdda vss sg13g2_dfrbp_1
xa10 qa10 qna10 ckA d rstb vdda vss sg13g2_dfrbp_1
xa11 qa11 qna11 ckA d rstb vdda vss sg13g2_dfrbp_1
xa12 qa12 qna12 ckA d rstb vdda vss sg13g2_dfrbp_1
xa13 qa13 qna13 ckA d rstb vdda vss sg13g2_dfrbp_1
xa14 qa14 qna14 ckA d rstb vdda vss sg13g2_dfrbp_1
xa15 qa15 qna15 ckA d rstb vdda vss sg13g2_dfrbp_1
ca0  qa0  0 10f
ca1  qa1  0 10f
ca2  qa2  0 10f
ca3  qa3  0 10f
ca4  qa4  0 10f
ca5  qa5  0 10f
ca6  qa6  0 10f
ca7  qa7  0 10f
ca8  qa8  0 10f
ca9  qa9  0 10f
ca10 qa10 0 10f
ca11 qa11 0 10f
ca12 qa12 0 10f
ca13 qa13 0 10f
ca14 qa14 0 10f
ca15 qa15 0 10f

* Groups B and L: one flip-flop each, Q open and Q into 30 fF
xbufb  ckB clk vddb vss sg13g2_buf_4
xb     qb  qnb  ckB d rstb vddb vss sg13g2_dfrbp_1
xbufl  ckL clk vddl vss sg13g2_buf_4
xl     ql  qnl  ckL d rstb vddl vss sg13g2_dfrbp_1
cl     ql  0 30f

.tran 2p 31n

* Case 1: peak supply current, clock-only edge against capturing edge
.meas tran peak_clock_edge  max par('abs(i(vdda))') from=16n to=18.5n
.meas tran peak_capture     max par('abs(i(vdda))') from=26n to=28.5n
.meas tran peak_clock_ua    param='peak_clock_edge * 1e6'
.meas tran peak_capture_ua  param='peak_capture * 1e6'
.meas tran capture_over_clock param='peak_capture / peak_clock_edge'

* Case 2: clock to Q at the sixth edge, Q open and Q into 30 fF
.meas tran q_open   trig v(clk) val='vdd/2' rise=6 targ v(qb) val='vdd/2' rise=1
.meas tran q_loaded trig v(clk) val='vdd/2' rise=6 targ v(ql) val='vdd/2' rise=1
.meas tran clk_to_q_open_ps   param='q_open * 1e12'
.meas tran clk_to_q_30ff_ps   param='q_loaded * 1e12'

.end
