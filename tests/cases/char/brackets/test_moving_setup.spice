* ----------------------------------------------------------------------------
* test_moving_setup.spice : behavioural flip-flop whose setup follows clock slew
* ----------------------------------------------------------------------------

* The masters close at 1% of the clock's swing and the slaves open at 60%,
* 500 ps after the clock pin. A slower clock ramp closes the masters
* earlier against the ramp's midpoint, by 0.49 of the ramp, so the setup
* grows with the clock slew while the data path stays a 100 ps filter.
.subckt test_moving_setup LCK D0 D1 Q0 Q1 VDD VSS

* Clock share, delayed
bshare share 0   v = v(lck, vss) / v(vdd, vss)
tdelay share 0   late 0  z0=50 td=500p
rend   late  0   50

* Bit 0
bm0    0   m0    i = (v(d0, vss) - v(m0, vss)) * 1m / (1 + exp((v(late) - 0.01) / 0.002))
cm0    m0  vss   100f
bs0    0   s0    i = (v(m0, vss) - v(s0, vss)) * 1m / (1 + exp(-(v(late) - 0.6) / 0.002))
cs0    s0  vss   10f
bq0    qi0 vss   v = v(vdd, vss) * (0.5 + 0.5 * tanh(40 * (v(s0, vss) / v(vdd, vss) - 0.5)))
rq0    qi0 q0    100

* Bit 1
bm1    0   m1    i = (v(d1, vss) - v(m1, vss)) * 1m / (1 + exp((v(late) - 0.01) / 0.002))
cm1    m1  vss   100f
bs1    0   s1    i = (v(m1, vss) - v(s1, vss)) * 1m / (1 + exp(-(v(late) - 0.6) / 0.002))
cs1    s1  vss   10f
bq1    qi1 vss   v = v(vdd, vss) * (0.5 + 0.5 * tanh(40 * (v(s1, vss) / v(vdd, vss) - 0.5)))
rq1    qi1 q1    100

.ends test_moving_setup
