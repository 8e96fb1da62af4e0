* ----------------------------------------------------------------------------
* test_pulse_gap.spice : behavioural flip-flop with far apart clock pulses
* ----------------------------------------------------------------------------

* The masters follow the data through 300 ps while the clock is below 40%
* of the swing, and the slaves follow the masters through 60 ps above 60%.
* The low pulse must therefore be several hundred ps wider than the high
* pulse, which lies a few ps above the fastest clock ramp.
.subckt test_pulse_gap LCK D0 D1 Q0 Q1 VDD VSS

* Clock share
bshare share 0   v = v(lck, vss) / v(vdd, vss)

* Bit 0
bm0    0   m0    i = (v(d0, vss) - v(m0, vss)) * 1m / (1 + exp((v(share) - 0.4) / 0.002))
cm0    m0  vss   300f
bs0    0   s0    i = (v(m0, vss) - v(s0, vss)) * 1m / (1 + exp(-(v(share) - 0.6) / 0.002))
cs0    s0  vss   60f
bq0    qi0 vss   v = v(vdd, vss) * (0.5 + 0.5 * tanh(40 * (v(s0, vss) / v(vdd, vss) - 0.5)))
rq0    qi0 q0    100

* Bit 1
bm1    0   m1    i = (v(d1, vss) - v(m1, vss)) * 1m / (1 + exp((v(share) - 0.4) / 0.002))
cm1    m1  vss   300f
bs1    0   s1    i = (v(m1, vss) - v(s1, vss)) * 1m / (1 + exp(-(v(share) - 0.6) / 0.002))
cs1    s1  vss   60f
bq1    qi1 vss   v = v(vdd, vss) * (0.5 + 0.5 * tanh(40 * (v(s1, vss) / v(vdd, vss) - 0.5)))
rq1    qi1 q1    100

.ends test_pulse_gap
