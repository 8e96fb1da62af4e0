* slice.spice : shared inverter and one bit's clocked gates, 15.000 fC in all at 1 V
.subckt cu_dff4_mb CK LCK VDDC D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VSS
X0 lck_n LCK VSS VSS sg13_lv_nmos ad=0.2p pd=1.9u as=0.2p ps=1.9u w=0.64u l=0.13u pre_layout=0
X1 lck_n LCK VDDC VDD sg13_lv_pmos ad=0.34p pd=2.7u as=0.34p ps=2.7u w=1u l=0.13u pre_layout=0
X2 D0 LCK m0 VDD sg13_lv_pmos ad=0.1p pd=1.3u as=56f ps=0.7u w=0.3u l=0.13u pre_layout=0
X3 s0 LCK mb0 VSS sg13_lv_nmos ad=56f pd=0.7u as=0.12p ps=1u w=0.3u l=0.13u pre_layout=0
X4 D0 lck_n m0 VSS sg13_lv_nmos ad=0.1p pd=1.3u as=56f ps=0.7u w=0.3u l=0.13u pre_layout=0
Cw0 CK LCK 0.8f
Cw1 LCK VSS 1.14698f
Cw2 LCK VDD 0.6f
Cw3 LCK lck_n 2.5f
Cw4 lck_n VDDC 1.9f
Cw5 LCK mb0 0.1f
Rfloat0 Q3 0 1e15
.ends cu_dff4_mb
