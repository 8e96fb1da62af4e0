<!-- cu_inv_x1.md : datasheet written by char/char.tcl, do not edit -->

# cu_inv_x1 Datasheet

## 1 Function

cu_inv_x1 is an inverter of one PMOS over one NMOS, three CoreSite sites wide. The figures are those of the Liberty files, characterised by `make char` at tt and ss on the netlist of `signoff extract`. The corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

## 2 Pins

The pins of the cell are given in the following table.

| Pin | Direction | Function |
|------|------|------|
| A | Input | Drives Y |
| Y | Output | Y = !A |
| VDD | Supply | Power |
| VSS | Supply | Ground |

## 3 Area

The cell covers 5.44 um2, as its LEF gives it.

## 4 Timing

The delays below were measured by `make char` at tt and ss with an input slew of 0.0966 ns, from the input's 50% point to the output's. A rising output is given as rise.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| A to Y | 0.001 | 40.8 | 41.0 | 56.2 | 55.8 |
| A to Y | 0.0234 | 123.3 | 112.3 | 171.7 | 159.7 |
| A to Y | 0.0648 | 251.1 | 218.6 | 371.5 | 338.0 |
| A to Y | 0.18 | 605.7 | 514.0 | 926.4 | 833.3 |
| A to Y | 0.3 | 974.8 | 821.5 | 1504.3 | 1349.1 |

The output transitions from 20% to 80% of the supply, measured by `make char` at tt and ss at the same points, are given below.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| A to Y | 0.001 | 29.6 | 25.8 | 34.3 | 30.5 |
| A to Y | 0.0234 | 112.3 | 88.1 | 173.2 | 145.3 |
| A to Y | 0.0648 | 296.7 | 231.2 | 458.7 | 384.8 |
| A to Y | 0.18 | 810.8 | 631.8 | 1252.9 | 1051.2 |
| A to Y | 0.3 | 1346.3 | 1049.2 | 2080.2 | 1745.4 |

## 5 Input capacitance

The capacitance of each input is its charge over the swing of the supply, measured by `make char` at tt and ss with an input slew of 0.0966 ns and 0.0234 pF on every output.

| Pin | Rise (fF), tt | Fall (fF), tt | Rise (fF), ss | Fall (fF), ss |
|------|------|------|------|------|
| A | 2.836 | 2.837 | 2.732 | 2.733 |

## 6 Energy

### 6.1 Output edges

The internal energy of an edge is the supply voltage times the mean of the charge that the power pins draw and the charge that the ground pins return, less leakage and less half of the load's charge, as specification section 7.5 states. It was measured by `make char` at tt and ss with an input slew of 0.0966 ns and 0.0234 pF of load.

| Arc | Rise (fJ), tt | Fall (fJ), tt | Rise (fJ), ss | Fall (fJ), ss |
|------|------|------|------|------|
| A to Y | 1.555 | 1.678 | 1.316 | 1.428 |

## 7 Leakage

The leakage power in each input state is drawn from every source, the driver of each high input included. It was measured by `make char` at tt and ss and is given below. The Liberty files give the largest state as the cell's leakage.

| State | tt (pW) | ss (pW) |
|------|------|------|
| `!A` | 32.1 | 108.5 |
| `A` | 69.7 | 424.5 |
