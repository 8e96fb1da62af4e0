* partial, extracted by Magic
.subckt partial A Y VDD VSS
X0 net_1_4_0_2 A VSS VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X1 net_1_4_0_2 A VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 Y net_1_4_0_2 VSS VSS sg13_lv_nmos ad=0.2176p pd=1.96u as=0.2176p ps=1.96u w=0.64u l=0.13u pre_layout=0
X3 VDD net_1_4_0_2 Y VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 A VDD 5e-17
Cw1 A VSS 1.5e-16
Cw2 A net_1_4_0_2 1e-16
Cw3 VDD net_1_4_0_2 3e-16
Cw4 VSS net_1_4_0_2 5e-16
Cw5 Y net_1_4_0_2 1e-16
Cw6 VDD Y 2e-16
Cw7 VSS Y 3e-16
Cw8 VDD VSS 2e-15
.ends partial
