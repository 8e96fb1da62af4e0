* ----------------------------------------------------------------------------
* clk_to_q.sp : clock to Q of one group against the kit flip-flop
* ----------------------------------------------------------------------------

* Supplies, one for each side's buffer
vdd    vdd    0 {vdd}
vddc   vddc   0 {vdd}
vddbb  vddbb  0 {vdd}
vddk   vddk   0 {vdd}
vddkb  vddkb  0 {vdd}
vss    vss    0 0

* 200 MHz clock with edges of 0.1 ns from 20% to 80%, rising at 1 ns and
* every 5 ns after it
.param ramp = 0.1n / 0.6
vck    ck     0 pulse(0 {vdd} 1n {ramp} {ramp} {2.5n - ramp} 5n)

* The first edge stores a zero. Every D rises while the clock is high in
* the first cycle and falls while it is high in the second, so that every
* Q rises at the second edge and falls at the third.
vd     d      0 pwl(0 0 2.5n 0 {2.5n + ramp} {vdd} 7.5n {vdd} {7.5n + ramp} 0)
vrst   rstb   0 pwl(0 0 0.5n 0 0.55n {vdd})

* ============================================================================
* Bank side
* ============================================================================

* One group behind the bank's clock buffer. The rest of the bank's CK pin
* is lumped: specification section 6.9 sums the whole pin to 20.20 fF from
* the ck_cap and ck_cap_tapdecap benches at ss, and the group's own 1.762 fF
* of driver and 2.252 fF of cu_dff4_mb are in the extracted netlists here.
.param width_driver     = 2.40
.param width_dff4       = 25.44
.param width_tapdecap   = 25.92
.param width_end        = 2.116
.param ck_driver_per_um = 0.27904f
.param ck_driver_stage  = 1.0921f
.param ck_dff4_per_um   = 0.088531f
.param ck_wire_per_um   = 0.073955f
.param ck_driver = {width_driver * ck_driver_per_um + ck_driver_stage}
.param ck_dff4   = {width_dff4 * ck_dff4_per_um}
.param bank_ck_rest = {3 * ck_driver + 3 * ck_dff4
+                     + 2 * width_tapdecap * ck_wire_per_um
+                     + 2 * width_end * ck_wire_per_um}

xbbuf  ckb  ck vddbb vss sg13g2_buf_4
cbank  ckb  0  {bank_ck_rest}
x1     ckb lck vddc vdd vss cu_clkdrv_x4
x2     ckb lck vddc d d d d q0 q1 q2 q3 vdd vss cu_dff4_mb
cq0    q0   0  30f
cq1    q1   0  30f
cq2    q2   0  30f
cq3    q3   0  30f

* ============================================================================
* Kit side
* ============================================================================

* One sg13g2_dfrbp_1 behind its buffer, with the CLK pins of the other
* fifteen lumped at the rise_capacitance of the kit's Liberty files,
* 2.970 fF at tt and 2.786 fF at ss. The supply picks the corner's figure.
* tests/test_clk_to_q.tcl compares this side with sixteen real flip-flops.
.param kit_clk_pin = {vdd > 1.14 ? 2.96996f : 2.78645f}
.param kit_ck_rest = {15 * kit_clk_pin}

xkbuf  ckk  ck vddkb vss sg13g2_buf_4
ckit   ckk  0  {kit_ck_rest}
xk0    qk  qnk ckk d rstb vddk vss sg13g2_dfrbp_1
cqk    qk   0  30f

.tran 1p 13n 0 5p

* ============================================================================
* Figures
* ============================================================================

* Clock to Q from the buffers' common input at half the supply, Q rising
* at the second edge and falling at the third. Each Q crossing is sought
* from the start of its clock edge's ramp.
.meas tran bank_rise0 trig v(ck) val='0.5 * vdd' rise=2 targ v(q0) val='0.5 * vdd' rise=1 td=6n
.meas tran bank_rise1 trig v(ck) val='0.5 * vdd' rise=2 targ v(q1) val='0.5 * vdd' rise=1 td=6n
.meas tran bank_rise2 trig v(ck) val='0.5 * vdd' rise=2 targ v(q2) val='0.5 * vdd' rise=1 td=6n
.meas tran bank_rise3 trig v(ck) val='0.5 * vdd' rise=2 targ v(q3) val='0.5 * vdd' rise=1 td=6n
.meas tran bank_fall0 trig v(ck) val='0.5 * vdd' rise=3 targ v(q0) val='0.5 * vdd' fall=1 td=11n
.meas tran bank_fall1 trig v(ck) val='0.5 * vdd' rise=3 targ v(q1) val='0.5 * vdd' fall=1 td=11n
.meas tran bank_fall2 trig v(ck) val='0.5 * vdd' rise=3 targ v(q2) val='0.5 * vdd' fall=1 td=11n
.meas tran bank_fall3 trig v(ck) val='0.5 * vdd' rise=3 targ v(q3) val='0.5 * vdd' fall=1 td=11n
.meas tran kit_rise   trig v(ck) val='0.5 * vdd' rise=2 targ v(qk) val='0.5 * vdd' rise=1 td=6n
.meas tran kit_fall   trig v(ck) val='0.5 * vdd' rise=3 targ v(qk) val='0.5 * vdd' fall=1 td=11n

.meas tran bank_rise_ps param='max(max(bank_rise0, bank_rise1), max(bank_rise2, bank_rise3)) * 1e12'
.meas tran bank_fall_ps param='max(max(bank_fall0, bank_fall1), max(bank_fall2, bank_fall3)) * 1e12'
.meas tran kit_rise_ps  param='kit_rise * 1e12'
.meas tran kit_fall_ps  param='kit_fall * 1e12'

* Worst ratio of each Q edge, and the worse of the two for the row. A Q
* that crosses before the clock gives a negative delay, which would pass
* the row, so it sets the ratio to 99.
.meas tran least_ps   param='min(min(min(bank_rise0, bank_rise1), min(bank_rise2, bank_rise3)), min(min(bank_fall0, bank_fall1), min(bank_fall2, bank_fall3))) * 1e12'
.meas tran ratio_rise param='bank_rise_ps / kit_rise_ps'
.meas tran ratio_fall param='bank_fall_ps / kit_fall_ps'
.meas tran ratio      param='min(least_ps, min(kit_rise_ps, kit_fall_ps)) > 0 ? max(ratio_rise, ratio_fall) : 99'

* Phase skew at the capturing edges, between the half-supply points of LCK
* and LCK_N inside cu_dff4_mb
.meas tran lck_up      when v(lck)='0.5 * vdd' rise=2
.meas tran lck_n_down  when v(x2.lck_n)='0.5 * vdd' fall=2
.meas tran lck_up3     when v(lck)='0.5 * vdd' rise=3
.meas tran lck_n_down3 when v(x2.lck_n)='0.5 * vdd' fall=3
.meas tran phase_skew_ps param='max(lck_n_down - lck_up, lck_n_down3 - lck_up3) * 1e12'

.end
