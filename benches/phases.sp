* ----------------------------------------------------------------------------
* phases.sp : internal clock phases of cu_dff4_mb behind cu_clkdrv_x4
* ----------------------------------------------------------------------------

* Supplies
vdd   vdd  0 {vdd}
vddc  vddc 0 {vdd}
vss   vss  0 0

* CK edges of 0.1 ns from 20% to 80%, as in the clock driver bench
.param ramp = 0.1n / 0.6
vck   ck   0 pwl(0 0 1n 0 '1n + ramp' {vdd} 4n {vdd} '4n + ramp' 0 7n 0 '7n + ramp' {vdd})

* Every bit captures a one at the second rising edge
vd    d    0 pwl(0 0 5n 0 5.1n {vdd})

x1    ck lck vddc vdd vss cu_clkdrv_x4
x2    ck lck vddc d d d d q0 q1 q2 q3 vdd vss cu_dff4_mb
cq0   q0 0 30f
cq1   q1 0 30f
cq2   q2 0 30f
cq3   q3 0 30f

.tran 1p 9n

* Slews from 20% to 80% of the supply at the first rising CK edge, where
* LCK rises and LCK_N falls
.meas tran n80       when v(x2.lck_n)='0.8 * vdd' fall=1
.meas tran n20       when v(x2.lck_n)='0.2 * vdd' fall=1
.meas tran p20       when v(lck)='0.2 * vdd' rise=1
.meas tran p80       when v(lck)='0.8 * vdd' rise=1
.meas tran n50       when v(x2.lck_n)='0.5 * vdd' fall=1
.meas tran p50       when v(lck)='0.5 * vdd' rise=1
.meas tran lck_n_fall_ps param='(n20 - n80) * 1e12'
.meas tran lck_rise_ps param='(p80 - p20) * 1e12'

* The same at the falling CK edge, where LCK falls and LCK_N rises
.meas tran n20r      when v(x2.lck_n)='0.2 * vdd' rise=1 td=3n
.meas tran n80r      when v(x2.lck_n)='0.8 * vdd' rise=1 td=3n
.meas tran p80f      when v(lck)='0.8 * vdd' fall=1
.meas tran p20f      when v(lck)='0.2 * vdd' fall=1
.meas tran n50r      when v(x2.lck_n)='0.5 * vdd' rise=1 td=3n
.meas tran p50f      when v(lck)='0.5 * vdd' fall=1
.meas tran lck_n_rise_ps param='(n80r - n20r) * 1e12'
.meas tran lck_fall_ps param='(p20f - p80f) * 1e12'

* Slowest phase edge, and the largest distance between the half-supply
* points of the two phases at either CK edge
.meas tran phase_slew_ps param='max(max(lck_n_fall_ps, lck_rise_ps), max(lck_n_rise_ps, lck_fall_ps))'
.meas tran phase_skew_ps param='max(abs(p50 - n50), abs(p50f - n50r)) * 1e12'

* Clock to Q from CK at half the supply, second rising edge
.meas tran clk_to_q0    trig v(ck) val='0.5 * vdd' rise=2 targ v(q0) val='0.5 * vdd' rise=1
.meas tran clk_to_q1    trig v(ck) val='0.5 * vdd' rise=2 targ v(q1) val='0.5 * vdd' rise=1
.meas tran clk_to_q2    trig v(ck) val='0.5 * vdd' rise=2 targ v(q2) val='0.5 * vdd' rise=1
.meas tran clk_to_q3    trig v(ck) val='0.5 * vdd' rise=2 targ v(q3) val='0.5 * vdd' rise=1
.meas tran clk_to_q0_ps param='clk_to_q0 * 1e12'
.meas tran clk_to_q1_ps param='clk_to_q1 * 1e12'
.meas tran clk_to_q2_ps param='clk_to_q2 * 1e12'
.meas tran clk_to_q3_ps param='clk_to_q3 * 1e12'

.end
