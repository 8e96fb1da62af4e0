* ----------------------------------------------------------------------------
* race.sp : data races through the clock phases of cu_dff4_mb
* ----------------------------------------------------------------------------

* Supplies
vdd   vdd  0 {vdd}
vddc  vddc 0 {vdd}
vss   vss  0 0
.csparam supply = {vdd}

* CK at 200 MHz with edges of 0.1 ns from 20% to 80%, rising at 1 ns and
* every 5 ns after, falling at 3.5 ns and every 5 ns after
.param ramp = 0.1n / 0.6
vck   ck   0 pulse(0 {vdd} 1n {ramp} {ramp} {2.5n - ramp} 5n)

x1    ck lck vddc vdd vss cu_clkdrv_x4
x2    ck lck vddc d0 d1 d2 d3 q0 q1 q2 q3 vdd vss cu_dff4_mb
cq0   q0 0 30f
cq1   q1 0 30f
cq2   q2 0 30f
cq3   q3 0 30f

* ============================================================================
* Data of one bit
* ============================================================================

* Levels are 0 or 1, each move takes one CK ramp. The first rising edge
* stores start. The data take early at the first falling edge and late at
* rise, inside the second rising edge's window. The third rising edge
* stores keep, which the data leave at fall, inside the third falling
* edge's window. The values below hold the data low until 15 ns, for the
* run that measures the windows.
.param start0 = 0  early0 = 0  late0 = 0  keep0 = 0  rise0 = 6n  fall0 = 15n
.param start1 = 0  early1 = 0  late1 = 0  keep1 = 0  rise1 = 6n  fall1 = 15n
.param start2 = 0  early2 = 0  late2 = 0  keep2 = 0  rise2 = 6n  fall2 = 15n
.param start3 = 0  early3 = 0  late3 = 0  keep3 = 0  rise3 = 6n  fall3 = 15n

vd0   d0   0 pwl(0          {start0 * vdd}
+                3.5n       {start0 * vdd}   {3.5n + ramp}   {early0 * vdd}
+                {rise0}    {early0 * vdd}   {rise0 + ramp}  {late0 * vdd}
+                9.5n       {late0 * vdd}    {9.5n + ramp}   {keep0 * vdd}
+                {fall0}    {keep0 * vdd}    {fall0 + ramp}  {(1 - keep0) * vdd})

vd1   d1   0 pwl(0          {start1 * vdd}
+                3.5n       {start1 * vdd}   {3.5n + ramp}   {early1 * vdd}
+                {rise1}    {early1 * vdd}   {rise1 + ramp}  {late1 * vdd}
+                9.5n       {late1 * vdd}    {9.5n + ramp}   {keep1 * vdd}
+                {fall1}    {keep1 * vdd}    {fall1 + ramp}  {(1 - keep1) * vdd})

vd2   d2   0 pwl(0          {start2 * vdd}
+                3.5n       {start2 * vdd}   {3.5n + ramp}   {early2 * vdd}
+                {rise2}    {early2 * vdd}   {rise2 + ramp}  {late2 * vdd}
+                9.5n       {late2 * vdd}    {9.5n + ramp}   {keep2 * vdd}
+                {fall2}    {keep2 * vdd}    {fall2 + ramp}  {(1 - keep2) * vdd})

vd3   d3   0 pwl(0          {start3 * vdd}
+                3.5n       {start3 * vdd}   {3.5n + ramp}   {early3 * vdd}
+                {rise3}    {early3 * vdd}   {rise3 + ramp}  {late3 * vdd}
+                9.5n       {late3 * vdd}    {9.5n + ramp}   {keep3 * vdd}
+                {fall3}    {keep3 * vdd}    {fall3 + ramp}  {(1 - keep3) * vdd})

.control
set num_threads=1

* Vectors made before the first run live in the constant plot, so every
* later plot reads and updates the same ones
let ramp          = 0.1e-9 / 0.6
let band          = 0.1 * supply
let measured      = 0
let rise_open     = 0
let rise_close    = 0
let fall_open     = 0
let fall_close    = 0
let race_cases    = 0
let race_failures = 0
let run           = 0

* ============================================================================
* Overlap windows
* ============================================================================

* LCK opens the slaves and LCK_N the masters. Each window runs from the
* first time either phase has left its rail by a tenth of the supply to
* the last time either is within a tenth of its new rail, at the second
* rising and the third falling CK edge. A crossing that is not found keeps
* its value of -1.
save v(lck) v(x2.lck_n)
tran 1p 15n 0 5p

