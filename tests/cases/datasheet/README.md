Cases of the datasheet writer

The test flip-flop cu_dfft has two bits on the clock LCK, a plan that gives its description and a LEF of 4.00 um by 3.78 um (15.12 um2). Its Liberty files in lib/ give each table a grid of three slews (0.02, 0.1 and 0.3 ns) by three loads (0.001, 0.01 and 0.1 pF), so the reference point of 0.1 ns and 0.01 pF is the middle point of each table. Unlike the drawn cells before their clock energy was characterised, LCK has an internal power table by slew.

The stand-in for the kit's Liberty files in kit/ holds sg13g2_dfrbp_1 with tables of two points, slews of 0.02 and 0.34 ns and loads of 0.001 and 0.019 pF. At the reference point the slew weight is 0.25 and the load weight 0.5. The cell also holds a Q_N arc of 1 ns, a recovery check on RESET_B, an internal power entry of CLK whose `when` leaves Q changing and one without a `when`, all of which the datasheet must pass over.

The figures are worked in the table below. Setup and hold of cu_dfft are read at 0.1 ns on a grid of 0.05 and 0.2 ns, a weight of 1/3 along each index.

| Figure | cu_dfft, tt | Kit, tt | cu_dfft, ss | Kit, ss |
|--------|-------------|---------|-------------|---------|
| Clock to Q, Q rising (ps) | 150 of Q0, Q1 140 | 200 + 0.25 x 400 = 300 | 270 of Q1, Q0 250 | 300 |
| Clock to Q, Q falling (ps) | 180 of Q0, Q1 170 | 200 | 300 of Q1, Q0 280 | 200 |
| Setup, D rising (ps) | 100 + 100/3 + 200/3 = 200 of D0, D1 150 | 80 + 0.25 x 80 = 100 | 250 of D1, D0 200 | 100 |
| Setup, D falling (ps) | 40 of D1, D0 30 | 60 | 50 of D0, D1 30 | 60 |
| Hold, D rising (ps) | -40 of D1, D0 -100 | -50 | -40 | -50 |
| Hold, D falling (ps) | 20 of D0, D1 10 | 40 | 20 | 40 |
| Clock pin capacitance per bit (fF) | 4 / 2 = 2 | 3 | 3.6 / 2 = 1.8 | 3 |
| Clock energy per bit, rising edge (fJ) | 12 / 2 = 6 | (11 + 13) / 2 = 12 | 10 / 2 = 5 | 12 |
| Clock energy per bit, falling edge (fJ) | 8 / 2 = 4 | (10 + 20) / 2 = 15 | 6 / 2 = 3 | 15 |
| Leakage per bit, largest state (pW) | 300 / 2 = 150 | 600 | 1000 / 2 = 500 | 600 |

The kit's clock energies are the means of its entries with the `when` of Q held low and Q held high, 10 and 14 fJ and 12 and 16 fJ by slew on the rising edge.

The case `datasheet/clock_levels` replaces the plain group of LCK in the typical file with the groups of `clock_levels.txt`, in which the data held high gives 20 fJ and held low 10 fJ on the rising edge at 0.1 ns. The page's figure is their mean, 15 / 2 = 7.5 fJ per bit, and the ratio to the kit is 7.5 / 12 = 0.625.
