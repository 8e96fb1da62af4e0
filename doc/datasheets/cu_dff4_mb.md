<!-- cu_dff4_mb.md : datasheet written by char/char.tcl, do not edit -->

# cu_dff4_mb Datasheet

## 1 Function

cu_dff4_mb is a 4-bit flip-flop slice of four static master-slave bits between two sets of clock inverters from VDDC, sixty-eight Metal2 tracks wide. The figures are those of the Liberty files, characterised by `make char` at tt and ss on the netlist of `signoff extract`. The corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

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

The cell covers 123.38 um2, as its LEF gives it.

## 4 Timing

The delays below were measured by `make char` at tt and ss with an input slew of 0.0966 ns, from the input's 50% point to the output's. A rising output is given as rise.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| LCK to Q0 | 0.001 | 231.3 | 289.8 | 359.1 | 453.7 |
| LCK to Q0 | 0.0125 | 276.3 | 355.7 | 431.8 | 561.0 |
| LCK to Q0 | 0.025 | 312.0 | 404.9 | 488.7 | 640.8 |
| LCK to Q0 | 0.05 | 374.1 | 472.8 | 587.7 | 752.4 |
| LCK to Q0 | 0.1 | 480.9 | 573.0 | 755.7 | 917.6 |
| LCK to Q1 | 0.001 | 231.3 | 289.8 | 359.1 | 453.7 |
| LCK to Q1 | 0.0125 | 276.3 | 355.7 | 431.8 | 561.0 |
| LCK to Q1 | 0.025 | 312.0 | 404.9 | 488.7 | 640.8 |
| LCK to Q1 | 0.05 | 374.1 | 472.7 | 587.6 | 752.3 |
| LCK to Q1 | 0.1 | 480.9 | 573.0 | 755.7 | 917.6 |
| LCK to Q2 | 0.001 | 231.3 | 289.8 | 359.1 | 453.7 |
| LCK to Q2 | 0.0125 | 276.3 | 355.7 | 431.8 | 561.0 |
| LCK to Q2 | 0.025 | 312.0 | 404.9 | 488.7 | 640.8 |
| LCK to Q2 | 0.05 | 374.1 | 472.7 | 587.6 | 752.3 |
| LCK to Q2 | 0.1 | 480.9 | 573.0 | 755.7 | 917.6 |
| LCK to Q3 | 0.001 | 231.2 | 290.0 | 359.0 | 454.0 |
| LCK to Q3 | 0.0125 | 276.2 | 356.0 | 431.6 | 561.4 |
| LCK to Q3 | 0.025 | 311.8 | 405.2 | 488.5 | 641.3 |
| LCK to Q3 | 0.05 | 373.9 | 473.1 | 587.4 | 752.9 |
| LCK to Q3 | 0.1 | 480.6 | 573.4 | 755.3 | 918.2 |

The output transitions from 20% to 80% of the supply, measured by `make char` at tt and ss at the same points, are given below.

| Arc | Load (pF) | Rise (ps), tt | Fall (ps), tt | Rise (ps), ss | Fall (ps), ss |
|------|------|------|------|------|------|
| LCK to Q0 | 0.001 | 36.6 | 62.1 | 58.9 | 99.4 |
| LCK to Q0 | 0.0125 | 74.1 | 111.6 | 118.0 | 179.7 |
| LCK to Q0 | 0.025 | 112.1 | 144.5 | 178.0 | 234.7 |
| LCK to Q0 | 0.05 | 181.4 | 191.4 | 285.3 | 313.0 |
| LCK to Q0 | 0.1 | 318.9 | 283.4 | 496.6 | 466.5 |
| LCK to Q1 | 0.001 | 36.6 | 62.1 | 58.9 | 99.4 |
| LCK to Q1 | 0.0125 | 74.1 | 111.6 | 118.0 | 179.7 |
| LCK to Q1 | 0.025 | 112.1 | 144.5 | 178.0 | 234.7 |
| LCK to Q1 | 0.05 | 181.4 | 191.4 | 285.3 | 313.0 |
| LCK to Q1 | 0.1 | 318.9 | 283.4 | 496.6 | 466.5 |
| LCK to Q2 | 0.001 | 36.6 | 62.1 | 58.9 | 99.4 |
| LCK to Q2 | 0.0125 | 74.1 | 111.6 | 118.0 | 179.7 |
| LCK to Q2 | 0.025 | 112.1 | 144.5 | 178.0 | 234.7 |
| LCK to Q2 | 0.05 | 181.4 | 191.4 | 285.3 | 313.0 |
| LCK to Q2 | 0.1 | 318.9 | 283.4 | 496.6 | 466.5 |
| LCK to Q3 | 0.001 | 36.6 | 62.1 | 58.9 | 99.4 |
| LCK to Q3 | 0.0125 | 74.1 | 111.6 | 118.0 | 179.7 |
| LCK to Q3 | 0.025 | 112.2 | 144.4 | 178.1 | 234.6 |
| LCK to Q3 | 0.05 | 181.5 | 191.3 | 285.4 | 312.8 |
| LCK to Q3 | 0.1 | 319.0 | 283.4 | 496.7 | 466.4 |

