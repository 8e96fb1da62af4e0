<!-- cu_dff2_mb.md : datasheet written by char/char.tcl, do not edit -->

# cu_dff2_mb Datasheet

## 1 Function

cu_dff2_mb is a 2-bit flip-flop slice of two static master-slave bits behind one shared clock inverter from VDDC, twenty-eight Metal2 tracks wide. The figures are those of the Liberty files, characterised by `make char` at tt and ss on the netlist of `signoff extract`. The corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

## 2 Pins

The pins of the cell are given in the following table.

| Pin | Direction | Function |
|------|------|------|
| LCK | Input | Drives Q0, Q1 |
| D0 | Input | Data of Q0 |
| D1 | Input | Data of Q1 |
| CK | Input | Passes through, no function |
| Q0 | Output | Q0 = IQ0 |
| Q1 | Output | Q1 = IQ1 |
| VDD | Supply | Power |
| VDDC | Supply | Power |
| VSS | Supply | Ground |

## 3 Area

The cell covers 50.80 um2, as its LEF gives it.

## 4 Timing

The delays below were measured by `make char` at tt and ss with an input slew of 0.0966 ns, from the input's 50% point to the output's. A rising output is given as rise.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| LCK to Q0 | 0.001 | 138.7 | 176.8 | 204.6 | 252.4 |
| LCK to Q0 | 0.0125 | 185.7 | 223.6 | 281.5 | 325.4 |
| LCK to Q0 | 0.025 | 215.9 | 253.0 | 329.1 | 373.0 |
| LCK to Q0 | 0.05 | 268.4 | 298.8 | 411.6 | 448.6 |
| LCK to Q0 | 0.1 | 371.0 | 383.2 | 572.0 | 590.4 |
| LCK to Q1 | 0.001 | 138.2 | 176.7 | 203.8 | 252.3 |
| LCK to Q1 | 0.0125 | 185.3 | 223.6 | 280.6 | 325.4 |
| LCK to Q1 | 0.025 | 215.4 | 253.0 | 328.1 | 373.0 |
| LCK to Q1 | 0.05 | 267.9 | 298.7 | 410.6 | 448.7 |
| LCK to Q1 | 0.1 | 370.4 | 383.3 | 571.0 | 590.6 |

The output transitions from 20% to 80% of the supply, measured by `make char` at tt and ss at the same points, are given below.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| LCK to Q0 | 0.001 | 37.3 | 40.1 | 61.2 | 59.8 |
| LCK to Q0 | 0.0125 | 67.3 | 66.3 | 107.5 | 104.0 |
| LCK to Q0 | 0.025 | 95.3 | 86.7 | 149.8 | 139.7 |
| LCK to Q0 | 0.05 | 161.8 | 133.3 | 251.8 | 219.3 |
| LCK to Q0 | 0.1 | 306.7 | 240.3 | 475.4 | 400.3 |
| LCK to Q1 | 0.001 | 37.1 | 40.0 | 60.8 | 59.6 |
| LCK to Q1 | 0.0125 | 67.1 | 66.1 | 107.1 | 103.7 |
| LCK to Q1 | 0.025 | 95.1 | 86.5 | 149.4 | 139.4 |
| LCK to Q1 | 0.05 | 161.6 | 133.1 | 251.5 | 219.0 |
| LCK to Q1 | 0.1 | 306.6 | 240.2 | 475.2 | 400.1 |

## 5 Input capacitance

The capacitance of each input is its charge over the swing of the supply, measured by `make char` at tt and ss with an input slew of 0.0966 ns and 0.0125 pF on every output.

| Pin | Rise (fF), tt | Fall (fF), tt | Rise (fF), ss | Fall (fF), ss |
|------|------|------|------|------|
| LCK | 8.111 | 8.112 | 7.858 | 7.993 |
| D0 | 1.314 | 1.314 | 1.342 | 1.342 |
| D1 | 1.258 | 1.258 | 1.286 | 1.286 |
| CK | 1.171 | 1.171 | 1.171 | 1.171 |

## 6 Energy

### 6.1 Output edges

The internal energy of an edge is the supply voltage times the mean of the charge that the power pins draw and the charge that the ground pins return, less leakage and less half of the load's charge, as specification section 7.5 states. A clocked output's energy is that of its clock edge less the clock pin's own energy of section 6.2. It was measured by `make char` at tt and ss with an input slew of 0.0966 ns and 0.0125 pF of load.

| Arc | Rise (fJ), tt | Fall (fJ), tt | Rise (fJ), ss | Fall (fJ), ss |
|------|------|------|------|------|
| LCK to Q0 | 12.205 | 16.705 | 9.635 | 12.590 |
| LCK to Q1 | 12.032 | 16.543 | 9.481 | 12.466 |

### 6.2 Clock pin

The clock pin's own energy is that of each edge of LCK with the data held, so that no output moves, as the mean of the data held low and held high. It was measured by `make char` at tt and ss and is given below.

| Slew (ns) | Rise (fJ), tt | Fall (fJ), tt | Rise (fJ), ss | Fall (fJ), ss |
|------|------|------|------|------|
| 0.0186 | 7.116 | 5.223 | 5.846 | 4.375 |
| 0.0966 | 6.705 | 4.840 | 5.488 | 4.006 |
| 0.3294 | 6.946 | 5.140 | 5.407 | 3.948 |

## 7 Leakage

The leakage power in each input state is drawn from every source, the driver of each high input included. It was measured by `make char` at tt and ss and is given below. The Liberty files give the largest state as the cell's leakage.

| State | tt (pW) | ss (pW) |
|------|------|------|
| `!LCK&!D0&!D1&!CK` | 618.6 | 3053.9 |
| `!LCK&!D0&!D1&CK` | 618.6 | 3053.9 |
| `!LCK&!D0&D1&!CK` | 555.9 | 2707.2 |
| `!LCK&!D0&D1&CK` | 555.9 | 2707.2 |
| `!LCK&D0&!D1&!CK` | 555.9 | 2707.2 |
| `!LCK&D0&!D1&CK` | 555.9 | 2707.2 |
| `!LCK&D0&D1&!CK` | 493.2 | 2360.6 |
| `!LCK&D0&D1&CK` | 493.2 | 2360.6 |
| `LCK&!D0&!D1&!CK` | 672.4 | 3375.8 |
| `LCK&!D0&!D1&CK` | 672.4 | 3375.8 |
| `LCK&!D0&D1&!CK` | 603.4 | 3025.8 |
| `LCK&!D0&D1&CK` | 603.4 | 3025.8 |
| `LCK&D0&!D1&!CK` | 603.4 | 3025.8 |
| `LCK&D0&!D1&CK` | 603.4 | 3025.8 |
| `LCK&D0&D1&!CK` | 534.4 | 2675.8 |
| `LCK&D0&D1&CK` | 534.4 | 2675.8 |

## 8 Timing checks

Setup and hold were found by `make char` at tt and ss as the latest data edge, against LCK rising, that is still captured with at most 10% more clock-to-output delay. The table gives the largest value over both data edges and the clock and data slews of 0.05 and 0.2 ns. The Liberty files hold the full tables.

| Check | tt (ps) | ss (ps) |
|------|------|------|
| Setup of D0 | 337.9 | 402.3 |
| Hold of D0 | 21.5 | 39.1 |
| Setup of D1 | 337.9 | 402.3 |
| Hold of D1 | 21.5 | 44.9 |
| Pulse width of LCK, high | 130.1 | 201.7 |
| Pulse width of LCK, low | 194.2 | 292.1 |
