* transparent.spice : cu_dff4_mb whose bits pass D straight to Q
.subckt cu_dff4_mb CK LCK VDDC D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VSS
X0  lck_n LCK   VSS  VSS  sg13_lv_nmos w=0.64u l=0.13u
X1  lck_n LCK   VDDC VDD  sg13_lv_pmos w=1.00u l=0.13u
X2  n0    D0    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
X3  n0    D0    VDD  VDD  sg13_lv_pmos w=0.45u l=0.13u
X4  Q0    n0    VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u
X5  Q0    n0    VDD  VDD  sg13_lv_pmos w=1.50u l=0.13u
X6  n1    D1    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
X7  n1    D1    VDD  VDD  sg13_lv_pmos w=0.45u l=0.13u
X8  Q1    n1    VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u
X9  Q1    n1    VDD  VDD  sg13_lv_pmos w=1.50u l=0.13u
X10 n2    D2    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
X11 n2    D2    VDD  VDD  sg13_lv_pmos w=0.45u l=0.13u
X12 Q2    n2    VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u
X13 Q2    n2    VDD  VDD  sg13_lv_pmos w=1.50u l=0.13u
X14 n3    D3    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
X15 n3    D3    VDD  VDD  sg13_lv_pmos w=0.45u l=0.13u
X16 Q3    n3    VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u
X17 Q3    n3    VDD  VDD  sg13_lv_pmos w=1.50u l=0.13u
.ends cu_dff4_mb
