* garbled.spice : a decoupling device whose width is no number
.subckt cu_tapdecap_slice VDD VDDC VSS
X0 VDDC VSS VDDC VDD sg13_lv_pmos w=1.2x l=2u
.ends cu_tapdecap_slice
