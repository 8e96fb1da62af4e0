<!-- cu_clkdrv_x4.md : datasheet written by char/datasheet.tcl, do not edit -->

# cu_clkdrv_x4 Datasheet

## 1 Function

cu_clkdrv_x4 is a two-stage clock buffer from VDDC that drives LCK for one 4-bit group, five Metal2 tracks wide. It is compared with sg13g2_buf_1 of the kit. Every figure of cu_clkdrv_x4 on this page comes from its LEF and the Liberty files of the run of `make char` at commit 988c4a6, and every figure of sg13g2_buf_1 from the kit's Liberty files of revision 0.1.4. The corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

## 2 Layout

The layout below is drawn by KLayout from build/gds/cu_clkdrv_x4.gds with the kit's layer properties. The cell is 2.40 um wide and 3.78 um high and covers 9.07 um2, against 7.26 um2 for sg13g2_buf_1.

![Layout of cu_clkdrv_x4, drawn by char/datasheet_picture.py](cu_clkdrv_x4.png)

## 3 Pins

The pins of the cell are given in the following table.

| Pin | Direction | Layer | Function |
|------|------|------|------|
| CK | Input | Metal3 | Drives LCK |
| LCK | Output | Metal3 | LCK = CK |
| VDDC | Supply | Metal3 | Power |
| VDD | Supply | Metal1 | Power |
| VSS | Supply | Metal1 | Ground |

## 4 Figures against the kit

The figures below are read at the reference point of the cell's grid, an input slew of 0.05 ns and a load of 0.004 pF. Between the points of a table the figure is interpolated linearly along the slew and then along the load, as a timing tool reads it. Energy is given as the sum of the rising and falling output, because the two libraries split it between the edges in different ways. The leakage is the largest of the states that a Liberty cell lists, since the kit gives the mean of its states as the cell's leakage. The ratio is that of cu_clkdrv_x4 to sg13g2_buf_1, given where both figures are positive.

| Figure | cu_clkdrv_x4, tt | sg13g2_buf_1, tt | Ratio, tt | cu_clkdrv_x4, ss | sg13g2_buf_1, ss | Ratio, ss |
|------|------|------|------|------|------|------|
| Delay, output rising (ps) | 67.0 | 71.9 | 0.93 | 95.9 | 104.6 | 0.92 |
| Delay, output falling (ps) | 100.8 | 73.4 | 1.37 | 151.5 | 106.0 | 1.43 |
| Input capacitance (fF) | 1.814 | 2.263 | 0.80 | 1.762 | 2.115 | 0.83 |
| Internal energy, rise plus fall (fJ) | 8.76 | 11.23 | 0.78 | 7.17 | 9.08 | 0.79 |
| Leakage, largest state (pW) | 83.2 | 114.0 | 0.73 | 489.5 | 569.0 | 0.86 |
