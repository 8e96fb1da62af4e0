* ----------------------------------------------------------------------------
* group_charge.sp : clock charge of one 4-bit group on each edge
* ----------------------------------------------------------------------------

* Supplies
vdd   vdd  0 {vdd}
vddc  vddc 0 {vdd}
vss   vss  0 0

* 200 MHz clock with edges of 0.1 ns from 20% to 80%, rising at 1 ns and
* every 5 ns after it
.param ramp = 0.1n / 0.6
vck   ck   0 pulse(0 {vdd} 1n {ramp} {ramp} {2.5n - ramp} 5n)

* Data held low, so that only the clock moves after the first edge
vd    d    0 0

* Group of four bits on the chosen clock network
x1    ck lck vddc vdd vss cu_clkdrv_x4
x2    ck lck vddc d d d d q0 q1 q2 q3 vdd vss cu_dff4_mb
cq0   q0 0 30f
cq1   q1 0 30f
cq2   q2 0 30f
cq3   q3 0 30f

.tran 1p 16n 0 10p

* Charge of the third period's edges, each from shortly before it to
* shortly before the next. ngspice gives a source's current into its
* positive node, so the charge drawn is the negative integral.
.meas tran vddc_rise integ i(vddc) from=10.9n to=13.4n
.meas tran vdd_rise  integ i(vdd)  from=10.9n to=13.4n
.meas tran vddc_fall integ i(vddc) from=13.4n to=15.9n
.meas tran vdd_fall  integ i(vdd)  from=13.4n to=15.9n
.meas tran charge_rise_fc      param='-(vddc_rise + vdd_rise) * 1e15'
.meas tran charge_fall_fc      param='-(vddc_fall + vdd_fall) * 1e15'
.meas tran charge_rise_vddc_fc param='-vddc_rise * 1e15'
.meas tran charge_fall_vddc_fc param='-vddc_fall * 1e15'

.end
