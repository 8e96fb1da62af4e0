* ----------------------------------------------------------------------------
* d_fanout.sp : four D pins of each slice on one kit buffer
* ----------------------------------------------------------------------------

* Supplies
vdd    vdd    0 {vdd}
vddc   vddc   0 {vdd}
vss    vss    0 0

* LCK at 200 MHz with edges of 0.1 ns from 20% to 80%, rising at 1 ns and
* every 5 ns after it. The first edge stores a zero.
.param ramp = 0.1n / 0.6
vlck   lck    0 pulse(0 {vdd} 1n {ramp} {ramp} {2.5n - ramp} 5n)

* The buffers' input rises while LCK is high in the first cycle and falls
* while it is high in the second. Each master thus opens at a falling LCK
* edge against the level that it holds, and the edges at 6 ns and 11 ns
* capture a one and then a zero.
va     a      0 pwl(0 0 2n 0 {2n + ramp} {vdd} 7n {vdd} {7n + ramp} 0)
vlow   low    0 0

* ============================================================================
* Four cu_dff4_mb
* ============================================================================

* D0 of every slice on one sg13g2_buf_1, the other D pins held low, and
* 12.5 fF on every Q. CK only passes through the slices.
xbuf4  d4 a   vdd vss sg13g2_buf_1
x40    low lck vddc d4 low low low q40 q41 q42 q43 vdd vss cu_dff4_mb
x41    low lck vddc d4 low low low q50 q51 q52 q53 vdd vss cu_dff4_mb
x42    low lck vddc d4 low low low q60 q61 q62 q63 vdd vss cu_dff4_mb
x43    low lck vddc d4 low low low q70 q71 q72 q73 vdd vss cu_dff4_mb
cq40   q40 0 12.5f
cq41   q41 0 12.5f
cq42   q42 0 12.5f
cq43   q43 0 12.5f
cq50   q50 0 12.5f
cq51   q51 0 12.5f
cq52   q52 0 12.5f
cq53   q53 0 12.5f
cq60   q60 0 12.5f
cq61   q61 0 12.5f
cq62   q62 0 12.5f
cq63   q63 0 12.5f
cq70   q70 0 12.5f
cq71   q71 0 12.5f
cq72   q72 0 12.5f
cq73   q73 0 12.5f

* ============================================================================
* Four cu_dff2_mb
* ============================================================================

xbuf2  d2 a   vdd vss sg13g2_buf_1
x20    low lck vddc d2 low q20 q21 vdd vss cu_dff2_mb
x21    low lck vddc d2 low q30 q31 vdd vss cu_dff2_mb
x22    low lck vddc d2 low q80 q81 vdd vss cu_dff2_mb
x23    low lck vddc d2 low q90 q91 vdd vss cu_dff2_mb
cq20   q20 0 12.5f
cq21   q21 0 12.5f
cq30   q30 0 12.5f
cq31   q31 0 12.5f
cq80   q80 0 12.5f
cq81   q81 0 12.5f
cq90   q90 0 12.5f
cq91   q91 0 12.5f

.tran 1p 14n 0 5p

* ============================================================================
* Figures
* ============================================================================

* Each Q0 read 2 ns after each capturing edge, at a one and then a zero
.meas tran one40  find v(q40) at=8n
.meas tran one50  find v(q50) at=8n
.meas tran one60  find v(q60) at=8n
.meas tran one70  find v(q70) at=8n
.meas tran one20  find v(q20) at=8n
.meas tran one30  find v(q30) at=8n
.meas tran one80  find v(q80) at=8n
.meas tran one90  find v(q90) at=8n
.meas tran zero40 find v(q40) at=13n
.meas tran zero50 find v(q50) at=13n
.meas tran zero60 find v(q60) at=13n
.meas tran zero70 find v(q70) at=13n
.meas tran zero20 find v(q20) at=13n
.meas tran zero30 find v(q30) at=13n
.meas tran zero80 find v(q80) at=13n
.meas tran zero90 find v(q90) at=13n

* A bit is wrong when its Q lies on the other side of half the supply
.meas tran wrong_dff4 param='(one40 < 0.5 * vdd) + (one50 < 0.5 * vdd) + (one60 < 0.5 * vdd) + (one70 < 0.5 * vdd)
+                            + (zero40 > 0.5 * vdd) + (zero50 > 0.5 * vdd) + (zero60 > 0.5 * vdd) + (zero70 > 0.5 * vdd)'
.meas tran wrong_dff2 param='(one20 < 0.5 * vdd) + (one30 < 0.5 * vdd) + (one80 < 0.5 * vdd) + (one90 < 0.5 * vdd)
+                            + (zero20 > 0.5 * vdd) + (zero30 > 0.5 * vdd) + (zero80 > 0.5 * vdd) + (zero90 > 0.5 * vdd)'
.meas tran wrong_bits param='wrong_dff4 + wrong_dff2'

* Each D net's distance from its rail just before each capturing edge
.meas tran d4_at_one  find v(d4) at=5.9n
.meas tran d2_at_one  find v(d2) at=5.9n
.meas tran d4_at_zero find v(d4) at=10.9n
.meas tran d2_at_zero find v(d2) at=10.9n
.meas tran d4_one_mv  param='(vdd - d4_at_one) * 1e3'
.meas tran d2_one_mv  param='(vdd - d2_at_one) * 1e3'
.meas tran d4_zero_mv param='d4_at_zero * 1e3'
.meas tran d2_zero_mv param='d2_at_zero * 1e3'

.end
