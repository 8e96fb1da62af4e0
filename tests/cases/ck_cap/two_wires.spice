* two_wires.spice : a tapdecap slice with a second wire that touches nothing
.subckt cu_tapdecap_slice VDD VDDC VSS
X0 VDDC VSS VDD VDD sg13_lv_pmos ad=0.3p pd=1.7u as=0.3p ps=1.7u w=1.24u l=0.13u pre_layout=0
C0 net_0_0_32_m3 VSS 1.2f
C1 net_0_0_32_m3 VDDC 0.7f
C2 net_0_2_10_m3 VSS 0.4f
R0 net_0_2_10_m3 0 1e15
.ends
