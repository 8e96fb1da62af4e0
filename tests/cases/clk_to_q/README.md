# Cases of the clock-to-Q bench

The files in this folder are inputs of `tests/test_clk_to_q.tcl`. Each is the measure block of the output of `benches/clk_to_q.sp` at tt, as run by the test at commit 36b820b, with the change below.

| Case | Change | Outcome |
|------|--------|---------|
| measures.out | None | Every figure and delay read |
| delay_garbled.out | bank_rise2 is `4.44956Oe-10`, with the letter O | Error |
| delay_missing.out | The line of bank_fall3 is left out | Error |
| ratio_garbled.out | ratio is `1.3l131e+00`, with the letter l | Error |
| cut.out | The closing line of ngspice is left out | Error |

The other cases are copies of the bench that the test writes from its text into `build/tests/clk_to_q/`, so that each follows the bench when its cells are resized. They are listed in the table below with the outcome that the test requires.

| Copy | Change | Outcome |
|------|--------|---------|
| width_differs.sp | width_dff4 is one site of 0.48 um wider than the LEF of cu_dff4_mb | Error |
| width_garbled.sp | The last character of width_driver is the letter O | Error |
| sixteen_ss, sixteen_tt | ckit is replaced by fifteen more sg13g2_dfrbp_1 on ckk, each with D, reset and supply of the first and 30 fF on Q | kit_rise_ps and kit_fall_ps within 2% of the bench's |
| waves | Writes v(ck), each Q, v(lck) and v(x2.lck_n) with wrdata | Every delay within 0.5 ps of the waveforms, and each ratio that of the printed delays |
| planted | bank_rise1 measures Q1 falling, bank_fall2 starts at the second clock edge, and ratio_fall divides by kit_rise_ps | bank_rise1, bank_fall2, bank_rise_ps, bank_fall_ps, ratio_fall and ratio disagree with the waveforms of waves |
| heavy_q1, heavy_q2 | Q1 or Q2 carries 45 fF | That bit is the slowest, and bank_rise_ps and bank_fall_ps are its delays |
| kit_pulled_down | 4 kohm from qk to vss | ratio_fall leads by more than 5%, and ratio is ratio_fall |
| kit_pulled_up | 3 kohm from qk to vddk | ratio_rise leads by more than 5%, and ratio is ratio_rise |
| early_rise | An ideal source drives Q3, crossing half the supply 2 ps before the clock at the rising edge and 2 ps after it at the falling edge | ratio is 99 |
| early_fall | As early_rise with the edges the other way round | ratio is 99 |
| late | As early_rise with both edges 2 ps after the clock | ratio is the larger of ratio_rise and ratio_fall |
| kit_early | As early_rise on qk | ratio is 99 |
| no_ratio | The measure of ratio is left out | Error |
| data_held | D is held low, so that no Q has an edge to measure | Error |
