# cutclock-regbank

## 1 Description

The cutclock library is a set of custom cells for the IHP SG13G2 process. The capture register bank of a radar receiver is tiled from its slices, and it must latch its bus with less clock energy and a smaller supply-current spike per edge than sixteen kit flip-flops. The plan is `doc/specification.md`, and the findings of its design review are tracked in `doc/design_review.rst`.

## 2 Cells

The table below gives the state of each cell. A cell is signed off only when no row of `signoff/pending` names it.

| Cell | Function | Kind | State |
|------|----------|------|-------|
| cu_inv_x1 | Inverter | Row cell on CoreSite | Drawn, DRC, LVS, LEF, logic, Liberty and arcs clean |
| cu_clkdrv_x4 | Local clock driver of a 4-bit group | Slice | Drawn on the chosen clock network with the first stage of the clock-to-Q repair, DRC, LVS, LEF, logic, Liberty and arcs clean |
| cu_dff2_mb | 2-bit D flip-flop | Slice | Drawn on the chosen clock network with the repaired bit, DRC, LVS, LEF, logic, Liberty and arcs clean |
| cu_dff4_mb | 4-bit D flip-flop | Slice | Drawn on the chosen clock network with the repaired bit, DRC, LVS, LEF, logic, Liberty and arcs clean, group clock to Q within 1.25 of the kit flip-flop, race bench held at six corners, phase skew and clock charge over their limits |
| cu_tapdecap_slice | Well taps, VDDC filter and decoupling | Slice | Drawn on the chosen clock network's tracks, DRC, LVS, LEF and Liberty clean, decap rows met by its bench |
| cu_dffr4_mb | 4-bit D flip-flop with reset | Slice | Not drawn |
| cu_dffe4_mb | 4-bit D flip-flop with clock enable | Slice | Not drawn |
| cu_latch4_mb | 4-bit latch | Slice | Not drawn |
| cu_fill_slice | Filler slice | Slice | Not drawn |
| cu_end_slice | Bank boundary slice | Slice | Not drawn |
| cu_bank16 | 16-bit capture bank | Hard macro | Not tiled |

## 3 Usage

The library is built and checked from the repository root with the two commands below.

| Command | Action |
|---------|--------|
| `make` | Builds every view into `build/`, characterises the cells, places and routes the block and runs `signoff run signoff/cutclock.toml` |
| `make check` | Builds, characterises and routes as `make` does, extracts every cell again with klayout-pex, writes the datasheets, then runs the project's tests, the whole `signoff run`, the `signoff run` of `signoff/corners.toml`, the two-way LVS, the check of the pending rows, the extraction comparison and the area check of `check/cell_area.tcl`, and prints the time of each step |

`make char` alone runs the characteriser, on as many workers as the machine has cores unless `WORKERS` is given. `make block` alone runs OpenROAD-flow-scripts on the capture-control block in `block/`, with the same number of cores, into `build/block/`. `make venv` creates the Python 3.12 environment of klayout-pex in `build/venv-kpex/`, and `make kpex` writes the klayout-pex netlists into `build/kpex/`. `make datasheets` writes the one-page datasheet of each cell, with its layout picture, into `build/datasheets/`. `make update` copies the rebuilt LEF, Liberty and Verilog files over the committed ones after a change to a layout or a plan, and then rewrites the datasheets and pictures in `doc/datasheets/` from them. `make study` reruns the clock study of specification section 11 and copies its two reports into `benches/clock_study/`. It takes about ten minutes on 8 workers and is not part of `make check`. `make step` characterises the library twice, with the chosen largest time steps and with every one halved, and copies its report into `char/`. It is not part of `make check` either. `tclsh tests/run.tcl test_NAME.tcl` runs the named test files alone, once the netlists that they read are built. CI runs `.ci/run`, which installs what is missing, creates that environment, calls `make check` and prints `signoff/pending`.

## 4 Sign-off

The machine's `signoff` command is the sign-off of the library and a tool that the project needs. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures, each of which stands with its reason in `signoff/pending`, and no release is cut while that file holds a row. The limits of the specification are in `signoff/cutclock.limits.toml`, which is a locked copy and is never edited here. A second configuration, `signoff/corners.toml`, runs the race bench of the 4-bit group at the six corners of the clock study, which have no Liberty files, and `make corners` runs it.

## 5 Required tools

The tools below are used as installed on the machine, except klayout-pex. `.ci/run` installs the Debian packages tcl, tcllib and patch when they are missing, and klayout-pex 0.6.12 from PyPI into a virtual environment of the machine's Python 3.12 under `build/`.

| Tool | Use |
|------|-----|
| signoff | Sign-off of every cell |
| Magic with the kit's technology file | GDS and LEF from the hand-drawn layouts |
| KLayout and the kit's `run_lvs.py` | Second LVS verdict of each cell, and the layout pictures of the datasheets |
| klayout-pex 0.6.12, with the machine's Python 3.12 | Second extraction of each cell, for the extraction comparison |
| ngspice with the kit's PSP models | Benches and characterisation |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys, OpenROAD and KLayout | Placement and routing of the block |
| tclsh with tcllib | Tests and project checks |
| IHP SG13G2 process kit under `$PDK_ROOT` | Models, rule decks and reference cells |

No named package is replaced by another.

## 6 Repository layout

Each folder holds one kind of file.

| Folder | Contents |
|--------|----------|
| layout/ | Hand-placed Magic cells |
| cells/ | Hand-written CDL schematics |
| char/ | Characteriser, with one plan per cell in char/cells/, and the datasheet writer |
| block/ | OpenROAD-flow-scripts design of the routed block |
| verilog/, lef/, lib/ | Committed views |
| magic/ | Magic batch scripts for GDS and LEF |
| check/ | Project checks |
| extract/ | Second extraction of each cell by klayout-pex |
| benches/ | SPICE benches, and the clock study's test lines, group copies and benches in benches/clock_study/ |
| signoff/ | signoff configuration, locked limits and the pending list |
| tests/ | Project tests, own cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | Specification, design review table, and the datasheets with their pictures |
| .ci/run | CI entry point |
