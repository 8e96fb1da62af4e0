* ----------------------------------------------------------------------------
* cu_dff4_mb.cdl : schematic of the 4-bit flip-flop slice
* ----------------------------------------------------------------------------

* CK passes through the slice on Metal3 and touches no device. LCK opens the
* slaves and LCK_N, made from it by the shared inverter on VDDC, the masters.
* The slave holds its level through a keeper of long, narrow devices. The
* master's keeper conducts through a series device on LCK or LCK_N, only
* while the master gate is shut, so that it never opposes D.
.SUBCKT cu_dff4_mb CK LCK VDDC D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VSS
*.PININFO CK:I LCK:I VDDC:B D0:I D1:I D2:I D3:I Q0:O Q1:O Q2:O Q3:O VDD:B VSS:B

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

* Bit 2
MN20 M2    LCK_N D2    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP20 M2    LCK   D2    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MN21 KN2   MB2   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN27 M2    LCK   KN2   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP21 KP2   MB2   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP27 M2    LCK_N KP2   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MN22 MB2   M2    VSS   VSS  sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP22 MB2   M2    VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN23 S2    LCK   MB2   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP23 S2    LCK_N MB2   VDD  sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
MN24 S2    SB2   VSS   VSS  sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1
MP24 S2    SB2   VDD   VDD  sg13_lv_pmos w=0.15u l=0.40u ng=1 m=1
MN25 SB2   S2    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP25 SB2   S2    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN26 Q2    S2    VSS   VSS  sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1
MP26 Q2    S2    VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1

* Bit 3
MN30 M3    LCK_N D3    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP30 M3    LCK   D3    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MN31 KN3   MB3   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MN37 M3    LCK   KN3   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MP31 KP3   MB3   VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MP37 M3    LCK_N KP3   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MN32 MB3   M3    VSS   VSS  sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MP32 MB3   M3    VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MN33 S3    LCK   MB3   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP33 S3    LCK_N MB3   VDD  sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
MN34 S3    SB3   VSS   VSS  sg13_lv_nmos w=0.15u l=0.40u ng=1 m=1
MP34 S3    SB3   VDD   VDD  sg13_lv_pmos w=0.15u l=0.40u ng=1 m=1
MN35 SB3   S3    VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP35 SB3   S3    VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN36 Q3    S3    VSS   VSS  sg13_lv_nmos w=1.40u l=0.13u ng=1 m=1
MP36 Q3    S3    VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
.ENDS cu_dff4_mb
