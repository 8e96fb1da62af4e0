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

The delays below were measured by `make char` at tt and ss with an input slew of 0.05 ns, from the input's 50% point to the output's. A rising output is given as rise.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| LCK to Q0 | 0.001 | 203.1 | 259.4 | 324.2 | 415.9 |
| LCK to Q0 | 0.0125 | 248.2 | 325.4 | 396.9 | 523.3 |
| LCK to Q0 | 0.025 | 283.9 | 374.6 | 453.8 | 603.1 |
| LCK to Q0 | 0.05 | 345.9 | 442.3 | 552.7 | 714.6 |
| LCK to Q0 | 0.1 | 452.8 | 542.6 | 720.7 | 879.8 |
| LCK to Q1 | 0.001 | 197.6 | 253.1 | 314.6 | 404.6 |
| LCK to Q1 | 0.0125 | 242.5 | 319.4 | 386.9 | 512.4 |
| LCK to Q1 | 0.025 | 278.1 | 368.6 | 443.8 | 592.2 |
| LCK to Q1 | 0.05 | 340.0 | 435.1 | 542.4 | 701.7 |
| LCK to Q1 | 0.1 | 446.3 | 534.2 | 709.6 | 865.1 |

The output transitions from 20% to 80% of the supply, measured by `make char` at tt and ss at the same points, are given below.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| LCK to Q0 | 0.001 | 36.9 | 62.0 | 59.1 | 99.5 |
| LCK to Q0 | 0.0125 | 74.1 | 111.5 | 117.8 | 179.6 |
| LCK to Q0 | 0.025 | 112.2 | 144.4 | 177.8 | 234.4 |
| LCK to Q0 | 0.05 | 181.4 | 191.4 | 285.2 | 312.8 |
| LCK to Q0 | 0.1 | 318.9 | 283.4 | 496.5 | 466.5 |
| LCK to Q1 | 0.001 | 35.2 | 60.7 | 56.5 | 96.7 |
| LCK to Q1 | 0.0125 | 72.8 | 110.8 | 116.0 | 178.3 |
| LCK to Q1 | 0.025 | 111.1 | 142.7 | 176.5 | 231.8 |
| LCK to Q1 | 0.05 | 180.2 | 188.6 | 283.4 | 308.5 |
| LCK to Q1 | 0.1 | 317.6 | 280.6 | 494.4 | 462.1 |

## 5 Input capacitance

The capacitance of each input is its charge over the swing of the supply, measured by `make char` at tt and ss with an input slew of 0.05 ns and 0.0125 pF on every output.

| Pin | Rise (fF), tt | Fall (fF), tt | Rise (fF), ss | Fall (fF), ss |
|------|------|------|------|------|
| LCK | 11.241 | 11.171 | 11.033 | 10.962 |
| D0 | 5.859 | 5.952 | 5.813 | 5.909 |
| D1 | 5.800 | 5.888 | 5.756 | 5.845 |
| CK | 4.421 | 4.421 | 4.421 | 4.421 |

## 6 Energy

The internal energy of each output edge is the energy drawn from the supplies less leakage and, on a rising output, less the load's C V squared. It was measured by `make char` at tt and ss with an input slew of 0.05 ns and 0.0125 pF of load.

| Arc | Rise (fJ), tt | Fall (fJ), tt | Rise (fJ), ss | Fall (fJ), ss |
|------|------|------|------|------|
| LCK to Q0 | 34.894 | 34.638 | 28.231 | 27.991 |
| LCK to Q1 | 34.295 | 34.241 | 27.747 | 27.662 |

## 7 Leakage

The leakage power in each input state is drawn from every source, the driver of each high input included. It was measured by `make char` at tt and ss and is given below. The Liberty files give the largest state as the cell's leakage.

| State | tt (pW) | ss (pW) |
|------|------|------|
| `!LCK&!D0&!D1&!CK` | 484.0 | 2310.8 |
| `!LCK&!D0&!D1&CK` | 484.0 | 2310.8 |
| `!LCK&!D0&D1&!CK` | 549.3 | 2753.9 |
| `!LCK&!D0&D1&CK` | 549.3 | 2753.9 |
| `!LCK&D0&!D1&!CK` | 549.3 | 2753.9 |
| `!LCK&D0&!D1&CK` | 549.3 | 2753.9 |
| `!LCK&D0&D1&!CK` | 614.6 | 3197.0 |
| `!LCK&D0&D1&CK` | 614.6 | 3197.0 |
| `LCK&!D0&!D1&!CK` | 560.8 | 2977.2 |
| `LCK&!D0&!D1&CK` | 560.8 | 2977.2 |
| `LCK&!D0&D1&!CK` | 582.3 | 3060.2 |
| `LCK&!D0&D1&CK` | 582.3 | 3060.2 |
| `LCK&D0&!D1&!CK` | 582.3 | 3060.2 |
| `LCK&D0&!D1&CK` | 582.3 | 3060.2 |
| `LCK&D0&D1&!CK` | 430.5 | 3143.2 |
| `LCK&D0&D1&CK` | 430.5 | 3143.2 |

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
