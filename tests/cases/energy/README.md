# Cases of the energy test

The files in this folder are inputs of `tests/test_energy.tcl`. The test writes its other inputs, the hand-made currents and waveform files of the clock session, into `build/tests/energy/` as it runs.

## Files

| File | Content | Use |
|------|---------|-----|
| tables.lib | Hand-written cell cu_tick with the faults listed below | Cases of the Liberty reader |
| old_typ.lib | The typical Liberty file that char/char.tcl wrote at commit 4654f94, cut to cu_inv_x1 and cu_dff2_mb | The behaviour before the convention of specification section 7.5 |
| slices.v | One cu_dff2_mb and one cu_dff4_mb, each in a module of its own | OpenSTA's power report |

## Liberty reader

The tables of tables.lib and the outcome of reading each are given in the following table.

| Table | Content | Outcome |
|-------|---------|---------|
| CK rise_power | 0.003, 0.0031 and 0.0035 pJ at three slews | Read |
| CK fall_power | Two values for three slews | Error |
| D | No internal power | Error |
| Q rise_power | A value written `0.00x2` | Error |
| Q fall_power | 0.001 and 0.002 pJ, then 0.003 and 0.004 pJ | Read |

## Behaviour before the convention

In old_typ.lib the falling output of cu_inv_x1 is negative at 15 of its 25 grid points, the first being -0.000519025 pJ, so the split check must refuse it. The LCK pin of cu_dff2_mb carries no internal power, so the clock check must refuse it, and OpenSTA's report of a clocked cu_dff2_mb with its data still gives no internal power.
