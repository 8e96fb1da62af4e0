* ----------------------------------------------------------------------------
* cu_tapdecap_slice.cdl : schematic of the VDDC filter and decoupling slice
* ----------------------------------------------------------------------------

* Each decoupling device and the series PMOS is drawn as parallel fingers,
* which m counts
.SUBCKT cu_tapdecap_slice VDD VDDC VSS
*.PININFO VDD:B VDDC:B VSS:B

* Series element, always on
MPS VDDC VSS VDD  VDD sg13_lv_pmos w=1.24u l=0.13u ng=1 m=2

* VDDC decoupling
MPC VDDC VSS VDDC VDD sg13_lv_pmos w=1.24u l=1.14u ng=1 m=14
MNC VSS  VDDC VSS VSS sg13_lv_nmos w=0.66u l=1.10u ng=1 m=17

* VDD decoupling
MPD VDD  VSS VDD  VDD sg13_lv_pmos w=1.24u l=1.14u ng=1 m=2
.ENDS cu_tapdecap_slice
