<!-- cu_dff4_mb.md : datasheet written by char/char.tcl, do not edit -->

# cu_dff4_mb Datasheet

## 1 Function

cu_dff4_mb is a 4-bit flip-flop slice of four static master-slave bits behind one shared clock inverter from VDDC, fifty-three Metal2 tracks wide. The figures are those of the Liberty files, characterised by `make char` at tt and ss on the netlist of `signoff extract`. The corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

## 2 Pins

The pins of the cell are given in the following table.

| Pin | Direction | Function |
|------|------|------|
| LCK | Input | Drives Q0, Q1, Q2, Q3 |
| D0 | Input | Data of Q0 |
| D1 | Input | Data of Q1 |
| D2 | Input | Data of Q2 |
| D3 | Input | Data of Q3 |
| CK | Input | Passes through, no function |
| Q0 | Output | Q0 = IQ0 |
| Q1 | Output | Q1 = IQ1 |
| Q2 | Output | Q2 = IQ2 |
| Q3 | Output | Q3 = IQ3 |
| VDD | Supply | Power |
| VDDC | Supply | Power |
| VSS | Supply | Ground |

## 3 Area

The cell covers 96.16 um2, as its LEF gives it.

## 4 Timing

The delays below were measured by `make char` at tt and ss with an input slew of 0.0966 ns, from the input's 50% point to the output's. A rising output is given as rise.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| LCK to Q0 | 0.001 | 139.4 | 207.2 | 205.5 | 304.2 |
| LCK to Q0 | 0.0125 | 185.9 | 253.8 | 281.5 | 377.0 |
| LCK to Q0 | 0.025 | 216.1 | 283.1 | 329.2 | 424.4 |
| LCK to Q0 | 0.05 | 268.7 | 328.8 | 411.7 | 500.0 |
| LCK to Q0 | 0.1 | 371.2 | 413.4 | 572.2 | 642.0 |
| LCK to Q1 | 0.001 | 139.1 | 207.2 | 205.0 | 304.3 |
| LCK to Q1 | 0.0125 | 185.4 | 253.8 | 280.5 | 377.0 |
| LCK to Q1 | 0.025 | 215.4 | 283.1 | 327.9 | 424.4 |
| LCK to Q1 | 0.05 | 267.9 | 328.7 | 410.4 | 499.9 |
| LCK to Q1 | 0.1 | 370.4 | 413.3 | 570.7 | 641.8 |
| LCK to Q2 | 0.001 | 139.2 | 207.3 | 205.2 | 304.4 |
| LCK to Q2 | 0.0125 | 185.3 | 253.6 | 280.4 | 376.8 |
| LCK to Q2 | 0.025 | 215.3 | 282.9 | 327.9 | 424.1 |
| LCK to Q2 | 0.05 | 267.9 | 328.7 | 410.4 | 499.8 |
| LCK to Q2 | 0.1 | 370.4 | 413.2 | 570.8 | 641.7 |
| LCK to Q3 | 0.001 | 139.0 | 207.1 | 204.8 | 304.1 |
| LCK to Q3 | 0.0125 | 185.5 | 253.8 | 280.6 | 377.1 |
| LCK to Q3 | 0.025 | 215.5 | 283.1 | 328.2 | 424.5 |
| LCK to Q3 | 0.05 | 268.1 | 328.9 | 410.7 | 500.1 |
| LCK to Q3 | 0.1 | 370.7 | 413.5 | 571.1 | 642.2 |

