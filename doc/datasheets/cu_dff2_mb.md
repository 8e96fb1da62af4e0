<!-- cu_dff2_mb.md : datasheet written by char/char.tcl, do not edit -->

# cu_dff2_mb Datasheet

## 1 Function

cu_dff2_mb is a 2-bit flip-flop slice of two static master-slave bits behind one set of clock inverters from VDDC, thirty-four Metal2 tracks wide. The figures are those of the Liberty files, characterised by `make char` at tt and ss on the netlist of `signoff extract`. The corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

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

The cell covers 61.69 um2, as its LEF gives it.

## 4 Timing

The delays below were measured by `make char` at tt and ss with an input slew of 0.0966 ns, from the input's 50% point to the output's. A rising output is given as rise.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| LCK to Q0 | 0.001 | 223.4 | 280.2 | 346.2 | 437.7 |
| LCK to Q0 | 0.0125 | 268.5 | 346.2 | 418.9 | 545.1 |
| LCK to Q0 | 0.025 | 304.1 | 395.4 | 475.7 | 624.8 |
| LCK to Q0 | 0.05 | 366.2 | 463.1 | 574.6 | 736.3 |
| LCK to Q0 | 0.1 | 473.0 | 563.3 | 742.6 | 901.5 |
| LCK to Q1 | 0.001 | 217.9 | 273.9 | 336.5 | 426.4 |
| LCK to Q1 | 0.0125 | 262.7 | 340.2 | 408.8 | 534.2 |
| LCK to Q1 | 0.025 | 298.4 | 389.3 | 465.7 | 614.0 |
| LCK to Q1 | 0.05 | 360.3 | 455.9 | 564.3 | 723.5 |
| LCK to Q1 | 0.1 | 466.6 | 554.9 | 731.5 | 886.9 |

The output transitions from 20% to 80% of the supply, measured by `make char` at tt and ss at the same points, are given below.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| LCK to Q0 | 0.001 | 36.7 | 62.2 | 58.7 | 99.3 |
| LCK to Q0 | 0.0125 | 74.0 | 111.6 | 117.9 | 179.6 |
| LCK to Q0 | 0.025 | 112.2 | 144.3 | 177.9 | 234.4 |
| LCK to Q0 | 0.05 | 181.4 | 191.4 | 285.2 | 312.8 |
| LCK to Q0 | 0.1 | 318.9 | 283.4 | 496.5 | 466.5 |
| LCK to Q1 | 0.001 | 35.1 | 60.7 | 56.4 | 96.6 |
| LCK to Q1 | 0.0125 | 73.0 | 110.8 | 116.1 | 178.3 |
| LCK to Q1 | 0.025 | 111.1 | 142.7 | 176.5 | 231.8 |
| LCK to Q1 | 0.05 | 180.1 | 188.6 | 283.4 | 308.5 |
| LCK to Q1 | 0.1 | 317.6 | 280.6 | 494.4 | 462.1 |

## 5 Input capacitance

The capacitance of each input is its charge over the swing of the supply, measured by `make char` at tt and ss with an input slew of 0.0966 ns and 0.0125 pF on every output.

| Pin | Rise (fF), tt | Fall (fF), tt | Rise (fF), ss | Fall (fF), ss |
|------|------|------|------|------|
| LCK | 11.242 | 11.170 | 11.033 | 10.962 |
| D0 | 1.606 | 1.606 | 1.634 | 1.634 |
| D1 | 1.543 | 1.543 | 1.571 | 1.571 |
| CK | 4.421 | 4.421 | 4.421 | 4.421 |

## 6 Energy

The internal energy of each output edge is the energy drawn from the supplies less leakage and, on a rising output, less the load's C V squared. It was measured by `make char` at tt and ss with an input slew of 0.0966 ns and 0.0125 pF of load.

| Arc | Rise (fJ), tt | Fall (fJ), tt | Rise (fJ), ss | Fall (fJ), ss |
|------|------|------|------|------|
| LCK to Q0 | 34.239 | 33.988 | 28.009 | 27.753 |
| LCK to Q1 | 33.640 | 33.592 | 27.523 | 27.429 |

## 7 Leakage

The leakage power in each input state is drawn from every source, the driver of each high input included. It was measured by `make char` at tt and ss and is given below. The Liberty files give the largest state as the cell's leakage.

| State | tt (pW) | ss (pW) |
|------|------|------|
| `!LCK&!D0&!D1&!CK` | 563.1 | 2986.9 |
| `!LCK&!D0&!D1&CK` | 563.1 | 2986.9 |
| `!LCK&!D0&D1&!CK` | 506.4 | 2528.2 |
| `!LCK&!D0&D1&CK` | 506.4 | 2528.2 |
| `!LCK&D0&!D1&!CK` | 506.4 | 2528.2 |
| `!LCK&D0&!D1&CK` | 506.4 | 2528.2 |
| `!LCK&D0&D1&!CK` | 449.7 | 2069.5 |
| `!LCK&D0&D1&CK` | 449.7 | 2069.5 |
| `LCK&!D0&!D1&!CK` | 560.8 | 2977.2 |
| `LCK&!D0&!D1&CK` | 560.8 | 2977.2 |
| `LCK&!D0&D1&!CK` | 495.7 | 2474.4 |
| `LCK&!D0&D1&CK` | 495.7 | 2474.4 |
| `LCK&D0&!D1&!CK` | 495.7 | 2474.4 |
| `LCK&D0&!D1&CK` | 495.7 | 2474.4 |
| `LCK&D0&D1&!CK` | 430.5 | 1971.6 |
| `LCK&D0&D1&CK` | 430.5 | 1971.6 |

## 8 Timing checks

Setup and hold were found by `make char` at tt and ss as the latest data edge, against LCK rising, that is still captured with at most 10% more clock-to-output delay. The table gives the largest value over both data edges and the clock and data slews of 0.05 and 0.2 ns. The Liberty files hold the full tables.

| Check | tt (ps) | ss (ps) |
|------|------|------|
| Setup of D0 | 109.4 | 132.8 |
| Hold of D0 | 109.4 | 150.4 |
| Setup of D1 | 109.4 | 132.8 |
| Hold of D1 | 109.4 | 150.4 |
| Pulse width of LCK, high | 235.6 | 386.2 |
| Pulse width of LCK, low | 141.4 | 231.8 |
