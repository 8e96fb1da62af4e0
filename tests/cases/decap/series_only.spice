* series_only.spice : the series PMOS with no decoupling on VDDC
.subckt cu_tapdecap_slice VDD VDDC VSS
X0 VDDC VSS VDD VDD sg13_lv_pmos w=2u l=0.13u
X1 VDD VSS VDD VDD sg13_lv_pmos w=4u l=1u
.ends cu_tapdecap_slice
