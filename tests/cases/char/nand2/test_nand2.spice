* ----------------------------------------------------------------------------
* test_nand2.spice : two-input NAND test cell for the energy at large loads
* ----------------------------------------------------------------------------

* A sits next to Y and B next to VSS. The NMOS are 0.72 um wide, so that at
* ss the fall into 0.3 pF at 0.0966 ns still drew 0.8 uA through VSS at the
* end of its window in a run of tests/test_energy_load.tcl.
.subckt test_nand2 A B Y VDD VSS
X0 Y     A inner VSS sg13_lv_nmos w=0.72u l=0.13u
X1 inner B VSS   VSS sg13_lv_nmos w=0.72u l=0.13u
X2 Y     A VDD   VDD sg13_lv_pmos w=0.84u l=0.13u
X3 Y     B VDD   VDD sg13_lv_pmos w=0.84u l=0.13u
.ends test_nand2
