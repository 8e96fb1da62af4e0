* twin_stages, extracted by Magic
.subckt twin_stages A Y VDD VSS
X0 net_1_4_0_2 A VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 net_1_4_0_2 A VDD VDD sg13_lv_pmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u pre_layout=0
X2 Y net_1_4_0_2 VSS VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X3 Y net_1_4_0_2 VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 net_9_4_0_2 A VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X5 net_9_4_0_2 A VDD VDD sg13_lv_pmos ad=0.153p pd=1.58u as=0.153p ps=1.58u w=0.45u l=0.13u pre_layout=0
X6 Y net_9_4_0_2 VSS VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X7 Y net_9_4_0_2 VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 A VSS 2e-16
Cw1 VDD net_1_4_0_2 3e-16
Cw2 VSS net_1_4_0_2 1e-16
Cw3 Y net_1_4_0_2 2e-16
Cw4 VDD net_9_4_0_2 1e-16
Cw5 VSS net_9_4_0_2 3e-16
Cw6 VDD VSS 2e-15
.ends twin_stages
