# Drawn group of the clock study

## 1 Contents

This folder holds the two cells of the drawn group as the clock study ran them, under names of their own. They are inputs of the study and no cells of the library. Together they form the extracted group against which specification section 11.3 calibrates the schematic copies. The cells are given in the following table.

| Cell | Taken from | Commit | Drawing |
|------|------------|--------|---------|
| cu_clkdrv_first | `layout/cu_clkdrv_x4.mag` and `cells/cu_clkdrv_x4.cdl` | 480be74 | Redrawn on the Metal3 tracks of the study, with a first stage of NMOS 0.30 um and PMOS 0.45 um |
| cu_dff4_first | `layout/cu_dff4_mb.mag` and `cells/cu_dff4_mb.cdl` | 6e4528a | First drawing, with two sets of three clock inverters and the LCK_N and LCK_P lines on Metal1 |

Each cell is renamed in its CDL. The layouts are unchanged, as a Magic layout takes its cell name from its file name. The driver's files were copied from commit 36b820b, where they are the same as at 480be74. Commit 5389392 resized the library's first stage to NMOS 0.45 um and PMOS 0.30 um, and the study keeps the driver that its figures were taken with.

## 2 Build

`make study` and `make test` write the GDS of each cell with `magic/gds.tcl` and extract it with `signoff extract` and `first_drawing.toml` into `build/clock_study/first_drawing/`.
