<!-- cu_dff2_mb.md : datasheet written by char/datasheet.tcl, do not edit -->

# cu_dff2_mb Datasheet

## 1 Function

cu_dff2_mb is a 2-bit flip-flop slice of two static master-slave bits behind one shared clock inverter from VDDC, twenty-eight Metal2 tracks wide. Each of its 2 bits is compared with one sg13g2_dfrbp_1 of the kit. Every figure of cu_dff2_mb on this page comes from its LEF and the Liberty files of the run of `make char` at commit 988c4a6, and every figure of sg13g2_dfrbp_1 from the kit's Liberty files of revision 0.1.4. The corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

## 2 Layout

The layout below is drawn by KLayout from build/gds/cu_dff2_mb.gds with the kit's layer properties. The cell is 13.44 um wide and 3.78 um high and covers 50.80 um2, 25.40 um2 for each bit, against 52.62 um2 for sg13g2_dfrbp_1.

![Layout of cu_dff2_mb, drawn by char/datasheet_picture.py](cu_dff2_mb.png)

## 3 Pins

The pins of the cell are given in the following table.

| Pin | Direction | Layer | Function |
|------|------|------|------|
| LCK | Input | Metal3 | Clock, its rising edge stores D0 and D1 |
| D0 | Input | Metal2 | Data of Q0 |
| D1 | Input | Metal2 | Data of Q1 |
| CK | Input | Metal3 | Passes through, no arc |
| Q0 | Output | Metal2 | D0 stored at the rising edge of LCK |
| Q1 | Output | Metal2 | D1 stored at the rising edge of LCK |
| VDD | Supply | Metal1 | Power |
| VDDC | Supply | Metal3 | Power |
| VSS | Supply | Metal1 | Ground |

## 4 Figures against the kit

The figures below are read at the reference point of the cell's grid, an input slew of 0.0966 ns and a load of 0.0125 pF. Between the points of a table the figure is interpolated linearly along the slew and then along the load, as a timing tool reads it. Setup and hold are read with a clock and a data slew of 0.0966 ns, and each is the largest over the data inputs, as clock to Q is over the outputs. Capacitance, clock energy and leakage are given per bit, the cell's figure over its flip-flops. The leakage is the largest of the states that a Liberty cell lists, since the kit gives the mean of its states as the cell's leakage. The ratio is that of cu_dff2_mb to sg13g2_dfrbp_1, given where both figures are positive.

| Figure | cu_dff2_mb, tt | sg13g2_dfrbp_1, tt | Ratio, tt | cu_dff2_mb, ss | sg13g2_dfrbp_1, ss | Ratio, ss |
|------|------|------|------|------|------|------|
| Clock to Q, Q rising (ps) | 179.6 | 258.0 | 0.70 | 268.6 | 384.5 | 0.70 |
| Clock to Q, Q falling (ps) | 208.7 | 236.5 | 0.88 | 299.9 | 357.2 | 0.84 |
| Setup, D rising (ps) | 151.1 | 125.8 | 1.20 | 225.0 | 205.2 | 1.10 |
| Setup, D falling (ps) | 58.9 | 123.2 | 0.48 | 86.4 | 191.3 | 0.45 |
| Hold, D rising (ps) | -62.8 | -68.8 | n/a | -78.1 | -109.0 | n/a |
| Hold, D falling (ps) | 0.9 | -40.8 | n/a | 6.1 | -55.3 | n/a |
| Clock pin capacitance per bit (fF) | 4.917 | 2.796 | 1.76 | 4.868 | 2.614 | 1.86 |
| Clock energy per bit, rising edge, Q held (fJ) | 3.92 | 10.57 | 0.37 | 3.17 | 8.47 | 0.37 |
| Clock energy per bit, falling edge, Q held (fJ) | 2.40 | 15.37 | 0.16 | 2.02 | 12.87 | 0.16 |
| Leakage per bit, largest state (pW) | 255.7 | 652.1 | 0.39 | 1248.3 | 3177.0 | 0.39 |

The clock energy is the internal power of the clock pin at each edge. That of sg13g2_dfrbp_1 is the mean of the entries of CLK with the when `(!D * RESET_B * !Q * Q_N)` and `(D * RESET_B * Q * !Q_N)`, the states in which Q holds its level with the reset off. That of cu_dff2_mb is the mean of the entries of LCK with the when `D0&D1` and `!D0&!D1`, in which every data input is held at one level.
