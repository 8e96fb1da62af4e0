* ----------------------------------------------------------------------------
* cu_dff4_first.cdl : first drawing of cu_dff4_mb, for the clock study
* ----------------------------------------------------------------------------

* CK passes through the slice on Metal3 and touches no device. The shared
* clock inverters run from VDDC, the data path from VDD. LCK_N is high while
* the master is transparent, LCK_P while the slave is.
.SUBCKT cu_dff4_first CK LCK VDDC D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VSS
*.PININFO CK:I LCK:I VDDC:B D0:I D1:I D2:I D3:I Q0:O Q1:O Q2:O Q3:O VDD:B VSS:B

* Shared clock pair. LCK_D matches the delay of LCK_P to that of LCK_N, so
* that the two phases cross together instead of one inverter apart.
MNA  LCK_N LCK   VSS  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPA  LCK_N LCK   VDDC VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MND  LCK_D LCK   VSS  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPD  LCK_D LCK   VDDC VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MNB  LCK_P LCK_D VSS  VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1
MPB  LCK_P LCK_D VDDC VDD sg13_lv_pmos w=2.10u l=0.13u ng=1 m=1

* The same inverters again at the far end, driving the same phase lines
MNAF LCK_N LCK     VSS  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPAF LCK_N LCK     VDDC VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MNDF LCK_D_FAR LCK VSS  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
MPDF LCK_D_FAR LCK VDDC VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
MNBF LCK_P LCK_D_FAR VSS  VSS sg13_lv_nmos w=1.35u l=0.13u ng=1 m=1
MPBF LCK_P LCK_D_FAR VDDC VDD sg13_lv_pmos w=2.10u l=0.13u ng=1 m=1

* Bit 0
MN00 M0   LCK_N D0   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP00 M0   LCK_P D0   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN01 M0   MB0  MN0  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN02 MN0  LCK_P VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP01 M0   MB0  MP0  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP02 MP0  LCK_N VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN03 MB0  M0   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP03 MB0  M0   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN04 S0   LCK_P MB0  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP04 S0   LCK_N MB0  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN05 S0   SB0  SN0  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN06 SN0  LCK_N VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP05 S0   SB0  SP0  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP06 SP0  LCK_P VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN07 SB0  S0   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP07 SB0  S0   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN08 Q0   S0   VSS   VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MP08 Q0   S0   VDD   VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1

* Bit 1
MN10 M1   LCK_N D1   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP10 M1   LCK_P D1   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN11 M1   MB1  MN1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN12 MN1  LCK_P VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP11 M1   MB1  MP1  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP12 MP1  LCK_N VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN13 MB1  M1   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP13 MB1  M1   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN14 S1   LCK_P MB1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP14 S1   LCK_N MB1  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN15 S1   SB1  SN1  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN16 SN1  LCK_N VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP15 S1   SB1  SP1  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP16 SP1  LCK_P VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN17 SB1  S1   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP17 SB1  S1   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN18 Q1   S1   VSS   VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MP18 Q1   S1   VDD   VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
* Bit 2
MN20 M2   LCK_N D2   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP20 M2   LCK_P D2   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN21 M2   MB2  MN2  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN22 MN2  LCK_P VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP21 M2   MB2  MP2  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP22 MP2  LCK_N VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN23 MB2  M2   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP23 MB2  M2   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN24 S2   LCK_P MB2  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP24 S2   LCK_N MB2  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN25 S2   SB2  SN2  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN26 SN2  LCK_N VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP25 S2   SB2  SP2  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP26 SP2  LCK_P VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN27 SB2  S2   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP27 SB2  S2   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN28 Q2   S2   VSS   VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MP28 Q2   S2   VDD   VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
* Bit 3
MN30 M3   LCK_N D3   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP30 M3   LCK_P D3   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN31 M3   MB3  MN3  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN32 MN3  LCK_P VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP31 M3   MB3  MP3  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP32 MP3  LCK_N VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN33 MB3  M3   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP33 MB3  M3   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN34 S3   LCK_P MB3  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP34 S3   LCK_N MB3  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN35 S3   SB3  SN3  VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN36 SN3  LCK_N VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP35 S3   SB3  SP3  VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP36 SP3  LCK_P VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN37 SB3  S3   VSS   VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP37 SB3  S3   VDD   VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN38 Q3   S3   VSS   VSS sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
MP38 Q3   S3   VDD   VDD sg13_lv_pmos w=1.50u l=0.13u ng=1 m=1
.ENDS cu_dff4_first
