* ----------------------------------------------------------------------------
* cu_load50f.spice : cu_inv_x1's devices with 50 fF inside the cell on Y
* ----------------------------------------------------------------------------

.subckt cu_load50f A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
Cinside Y VSS 50f
.ends cu_load50f