## 5 Input capacitance

The capacitance of each input is its charge over the swing of the supply, measured by `make char` at tt and ss with an input slew of 0.0966 ns and 0.0125 pF on every output.

| Pin | Rise (fF), tt | Fall (fF), tt | Rise (fF), ss | Fall (fF), ss |
|------|------|------|------|------|
| LCK | 22.482 | 22.336 | 22.065 | 21.919 |
| D0 | 1.606 | 1.606 | 1.634 | 1.634 |
| D1 | 1.541 | 1.541 | 1.569 | 1.569 |
| D2 | 1.541 | 1.541 | 1.569 | 1.569 |
| D3 | 1.542 | 1.542 | 1.570 | 1.570 |
| CK | 8.844 | 8.844 | 8.844 | 8.844 |

## 6 Energy

The internal energy of each output edge is the energy drawn from the supplies less leakage and, on a rising output, less the load's C V squared. It was measured by `make char` at tt and ss with an input slew of 0.0966 ns and 0.0125 pF of load.

| Arc | Rise (fJ), tt | Fall (fJ), tt | Rise (fJ), ss | Fall (fJ), ss |
|------|------|------|------|------|
| LCK to Q0 | 65.440 | 65.170 | 53.730 | 53.448 |
| LCK to Q1 | 65.446 | 65.170 | 53.736 | 53.448 |
| LCK to Q2 | 65.446 | 65.170 | 53.736 | 53.448 |
| LCK to Q3 | 65.282 | 65.179 | 53.602 | 53.456 |

## 7 Leakage

The leakage power in each input state is drawn from every source, the driver of each high input included. It was measured by `make char` at tt and ss and is given below. The Liberty files give the largest state as the cell's leakage.

