* slice.spice : two decoupling devices, a two-finger series PMOS, one VDD decap
.subckt cu_tapdecap_slice VDD VDDC VSS
X0 VDDC VSS VDDC VDD sg13_lv_pmos w=1u l=2u
X1 VSS VDDC VSS VSS sg13_lv_nmos w=0.5u l=2u
X2 VDDC VSS VDD VDD sg13_lv_pmos w=1u l=0.13u
X3 VDD VSS VDDC VDD sg13_lv_pmos w=1u l=0.13u
X4 VDD VSS VDD VDD sg13_lv_pmos w=4u l=1u
Cw0 VDDC VSS 10f
.ends cu_tapdecap_slice
