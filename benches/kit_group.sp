* ----------------------------------------------------------------------------
* kit_group.sp : kit flip-flops and bank clock pin on group charge conditions
* ----------------------------------------------------------------------------

* Supplies, one for each part whose charge is read
vddk   vddk   0 {vdd}
vddkb  vddkb  0 {vdd}
vddbb  vddbb  0 {vdd}
vss    vss    0 0

* 200 MHz clock with edges of 0.1 ns from 20% to 80%, rising at 1 ns and
* every 5 ns after it, as in group_charge.sp
.param ramp = 0.1n / 0.6
vck    ck     0 pulse(0 {vdd} 1n {ramp} {ramp} {2.5n - ramp} 5n)

* Reset until 0.5 ns and data held low, so that every Q stays low
vrst   rstb   0 pwl(0 0 0.5n 0 0.55n {vdd})
vd     d      0 0

* ============================================================================
* Kit side
* ============================================================================

xkbuf  ckk ck vddkb vss sg13g2_buf_4
xk0    q0  qn0  ckk d rstb vddk vss sg13g2_dfrbp_1
xk1    q1  qn1  ckk d rstb vddk vss sg13g2_dfrbp_1
xk2    q2  qn2  ckk d rstb vddk vss sg13g2_dfrbp_1
xk3    q3  qn3  ckk d rstb vddk vss sg13g2_dfrbp_1
xk4    q4  qn4  ckk d rstb vddk vss sg13g2_dfrbp_1
xk5    q5  qn5  ckk d rstb vddk vss sg13g2_dfrbp_1
xk6    q6  qn6  ckk d rstb vddk vss sg13g2_dfrbp_1
xk7    q7  qn7  ckk d rstb vddk vss sg13g2_dfrbp_1
xk8    q8  qn8  ckk d rstb vddk vss sg13g2_dfrbp_1
xk9    q9  qn9  ckk d rstb vddk vss sg13g2_dfrbp_1
xk10   q10 qn10 ckk d rstb vddk vss sg13g2_dfrbp_1
xk11   q11 qn11 ckk d rstb vddk vss sg13g2_dfrbp_1
xk12   q12 qn12 ckk d rstb vddk vss sg13g2_dfrbp_1
xk13   q13 qn13 ckk d rstb vddk vss sg13g2_dfrbp_1
xk14   q14 qn14 ckk d rstb vddk vss sg13g2_dfrbp_1
xk15   q15 qn15 ckk d rstb vddk vss sg13g2_dfrbp_1
cq0    q0  0 30f
cq1    q1  0 30f
cq2    q2  0 30f
cq3    q3  0 30f
cq4    q4  0 30f
cq5    q5  0 30f
cq6    q6  0 30f
cq7    q7  0 30f
cq8    q8  0 30f
cq9    q9  0 30f
cq10   q10 0 30f
cq11   q11 0 30f
cq12   q12 0 30f
cq13   q13 0 30f
cq14   q14 0 30f
cq15   q15 0 30f

* ============================================================================
* Buffer of the bank's clock pin
* ============================================================================

* cu_bank16 is not tiled yet, so its CK pin is a lumped capacitor. Each
* slice's share is its width times its CK figure at ss, from
* `signoff sim signoff/cutclock.toml ck_cap` and `ck_cap_tapdecap` at
* commit da136c5, and that of cu_dff4_mb at commit c1c72d9. The driver's figure is the CK wiring beyond its devices
* plus its first stage, 1.762 fF in all. cu_end_slice is not drawn, so its
* planned 8 um2 give its width and the bare CK wire of cu_tapdecap_slice
* its figure. At tt the driver's first stage adds
* 0.052 fF to each driver, 1% of the pin, which the deck leaves out.
.param width_driver     = 2.40
.param width_dff4       = 25.44
.param width_tapdecap   = 25.92
.param width_end        = 2.116
.param ck_driver_per_um = 0.27904f
.param ck_driver_stage  = 1.0921f
.param ck_dff4_per_um   = 0.088531f
.param ck_wire_per_um   = 0.073955f
.param bank_ck = {4 * (width_driver * ck_driver_per_um + ck_driver_stage)
+                + 4 * width_dff4 * ck_dff4_per_um
+                + 2 * width_tapdecap * ck_wire_per_um
+                + 2 * width_end * ck_wire_per_um}

xbbuf  ckb ck vddbb vss sg13g2_buf_4
cbank  ckb 0 {bank_ck}

.tran 1p 16n 0 10p

.control
set num_threads=1
run
quit
.endc

* ============================================================================
* Figures
* ============================================================================

* Charge of the third period's edges, each from 0.1 ns before the edge of
* ck to 0.1 ns before the next, the windows of group_charge.sp. ngspice
* gives a source's current into its positive node, so the charge drawn is
* the negative integral.
.meas tran kit_rise         integ i(vddk)  from=10.9n to=13.4n
.meas tran kit_fall         integ i(vddk)  from=13.4n to=15.9n
.meas tran kit_buffer_rise  integ i(vddkb) from=10.9n to=13.4n
.meas tran kit_buffer_fall  integ i(vddkb) from=13.4n to=15.9n
.meas tran bank_buffer_rise integ i(vddbb) from=10.9n to=13.4n
.meas tran bank_buffer_fall integ i(vddbb) from=13.4n to=15.9n

* Kit side, buffer included
.meas tran kit_rise_fc         param='-(kit_rise + kit_buffer_rise) * 1e15'
.meas tran kit_fall_fc         param='-(kit_fall + kit_buffer_fall) * 1e15'
.meas tran kit_buffer_rise_fc  param='-kit_buffer_rise * 1e15'
.meas tran kit_buffer_fall_fc  param='-kit_buffer_fall * 1e15'

* Bank side buffer into the lumped CK pin
.meas tran bank_ck_ff          param='bank_ck * 1e15'
.meas tran bank_buffer_rise_fc param='-bank_buffer_rise * 1e15'
.meas tran bank_buffer_fall_fc param='-bank_buffer_fall * 1e15'

* Rising slews from 20% to 80% of both buffered clocks
.meas tran kit_ck_low   when v(ckk)='0.2 * vdd' rise=3
.meas tran kit_ck_high  when v(ckk)='0.8 * vdd' rise=3
.meas tran bank_ck_low  when v(ckb)='0.2 * vdd' rise=3
.meas tran bank_ck_high when v(ckb)='0.8 * vdd' rise=3
.meas tran kit_ck_slew_ps  param='(kit_ck_high - kit_ck_low) * 1e12'
.meas tran bank_ck_slew_ps param='(bank_ck_high - bank_ck_low) * 1e12'

.end
