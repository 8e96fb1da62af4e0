* ----------------------------------------------------------------------------
* ck_cap.sp : CK capacitance per um of the slices with a CK port
* ----------------------------------------------------------------------------

* Supplies
vdd   vdd  0 {vdd}
vddc  vddc 0 {vdd}
vss   vss  0 0

* Slice widths in um, the SIZE of each LEF, which tests/test_ck_cap.tcl
* holds to lef/CELL.lef
.param width_clkdrv = 2.40
.param width_dff2   = 13.44
.param width_dff4   = 25.44

* One CK edge of 0.1 ns from 20% to 80% rising at 1 ns and falling at
* 3 ns, from its own source for each slice
.param ramp = 0.1n / 0.6
vck1  ck1  0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)
vck2  ck2  0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)
vck3  ck3  0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)
vck4  ck4  0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)

* Every other pin stays at one level. LCK of the flip-flop slices is held
* low and their data held low, so their latches stay as they are. LCK of
* cu_clkdrv_x4 is its output and switches, unloaded.
vlck  lck  0 0
vd    d    0 0

x1    ck1 lck1 vddc vdd vss cu_clkdrv_x4
x2    ck2 lck vddc d d q20 q21 vdd vss cu_dff2_mb
x3    ck3 lck vddc d d d d q30 q31 q32 q33 vdd vss cu_dff4_mb
x4    ck4 lck4 vddc vdd vss clkdrv_devices

* Devices of cu_clkdrv_x4 without their wiring, as cells/cu_clkdrv_x4.cdl
* gives them, which tests/test_ck_cap.tcl checks. Architecture section 5.3.2
* allows the first stage of each driver on top of the CK limit, so the
* driver's figure is its charge less that of this copy. pre_layout=0 keeps
* the models from adding their own estimate of layout parasitics, as the
* extracted devices do.
.subckt clkdrv_devices CK LCK VDDC VDD VSS
xmn1  CK_N CK   VSS  VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 pre_layout=0
xmp1  CK_N CK   VDDC VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 pre_layout=0
xmn2  LCK  CK_N VSS  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1 pre_layout=0
xmp2  LCK  CK_N VDDC VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1 pre_layout=0
.ends clkdrv_devices

.tran 1p 5n 0 1p

* Charge from each CK source over each edge, from 0.1 ns before it to
* 1.9 ns after. ngspice gives a source's current into its positive node,
* so the charge that charges CK is the negative integral.
.meas tran clkdrv_rise integ i(vck1) from=0.9n to=2.9n
.meas tran clkdrv_fall integ i(vck1) from=2.9n to=4.9n
.meas tran dff2_rise   integ i(vck2) from=0.9n to=2.9n
.meas tran dff2_fall   integ i(vck2) from=2.9n to=4.9n
.meas tran dff4_rise   integ i(vck3) from=0.9n to=2.9n
.meas tran dff4_fall   integ i(vck3) from=2.9n to=4.9n
.meas tran stage_rise  integ i(vck4) from=0.9n to=2.9n
.meas tran stage_fall  integ i(vck4) from=2.9n to=4.9n

* Capacitance in fF per um of width, charge over the supply
.meas tran clkdrv_total_ff_per_um param='-clkdrv_rise / vdd * 1e15 / width_clkdrv'
.meas tran clkdrv_stage_ff       param='-stage_rise / vdd * 1e15'
.meas tran clkdrv_ff_per_um      param='-(clkdrv_rise - stage_rise) / vdd * 1e15 / width_clkdrv'
.meas tran clkdrv_fall_ff_per_um param='(clkdrv_fall - stage_fall) / vdd * 1e15 / width_clkdrv'
.meas tran dff2_ff_per_um        param='-dff2_rise / vdd * 1e15 / width_dff2'
.meas tran dff2_fall_ff_per_um   param='dff2_fall / vdd * 1e15 / width_dff2'
.meas tran dff4_ff_per_um        param='-dff4_rise / vdd * 1e15 / width_dff4'
.meas tran dff4_fall_ff_per_um   param='dff4_fall / vdd * 1e15 / width_dff4'

.end
