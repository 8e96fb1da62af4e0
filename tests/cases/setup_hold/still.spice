* still.spice : cu_dff4_mb with every Q tied to VSS, so that none moves
.subckt cu_dff4_mb CK LCK VDDC D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VSS
R0  Q0  VSS  1
R1  Q1  VSS  1
R2  Q2  VSS  1
R3  Q3  VSS  1
.ends cu_dff4_mb
