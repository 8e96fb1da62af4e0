* cu_dff2_mb, extracted by Magic
* The lines of LCK and LCK_N of build/extracted/cu_dff2_mb.spice at commit 3b8ec98
.subckt cu_dff2_mb CK LCK VDDC D0 D1 Q0 Q1 VDD VSS
X1 D0 LCK m0 VDD sg13_lv_pmos ad=0.102p pd=1.28u as=56.25f ps=0.71u w=0.3u l=0.13u pre_layout=0
X3 m1 LCK D1 VDD sg13_lv_pmos ad=56.25f pd=0.71u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X4 mb0 LCK s0 VSS sg13_lv_nmos ad=0.118p pd=1u as=56.25f ps=0.71u w=0.3u l=0.13u pre_layout=0
X5 D0 lck_n m0 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=56.25f ps=0.71u w=0.3u l=0.13u pre_layout=0
X7 lck_n LCK VDDC VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X23 lck_n LCK VSS VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X24 mb0 lck_n s0 VDD sg13_lv_pmos ad=0.244p pd=1.5u as=0.15825p ps=1.31u w=0.9u l=0.13u pre_layout=0
X25 s1 LCK mb1 VSS sg13_lv_nmos ad=56.25f pd=0.71u as=0.118p ps=1u w=0.3u l=0.13u pre_layout=0
X29 s1 lck_n mb1 VDD sg13_lv_pmos ad=0.15825p pd=1.31u as=0.244p ps=1.5u w=0.9u l=0.13u pre_layout=0
X32 m1 lck_n D1 VSS sg13_lv_nmos ad=56.25f pd=0.71u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
Cw2 CK LCK 4.1478e-16
Cw8 CK lck_n 1.253e-17
Cw18 D0 LCK 4.881e-17
Cw23 D0 lck_n 3.4415e-16
Cw29 D1 LCK 2.4999e-16
Cw34 D1 lck_n 8.384e-17
Cw40 LCK Q0 5.515e-17
Cw41 LCK Q1 1.87e-17
Cw42 LCK VDD 3.7628e-16
Cw43 LCK VDDC 7.853e-17
Cw44 LCK VSS 5.6972e-16
Cw45 LCK lck_n 1.22x48e-15
Cw46 LCK m0 5.609e-17
Cw47 LCK m1 6.111e-17
Cw48 LCK mb0 1.0425e-16
Cw49 LCK mb1 1.0495e-16
Cw50 LCK s0 4.586e-17
Cw51 LCK s1 2.722e-17
Cw52 LCK sb0 7.531e-17
Cw53 LCK sb1 5.827e-17
Cw57 Q0 lck_n 6.483e-17
Cw65 Q1 lck_n 2.516e-17
Cw72 VDD lck_n 3.2515e-16
Cw82 VDDC lck_n 9.4537e-16
Cw91 VSS lck_n 4.7098e-16
Cw100 lck_n m0 4.238e-17
Cw101 lck_n m1 3.649e-17
Cw102 lck_n mb0 1.3378e-16
Cw103 lck_n mb1 1.3241e-16
Cw104 lck_n s0 4.472e-17
Cw105 lck_n s1 3.206e-17
Cw106 lck_n sb0 1.3869e-16
Cw107 lck_n sb1 3.117e-17
.ends cu_dff2_mb
