* still.spice : transparent.spice with LCK_N held high, so that it never moves
.subckt cu_dff2_mb CK LCK VDDC D0 D1 Q0 Q1 VDD VSS
X0 lck_n VSS VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X1 lck_n VSS VDDC VDD sg13_lv_pmos w=1.00u l=0.13u
X2 n0 D0 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X3 n0 D0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X4 Q0 n0 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
X5 Q0 n0 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
X6 n1 D1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
X7 n1 D1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
X8 Q1 n1 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
X9 Q1 n1 VDD VDD sg13_lv_pmos w=1.50u l=0.13u
.ends cu_dff2_mb
