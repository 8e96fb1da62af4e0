* ----------------------------------------------------------------------------
* clkdrv.sp : LCK slew of cu_clkdrv_x4 beside sg13g2_buf_1
* ----------------------------------------------------------------------------

* Supplies
vdd   vdd  0 {vdd}
vddc  vddc 0 {vdd}
vkit  vddk 0 {vdd}
vload vddl 0 {vdd}
vss   vss  0 0

* CK edges of 0.1 ns from 20% to 80%, so 1/6 ns rail to rail
.param ramp = 0.1n / 0.6
vck   ck   0 pwl(0 0 1n 0 '1n + ramp' {vdd} 4n {vdd} '4n + ramp' 0)

x1    ck lck  vddc vdd vss cu_clkdrv_x4
xkit  lckk ck vddk vss sg13g2_buf_1

* Group load of four bits, one extracted cu_dff4_mb on LCK with 30 fF on
* each Q. The loads have a supply of their own, so that each driver's
* supplies carry its own energy and the charge of its load. Their data is
* held low.
xload   ck lck  vddl 0 0 0 0 q0 q1 q2 q3 vddl vss cu_dff4_mb
cq0     q0 0 30f
cq1     q1 0 30f
cq2     q2 0 30f
cq3     q3 0 30f

* The same load on the kit's buffer
xloadk  ck lckk vddl 0 0 0 0 qk0 qk1 qk2 qk3 vddl vss cu_dff4_mb
cqk0    qk0 0 30f
cqk1    qk1 0 30f
cqk2    qk2 0 30f
cqk3    qk3 0 30f

* Slews from 20% to 80% of the supply
.tran 1p 7n
.meas tran rise_20  when v(lck)='0.2 * vdd' rise=1
.meas tran rise_80  when v(lck)='0.8 * vdd' rise=1
.meas tran fall_80  when v(lck)='0.8 * vdd' fall=1
.meas tran fall_20  when v(lck)='0.2 * vdd' fall=1
.meas tran lck_rise_ps param='(rise_80 - rise_20) * 1e12'
.meas tran lck_fall_ps param='(fall_20 - fall_80) * 1e12'
.meas tran lck_slew_ps param='max(lck_rise_ps, lck_fall_ps)'

.meas tran kit_rise_20  when v(lckk)='0.2 * vdd' rise=1
.meas tran kit_rise_80  when v(lckk)='0.8 * vdd' rise=1
.meas tran kit_fall_80  when v(lckk)='0.8 * vdd' fall=1
.meas tran kit_fall_20  when v(lckk)='0.2 * vdd' fall=1
.meas tran kit_rise_ps param='(kit_rise_80 - kit_rise_20) * 1e12'
.meas tran kit_fall_ps param='(kit_fall_20 - kit_fall_80) * 1e12'

* Delays from CK to LCK at half the supply
.meas tran rise_delay     trig v(ck) val='vdd/2' rise=1 targ v(lck)  val='vdd/2' rise=1
.meas tran fall_delay     trig v(ck) val='vdd/2' fall=1 targ v(lck)  val='vdd/2' fall=1
.meas tran kit_rise_delay trig v(ck) val='vdd/2' rise=1 targ v(lckk) val='vdd/2' rise=1
.meas tran kit_fall_delay trig v(ck) val='vdd/2' fall=1 targ v(lckk) val='vdd/2' fall=1
.meas tran rise_delay_ps     param='rise_delay * 1e12'
.meas tran fall_delay_ps     param='fall_delay * 1e12'
.meas tran kit_rise_delay_ps param='kit_rise_delay * 1e12'
.meas tran kit_fall_delay_ps param='kit_fall_delay * 1e12'

* Energy of one clock cycle, both edges, drawn by each driver
.meas tran charge_vddc integ i(vddc) from=0.5n to=7n
.meas tran charge_vdd  integ i(vdd)  from=0.5n to=7n
.meas tran charge_kit  integ i(vkit) from=0.5n to=7n
.meas tran energy_fj     param='-(charge_vddc + charge_vdd) * vdd * 1e15'
.meas tran kit_energy_fj param='-charge_kit * vdd * 1e15'

.end