The output transitions from 20% to 80% of the supply, measured by `make char` at tt and ss at the same points, are given below.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| LCK to Q0 | 0.001 | 35.7 | 40.5 | 58.4 | 60.4 |
| LCK to Q0 | 0.0125 | 67.1 | 66.6 | 107.2 | 104.5 |
| LCK to Q0 | 0.025 | 95.4 | 86.9 | 149.9 | 140.0 |
| LCK to Q0 | 0.05 | 161.9 | 133.3 | 251.9 | 219.4 |
| LCK to Q0 | 0.1 | 306.7 | 240.3 | 475.5 | 400.3 |
| LCK to Q1 | 0.001 | 35.6 | 40.4 | 58.3 | 60.3 |
| LCK to Q1 | 0.0125 | 66.5 | 66.2 | 106.2 | 104.0 |
| LCK to Q1 | 0.025 | 94.9 | 86.6 | 149.0 | 139.5 |
| LCK to Q1 | 0.05 | 161.6 | 133.1 | 251.5 | 219.0 |
| LCK to Q1 | 0.1 | 306.7 | 240.3 | 475.4 | 400.2 |
| LCK to Q2 | 0.001 | 35.7 | 40.5 | 58.4 | 60.4 |
| LCK to Q2 | 0.0125 | 66.8 | 66.5 | 106.7 | 104.3 |
| LCK to Q2 | 0.025 | 94.9 | 86.5 | 149.1 | 139.4 |
| LCK to Q2 | 0.05 | 161.6 | 133.1 | 251.5 | 219.0 |
| LCK to Q2 | 0.1 | 306.6 | 240.2 | 475.2 | 400.1 |
| LCK to Q3 | 0.001 | 35.6 | 40.4 | 58.2 | 60.3 |
| LCK to Q3 | 0.0125 | 66.7 | 66.4 | 106.6 | 104.2 |
| LCK to Q3 | 0.025 | 95.0 | 86.7 | 149.3 | 139.6 |
| LCK to Q3 | 0.05 | 161.6 | 133.1 | 251.6 | 219.1 |
| LCK to Q3 | 0.1 | 306.6 | 240.2 | 475.3 | 400.1 |

## 5 Input capacitance

The capacitance of each input is its charge over the swing of the supply, measured by `make char` at tt and ss with an input slew of 0.0966 ns and 0.0125 pF on every output.

| Pin | Rise (fF), tt | Fall (fF), tt | Rise (fF), ss | Fall (fF), ss |
|------|------|------|------|------|
| LCK | 13.645 | 13.645 | 13.273 | 13.513 |
| D0 | 1.314 | 1.314 | 1.342 | 1.342 |
| D1 | 1.258 | 1.258 | 1.286 | 1.286 |
| D2 | 1.315 | 1.315 | 1.343 | 1.343 |
| D3 | 1.258 | 1.258 | 1.286 | 1.286 |
| CK | 2.246 | 2.246 | 2.246 | 2.246 |

## 6 Energy

### 6.1 Output edges

The internal energy of an edge is the supply voltage times the mean of the charge that the power pins draw and the charge that the ground pins return, less leakage and less half of the load's charge, as specification section 7.5 states. A clocked output's energy is that of its clock edge less the clock pin's own energy of section 6.2. It was measured by `make char` at tt and ss with an input slew of 0.0966 ns and 0.0125 pF of load.

| Arc | Rise (fJ), tt | Fall (fJ), tt | Rise (fJ), ss | Fall (fJ), ss |
|------|------|------|------|------|
| LCK to Q0 | 13.003 | 18.381 | 10.230 | 13.837 |
| LCK to Q1 | 12.937 | 18.259 | 10.168 | 13.740 |
| LCK to Q2 | 12.946 | 18.258 | 10.176 | 13.739 |
| LCK to Q3 | 12.763 | 18.236 | 10.024 | 13.725 |

### 6.2 Clock pin

The clock pin's own energy is that of each edge of LCK with the data held, so that no output moves, as the mean of the data held low and held high. It was measured by `make char` at tt and ss and is given below.

| Slew (ns) | Rise (fJ), tt | Fall (fJ), tt | Rise (fJ), ss | Fall (fJ), ss |
|------|------|------|------|------|
| 0.0186 | 13.172 | 9.413 | 10.689 | 7.775 |
| 0.0966 | 12.457 | 8.666 | 10.180 | 7.222 |
| 0.3294 | 12.293 | 8.616 | 9.803 | 6.890 |

