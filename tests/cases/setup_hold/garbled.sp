* garbled.sp : delay_failed.sp with the hold of a falling kit data edge garbled
vck    ck     0 pulse(0 {vdd} 1n 0.1n 0.1n 2n 5n)
rq     q      0 1k

.control
tran 10p 3n
meas tran delay trig v(ck) val=0.6 rise=1 targ v(q) val=0.6 rise=1
meas tran at_end find v(q) at=2.9n
let usable              = 1
let group_setup_rise_ps = 110
let group_setup_fall_ps = -120
let group_hold_rise_ps  = 130
let group_hold_fall_ps  = -140
let kit_setup_rise_ps   = 150
let kit_setup_fall_ps   = -160
let kit_hold_rise_ps    = 170
let kit_hold_fall_ps    = -180.5
print usable group_setup_rise_ps group_setup_fall_ps group_hold_rise_ps group_hold_fall_ps
print kit_setup_rise_ps kit_setup_fall_ps kit_hold_rise_ps
echo kit_hold_fall_ps = -180.5O
quit
.endc

.end
