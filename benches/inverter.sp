* ----------------------------------------------------------------------------
* inverter.sp : rise and fall balance of cu_inv_x1 beside sg13g2_inv_1
* ----------------------------------------------------------------------------

* Supplies and stimulus
vdd   vdd  0 {vdd}
vkit  vddk 0 {vdd}
vss   vss  0 0
vin   a    0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)

* Device under test and the kit's inverter, each into 5 fF
x1    a y    vdd  vss cu_inv_x1
cload y    0 5f
xkit  ykit a vddk vss sg13g2_inv_1
ckit  ykit 0 5f

* Delays at half the supply
.tran 1p 5n
.meas tran fall_delay     trig v(a) val='vdd/2' rise=1 targ v(y)    val='vdd/2' fall=1
.meas tran rise_delay     trig v(a) val='vdd/2' fall=1 targ v(y)    val='vdd/2' rise=1
.meas tran kit_fall_delay trig v(a) val='vdd/2' rise=1 targ v(ykit) val='vdd/2' fall=1
.meas tran kit_rise_delay trig v(a) val='vdd/2' fall=1 targ v(ykit) val='vdd/2' rise=1
.meas tran fall_ps        param='fall_delay * 1e12'
.meas tran rise_ps        param='rise_delay * 1e12'
.meas tran kit_fall_ps    param='kit_fall_delay * 1e12'
.meas tran kit_rise_ps    param='kit_rise_delay * 1e12'
.meas tran rise_over_fall param='rise_delay / fall_delay'

.end
