* ----------------------------------------------------------------------------
* cu_clkdrv_first.cdl : cu_clkdrv_x4 as drawn at 480be74, for the clock study
* ----------------------------------------------------------------------------

* Both stages run from VDDC, with their PMOS bodies on VDD
.SUBCKT cu_clkdrv_first CK LCK VDDC VDD VSS
*.PININFO CK:I LCK:O VDDC:B VDD:B VSS:B
MN1 CK_N CK  VSS  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP1 CK_N CK  VDDC VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
MN2 LCK  CK_N VSS  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP2 LCK  CK_N VDDC VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
.ENDS cu_clkdrv_first
