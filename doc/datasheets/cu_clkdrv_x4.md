<!-- cu_clkdrv_x4.md : datasheet written by char/char.tcl, do not edit -->

# cu_clkdrv_x4 Datasheet

## 1 Function

cu_clkdrv_x4 is a two-stage clock buffer from VDDC that drives LCK for one 4-bit group, five Metal2 tracks wide. The figures are those of the Liberty files, characterised by `make char` at tt and ss on the netlist of `signoff extract`. The corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

## 2 Pins

The pins of the cell are given in the following table.

| Pin | Direction | Function |
|------|------|------|
| CK | Input | Drives LCK |
| LCK | Output | LCK = CK |
| VDDC | Supply | Power |
| VDD | Supply | Power |
| VSS | Supply | Ground |

## 3 Area

The cell covers 9.07 um2, as its LEF gives it.

## 4 Timing

The delays below were measured by `make char` at tt and ss with an input slew of 0.05 ns, from the input's 50% point to the output's. A rising output is given as rise.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| CK to LCK | 0.002 | 69.8 | 75.7 | 102.2 | 109.5 |
| CK to LCK | 0.004 | 76.8 | 82.4 | 113.1 | 120.4 |
| CK to LCK | 0.008 | 89.8 | 94.3 | 133.5 | 139.8 |
| CK to LCK | 0.016 | 114.9 | 115.9 | 172.8 | 175.6 |
| CK to LCK | 0.032 | 164.5 | 157.5 | 250.3 | 245.1 |

The output transitions from 20% to 80% of the supply, measured by `make char` at tt and ss at the same points, are given below.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| CK to LCK | 0.002 | 21.7 | 21.4 | 34.4 | 34.6 |
| CK to LCK | 0.004 | 29.9 | 27.9 | 47.1 | 45.4 |
| CK to LCK | 0.008 | 47.0 | 41.0 | 73.5 | 67.2 |
| CK to LCK | 0.016 | 82.2 | 67.7 | 127.9 | 112.0 |
| CK to LCK | 0.032 | 153.4 | 122.6 | 237.9 | 203.6 |

## 5 Input capacitance

The capacitance of each input is its charge over the swing of the supply, measured by `make char` at tt and ss with an input slew of 0.05 ns and 0.004 pF on every output.

| Pin | Rise (fF), tt | Fall (fF), tt | Rise (fF), ss | Fall (fF), ss |
|------|------|------|------|------|
| CK | 1.740 | 1.741 | 1.691 | 1.692 |

## 6 Energy

### 6.1 Output edges

The internal energy of an edge is the supply voltage times the mean of the charge that the power pins draw and the charge that the ground pins return, less leakage and less half of the load's charge, as specification section 7.5 states. It was measured by `make char` at tt and ss with an input slew of 0.05 ns and 0.004 pF of load.

| Arc | Rise (fJ), tt | Fall (fJ), tt | Rise (fJ), ss | Fall (fJ), ss |
|------|------|------|------|------|
| CK to LCK | 4.580 | 4.142 | 3.746 | 3.403 |

## 7 Leakage

The leakage power in each input state is drawn from every source, the driver of each high input included. It was measured by `make char` at tt and ss and is given below. The Liberty files give the largest state as the cell's leakage.

| State | tt (pW) | ss (pW) |
|------|------|------|
| `!CK` | 81.9 | 463.5 |
| `CK` | 63.7 | 290.1 |
