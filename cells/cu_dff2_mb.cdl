* ----------------------------------------------------------------------------
* cu_dff2_mb.cdl : schematic of the 2-bit flip-flop slice
* ----------------------------------------------------------------------------

* CK passes through the slice on Metal3 and touches no device. LCK opens the
* slaves and LCK_N, made from it by the shared inverter on VDDC, the masters.
* The slave holds its level through a keeper of long, narrow devices. The
* master's keeper conducts through a series device on LCK or LCK_N, only
* while the master gate is shut, so that it never opposes D.
.SUBCKT cu_dff2_mb CK LCK VDDC D0 D1 Q0 Q1 VDD VSS
*.PININFO CK:I LCK:I VDDC:B D0:I D1:I Q0:O Q1:O VDD:B VSS:B

* Shared clock inverter
MNA  LCK_N LCK   VSS  VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MPA  LCK_N LCK   VDDC VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1

* Bit 0
MN00 M0    LCK_N D0    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP00 M0    LCK   D0    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MN01 KN0   MB0   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN07 M0    LCK   KN0   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP01 KP0   MB0   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP07 M0    LCK_N KP0   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MN02 MB0   M0    VSS   VSS  sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP02 MB0   M0    VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN03 S0    LCK   MB0   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP03 S0    LCK_N MB0   VDD  sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
MN04 S0    SB0   VSS   VSS  sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1
MP04 S0    SB0   VDD   VDD  sg13_lv_pmos w=0.15u l=0.40u ng=1 m=1
MN05 SB0   S0    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP05 SB0   S0    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN06 Q0    S0    VSS   VSS  sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1
MP06 Q0    S0    VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1

* Bit 1
MN10 M1    LCK_N D1    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP10 M1    LCK   D1    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MN11 KN1   MB1   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN17 M1    LCK   KN1   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP11 KP1   MB1   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP17 M1    LCK_N KP1   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MN12 MB1   M1    VSS   VSS  sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP12 MB1   M1    VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN13 S1    LCK   MB1   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP13 S1    LCK_N MB1   VDD  sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
MN14 S1    SB1   VSS   VSS  sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1
MP14 S1    SB1   VDD   VDD  sg13_lv_pmos w=0.15u l=0.40u ng=1 m=1
MN15 SB1   S1    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP15 SB1   S1    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN16 Q1    S1    VSS   VSS  sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1
MP16 Q1    S1    VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ENDS cu_dff2_mb