| State | tt (pW) | ss (pW) |
|------|------|------|
| `!LCK&!D0&!D1&!D2&!D3&!CK` | 1126.2 | 5973.8 |
| `!LCK&!D0&!D1&!D2&!D3&CK` | 1126.2 | 5973.8 |
| `!LCK&!D0&!D1&!D2&D3&!CK` | 1069.5 | 5515.0 |
| `!LCK&!D0&!D1&!D2&D3&CK` | 1069.5 | 5515.0 |
| `!LCK&!D0&!D1&D2&!D3&!CK` | 1069.5 | 5515.0 |
| `!LCK&!D0&!D1&D2&!D3&CK` | 1069.5 | 5515.0 |
| `!LCK&!D0&!D1&D2&D3&!CK` | 1012.8 | 5056.3 |
| `!LCK&!D0&!D1&D2&D3&CK` | 1012.8 | 5056.3 |
| `!LCK&!D0&D1&!D2&!D3&!CK` | 1069.5 | 5515.0 |
| `!LCK&!D0&D1&!D2&!D3&CK` | 1069.5 | 5515.0 |
| `!LCK&!D0&D1&!D2&D3&!CK` | 1012.8 | 5056.3 |
| `!LCK&!D0&D1&!D2&D3&CK` | 1012.8 | 5056.3 |
| `!LCK&!D0&D1&D2&!D3&!CK` | 1012.8 | 5056.3 |
| `!LCK&!D0&D1&D2&!D3&CK` | 1012.8 | 5056.3 |
| `!LCK&!D0&D1&D2&D3&!CK` | 956.1 | 4597.6 |
| `!LCK&!D0&D1&D2&D3&CK` | 956.1 | 4597.6 |
| `!LCK&D0&!D1&!D2&!D3&!CK` | 1069.5 | 5515.0 |
| `!LCK&D0&!D1&!D2&!D3&CK` | 1069.5 | 5515.0 |
| `!LCK&D0&!D1&!D2&D3&!CK` | 1012.8 | 5056.3 |
| `!LCK&D0&!D1&!D2&D3&CK` | 1012.8 | 5056.3 |
| `!LCK&D0&!D1&D2&!D3&!CK` | 1012.8 | 5056.3 |
| `!LCK&D0&!D1&D2&!D3&CK` | 1012.8 | 5056.3 |
| `!LCK&D0&!D1&D2&D3&!CK` | 956.1 | 4597.6 |
| `!LCK&D0&!D1&D2&D3&CK` | 956.1 | 4597.6 |
| `!LCK&D0&D1&!D2&!D3&!CK` | 1012.8 | 5056.3 |
| `!LCK&D0&D1&!D2&!D3&CK` | 1012.8 | 5056.3 |
| `!LCK&D0&D1&!D2&D3&!CK` | 956.1 | 4597.6 |
| `!LCK&D0&D1&!D2&D3&CK` | 956.1 | 4597.6 |
| `!LCK&D0&D1&D2&!D3&!CK` | 956.1 | 4597.6 |
| `!LCK&D0&D1&D2&!D3&CK` | 956.1 | 4597.6 |
| `!LCK&D0&D1&D2&D3&!CK` | 899.5 | 4138.9 |
| `!LCK&D0&D1&D2&D3&CK` | 899.5 | 4138.9 |
| `LCK&!D0&!D1&!D2&!D3&!CK` | 1121.6 | 5954.4 |
| `LCK&!D0&!D1&!D2&!D3&CK` | 1121.6 | 5954.4 |
| `LCK&!D0&!D1&!D2&D3&!CK` | 1056.4 | 5451.6 |
| `LCK&!D0&!D1&!D2&D3&CK` | 1056.4 | 5451.6 |
| `LCK&!D0&!D1&D2&!D3&!CK` | 1056.4 | 5451.6 |
| `LCK&!D0&!D1&D2&!D3&CK` | 1056.4 | 5451.6 |
| `LCK&!D0&!D1&D2&D3&!CK` | 991.3 | 4948.8 |
| `LCK&!D0&!D1&D2&D3&CK` | 991.3 | 4948.8 |
| `LCK&!D0&D1&!D2&!D3&!CK` | 1056.4 | 5451.6 |
| `LCK&!D0&D1&!D2&!D3&CK` | 1056.4 | 5451.6 |
| `LCK&!D0&D1&!D2&D3&!CK` | 991.3 | 4948.8 |
| `LCK&!D0&D1&!D2&D3&CK` | 991.3 | 4948.8 |
| `LCK&!D0&D1&D2&!D3&!CK` | 991.3 | 4948.8 |
| `LCK&!D0&D1&D2&!D3&CK` | 991.3 | 4948.8 |
| `LCK&!D0&D1&D2&D3&!CK` | 926.1 | 4446.1 |
| `LCK&!D0&D1&D2&D3&CK` | 926.1 | 4446.1 |
| `LCK&D0&!D1&!D2&!D3&!CK` | 1056.4 | 5451.6 |
| `LCK&D0&!D1&!D2&!D3&CK` | 1056.4 | 5451.6 |
| `LCK&D0&!D1&!D2&D3&!CK` | 991.3 | 4948.8 |
| `LCK&D0&!D1&!D2&D3&CK` | 991.3 | 4948.8 |
| `LCK&D0&!D1&D2&!D3&!CK` | 991.3 | 4948.8 |
| `LCK&D0&!D1&D2&!D3&CK` | 991.3 | 4948.8 |
| `LCK&D0&!D1&D2&D3&!CK` | 926.1 | 4446.1 |
| `LCK&D0&!D1&D2&D3&CK` | 926.1 | 4446.1 |
| `LCK&D0&D1&!D2&!D3&!CK` | 991.3 | 4948.8 |
| `LCK&D0&D1&!D2&!D3&CK` | 991.3 | 4948.8 |
| `LCK&D0&D1&!D2&D3&!CK` | 926.1 | 4446.1 |
| `LCK&D0&D1&!D2&D3&CK` | 926.1 | 4446.1 |
| `LCK&D0&D1&D2&!D3&!CK` | 926.1 | 4446.1 |
| `LCK&D0&D1&D2&!D3&CK` | 926.1 | 4446.1 |
| `LCK&D0&D1&D2&D3&!CK` | 861.0 | 3943.3 |
| `LCK&D0&D1&D2&D3&CK` | 861.0 | 3943.3 |

## 8 Timing checks

Setup and hold were found by `make char` at tt and ss as the latest data edge, against LCK rising, that is still captured with at most 10% more clock-to-output delay. The table gives the largest value over both data edges and the clock and data slews of 0.05 and 0.2 ns. The Liberty files hold the full tables.

| Check | tt (ps) | ss (ps) |
|------|------|------|
| Setup of D0 | 103.5 | 121.1 |
| Hold of D0 | 115.2 | 156.2 |
| Setup of D1 | 103.5 | 121.1 |
| Hold of D1 | 115.2 | 156.2 |
| Setup of D2 | 103.5 | 121.1 |
| Hold of D2 | 115.2 | 156.2 |
| Setup of D3 | 103.5 | 121.1 |
| Hold of D3 | 115.2 | 156.2 |
| Pulse width of LCK, high | 243.1 | 401.3 |
| Pulse width of LCK, low | 152.7 | 246.9 |
