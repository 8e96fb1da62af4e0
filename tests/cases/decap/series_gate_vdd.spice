* series_gate_vdd.spice : a series PMOS whose gate is on VDD, so it is off
.subckt cu_tapdecap_slice VDD VDDC VSS
X0 VDDC VDD VDD VDD sg13_lv_pmos w=2u l=0.13u
X1 VDDC VSS VDDC VDD sg13_lv_pmos w=1u l=2u
.ends cu_tapdecap_slice
