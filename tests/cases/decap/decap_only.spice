* decap_only.spice : decoupling on VDDC with no series PMOS
.subckt cu_tapdecap_slice VDD VDDC VSS
X0 VDDC VSS VDDC VDD sg13_lv_pmos w=1u l=2u
.ends cu_tapdecap_slice
