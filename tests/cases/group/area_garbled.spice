* area_garbled.spice : driver.spice with the drain area of the output PMOS garbled
.subckt cu_clkdrv_x4 CK LCK VDDC VDD VSS
X0 LCK ck_n VSS VSS sg13_lv_nmos ad=0.2p pd=1.6u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
X1 VDDC CK ck_n VDD sg13_lv_pmos ad=0.15p pd=1.4u as=0.15p ps=1.4u w=0.4u l=0.13u pre_layout=0
X2 LCK ck_n VDDC VDD sg13_lv_pmos ad=0.3xp pd=2.6u as=0.15p ps=1.4u w=1u l=0.13u pre_layout=0
X3 VSS CK ck_n VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.13u pre_layout=0
Cw0 CK LCK 0.1f
Cw1 LCK VSS 0.2f
Cw2 LCK ck_n 0.1f
Cw3 CK ck_n 0.5f
.ends cu_clkdrv_x4
