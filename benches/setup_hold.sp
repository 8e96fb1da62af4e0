* ----------------------------------------------------------------------------
* setup_hold.sp : setup and hold of one group and of the kit flip-flop
* ----------------------------------------------------------------------------

* Supplies
vdd    vdd    0 {vdd}
vddc   vddc   0 {vdd}
vss    vss    0 0
.csparam supply = {vdd}

* CK at 200 MHz with edges of 0.1 ns from 20% to 80%, rising at 1 ns and
* every 5 ns after. The second rising edge is the one tested.
.param ramp = 0.1n / 0.6
vck    ck     0 pulse(0 {vdd} 1n {ramp} {ramp} {2.5n - ramp} 5n)

* ============================================================================
* Data of the four cases
* ============================================================================

* Each side tests one case on each bit, with the middle of the data ramp
* offset from the middle of the second CK ramp. Bit 0 tests the setup of a
* rising data edge and bit 1 that of a falling one, each offset before the
* clock. Bits 2 and 3 test the hold, named by the data edge that follows
* the clock, of a rising and a falling data edge offset after it. The first
* edge stores the level that each case leaves.
.param edge2 = {6n + ramp / 2}
.param off0 = 1.2n  off1 = 1.2n  off2 = 1.2n  off3 = 1.2n
.param kit0 = 1.2n  kit1 = 1.2n  kit2 = 1.2n  kit3 = 1.2n

vd0    d0     0 pwl(0 0        {edge2 - off0 - ramp / 2} 0        {edge2 - off0 + ramp / 2} {vdd})
vd1    d1     0 pwl(0 {vdd}    {edge2 - off1 - ramp / 2} {vdd}    {edge2 - off1 + ramp / 2} 0)
vd2    d2     0 pwl(0 {vdd} 3.5n {vdd} {3.5n + ramp} 0
+                   {edge2 + off2 - ramp / 2} 0 {edge2 + off2 + ramp / 2} {vdd})
vd3    d3     0 pwl(0 0     3.5n 0     {3.5n + ramp} {vdd}
+                   {edge2 + off3 - ramp / 2} {vdd} {edge2 + off3 + ramp / 2} 0)

vk0    k0     0 pwl(0 0        {edge2 - kit0 - ramp / 2} 0        {edge2 - kit0 + ramp / 2} {vdd})
vk1    k1     0 pwl(0 {vdd}    {edge2 - kit1 - ramp / 2} {vdd}    {edge2 - kit1 + ramp / 2} 0)
vk2    k2     0 pwl(0 {vdd} 3.5n {vdd} {3.5n + ramp} 0
+                   {edge2 + kit2 - ramp / 2} 0 {edge2 + kit2 + ramp / 2} {vdd})
vk3    k3     0 pwl(0 0     3.5n 0     {3.5n + ramp} {vdd}
+                   {edge2 + kit3 - ramp / 2} {vdd} {edge2 + kit3 + ramp / 2} 0)

* ============================================================================
* Both sides
* ============================================================================

* The group's CK pin through its driver, and the kit flip-flop's CLK pin,
* on the same CK source, with 30 fF on every Q as in the edge bench
x1     ck lck vddc vdd vss cu_clkdrv_x4
x2     ck lck vddc d0 d1 d2 d3 q0 q1 q2 q3 vdd vss cu_dff4_mb
cq0    q0  0 30f
cq1    q1  0 30f
cq2    q2  0 30f
cq3    q3  0 30f

vrst   rstb   0 {vdd}
xk0    p0 pn0 ck k0 rstb vdd vss sg13g2_dfrbp_1
xk1    p1 pn1 ck k1 rstb vdd vss sg13g2_dfrbp_1
xk2    p2 pn2 ck k2 rstb vdd vss sg13g2_dfrbp_1
xk3    p3 pn3 ck k3 rstb vdd vss sg13g2_dfrbp_1
cp0    p0  0 30f
cp1    p1  0 30f
cp2    p2  0 30f
cp3    p3  0 30f

.control
set num_threads=1

* Vectors made before the first run live in the constant plot, so every
* later plot reads and updates the same ones
let ramp     = 0.1e-9 / 0.6
let middle   = 6e-9 + ramp / 2
let band     = 0.1 * supply
let half     = 0.5 * supply
let push_out = 1.1
let low      = vector(8) * 0 - 0.5e-9
let high     = vector(8) * 0 + 1.2e-9
let try      = vector(8) * 0
let nominal  = vector(8) * 0
let passed   = vector(8) * 0
let captured = vector(8) * 0
let usable   = 1
let step     = 0

