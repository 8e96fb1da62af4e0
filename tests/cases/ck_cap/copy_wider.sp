* copy_wider.sp : the driver copy of benches/ck_cap.sp with MN1 0.55 um wide
.subckt clkdrv_devices CK LCK VDDC VDD VSS
xmn1  CK_N CK   VSS  VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1 pre_layout=0
xmp1  CK_N CK   VDDC VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1 pre_layout=0
xmn2  LCK  CK_N VSS  VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1 pre_layout=0
xmp2  LCK  CK_N VDDC VDD sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1 pre_layout=0
.ends clkdrv_devices
