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
| LCK to Q0 | 0.001 | 203.0 | 259.6 | 324.6 | 416.4 |
| LCK to Q0 | 0.0125 | 248.0 | 325.6 | 397.2 | 523.8 |
| LCK to Q0 | 0.025 | 283.6 | 374.9 | 454.1 | 603.7 |
| LCK to Q0 | 0.05 | 345.7 | 442.6 | 553.0 | 715.0 |
| LCK to Q0 | 0.1 | 452.5 | 542.8 | 721.0 | 880.2 |
| LCK to Q1 | 0.001 | 197.5 | 253.3 | 314.9 | 405.0 |
| LCK to Q1 | 0.0125 | 242.2 | 319.6 | 387.1 | 512.9 |
| LCK to Q1 | 0.025 | 277.8 | 368.9 | 444.0 | 592.8 |
| LCK to Q1 | 0.05 | 339.8 | 435.3 | 542.7 | 702.2 |
| LCK to Q1 | 0.1 | 446.1 | 534.3 | 709.9 | 865.5 |

The output transitions from 20% to 80% of the supply, measured by `make char` at tt and ss at the same points, are given below.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| LCK to Q0 | 0.001 | 35.5 | 61.6 | 58.1 | 99.1 |
| LCK to Q0 | 0.0125 | 73.3 | 111.2 | 117.4 | 179.4 |
| LCK to Q0 | 0.025 | 111.7 | 144.0 | 177.6 | 234.2 |
| LCK to Q0 | 0.05 | 181.1 | 191.0 | 285.1 | 312.7 |
| LCK to Q0 | 0.1 | 318.7 | 283.2 | 496.4 | 466.3 |
| LCK to Q1 | 0.001 | 34.0 | 60.1 | 55.7 | 96.4 |
| LCK to Q1 | 0.0125 | 72.2 | 110.5 | 115.6 | 178.1 |
| LCK to Q1 | 0.025 | 110.8 | 142.4 | 176.2 | 231.6 |
| LCK to Q1 | 0.05 | 180.0 | 188.3 | 283.2 | 308.3 |
| LCK to Q1 | 0.1 | 317.4 | 280.4 | 494.2 | 461.9 |

## 5 Input capacitance

The capacitance of each input is its charge over the swing of the supply, measured by `make char` at tt and ss with an input slew of 0.05 ns and 0.0125 pF on every output.

| Pin | Rise (fF), tt | Fall (fF), tt | Rise (fF), ss | Fall (fF), ss |
|------|------|------|------|------|
| LCK | 11.241 | 11.171 | 11.033 | 10.962 |
| D0 | 5.861 | 5.952 | 5.816 | 5.909 |
| D1 | 5.803 | 5.888 | 5.760 | 5.845 |
| CK | 4.421 | 4.421 | 4.421 | 4.421 |

## 6 Energy

The internal energy of each output edge is the energy drawn from the supplies less leakage and, on a rising output, less the load's C V squared. It was measured by `make char` at tt and ss with an input slew of 0.05 ns and 0.0125 pF of load.

| Arc | Rise (fJ), tt | Fall (fJ), tt | Rise (fJ), ss | Fall (fJ), ss |
|------|------|------|------|------|
| LCK to Q0 | 34.798 | 34.580 | 28.272 | 28.037 |
| LCK to Q1 | 34.202 | 34.176 | 27.788 | 27.707 |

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
| Setup of D0 | 109.4 | 127.0 |
| Hold of D0 | 109.4 | 156.2 |
| Setup of D1 | 109.4 | 127.0 |
| Hold of D1 | 109.4 | 150.4 |
| Pulse width of LCK, high | 235.6 | 386.2 |
| Pulse width of LCK, low | 141.4 | 231.8 |
