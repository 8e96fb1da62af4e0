<!-- cu_tapdecap_slice.md : datasheet written by char/char.tcl, do not edit -->

# cu_tapdecap_slice Datasheet

## 1 Function

cu_tapdecap_slice is the VDDC filter slice, an always-on series PMOS from VDD to VDDC with MOS decoupling from VDDC and from VDD to VSS, fifty-four Metal2 tracks wide. The figures are those of the Liberty files, characterised by `make char` at tt and ss on the netlist of `signoff extract`. The corners are tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

## 2 Pins

The pins of the cell are given in the following table.

| Pin | Direction | Function |
|------|------|------|
| VDD | Supply | Power |
| VDDC | Supply | Power |
| VSS | Supply | Ground |

## 3 Area

The cell covers 97.98 um2, as its LEF gives it.

## 4 Leakage

The cell has no inputs, so its leakage power has a single state, drawn from every supply above ground. It was measured by `make char` at tt and ss and is given below.

| State | tt (pW) | ss (pW) |
|------|------|------|
| All | 10120.5 | 2499.2 |
