<!-- cu_tapdecap_slice.md : datasheet written by char/datasheet.tcl, do not edit -->

# cu_tapdecap_slice Datasheet

## 1 Function

cu_tapdecap_slice is the VDDC filter slice, an always-on series PMOS from VDD to VDDC with MOS decoupling from VDDC and from VDD to VSS, fifty-four Metal2 tracks wide. It is compared with sg13g2_decap_8 of the kit. Every figure of cu_tapdecap_slice on this page comes from its LEF and the Liberty files of the run of `make char` at commit 988c4a6, and every figure of sg13g2_decap_8 from the kit's Liberty files of revision 0.1.4. The corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

## 2 Layout

The layout below is drawn by KLayout from build/gds/cu_tapdecap_slice.gds with the kit's layer properties. The cell is 25.92 um wide and 3.78 um high and covers 97.98 um2, against 12.70 um2 for sg13g2_decap_8.

![Layout of cu_tapdecap_slice, drawn by char/datasheet_picture.py](cu_tapdecap_slice.png)

## 3 Pins

The pins of the cell are given in the following table.

| Pin | Direction | Layer | Function |
|------|------|------|------|
| VDD | Supply | Metal1 | Power |
| VDDC | Supply | Metal3 | Power |
| VSS | Supply | Metal2 | Ground |

## 4 Figures against the kit

The cell has no signal pins, so its leakage is the one figure that both Liberty files give. The leakage is the largest of the states that a Liberty cell lists, since the kit gives the mean of its states as the cell's leakage. The ratio is that of cu_tapdecap_slice to sg13g2_decap_8.

| Figure | cu_tapdecap_slice, tt | sg13g2_decap_8, tt | Ratio, tt | cu_tapdecap_slice, ss | sg13g2_decap_8, ss | Ratio, ss |
|------|------|------|------|------|------|------|
| Leakage, largest state (pW) | 10120.5 | 791.2 | 12.79 | 2499.2 | 197.3 | 12.67 |
