* ----------------------------------------------------------------------------
* master_write.sp : write of the open master latch of cu_dff4_mb
* ----------------------------------------------------------------------------

* Supplies
vdd    vdd    0 {vdd}
vddc   vddc   0 {vdd}
vss    vss    0 0

* LCK held low, so that every master is open and every slave shut. The
* shared inverter holds LCK_N high.
vlck   lck    0 0
vck    ck     0 0

* D0 rises at 1 ns and falls at 3 ns, with ramps of 0.1 ns from 20% to 80%
.param ramp = 0.1n / 0.6
vd     d      0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)

x2     ck lck vddc d d d d q0 q1 q2 q3 vdd vss cu_dff4_mb
cq0    q0  0 30f
cq1    q1  0 30f
cq2    q2  0 30f
cq3    q3  0 30f

.tran 1p 5n 0 2p

* ============================================================================
* Figures
* ============================================================================

* Half-supply points of D, the master node M0 and its inverse MB0. M0 is
* written through the master transmission gate against the master keeper,
* and MB0 follows it through the master inverter.
.meas tran d_rise_to_m   trig v(d) val='0.5 * vdd' rise=1 targ v(x2.m0)  val='0.5 * vdd' rise=1
.meas tran d_rise_to_mb  trig v(d) val='0.5 * vdd' rise=1 targ v(x2.mb0) val='0.5 * vdd' fall=1
.meas tran d_fall_to_m   trig v(d) val='0.5 * vdd' fall=1 targ v(x2.m0)  val='0.5 * vdd' fall=1
.meas tran d_fall_to_mb  trig v(d) val='0.5 * vdd' fall=1 targ v(x2.mb0) val='0.5 * vdd' rise=1

.meas tran rise_m_ps     param='d_rise_to_m * 1e12'
.meas tran rise_mb_ps    param='d_rise_to_mb * 1e12'
.meas tran rise_m_to_mb_ps param='(d_rise_to_mb - d_rise_to_m) * 1e12'
.meas tran fall_m_ps     param='d_fall_to_m * 1e12'
.meas tran fall_mb_ps    param='d_fall_to_mb * 1e12'
.meas tran fall_m_to_mb_ps param='(d_fall_to_mb - d_fall_to_m) * 1e12'

.end
