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
| CK to LCK | 0.002 | 73.6 | 80.1 | 108.8 | 116.8 |
| CK to LCK | 0.004 | 80.6 | 86.9 | 119.8 | 127.7 |
| CK to LCK | 0.008 | 93.6 | 98.7 | 140.1 | 147.1 |
| CK to LCK | 0.016 | 118.6 | 120.3 | 179.2 | 182.8 |
| CK to LCK | 0.032 | 168.0 | 161.8 | 256.4 | 252.1 |

The output transitions from 20% to 80% of the supply, measured by `make char` at tt and ss at the same points, are given below.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| CK to LCK | 0.002 | 23.1 | 22.8 | 36.6 | 36.8 |
| CK to LCK | 0.004 | 31.3 | 29.3 | 49.3 | 47.6 |
| CK to LCK | 0.008 | 48.3 | 42.3 | 75.6 | 69.3 |
| CK to LCK | 0.016 | 83.4 | 68.9 | 129.8 | 113.9 |
| CK to LCK | 0.032 | 154.6 | 123.6 | 239.7 | 205.3 |

## 5 Input capacitance

The capacitance of each input is its charge over the swing of the supply, measured by `make char` at tt and ss with an input slew of 0.05 ns and 0.004 pF on every output.

| Pin | Rise (fF), tt | Fall (fF), tt | Rise (fF), ss | Fall (fF), ss |
|------|------|------|------|------|
| CK | 2.026 | 2.027 | 1.978 | 1.978 |

## 6 Energy

The internal energy of each output edge is the energy drawn from the supplies less leakage and, on a rising output, less the load's C V squared. It was measured by `make char` at tt and ss with an input slew of 0.05 ns and 0.004 pF of load.

| Arc | Rise (fJ), tt | Fall (fJ), tt | Rise (fJ), ss | Fall (fJ), ss |
|------|------|------|------|------|
| CK to LCK | 3.341 | 6.366 | 2.786 | 5.188 |

## 7 Leakage

The leakage power in each input state is drawn from every source, the driver of each high input included. It was measured by `make char` at tt and ss and is given below. The Liberty files give the largest state as the cell's leakage.

| State | tt (pW) | ss (pW) |
|------|------|------|
| `!CK` | 81.9 | 463.5 |
| `CK` | 63.7 | 290.1 |