let low  = 0.1 * supply
let high = 0.9 * supply
let lck_rise_leaves   = -1
let lck_rise_arrives  = -1
let lckn_fall_leaves  = -1
let lckn_fall_arrives = -1
let lck_fall_leaves   = -1
let lck_fall_arrives  = -1
let lckn_rise_leaves  = -1
let lckn_rise_arrives = -1
meas tran lck_rise_leaves   when v(lck)=$&low         rise=1 from=6e-9  to=7.5e-9
meas tran lck_rise_arrives  when v(lck)=$&high        rise=1 from=6e-9  to=7.5e-9
meas tran lckn_fall_leaves  when v(x2.lck_n)=$&high   fall=1 from=6e-9  to=7.5e-9
meas tran lckn_fall_arrives when v(x2.lck_n)=$&low    fall=1 from=6e-9  to=7.5e-9
meas tran lck_fall_leaves   when v(lck)=$&high        fall=1 from=13.5e-9 to=15e-9
meas tran lck_fall_arrives  when v(lck)=$&low         fall=1 from=13.5e-9 to=15e-9
meas tran lckn_rise_leaves  when v(x2.lck_n)=$&low    rise=1 from=13.5e-9 to=15e-9
meas tran lckn_rise_arrives when v(x2.lck_n)=$&high   rise=1 from=13.5e-9 to=15e-9

let measured   = (lck_rise_leaves gt 0) * (lck_rise_arrives gt 0) * (lckn_fall_leaves gt 0)
+              * (lckn_fall_arrives gt 0) * (lck_fall_leaves gt 0) * (lck_fall_arrives gt 0)
+              * (lckn_rise_leaves gt 0) * (lckn_rise_arrives gt 0)
let rise_open  = min(lck_rise_leaves, lckn_fall_leaves)
let rise_close = max(lck_rise_arrives, lckn_fall_arrives)
let fall_open  = min(lck_fall_leaves, lckn_rise_leaves)
let fall_close = max(lck_fall_arrives, lckn_rise_arrives)
destroy all

* ============================================================================
* Cases
* ============================================================================

* The 36 cases of the race bench of the clock study, each at the second
* rising and the third falling edge. Case c stores start = floor(c / 18)
* and, with motion = floor(c / 9) mod 2, either comes back to start
* (motion 0) or leaves it (motion 1) at point c mod 9 of the rising window.
* It then keeps motion and leaves it at the same point of the falling
* window. The middle of each data ramp lies on its point.
if measured
    while run lt 18

        * Run r gives cases 2r and 2r + 1 to both bit pairs, swapped on
        * the second, so that each case runs on a mirrored first bit of
        * one pair and on the second bit of the other
        foreach bit 0 1 2 3
            let order  = $bit + floor($bit / 2)
            let case   = 2 * run + order - 2 * floor(order / 2)
            let start  = floor(case / 18)
            let motion = floor(case / 9) - 2 * floor(case / 18)
            let point  = (case - 9 * floor(case / 9)) / 8
            let early  = start + (1 - motion) * (1 - 2 * start)
            let late   = start + motion * (1 - 2 * start)
            let rise   = rise_open + point * (rise_close - rise_open) - ramp / 2
            let fall   = fall_open + point * (fall_close - fall_open) - ramp / 2
            alterparam start$bit = $&start
            alterparam early$bit = $&early
            alterparam late$bit  = $&late
            alterparam keep$bit  = $&motion
            alterparam rise$bit  = $&rise
            alterparam fall$bit  = $&fall
        end
        reset
        save v(q0) v(q1) v(q2) v(q3)
        tran 1p 15.95n 0 5p

        * A case held at the rising edge crosses half the supply at most
        * once from 0.1 ns before the edge to the falling edge, and rests
        * within the band of a rail over the last 0.1 ns of that time. A
        * case held at the falling edge keeps its level within the band
        * until 0.1 ns before the next rising edge. A run that stopped
        * early holds no case.
        let samples  = length(time)
        let complete = (time[samples - 1] ge 15.9e-9)
        let span     = (time ge 5.9e-9) * (time le 8.5e-9)
        let rest     = (time ge 8.4e-9) * (time le 8.5e-9)
        let hold     = (time ge 13.45e-9) * (time le 15.9e-9)
        foreach bit 0 1 2 3
            let order     = $bit + floor($bit / 2)
            let case      = 2 * run + order - 2 * floor(order / 2)
            let q         = v(q$bit)
            let above     = q gt (0.5 * supply)
            let crossings = mean(abs(above[1,samples-1] - above[0,samples-2]) * span[1,samples-1])
+                         * (samples - 1)
            let at_low    = vecmax(abs(q) * rest) le band
            let at_high   = vecmax(abs(q - supply) * rest) le band
            let rising    = complete * (crossings le 1) * ((at_low + at_high) gt 0)
            let keep      = floor(case / 9) - 2 * floor(case / 18)
            let falling   = complete * (vecmax(abs(q - keep * supply) * hold) le band)
            if rising eq 0
                echo race: case $&case on bit $bit failed at the rising edge
            end
            if falling eq 0
                echo race: case $&case on bit $bit failed at the falling edge
            end
            let race_cases    = race_cases + 2
            let race_failures = race_failures + 2 - rising - falling
        end
        destroy all
        let run = run + 1
    end
else
    echo race: the overlap windows could not be measured and every case fails
    let race_cases    = 144
    let race_failures = 144
end

* ============================================================================
* Figures
* ============================================================================

let rise_window_ps = measured * (rise_close - rise_open) * 1e12
let fall_window_ps = measured * (fall_close - fall_open) * 1e12
print rise_window_ps fall_window_ps race_cases race_failures
quit
.endc

.end
