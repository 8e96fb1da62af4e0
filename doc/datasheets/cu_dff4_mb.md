<!-- cu_dff4_mb.md : datasheet written by char/datasheet.tcl, do not edit -->

# cu_dff4_mb Datasheet

## 1 Function

cu_dff4_mb is a 4-bit flip-flop slice of four static master-slave bits behind one shared clock inverter from VDDC, fifty-three Metal2 tracks wide. Each of its 4 bits is compared with one sg13g2_dfrbp_1 of the kit. Every figure of cu_dff4_mb on this page comes from its LEF and the Liberty files of the run of `make char` at commit 988c4a6, and every figure of sg13g2_dfrbp_1 from the kit's Liberty files of revision 0.1.4. The corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

## 2 Layout

The layout below is drawn by KLayout from build/gds/cu_dff4_mb.gds with the kit's layer properties. The cell is 25.44 um wide and 3.78 um high and covers 96.16 um2, 24.04 um2 for each bit, against 52.62 um2 for sg13g2_dfrbp_1.

![Layout of cu_dff4_mb, drawn by char/datasheet_picture.py](cu_dff4_mb.png)

## 3 Pins

The pins of the cell are given in the following table.

| Pin | Direction | Layer | Function |
|------|------|------|------|
| LCK | Input | Metal3 | Clock, its rising edge stores D0, D1, D2 and D3 |
| D0 | Input | Metal2 | Data of Q0 |
| D1 | Input | Metal2 | Data of Q1 |
| D2 | Input | Metal2 | Data of Q2 |
| D3 | Input | Metal2 | Data of Q3 |
| CK | Input | Metal3 | Passes through, no arc |
| Q0 | Output | Metal2 | D0 stored at the rising edge of LCK |
| Q1 | Output | Metal2 | D1 stored at the rising edge of LCK |
| Q2 | Output | Metal2 | D2 stored at the rising edge of LCK |
| Q3 | Output | Metal2 | D3 stored at the rising edge of LCK |
| VDD | Supply | Metal1 | Power |
| VDDC | Supply | Metal3 | Power |
| VSS | Supply | Metal1 | Ground |

## 4 Figures against the kit

The figures below are read at the reference point of the cell's grid, an input slew of 0.0966 ns and a load of 0.0125 pF. Between the points of a table the figure is interpolated linearly along the slew and then along the load, as a timing tool reads it. Setup and hold are read with a clock and a data slew of 0.0966 ns, and each is the largest over the data inputs, as clock to Q is over the outputs. Capacitance, clock energy and leakage are given per bit, the cell's figure over its flip-flops. The leakage is the largest of the states that a Liberty cell lists, since the kit gives the mean of its states as the cell's leakage. The ratio is that of cu_dff4_mb to sg13g2_dfrbp_1, given where both figures are positive.

| Figure | cu_dff4_mb, tt | sg13g2_dfrbp_1, tt | Ratio, tt | cu_dff4_mb, ss | sg13g2_dfrbp_1, ss | Ratio, ss |
|------|------|------|------|------|------|------|
| Clock to Q, Q rising (ps) | 180.0 | 258.0 | 0.70 | 268.5 | 384.5 | 0.70 |
| Clock to Q, Q falling (ps) | 228.1 | 236.5 | 0.96 | 331.4 | 357.2 | 0.93 |
| Setup, D rising (ps) | 153.5 | 125.8 | 1.22 | 231.5 | 205.2 | 1.13 |
| Setup, D falling (ps) | 45.4 | 123.2 | 0.37 | 68.3 | 191.3 | 0.36 |
| Hold, D rising (ps) | -73.7 | -68.8 | n/a | -101.4 | -109.0 | n/a |
| Hold, D falling (ps) | 18.1 | -40.8 | n/a | 25.8 | -55.3 | n/a |
| Clock pin capacitance per bit (fF) | 4.119 | 2.796 | 1.47 | 4.100 | 2.614 | 1.57 |
| Clock energy per bit, rising edge, Q held (fJ) | 3.56 | 10.57 | 0.34 | 2.90 | 8.47 | 0.34 |
| Clock energy per bit, falling edge, Q held (fJ) | 2.12 | 15.37 | 0.14 | 1.79 | 12.87 | 0.14 |
| Leakage per bit, largest state (pW) | 235.0 | 652.1 | 0.36 | 1141.6 | 3177.0 | 0.36 |

The clock energy is the internal power of the clock pin at each edge. That of sg13g2_dfrbp_1 is the mean of the entries of CLK with the when `(!D * RESET_B * !Q * Q_N)` and `(D * RESET_B * Q * !Q_N)`, the states in which Q holds its level with the reset off. That of cu_dff4_mb is the mean of the entries of LCK with the when `D0&D1&D2&D3` and `!D0&!D1&!D2&!D3`, in which every data input is held at one level.
