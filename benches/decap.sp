* ----------------------------------------------------------------------------
* decap.sp : VDDC capacitance and filter time constant of cu_tapdecap_slice
* ----------------------------------------------------------------------------

* Supplies. VDDC has no source of its own, so the slice's series PMOS is
* the only path that refills it.
vdd   vdd  0 {vdd}
vss   vss  0 0

x1    vdd vddc vss cu_tapdecap_slice

* Charge step of 10 fC drawn from VDDC in 2 ps at 1 ns. It is short against
* the time constant, so the drop at its end is the charge over the
* capacitance to within a few tenths of a percent, and it is small enough
* (about 22 mV) for the devices to stay at their operating point.
.param charge = 10f
.param width  = 2p
idraw vddc 0 pwl(0 0 1n 0 '1n + 0.1p' 'charge / width' '1n + width' 'charge / width'
+                '1n + width + 0.1p' 0)

.tran 0.2p 9n 0 1p

* VDDC settles a few microvolts below VDD, on the leakage of the
* decoupling through the series PMOS, so the recovery is taken from the
* level just before the step
.meas tran level_before find v(vddc) at=0.99n
.meas tran level_after  find v(vddc) at='1n + width + 0.1p'
.meas tran drop         param='level_before - level_after'
.meas tran deficit      integ par('{vdd} - v(vddc)') from='1n + width + 0.1p' to=9n
.meas tran offset       param='(vdd - level_before) * (9n - 1n - width - 0.1p)'

* For a single time constant the area under the recovery is the drop times
* the time constant
.meas tran vddc_cap_pf  param='charge / drop * 1e12'
.meas tran tau_ns       param='(deficit - offset) / drop * 1e9'

.end