* Bisection of the latest offset at which each case captures the level it
* should. The bracket runs from 0.5 ns on the wrong side of the clock to
* 1.2 ns on the right side, and 10 halvings leave 1.7 ps.
* Case c of each side: 0 setup rise, 1 setup fall, 2 hold rise, 3 hold fall.
* The level that a case must capture at the second edge is the one before
* a hold case's data edge and the one after a setup case's.
let captured[0] = 1
let captured[1] = 0
let captured[2] = 0
let captured[3] = 1
let captured[4] = 1
let captured[5] = 0
let captured[6] = 0
let captured[7] = 1

* Run 0 is the reference at the upper end and run 1 the lower end, which
* must fail. Runs 2 to 11 halve the bracket.
while step lt 12
    if step eq 0
        let try = high
    end
    if step eq 1
        let try = low
    end
    if step gt 1
        let try = (low + high) / 2
    end
    let value = try[0]
    alterparam off0 = $&value
    let value = try[1]
    alterparam off1 = $&value
    let value = try[2]
    alterparam off2 = $&value
    let value = try[3]
    alterparam off3 = $&value
    let value = try[4]
    alterparam kit0 = $&value
    let value = try[5]
    alterparam kit1 = $&value
    let value = try[6]
    alterparam kit2 = $&value
    let value = try[7]
    alterparam kit3 = $&value
    reset
    save v(ck) v(q0) v(q1) v(q2) v(q3) v(p0) v(p1) v(p2) v(p3)
    tran 1p 10.9n 0 5p

    * A case passes when its Q crosses half the supply towards the captured
    * level within push_out times the reference delay of the clock edge,
    * and lies within the band of that level at the falling edge and at
    * the end of the run. A run that stopped early passes no case.
    let samples  = length(time)
    let complete = time[samples - 1] ge 10.85e-9
    let index    = 0
    foreach q q0 q1 q2 q3 p0 p1 p2 p3
        let level  = captured[index]
        let delay  = -1
        if level eq 1
            meas tran delay trig v(ck) val=$&half td=5.5e-9 rise=1 targ v($q) val=$&half td=5.9e-9 rise=1
        else
            meas tran delay trig v(ck) val=$&half td=5.5e-9 rise=1 targ v($q) val=$&half td=5.9e-9 fall=1
        end
        let at_fall = -1
        let at_end  = -1
        meas tran at_fall find v($q) at=8.4e-9
        meas tran at_end  find v($q) at=10.85e-9
        let rail = level * supply
        let held = (abs(at_fall - rail) le band) * (abs(at_end - rail) le band)
        if step eq 0
            let nominal[index] = delay
            let usable = usable * complete * held * (delay gt 0)
        end
        let passed[index] = complete * held * (delay gt 0) * (delay le push_out * nominal[index])
        if step eq 1
            let usable = usable * (1 - passed[index])
        end
        if step gt 1
            let high[index] = passed[index] * try[index] + (1 - passed[index]) * high[index]
            let low[index]  = passed[index] * low[index] + (1 - passed[index]) * try[index]
        end
        let index = index + 1
    end
    destroy all
    let step = step + 1
end

* ============================================================================
* Figures
* ============================================================================

* A bracket whose upper end does not capture, or whose lower end does,
* gives no constraint, and every figure is then void
if usable eq 0
    echo setup_hold: a bracket end did not give its verdict, and no figure is valid
    let high = vector(8) * 0 + 99e-9
end
let group_setup_rise_ps = high[0] * 1e12
let group_setup_fall_ps = high[1] * 1e12
let group_hold_rise_ps  = high[2] * 1e12
let group_hold_fall_ps  = high[3] * 1e12
let kit_setup_rise_ps   = high[4] * 1e12
let kit_setup_fall_ps   = high[5] * 1e12
let kit_hold_rise_ps    = high[6] * 1e12
let kit_hold_fall_ps    = high[7] * 1e12
let group_clk_to_q_rise_ps = nominal[0] * 1e12
let group_clk_to_q_fall_ps = nominal[1] * 1e12
let kit_clk_to_q_rise_ps   = nominal[4] * 1e12
let kit_clk_to_q_fall_ps   = nominal[5] * 1e12
print usable group_setup_rise_ps group_setup_fall_ps group_hold_rise_ps group_hold_fall_ps
print kit_setup_rise_ps kit_setup_fall_ps kit_hold_rise_ps kit_hold_fall_ps
print group_clk_to_q_rise_ps group_clk_to_q_fall_ps kit_clk_to_q_rise_ps kit_clk_to_q_fall_ps
quit
.endc

.end