## 7 Leakage

The leakage power in each input state is drawn from every source, the driver of each high input included. It was measured by `make char` at tt and ss and is given below. The Liberty files give the largest state as the cell's leakage.

| State | tt (pW) | ss (pW) |
|------|------|------|
| `!LCK&!D0&!D1&!D2&!D3&!CK` | 1205.1 | 5999.3 |
| `!LCK&!D0&!D1&!D2&!D3&CK` | 1205.1 | 5999.3 |
| `!LCK&!D0&!D1&!D2&D3&!CK` | 1142.4 | 5652.6 |
| `!LCK&!D0&!D1&!D2&D3&CK` | 1142.4 | 5652.6 |
| `!LCK&!D0&!D1&D2&!D3&!CK` | 1142.4 | 5652.6 |
| `!LCK&!D0&!D1&D2&!D3&CK` | 1142.4 | 5652.6 |
| `!LCK&!D0&!D1&D2&D3&!CK` | 1079.7 | 5305.9 |
| `!LCK&!D0&!D1&D2&D3&CK` | 1079.7 | 5305.9 |
| `!LCK&!D0&D1&!D2&!D3&!CK` | 1142.4 | 5652.6 |
| `!LCK&!D0&D1&!D2&!D3&CK` | 1142.4 | 5652.6 |
| `!LCK&!D0&D1&!D2&D3&!CK` | 1079.7 | 5305.9 |
| `!LCK&!D0&D1&!D2&D3&CK` | 1079.7 | 5305.9 |
| `!LCK&!D0&D1&D2&!D3&!CK` | 1079.7 | 5305.9 |
| `!LCK&!D0&D1&D2&!D3&CK` | 1079.7 | 5305.9 |
| `!LCK&!D0&D1&D2&D3&!CK` | 1017.1 | 4959.3 |
| `!LCK&!D0&D1&D2&D3&CK` | 1017.1 | 4959.3 |
| `!LCK&D0&!D1&!D2&!D3&!CK` | 1142.4 | 5652.6 |
| `!LCK&D0&!D1&!D2&!D3&CK` | 1142.4 | 5652.6 |
| `!LCK&D0&!D1&!D2&D3&!CK` | 1079.7 | 5305.9 |
| `!LCK&D0&!D1&!D2&D3&CK` | 1079.7 | 5305.9 |
| `!LCK&D0&!D1&D2&!D3&!CK` | 1079.7 | 5305.9 |
| `!LCK&D0&!D1&D2&!D3&CK` | 1079.7 | 5305.9 |
| `!LCK&D0&!D1&D2&D3&!CK` | 1017.1 | 4959.3 |
| `!LCK&D0&!D1&D2&D3&CK` | 1017.1 | 4959.3 |
| `!LCK&D0&D1&!D2&!D3&!CK` | 1079.7 | 5305.9 |
| `!LCK&D0&D1&!D2&!D3&CK` | 1079.7 | 5305.9 |
| `!LCK&D0&D1&!D2&D3&!CK` | 1017.1 | 4959.3 |
| `!LCK&D0&D1&!D2&D3&CK` | 1017.1 | 4959.3 |
| `!LCK&D0&D1&D2&!D3&!CK` | 1017.1 | 4959.3 |
| `!LCK&D0&D1&D2&!D3&CK` | 1017.1 | 4959.3 |
| `!LCK&D0&D1&D2&D3&!CK` | 954.4 | 4612.6 |
| `!LCK&D0&D1&D2&D3&CK` | 954.4 | 4612.6 |
| `LCK&!D0&!D1&!D2&!D3&!CK` | 1275.2 | 6327.1 |
| `LCK&!D0&!D1&!D2&!D3&CK` | 1275.2 | 6327.1 |
| `LCK&!D0&!D1&!D2&D3&!CK` | 1206.2 | 5977.1 |
| `LCK&!D0&!D1&!D2&D3&CK` | 1206.2 | 5977.1 |
| `LCK&!D0&!D1&D2&!D3&!CK` | 1206.2 | 5977.1 |
| `LCK&!D0&!D1&D2&!D3&CK` | 1206.2 | 5977.1 |
| `LCK&!D0&!D1&D2&D3&!CK` | 1137.1 | 5627.1 |
| `LCK&!D0&!D1&D2&D3&CK` | 1137.1 | 5627.1 |
| `LCK&!D0&D1&!D2&!D3&!CK` | 1206.2 | 5977.1 |
| `LCK&!D0&D1&!D2&!D3&CK` | 1206.2 | 5977.1 |
| `LCK&!D0&D1&!D2&D3&!CK` | 1137.1 | 5627.1 |
| `LCK&!D0&D1&!D2&D3&CK` | 1137.1 | 5627.1 |
| `LCK&!D0&D1&D2&!D3&!CK` | 1137.1 | 5627.1 |
| `LCK&!D0&D1&D2&!D3&CK` | 1137.1 | 5627.1 |
| `LCK&!D0&D1&D2&D3&!CK` | 1068.1 | 5277.1 |
| `LCK&!D0&D1&D2&D3&CK` | 1068.1 | 5277.1 |
| `LCK&D0&!D1&!D2&!D3&!CK` | 1206.2 | 5977.1 |
| `LCK&D0&!D1&!D2&!D3&CK` | 1206.2 | 5977.1 |
| `LCK&D0&!D1&!D2&D3&!CK` | 1137.1 | 5627.1 |
| `LCK&D0&!D1&!D2&D3&CK` | 1137.1 | 5627.1 |
| `LCK&D0&!D1&D2&!D3&!CK` | 1137.1 | 5627.1 |
| `LCK&D0&!D1&D2&!D3&CK` | 1137.1 | 5627.1 |
| `LCK&D0&!D1&D2&D3&!CK` | 1068.1 | 5277.1 |
| `LCK&D0&!D1&D2&D3&CK` | 1068.1 | 5277.1 |
| `LCK&D0&D1&!D2&!D3&!CK` | 1137.1 | 5627.1 |
| `LCK&D0&D1&!D2&!D3&CK` | 1137.1 | 5627.1 |
| `LCK&D0&D1&!D2&D3&!CK` | 1068.1 | 5277.1 |
| `LCK&D0&D1&!D2&D3&CK` | 1068.1 | 5277.1 |
| `LCK&D0&D1&D2&!D3&!CK` | 1068.1 | 5277.1 |
| `LCK&D0&D1&D2&!D3&CK` | 1068.1 | 5277.1 |
| `LCK&D0&D1&D2&D3&!CK` | 999.1 | 4927.1 |
| `LCK&D0&D1&D2&D3&CK` | 999.1 | 4927.1 |

## 8 Timing checks

Setup and hold were found by `make char` at tt and ss as the latest data edge, against LCK rising, that is still captured with at most 10% more clock-to-output delay. The table gives the largest value over both data edges and the clock and data slews of 0.05 and 0.2 ns. The Liberty files hold the full tables.

| Check | tt (ps) | ss (ps) |
|------|------|------|
| Setup of D0 | 337.9 | 402.3 |
| Hold of D0 | 39.1 | 68.4 |
| Setup of D1 | 337.9 | 402.3 |
| Hold of D1 | 44.9 | 74.2 |
| Setup of D2 | 337.9 | 402.3 |
| Hold of D2 | 39.1 | 68.4 |
| Setup of D3 | 337.9 | 402.3 |
| Hold of D3 | 44.9 | 74.2 |
| Pulse width of LCK, high | 145.2 | 224.3 |
| Pulse width of LCK, low | 194.2 | 295.8 |
