* slice.spice : CK of 1.632 fF to four nets over a 16.32 um slice, 0.100 fF/um
.subckt cu_dff2_mb CK LCK VDDC D0 D1 Q0 Q1 VDD VSS
X0 Q0 D0 VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
Cw0 CK LCK 0.8f
Cw1 CK VSS 0.5f
Cw2 VDDC CK 0.3f
Cw3 CK D0 0.032f
Cw4 LCK VSS 2f
Rfloat0 Q1 0 1e15
.ends cu_dff2_mb
