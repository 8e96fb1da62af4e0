<!-- cu_inv_x1.md : datasheet written by char/datasheet.tcl, do not edit -->

# cu_inv_x1 Datasheet

## 1 Function

cu_inv_x1 is an inverter of one PMOS over one NMOS, three CoreSite sites wide. It is compared with sg13g2_inv_1 of the kit. Every figure of cu_inv_x1 on this page comes from its LEF and the Liberty files of the run of `make char` at commit 988c4a6, and every figure of sg13g2_inv_1 from the kit's Liberty files of revision 0.1.4. The corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

## 2 Layout

The layout below is drawn by KLayout from build/gds/cu_inv_x1.gds with the kit's layer properties. The cell is 1.44 um wide and 3.78 um high and covers 5.44 um2, against 5.44 um2 for sg13g2_inv_1.

![Layout of cu_inv_x1, drawn by char/datasheet_picture.py](cu_inv_x1.png)

## 3 Pins

The pins of the cell are given in the following table.

| Pin | Direction | Layer | Function |
|------|------|------|------|
| A | Input | Metal1 | Drives Y |
| Y | Output | Metal1 | Y = !A |
| VDD | Supply | Metal1 | Power |
| VSS | Supply | Metal1 | Ground |

## 4 Figures against the kit

The figures below are read at the reference point of the cell's grid, an input slew of 0.0966 ns and a load of 0.0234 pF. Between the points of a table the figure is interpolated linearly along the slew and then along the load, as a timing tool reads it. Energy is given as the sum of the rising and falling output, because the two libraries split it between the edges in different ways. The leakage is the largest of the states that a Liberty cell lists, since the kit gives the mean of its states as the cell's leakage. The ratio is that of cu_inv_x1 to sg13g2_inv_1, given where both figures are positive.

| Figure | cu_inv_x1, tt | sg13g2_inv_1, tt | Ratio, tt | cu_inv_x1, ss | sg13g2_inv_1, ss | Ratio, ss |
|------|------|------|------|------|------|------|
| Delay, output rising (ps) | 123.3 | 127.4 | 0.97 | 171.7 | 172.2 | 1.00 |
| Delay, output falling (ps) | 112.3 | 117.8 | 0.95 | 159.7 | 162.2 | 0.98 |
| Input capacitance (fF) | 2.837 | 2.867 | 0.99 | 2.732 | 2.703 | 1.01 |
| Internal energy, rise plus fall (fJ) | 3.23 | 3.46 | 0.93 | 2.75 | 2.97 | 0.92 |
| Leakage, largest state (pW) | 69.7 | 82.5 | 0.84 | 424.5 | 477.8 | 0.89 |
