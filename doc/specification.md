# cutclock Library Specification

## 1 Scope

This document specifies the cells of the cutclock library for IHP SG13G2, the template they are drawn to and the benches that judge them. The limits of the specification are held in `signoff/cutclock.limits.toml`, a locked file, and are referred to here by row name only. Rows that the project adds are in `signoff/cutclock.toml`. Items that are not met or not built yet are listed in `signoff/pending`.

## 2 Operating conditions

All devices are thin-oxide `sg13_lv_nmos` and `sg13_lv_pmos`. The corners below are signed off, with supply and temperature as the locked limits file gives them. They match the kit's Liberty corners of the same names.

| Corner | Models | Liberty file |
|--------|--------|--------------|
| tt | mos_tt | lib/cutclock_typ_1p20V_25C.lib |
| ss | mos_ss | lib/cutclock_slow_1p08V_125C.lib |

The Liberty files are written by the characteriser of section 7 and hold every characterised cell. They are the `lib` entries of the corners in `signoff/cutclock.toml`.

## 3 Cell template

Every cell of the library is drawn to the template below, so that row cells sit in the kit's CoreSite rows and slices tile side by side without routing. Row cells are placed by the flow beside kit cells. Slices are tiled into the bank and carry the bank's clock and quiet supply on Metal3. The values were drawn in cu_inv_x1, cu_clkdrv_x4, cu_dff2_mb, cu_dff4_mb and cu_tapdecap_slice and are read from the GDS that `magic/gds.tcl` writes. Coordinates are in um from the cell origin at its lower left corner, W is the cell width, and the last column names the cells that each row binds.

| Item | Value | Cells |
|------|-------|-------|
| Height | 3.78 um, one CoreSite row | All |
| Width | A whole number of 0.48 um sites, each of which is one Metal2 track | All |
| VSS rail | Metal1 from y = -0.22 to 0.22, across the whole width | All |
| VDD rail | Metal1 from y = 3.56 to 4.00, across the whole width | All |
| NWell | From y = 1.75 to 4.17 and from x = -0.24 to W + 0.24 | All |
| pSD, tap band | From y = -0.18 to 0.18 and from x = -0.07 to W + 0.07 | All |
| pSD, PMOS band | From y = 1.76 to 3.60 and from x = -0.07 to W + 0.07 | All |
| nSD | Not drawn, as n+ Activ is Activ outside pSD | All |
| Substrate tap | `psubdiff` from y = -0.15 to 0.15, across the whole width | All |
| NWell tap | `nsubdiff` from y = 3.63 to 3.93, across the whole width | All |
| Tap contacts | 0.16 um squares centred on y = 0 and y = 3.78, at x = 0.24 + k x 0.48 | All |
| Side clearance | Shapes that do not continue across a side stay 0.11 um from it on Activ, Metal2 and Metal3, and 0.09 um on GatPoly and Metal1 | All |
| Row cell pins and LEF | Metal1 pins labelled in the top cell, LEF CLASS CORE, SITE CoreSite, SYMMETRY X Y | Row cells |
| Slice LEF | CLASS BLOCK, SYMMETRY X Y, each pin on its top layer only, other metal as OBS | Slices |
| CK | Metal3 from y = 0.32 to 0.52, on the 0.42 um track, across the whole width | Slices |
| LCK | Metal3 from y = 1.58 to 1.78, on the 1.68 um track, from the output stage of cu_clkdrv_x4 to the last bit of the flip-flop slice after it | Slices |
| LCK_N | Metal3 from y = 2.42 to 2.62, on the 2.52 um track, from the shared inverter to the last bit | Flip-flop slices |
| VDDC | Metal3 from y = 3.14 to 3.58, 0.44 um wide and centred on the 3.36 um track, across the whole width | Slices |
| Metal3 use | CK, LCK, LCK_N and VDDC only, with the tracks at 0.84, 1.26, 2.10 and 2.94 um empty and internal wiring on Metal1 and Metal2 | Slices |
| Metal4 and above | Not drawn in slices, and free for the bank's Metal5 power straps | Slices |
| Control region | 3 Metal2 tracks at the left end, holding the shared clock inverter | Flip-flop slices |
| Bit pair | 25 Metal2 tracks, 12.00 um, with the first bit mirrored about the pair's shared clock stubs | Flip-flop slices |
| D pin | Metal2, 0.20 um wide, from the bit's NMOS contacts at y = 0.46 to the top edge, centred 5.28 um (first bit) or 6.72 um (second bit) from the pair's left edge | Flip-flop slices |
| Q pin | Metal2, 0.20 um wide, from the bottom edge to the bit's PMOS contacts at y = 3.18, centred 1.44 um (first bit) or 10.56 um (second bit) from the pair's left edge | Flip-flop slices |
| EN pin | Metal2, 0.20 um wide, centred 0.48 um from the left edge of the control region, from y = 3.00 to the top edge | cu_dffe4_mb |
| RB pin | Metal2, 0.20 um wide, centred 0.96 um from the left edge of the control region, from y = 3.00 to the top edge | cu_dffr4_mb |

Magic writes pSD only as a halo around P+ diffusion. The two pSD bands are therefore given as the cell property MASKHINTS_PSD, and their extent is read from the written GDS. The bands reach past both cell sides so that the pSD of neighbours merges, because a gap narrower than the pSD.b space is a rule violation. The tap contacts lie on the site grid so that rows sharing a rail put them exactly on top of each other. The side clearance is half the spacing rule of each layer, so that two cells that abut keep the full space between them.

The Metal3 tracks are those of the technology LEF, 0.42 um apart from y = 0, so that CK, LCK, LCK_N and VDDC stay on router tracks wherever a row places a slice. They are the tracks that the clock study of section 11.6 chose. CK runs on the lowest track with the two tracks above it empty, and one empty track lies between the two phases. The track at y = 0 is not used, as its wire would cross the bottom edge, and the wide VDDC closes the track at 2.94 um.

Every pin centre on Metal2 lies on the 0.48 um grid of the site, which is the grid of the block's Metal2 tracks of section 8. The D and Q pins are the Metal2 straps that join each bit's NMOS and PMOS contacts, and they run on to the top and the bottom edge. The two D pins of a pair lie near its middle, where the pair's master gates take their clock stubs, and the Q pins near its ends.

## 4 Cells

### 4.1 cu_inv_x1

cu_inv_x1 is an inverter after the method of CMOS Inverter Design Using KLayout, section 5.3 Layout Phase. One PMOS stands over one NMOS with a shared poly gate, and the cell is three sites wide. Its devices are listed in the table below.

| Device | Model | W (um) | L (um) | Source | Drain |
|--------|-------|--------|--------|--------|-------|
| MN0 | sg13_lv_nmos | 0.64 | 0.13 | VSS | Y |
| MP0 | sg13_lv_pmos | 1.00 | 0.13 | VDD | Y |

The PMOS is 1.56 times as wide as the NMOS, so that the rise and fall delays differ by less than 20% at tt. The pins are given in the following table.

| Pin | Direction | Layer | Function |
|-----|-----------|-------|----------|
| A | Input | Metal1 | Data input |
| Y | Output | Metal1 | Y = !A |
| VDD | Supply | Metal1 rail | 1.2 V nominal |
| VSS | Ground | Metal1 rail | 0 V |

The figures below come from `signoff run signoff/cutclock.toml` (area and wiring) and from `signoff sim signoff/cutclock.toml inverter` at each corner (delays), which simulates the kit's sg13g2_inv_1 beside the cell. The delays are taken at half the supply with a 50 ps input ramp and 5 fF on the output. Gate area is the sum of W times L over the devices on A, and the kit cell's area and gate area are taken from its LEF and CDL.

| Figure | cu_inv_x1, tt | sg13g2_inv_1, tt | cu_inv_x1, ss | sg13g2_inv_1, ss |
|--------|---------------|------------------|---------------|------------------|
| Area (um2) | 5.44 | 5.44 | | |
| Gate area on A (um2) | 0.213 | 0.242 | | |
| Extracted wiring capacitance (fF) | 0.89 | | | |
| Fall delay (ps) | 34.4 | 32.0 | 49.0 | 44.9 |
| Rise delay (ps) | 37.3 | 35.5 | 52.2 | 49.3 |
| Rise over fall | 1.09 | 1.11 | 1.07 | 1.10 |

The cell loads its input with 12% less gate than the kit's inverter and is 5% to 9% slower into 5 fF. The `original` check finds that the cell differs from every kit cell.

The Liberty figures of the cell are compared in the next table with those of sg13g2_inv_1 in the kit's Liberty files of the same corners. Both are taken at an input slew of 0.0966 ns and a load of 0.0234 pF, a point of both grids. The cell's figures come from `make char`. Its full tables are in the Liberty files, and its one-page datasheet is `doc/datasheets/cu_inv_x1.md`. Energy is given as the sum of the rising and falling output, because the two libraries split it between the edges in different ways. The kit gives the mean of its states as the cell's leakage, and this library the largest, so both states are listed.

| Figure | cu_inv_x1, tt | sg13g2_inv_1, tt | cu_inv_x1, ss | sg13g2_inv_1, ss |
|--------|---------------|------------------|---------------|------------------|
| Rise delay (ps) | 123.3 | 127.4 | 171.7 | 172.2 |
| Fall delay (ps) | 112.3 | 117.9 | 159.7 | 162.2 |
| Rise transition (ps) | 112.3 | 110.2 | 173.2 | 159.3 |
| Fall transition (ps) | 88.1 | 88.9 | 145.3 | 131.6 |
| Input capacitance (fF) | 2.837 | 2.867 | 2.732 | 2.703 |
| Internal energy, rise plus fall (fJ) | 3.233 | 3.464 | 2.744 | 2.973 |
| Leakage with A low (pW) | 32.1 | 43.5 | 108.5 | 135.3 |
| Leakage with A high (pW) | 69.7 | 82.5 | 424.5 | 477.8 |

### 4.2 cu_clkdrv_x4

cu_clkdrv_x4 is the local clock driver of one 4-bit group and the first slice of the bank. Two inverters in series take CK from its Metal3 track and drive LCK, which starts in this slice and leaves at its right side. Both stages run from VDDC, and their PMOS bodies lie in the NWell, which is tied to VDD by the tap strip. The two stages share one diffusion strip in each half, with their sources joined between the gates. CK reaches the first gate through a via stack and a poly contact below the first stage's NMOS, so that only its own pads lie under the empty tracks above CK. The slice is five sites wide. Its devices are listed in the table below.

| Device | Model | W (um) | L (um) | Source | Drain |
|--------|-------|--------|--------|--------|-------|
| MN1 | sg13_lv_nmos | 0.45 | 0.13 | VSS | CK_N |
| MP1 | sg13_lv_pmos | 0.30 | 0.13 | VDDC | CK_N |
| MN2 | sg13_lv_nmos | 0.64 | 0.13 | VSS | LCK |
| MP2 | sg13_lv_pmos | 1.00 | 0.13 | VDDC | LCK |

The first stage carries 0.75 um of gate on CK, so that CK carries little gate along the bank. Its PMOS is 0.30 um wide, the narrowest Activ that holds a contact inside its 0.07 um enclosure, and its NMOS 0.45 um, so that CK_N falls and LCK rises sooner at the rising CK edge, which captures. The clock study of section 11 chose the network with a first stage of 0.30 um and 0.45 um, and the clock-to-Q repair of section 6.10 turned that skew round at the same gate width. The output stage is sized so that LCK meets a 20% to 80% slew of 150 ps at ss into the load of one 4-bit group, with room to spare. At 16 fF and an input slew of 0.0966 ns the Liberty tables of ss give a rising slew of 126 ps, and in the same tables LCK rises 176 ps and falls 231 ps after CK. The pins are given in the following table.

| Pin | Direction | Layer | Function |
|-----|-----------|-------|----------|
| CK | Input | Metal3 track | Bank clock, continued across the slice |
| LCK | Output | Metal3 track | Local clock of the group, LCK = CK |
| VDDC | Supply | Metal3 track | Quiet local supply of both stages, 1.2 V nominal |
| VDD | Supply | Metal1 rail | NWell bias, 1.2 V nominal |
| VSS | Ground | Metal1 rail | 0 V |

In `signoff/cutclock.toml` the cell's `bias` ties VDDC to the corner's supply, and the characteriser holds VDDC at that supply. In the bank VDDC comes through cu_tapdecap_slice and sags at each clock edge, so the bank's clock to Q is longer than the sum of the slices' Liberty arcs, by more than 5% at ss, and the hold of a falling data edge is longer than the Liberty gives. A timing model of the bank taken from these arcs alone fails its 5% or 2 ps. Liberty gives VDDC as the related power pin of CK and LCK.

The area and the input capacitance of the driver are set against those of the kit's sg13g2_buf_1 in the table below, from the LEF and Liberty files of both libraries. The bench of section 6.2 compares the two drivers into the load of one 4-bit group.

| Figure | cu_clkdrv_x4, tt | sg13g2_buf_1, tt | cu_clkdrv_x4, ss | sg13g2_buf_1, ss |
|--------|------------------|------------------|------------------|------------------|
| Area (um2) | 9.07 | 7.26 | | |
| Input capacitance (fF) | 1.81 | 2.26 | 1.76 | 2.12 |

The driver loads CK with 17% to 20% less capacitance than the kit's buffer, because its first stage is narrower. Into the same load its rising delay lies within 1.3% of the buffer's and its falling delay is 35% to 38% longer, as section 6.2 gives. It is 25% larger, as the slice carries the Metal3 tracks of the bank and the vias that reach them.

### 4.3 cu_dff2_mb

cu_dff2_mb is the first flip-flop slice on the clock network of section 11.6, and it fixes the bit pair. Its two bits are static master-slave flip-flops with transmission-gate latches. The slave holds its level through a keeper that is always on. The master's keeper conducts through a clocked NMOS on LCK and a clocked PMOS on LCK_N, so that it holds M only while the master gate is shut and never opposes D. LCK itself opens the slaves, and LCK_N, made from LCK by one shared inverter on VDDC in the control region at the left end, opens the masters. The slice is 28 sites wide, the control region 3 and the bit pair 25. Its devices are listed in the table below, those of bit 0 standing for both bits.

| Devices | Function | W, NMOS and PMOS (um) | L (um) |
|---------|----------|-----------------------|--------|
| MNA, MPA | Shared inverter, LCK to LCK_N, from VDDC | 0.96, 1.00 | 0.13 |
| MN00, MP00 | Master gate, D0 to M0, NMOS gate LCK_N, PMOS gate LCK | 0.15, 0.15 | 0.13 |
| MN01, MP01 | Master keeper, gate MB0, VSS to KN0 and VDD to KP0 | 0.15, 0.15 | 0.13 |
| MN07, MP07 | Clocked keeper devices, KN0 and KP0 to M0, NMOS gate LCK, PMOS gate LCK_N | 0.15, 0.15 | 0.13 |
| MN02, MP02 | Master inverter, M0 to MB0 | 0.64, 1.00 | 0.13 |
| MN03, MP03 | Slave gate, MB0 to S0, NMOS gate LCK, PMOS gate LCK_N | 0.30, 0.70 | 0.13 |
| MN04, MP04 | Slave keeper, SB0 to S0, always on | 0.15, 0.15 | 0.40 |
| MN05, MP05 | Slave inverter, S0 to SB0 | 0.30, 0.30 | 0.13 |
| MN06, MP06 | Output inverter, S0 to Q0, NMOS fingers of 0.90 and 0.50 um, PMOS fingers of 0.60 um | 1.40, 1.20 | 0.13 |

The master gate, the master keeper, its clocked devices and the shared inverter's NMOS have the sizes of section 6.12, and the other devices those of the clock-to-Q repair of section 6.10. Each bit is one diffusion strip in each half, with its gates in the order master gate, clocked keeper device, master keeper, master inverter, slave gate, slave keeper, the two output fingers and the slave inverter, from its D contact to its SB contact. The wider NMOS finger of the output inverter is the one beside the slave inverter. The master gate, the clocked keeper device and the master keeper lie on diffusion of 0.15 um, which widens to the contacts 0.07 um away from each gate, as the rule Gat.d requires of the gate's end cap. The diffusion beside the slave keeper steps in the same way. The first bit of the pair is mirrored, so that the D ends of the two bits face each other. Their master gates take LCK_N through one poly bar above the NMOS, which reaches its Metal3 track through a stub between the two D pins, and LCK through one poly bar below the PMOS, from which a poly spur runs down to a contact stack under the LCK track. The clocked NMOS of each bit reaches LCK through a stack of its own above its gate, and the clocked PMOS takes LCK_N from the master gate's NMOS through a poly bar. Each slave gate reaches LCK and LCK_N through a stack of its own between MB and S. The NMOS and PMOS halves of S are joined through the poly of the output and slave inverter gates, which leaves the middle of the S column to the slave gate's stacks. `magic/clocked_keeper.tcl` paints the master half of each bit, the contacts of each pair's master gates and the shared inverter's NMOS into both flip-flop slices, and the rest of each layout is drawn by hand in Magic. The pins are given in the following table.

| Pin | Direction | Layer | Function |
|-----|-----------|-------|----------|
| CK | Input | Metal3 track | Bank clock, passes through, no device |
| LCK | Input | Metal3 track | Local clock, opens the slaves, rising edge captures |
| VDDC | Supply | Metal3 track | Quiet local supply of the shared inverter |
| D0, D1 | Input | Metal2 | Data of bit 0 and bit 1 |
| Q0, Q1 | Output | Metal2 | Stored data of bit 0 and bit 1 |
| VDD | Supply | Metal1 rail | Data path and NWell bias |
| VSS | Ground | Metal1 rail | 0 V |

In `signoff/cutclock.toml` the cell's `bias` ties VDDC to the corner's supply. The characteriser treats LCK as the clock, and the Liberty files give one flip-flop group for each bit.

The figures below come from `signoff sim signoff/cutclock.toml phases` and `race` at commit 6e4528a, when both benches still ran on this slice, and describe its bit before the repair of section 6.10. The phase bench drives cu_clkdrv_x4 and the slice behind it from one CK edge of 0.1 ns from 20% to 80%, with 30 fF on each Q. Phase slew is the slowest 20% to 80% edge of LCK and LCK_N at either CK edge, and phase skew the largest time between their half-supply points. Clock to Q is taken from CK at half the supply, through the driver. The race bench is described in section 6.7.

| Figure | tt | ss |
|--------|----|----|
| Phase slew (ps) | 42.3 | 63.8 |
| Phase skew (ps) | 53.4 | 87.4 |
| Clock to Q0 rising, from CK (ps) | 324.3 | 505.8 |
| Race cases that failed, of 72 | 0 | 0 |

The phase slew meets its row with more than half to spare. The skew is the delay of the shared inverter and misses the 50 ps of phase_skew at both corners, as section 11.6 predicted for this network, and the miss stands in `signoff/pending`. Clock to Q from CK is 25% shorter at ss than that of the slice that this one replaces. The slice covers 50.80 um2, 25.40 um2 for each bit with its share of the shared inverter, against 49.0 um2 for sg13g2_dfrbpq_1, which adds a reset. The timing checks and the clock-to-output tables are in the Liberty files, and the one-page datasheet `doc/datasheets/cu_dff2_mb.md` sets the main figures beside those of sg13g2_dfrbp_1. In the Liberty files of `make char` at commit 2fb3674, the setup of a rising data edge is at most 309 ps at ss, for slews of 0.2 ns, and that of a falling data edge 139 ps. The hold is at most 27 ps at ss. Each D pin takes 5.2 fF at ss, the charge of its open master. The clock pin's own energy at edges that leave every output is given as the internal power of LCK, by the convention of section 7.5.

### 4.4 cu_dff4_mb

cu_dff4_mb is the 4-bit flip-flop slice of the bank. It holds two bit pairs of cu_dff2_mb behind one control region, so its bits, devices and latch style are those of section 4.3 with two more bits, and the shared inverter MNA, MPA turns LCK into LCK_N for all four. The slice is 53 sites wide (25.44 um), covers 96.16 um2 and holds 66 devices. Each bit takes 24.04 um2 with its share of the shared inverter, against 25.40 um2 in cu_dff2_mb and 49.0 um2 for sg13g2_dfrbpq_1, which adds a reset. The slice that it replaces, with two sets of three clock inverters and bits of 13 tracks, was 68 sites wide and covered 123.4 um2.

The second pair lies 25 sites to the right of the first, so that bit 2 and bit 3 repeat bit 0 and bit 1 12.00 um further on. LCK opens the slaves of all four bits, so its Metal3 track runs from the left edge to the slave stack of bit 3 at x = 22.86 um, and LCK_N runs from the shared inverter to x = 22.58 um. The last 2.58 um of both tracks are left empty. The pins are those of cu_dff2_mb in section 4.3, with the data pins at the positions below.

| Pin | Direction | Centre x (um) | Function |
|-----|-----------|---------------|----------|
| D0, D1, D2, D3 | Input | 6.72, 8.16, 18.72, 20.16 | Data of bits 0 to 3 |
| Q0, Q1, Q2, Q3 | Output | 2.88, 12.00, 14.88, 24.00 | Stored data of bits 0 to 3 |

In `signoff/cutclock.toml` the cell's `bias` ties VDDC to the corner's supply, and the characteriser treats LCK as the clock with one flip-flop group for each bit. The timing checks and the clock-to-output tables are in the Liberty files, and the one-page datasheet `doc/datasheets/cu_dff4_mb.md` sets the main figures beside those of sg13g2_dfrbp_1.

The phase, race, clock-to-Q and setup benches of sections 6.3, 6.7, 6.10 and 6.11 run on this slice behind cu_clkdrv_x4. Its phases are slower than those of cu_dff2_mb, as LCK_N carries four bits, and section 6.3 gives their slew and skew. All 144 race cases hold at each of the six corners of section 6.7. The Liberty files of `make char` at commit 2fb3674 give LCK 16.4 fF at ss, and CK 2.25 fF. In the same files the setup of a rising data edge is at most 320 ps at ss, and the hold at most 63 ps at ss, against 27 ps in cu_dff2_mb, whose LCK_N falls sooner after LCK.

### 4.5 cu_tapdecap_slice

cu_tapdecap_slice feeds VDDC from VDD and holds the decoupling of both supplies. It has no logic. The slice is 54 sites wide (25.92 um) and holds the devices below, each drawn as parallel fingers. The NMOS fingers fill the lower half of the slice and the PMOS fingers the NWell, each half as one diffusion with the gate fingers joined by a poly bar in the middle of the slice.

| Device | Model | Fingers | W (um) | L (um) | Gate | Drain and source |
|--------|-------|---------|--------|--------|------|------------------|
| MPS | sg13_lv_pmos | 2 | 1.24 | 0.13 | VSS | VDD to VDDC |
| MPC | sg13_lv_pmos | 14 | 1.24 | 1.14 | VSS | VDDC |
| MNC | sg13_lv_nmos | 17 | 0.66 | 1.10 | VDDC | VSS |
| MPD | sg13_lv_pmos | 2 | 1.24 | 1.14 | VSS | VDD |

MPS is the series element of architecture section 5.4, an always-on PMOS. MPC and MNC hold VDDC against VSS with 32.13 um2 of gate, and MPD holds VDD against VSS with 2.83 um2. The device widths are set by the template. The NMOS diffusion runs from y = 0.48 um to 1.14 um and the PMOS diffusion from 2.06 um to 3.30 um, because the kit's rules pSD.i and pSD.j keep every gate 0.30 um inside or outside the pSD bands of section 3, and NW.c and NW.d keep the diffusions 0.31 um from the NWell edge. The pins are given in the following table.

| Pin | Layer | Function |
|-----|-------|----------|
| VDD | Metal1 rail | 1.2 V nominal, feeds VDDC through MPS |
| VDDC | Metal3, on the track of section 3 | Quiet clock supply of the bank |
| VSS | Metal2 straps onto the Metal1 rail | 0 V |

CK crosses the slice on its Metal3 track as a plain wire, not a pin, so that the clock runs on to the first driver of the bank while the slice's Verilog model keeps only its supply ports. VSS reaches the PMOS gates through three Metal2 straps, and the LEF gives each pin on its top layer as section 3 states, so the VSS pin of the LEF is these straps. The cell's bench and reason in `signoff/cutclock.toml` let the decap bench of section 6.6 stand in for the logic and arcs checks. Its Liberty cell gives area, supply pins and leakage only. `make char` measures a leakage of 10.1 nW at tt and 2.5 nW at ss, as `doc/datasheets/cu_tapdecap_slice.md` gives it. Almost all of it is drawn from VDDC, whose only paths to VSS are through gate oxide, so it is the gate current of the decoupling. It is lower at ss, where the supply is 1.08 V.

The figures below come from `signoff sim signoff/cutclock.toml decap` at commit 6e4528a. The hand figures are those of the test decap/capacitance and decap/resistance in `tests/test_decap.tcl`, at ss.

| Figure | tt | ss | Hand, ss |
|--------|----|----|----------|
| VDDC capacitance (pF) | 0.458 | 0.444 | 0.392 |
| Time constant (ns) | 0.358 | 0.508 | |
| Series resistance, time constant over capacitance (kOhm) | 0.780 | 1.142 | 1.153 |

### 4.6 Area of the 16-bit bank

The area split of architecture section 10 is set against the slices as drawn in the table below. Each width is a whole number of 0.48 um sites, and each area is the width times the row height of 3.78 um, as the SIZE of the LEF files that `make views` wrote at commit a21fee5 gives it. The end slice is not drawn yet, and its planned area is used.

| Slice | Sites | Area (um2) | In the bank | Bank area (um2) |
|-------|-------|------------|-------------|-----------------|
| cu_clkdrv_x4 | 5 | 9.07 | 4 | 36.3 |
| cu_dff4_mb | 53 | 96.16 | 4 | 384.7 |
| cu_tapdecap_slice | 54 | 97.98 | 2 | 196.0 |
| cu_end_slice | | 8 (planned) | 2 | 16.0 |
| Sum | | | | 632.9 |

cu_dff4_mb meets its goal of 96.2 um2 in `signoff/cutclock.toml`, which design review finding DR-13 sets so that four such slices leave the bank within 589 um2 beside two tapdecap slices of 74.4 um2. `signoff` reads the goal's figure from the box of the GDS, which holds the NWell overhang of section 3 and gives 113.79 um2, so `make area` runs `check/cell_area.tcl`, which judges the same goal on the LEF SIZE. That goal stands in `signoff/pending` as a fault of the tool.

The sum exceeds the goal of 589 um2 on cu_bank16.area_um2 by 43.9 um2, and the miss stands in `signoff/pending`. The flip-flop slices take 32.7 um2 more than the 352 um2 of the plan's split, and the tapdecap slices 46 um2 more than its 150 um2. The bank fits its goal when each tapdecap slice is at most 41 sites (74.4 um2) and still holds 0.40 pF, which takes about 29 um2 of gate, 39% of the slice, where the drawn slice holds 32.13 um2 in 33%.

## 5 Specification rows

### 5.1 Locked rows

The rows below are defined in `signoff/cutclock.limits.toml`, which also gives their limits. A row must hold at every corner on the extracted netlists. Each binding row has a stretch row of the same figure, which is printed and gates nothing.

| Row | Figure | Bench or view |
|-----|--------|---------------|
| energy_ratio_rise | edge.energy_ratio_rise | Edge bench |
| energy_ratio_fall | edge.energy_ratio_fall | Edge bench |
| peak_ratio_rise | edge.peak_ratio_rise | Edge bench |
| peak_ratio_fall | edge.peak_ratio_fall | Edge bench |
| clk_to_q_ratio | edge.clk_to_q_ratio | Edge bench |
| peak_ratio_capture | edge.peak_ratio_capture | Edge bench |
| vddc_droop | edge.vddc_droop_mv | Edge bench |
| gated_energy_ratio | gating.energy_ratio | Gating bench |
| decap_cap | decap.vddc_cap_pf | Decap bench |
| decap_tau | decap.tau_ns | Decap bench |
| Goal on bank area | cu_bank16.area_um2 | Layout of cu_bank16 |

### 5.2 Project rows

The rows below are added by the project in `signoff/cutclock.toml`, where their limits are given.

| Row | Figure | Purpose |
|-----|--------|---------|
| inverter_balance | inverter.rise_over_fall | Rise and fall balance of cu_inv_x1, judged at tt only |
| lck_slew | clkdrv.lck_slew_ps | Slower LCK edge of cu_clkdrv_x4 into an extracted cu_dff4_mb, at most 150 ps |
| phase_slew | phases.phase_slew_ps | Slowest edge of LCK and LCK_N in cu_dff4_mb behind cu_clkdrv_x4, at most 150 ps |
| phase_skew | phases.phase_skew_ps | Time between the half-supply points of LCK and LCK_N, at most 50 ps |
| group_charge_rise | group_charge.charge_rise_fc | Charge of one 4-bit group at a rising CK edge, at most 17.5 fC, judged at ss only |
| clk_to_q_group | clk_to_q.ratio | Clock to Q of one group behind its sg13g2_buf_4 over that of sg13g2_dfrbp_1, worse Q edge, at most 1.25 |
| race_failures | race.race_failures | Cases of the race bench in which Q of cu_dff4_mb did not hold, at most 0 |
| ck_cap_clkdrv | ck_cap.clkdrv_ff_per_um | Capacitance on CK of cu_clkdrv_x4 beyond that of its own devices, per um of width, at most 0.10 fF/um |
| ck_cap_dff2 | ck_cap.dff2_ff_per_um | Capacitance on CK of cu_dff2_mb per um of width, at most 0.10 fF/um |
| ck_cap_dff4 | ck_cap.dff4_ff_per_um | Capacitance on CK of cu_dff4_mb per um of width, at most 0.10 fF/um |
| ck_cap_tapdecap | ck_cap_tapdecap.tapdecap_ff_per_um | Capacitance on the CK wire of cu_tapdecap_slice per um of width, at most 0.10 fF/um |
| d_fanout_wrong_bits | d_fanout.wrong_bits | Bits of four cu_dff4_mb and four cu_dff2_mb, D0 of each slice on one kit sg13g2_buf_1, that miss a one or a zero, of 16, at most 0 |
| together_dff2 | constraint_together_dff2.optimistic | Setups and holds of cu_dff2_mb with every bit moving the same way that exceed the Liberty by more than 5% or 2 ps, at most 0 |
| together_dff4 | constraint_together_dff4.optimistic | The same for cu_dff4_mb, at most 0 |

## 6 Benches

### 6.1 Inverter bench

`benches/inverter.sp` drives cu_inv_x1 with a 50 ps ramp into 5 fF and measures the fall and rise delays at half the supply. It prints rise_over_fall for the row inverter_balance.

### 6.2 Clock driver bench

`benches/clkdrv.sp` drives cu_clkdrv_x4 and the kit's sg13g2_buf_1 from one CK source, whose edges take 0.1 ns from 20% to 80%. Each drives its own copy of the load of one 4-bit group, an extracted cu_dff4_mb on LCK with 30 fF on each Q and its data held low. The loads are fed from a supply of their own, so that the supplies of each driver carry its own energy and the charge of its load. The bench prints the 20% to 80% slews of both LCK edges, with lck_slew_ps as the slower of them for the row lck_slew, the delays from CK to LCK at half the supply and the energy of one clock cycle of each driver.

The figures are given in the following table, from `signoff sim signoff/cutclock.toml clkdrv` at commit d51f130, on the driver of the repair of section 6.10.

| Figure | cu_clkdrv_x4, tt | sg13g2_buf_1, tt | cu_clkdrv_x4, ss | sg13g2_buf_1, ss |
|--------|------------------|------------------|------------------|------------------|
| Rise delay (ps) | 104.3 | 105.6 | 147.6 | 148.7 |
| Fall delay (ps) | 142.4 | 105.4 | 205.5 | 148.4 |
| Rise slew, 20% to 80% (ps) | 64.6 | 58.4 | 97.4 | 88.4 |
| Fall slew, 20% to 80% (ps) | 56.1 | 44.0 | 90.7 | 70.4 |
| Energy of one cycle (fJ) | 29.9 | 32.4 | 23.9 | 25.9 |

The rising edge is the slower one at both corners, and the row lck_slew is met at both, with 35% to spare at ss. The driver's rising delay lies within 1.3% of the kit buffer's and its falling delay 35% to 38% above it, as its first stage favours the rising edge. Its slews are 10% to 29% longer, and it draws 8% less energy per cycle.

The slew is compared in `tests/test_clkdrv.tcl` with a hand calculation at tt. The capacitance on LCK is summed from the parts in the following table. Gate oxide is counted over the whole gate area. Overlap and junctions are taken at the typical CMILLERN, CMILLERP, CJUNCTIONN and CJUNCTIONP of SG13G2 Process Specification section 2, and the overlap counts twice, as the gate of the output stage swings against LCK.

| Part | Capacitance (fF) |
|------|------------------|
| Gate oxide on LCK in cu_dff4_mb, the shared inverter and both clocked gates of each bit | 8.101 |
| Extracted LCK wiring of cu_dff4_mb | 6.847 |
| Overlap of the output stage of cu_clkdrv_x4 | 1.161 |
| Drain junctions of the output stage | 0.496 |
| Extracted LCK wiring of cu_clkdrv_x4 | 0.557 |
| Sum | 17.162 |

The output PMOS is taken to carry the typical IDSP013 of 215 uA/um until its drain voltage falls below VDD - |VTP10x013|, and to follow the square law below. This gives a rising slew of 65.7 ps, against 64.6 ps from the bench, on the cells of the repair of section 6.10 in the CI run of issue 28 at commit 4faf8cc. The run of `tclsh tests/run.tcl test_clkdrv.tcl` at commit 73a6e6e gave 62.1 ps against 61.1 ps on 16.220 fF before the repair. The test requires the two to agree within a factor of 1.5, and lck_slew_ps to be the rising slew. A second run puts 3 kOhm in the driver's ground, which makes the fall the slower edge, and the test requires lck_slew_ps to follow it.

### 6.3 Phase bench

`benches/phases.sp` clocks cu_clkdrv_x4 and cu_dff4_mb from one CK source with edges of 0.1 ns from 20% to 80% and 30 fF on each Q, and all four bits capture a one at the second rising edge. The two phases are LCK and LCK_N inside cu_dff4_mb, where LCK opens the slaves and LCK_N, made by the shared inverter, the masters. The bench prints the 20% to 80% slew of each phase at both CK edges and the half-supply time of each phase edge. phase_slew_ps is the slowest of the four slews and phase_skew_ps the larger time between the half-supply points of the two phases at either CK edge, for the rows of section 5.2. The bench also prints the clock-to-Q delay of each bit, taken from CK at half the supply through the driver.

The figures below come from `signoff run signoff/cutclock.toml` at commit c1c72d9, on the cells with the clocked master keeper of section 4.3. The skew at each edge is taken from the half-supply times that the bench prints.

| Figure | tt | ss |
|--------|----|----|
| LCK rise at the rising CK edge (ps) | 76.6 | 113.7 |
| LCK_N fall at the rising CK edge (ps) | 51.7 | 82.3 |
| LCK fall at the falling CK edge (ps) | 62.4 | 100.8 |
| LCK_N rise at the falling CK edge (ps) | 75.1 | 116.0 |
| Skew at the rising CK edge (ps) | 77.7 | 126.3 |
| Skew at the falling CK edge (ps) | 96.8 | 156.5 |
| Clock to Q0 rising, from CK (ps) | 361.7 | 564.9 |
| Clock to Q1 rising, from CK (ps) | 360.7 | 563.0 |
| Clock to Q2 rising, from CK (ps) | 360.9 | 563.4 |
| Clock to Q3 rising, from CK (ps) | 361.1 | 563.6 |

The slowest phase edge is the rise of LCK at tt and the rise of LCK_N at ss, and phase_slew_ps meets its row with 34 ps to spare at ss. The skew at the falling CK edge gives phase_skew_ps. It is the delay of the shared inverter's PMOS into LCK_N, which carries all four bits, and it misses the 50 ps of phase_skew at both corners, as section 11.6 predicted for this network. The miss stands in `signoff/pending`. Slew and skew lie 6% and 5% below the figures of candidate d at ss in section 11.5. The four bits reach Q within 1.9 ps of each other.

### 6.4 Group charge bench

`benches/group_charge.sp` clocks cu_clkdrv_x4 and cu_dff4_mb, the group of four bits on the network of section 11.6, at 200 MHz with the data held low and 30 fF on each Q. It integrates the current of VDD and VDDC over the third period, from 0.1 ns before each CK edge to 0.1 ns before the next, and prints the charge of the rising and the falling edge. The budget of the row group_charge_rise is 17.5 fC at ss, from design review finding DR-3. The figures below come from `signoff sim signoff/cutclock.toml group_charge` at commit c1c72d9, on the cells with the clocked master keeper of section 4.3.

| Figure | tt | ss |
|--------|----|----|
| Charge at the rising edge (fC) | 25.6 | 22.8 |
| Charge at the falling edge (fC) | 22.0 | 19.8 |
| VDDC's part of the rising edge (fC) | 23.3 | 20.9 |
| VDDC's part of the falling edge (fC) | 24.3 | 21.7 |
| Budget of the rising edge (fC) | | 17.5 |

The group misses the budget by 30% at ss, and the miss stands in `signoff/pending`. What the clocked master keeper adds is given in section 6.12.

The hand calculation of `tests/test_group.tcl` takes LCK as the one net that the supplies charge at the rising edge. CK comes from its own source two stages ahead of LCK, and CK_N and LCK_N fall. The supply is multiplied by three parts of LCK's capacitance in both cells, at the CMILLERN, CMILLERP, CJUNCTIONN and CJUNCTIONP of SG13G2 Process Specification section 2.

1. Wiring is every extracted capacitor from LCK to another net, with the coupling to CK_N and LCK_N counted twice. CK counts once, as a still net.
2. Clocked gates are the oxide and overlap of the twelve gates on LCK in the bits, the master PMOS and the clocked keeper NMOS of 0.15 um and the slave NMOS of 0.30 um of each bit.
3. Inverters are the gates of the shared inverter on LCK and the drain junctions of the driver's output stage on LCK. The gate-to-drain overlap of both stages counts twice, as gate and drain swing against each other.

The hand figure at ss on the cells of commit c1c72d9, from a run of `tclsh tests/run.tcl test_group.tcl` on them, is set against the study's prediction for candidate d in the following table. The study splits its charge by two further runs of its copy, one without the wiring and one of the clock inverters alone, as item 1 of section 11.1 describes. Its parts are therefore charges of the copy, and those of the hand figure charges of capacitance on LCK, so the two splits compare only roughly.

| Part at ss | Hand calculation (fC) | Study, candidate d (fC) |
|------------|-----------------------|-------------------------|
| Wiring | 13.0 | 10.6 |
| Clocked gates | 5.4 | 6.7 |
| Inverters | 7.0 | 4.7 |
| Rising edge | 25.4 | 22.0 |

Of the 13.0 fC of wiring, 6.1 fC charge the 2.81 fF between LCK and LCK_N in cu_dff4_mb, and 1.0 fC the coupling of LCK to CK. The test requires the bench within 15% of the hand figure at ss, and the bench lies 10% below it, 22.78 fC against 25.41 fC. The hand figure is a sum of capacitance on LCK. It leaves out the current through each inverter while both of its devices conduct, and the charge that VDD and VDDC give where CK_N and LCK_N fall against a net held high, such as the 1.90 fF from LCK_N to VDDC. It counts LCK's capacitance to VDD and VDDC, whose charge flows back into those supplies as LCK rises. The test also holds the hand calculation to a case with a known split and to bench figures just inside and just outside 15% either way, and it fails on a netlist that is missing, garbled or lacks LCK_N. Its cases are in `tests/cases/group/`.

Design review finding DR-15 asks that LCK end at the shared inverters. The drawn cell does not meet that action. LCK is itself the phase that opens the slaves, as section 11.6 chose, so it runs on its Metal3 track from the left edge of cu_dff4_mb at x = 0 to the slave gate stack of the last bit at x = 22.86 um, 2.58 um short of the right edge. No part of it runs beyond its last gate, which was the cause of the 4.5 fC that DR-15 found, but its whole length over the bits is charged at each rising edge and lies in the wiring part above.

### 6.5 Edge bench

The edge bench compares the extracted cu_bank16 with sixteen extracted `sg13g2_dfrbp_1` in one deck at one corner. Each side is clocked through its own `sg13g2_buf_4`, and each side's supply includes that buffer. The clock runs at 200 MHz, and cycle n begins at the n-th rising edge. The bench is not built yet. It is specified as follows.

1. Every Q of both sides is loaded with 30 fF.
2. Data inputs hold the stored values until the fifth cycle. Energy and the peak rows peak_ratio_rise and peak_ratio_fall are measured in the fourth cycle. The rising-edge window runs from the rising edge to the next falling edge, and the falling-edge window from the falling edge to the next rising edge, so that the recharge of VDDC is counted in the edge that caused it.
3. Every D is inverted while the clock is high in the fifth cycle, so that every Q rises at the sixth rising edge. The peak supply current of each side in the sixth rising-edge window gives peak_ratio_capture.
4. Every D is inverted again while the clock is high in the sixth cycle, so that every Q falls at the seventh rising edge.
5. Clock to Q is measured from the input of each side's buffer to each Q at half the supply, at the sixth edge (Q rising) and at the seventh (Q falling). For each bit and each Q edge the bank's delay is divided by the delay of the same bit and edge of the kit side, and clk_to_q_ratio is the largest of these 32 ratios.
6. No D edge lies inside an energy window of the fourth cycle.
7. The bench also prints the VDDC droop, the phase skew of the shared inverters and each side's charge per edge.

The loads of item 1 and the capture rows of items 3 to 5 answer the two cases of the second plan review, which are described in `doc/design_review.rst`.

### 6.6 Decap bench

`benches/decap.sp` holds the extracted cu_tapdecap_slice with VDD from an ideal source and no other path to VDDC. At 1 ns a current source draws 10 fC from VDDC in 2 ps. The drop at the end of that step gives vddc_cap_pf as the charge over the drop, and the area under the recovery, divided by the drop, gives tau_ns. The level just before the step is the reference of both, because VDDC settles a few microvolts below VDD on the leakage of the decoupling. The step lowers VDDC by about 22 mV, so the devices stay at their operating point. The bench prints both figures for the rows decap_cap and decap_tau, and its results are given in section 4.5.

The hand figures of `tests/test_decap.tcl` are read from the extracted netlist. The capacitance is the drawn gate area of every device with drain and source on one net and VDDC on its gate or its channel, times 12.2 fF/um2. The resistance is 2.86 kOhm um over the summed width of the PMOS fingers from VDD to VDDC. Both factors are the ss figures of architecture section 5.4, and the test requires each hand figure within 15% of the bench at ss. The hand capacitance is 12% below the bench, which also sees the 19.8 fF of extracted wiring on VDDC and the junctions of the PMOS diffusions on VDDC that the hand figure leaves out.

The droop of VDDC at one clock edge is estimated by hand in the table below as the charge that four groups draw from VDDC, over the capacitance of the bank's two tapdecap slices. The charge of one group is VDDC's part of the group charge in section 6.4, and the capacitance comes from the decap bench at commit 6e4528a, whose slice has not changed since. The estimate takes no refill during the edge, so it bounds the droop from above for a given charge.

| Figure | tt | ss |
|--------|----|----|
| VDDC capacitance of two slices (pF) | 0.917 | 0.889 |
| Droop, rising edge (mV) | 102 | 94 |
| Droop, falling edge (mV) | 106 | 98 |

The budget of the row vddc_droop is 100 mV. Both estimates at ss meet it, and both at tt miss it, the falling edge by 6%. The falling edge draws more from VDDC, where the shared inverters charge LCK_N, than the rising edge, where the drivers charge LCK. The row is judged by the edge bench, which needs cu_bank16, and it stands in `signoff/pending` with this estimate.

### 6.7 Race bench

`benches/race.sp` repeats the race test of the clock study, item 4 of section 11.1, on the extracted cu_clkdrv_x4 and cu_dff4_mb. The driver clocks the slice from one CK source at 200 MHz with edges of 0.1 ns from 20% to 80%, and each Q carries 30 fF. LCK opens the slaves and LCK_N the masters, as in the network of section 11.6. A first transient with the data held low measures the overlap window of the second rising and the third falling CK edge on these two phases. Eighteen transients follow, in each of which `alterparam` sets the data sources of the four bits, and every bit tests one rising-edge case and one falling-edge case. The cases and their judgement are those of the clock study, with the middle of each data ramp on its point of the window. Each transient gives two of the 36 cases to both bit pairs, in swapped order on the second pair, so that every case runs on the mirrored first bit of one pair and on the second bit of the other. Each corner thus tests 144 cases, 72 at each edge. The largest time step is 5 ps, as in the study.

A case that cannot be measured counts as failed. A transient that stops early holds none of its cases, and a window that is not found voids the run, in which the bench also counts every case as failed. The bench prints race_cases, race_failures for the row race_failures, and the width of both windows. It runs at tt and ss in `signoff/cutclock.toml` and at the six corners of the clock study in `signoff/corners.toml`, which section 6.11 describes. One corner took 50 s at tt and 58 s at ss on one core at commit 02d6449. The figures below come from `signoff sim signoff/corners.toml race` at commit d51f130, on the cells of the repair of section 6.10.

| Corner | Window at the rising edge (ps) | Window at the falling edge (ps) | Cases | Failures |
|--------|--------------------------------|---------------------------------|-------|----------|
| tt, 1.20 V, 25 C | 143.2 | 185.0 | 144 | 0 |
| ss, 1.08 V, 125 C | 227.6 | 292.3 | 144 | 0 |
| sf, 1.08 V, 125 C | 182.2 | 221.0 | 144 | 0 |
| sf, 1.08 V, -40 C | 178.2 | 212.9 | 144 | 0 |
| fs, 1.08 V, 125 C | 182.8 | 248.1 | 144 | 0 |
| fs, 1.08 V, -40 C | 179.2 | 235.9 | 144 | 0 |

Every case held at every corner. The cells before the repair also held every case at the six corners, in the first run of `signoff run signoff/corners.toml`, on the cells of commit 36b820b. The repair narrowed the window at the rising edge at ss from 276.2 ps to 227.6 ps, as the wider shared NMOS brings LCK_N down sooner.

`tests/test_race.tcl` runs the bench at tt on two stand-ins of cu_dff4_mb in `tests/cases/race/`. In one, each bit passes D to Q through two inverters, and the bench must fail the 72 falling-edge cases, 18 on each bit, and hold the 72 rising-edge cases, whose Q moves once. The test also reads from the log that each of the 36 cases failed on bits 0 and 3 or on bits 1 and 2, which holds the bench to its order of cases. In the other, LCK_N never moves, and the run must be void with all 144 cases failed.

### 6.8 CK capacitance bench

`benches/ck_cap.sp` places cu_clkdrv_x4, cu_dff2_mb and cu_dff4_mb side by side, each with its own CK source, and drives every CK with one rising and one falling edge of 0.1 ns from 20% to 80%. VDDC and VDD are held at the supply, and LCK and the data of the flip-flop slices are held low. LCK of cu_clkdrv_x4 is the driver's output and switches, unloaded. The charge that a CK source delivers from 0.1 ns before an edge to 1.9 ns after it, over the supply, is the capacitance that CK sees. Divided by the slice width it gives dff2_ff_per_um and dff4_ff_per_um at the rising edge, and the same names with fall at the falling edge. The widths are the SIZE of each LEF, given as parameters of the deck.

Architecture section 5.3.2 allows the first stage of each driver on top of the 0.10 fF per um. The deck therefore also drives a copy of the devices of `cells/cu_clkdrv_x4.cdl` without wiring, and clkdrv_ff_per_um is the driver's charge less that of the copy, over the supply and the width. The copy's devices are given pre_layout=0, as the extracted ones are, so that the models add no estimate of layout parasitics of their own. The driver's whole charge is printed as clkdrv_total_ff_per_um and that of the copy as clkdrv_stage_ff.

CK crosses cu_tapdecap_slice as a wire without a port, as section 4.5 states, so no deck can drive it. The bench ck_cap_tapdecap therefore runs `benches/ck_cap_tapdecap.tcl`, which takes as CK the one net of the slice's netlist that is neither a port nor a device terminal. The script makes that net a port of a copy of the subcircuit, runs the stimulus and measures of ck_cap on it with the width from the slice's LEF, and prints tapdecap_ff_per_um and tapdecap_fall_ff_per_um.

The figures of the rising edge are given in the following table, from `signoff sim signoff/cutclock.toml ck_cap` and `ck_cap_tapdecap` at commit d51f130, with the driver of the repair of section 6.10, and for cu_dff4_mb from `signoff run signoff/cutclock.toml` at commit c1c72d9. The falling edge gives the same figures within 0.01%. Only the driver carries devices on CK, so the figures of the other slices do not depend on the corner.

| Slice | Width (um) | CK at tt (fF) | tt (fF/um) | ss (fF/um) |
|-------|------------|---------------|------------|------------|
| cu_clkdrv_x4, beyond its devices | 2.40 | 0.670 | 0.279 | 0.279 |
| cu_clkdrv_x4, whole | 2.40 | 1.814 | 0.756 | 0.734 |
| cu_dff2_mb | 13.44 | 1.171 | 0.087 | 0.087 |
| cu_dff4_mb | 25.44 | 2.252 | 0.089 | 0.089 |
| cu_tapdecap_slice | 25.92 | 1.917 | 0.074 | 0.074 |

The flip-flop slices and cu_tapdecap_slice meet their rows with CK on the track of section 3, where the clock study predicted 0.085 fF/um. CK of cu_dff4_mb couples 0.881 fF to LCK and 1.030 fF to VSS, and holds 1.4% more per um than that of cu_dff2_mb, as LCK runs along 22.86 um of its 25.44 um against 10.86 um of 13.44 um. The driver's 0.670 fF beyond its devices are 0.2 fF of Metal3 track and the via stack and poly that reach the first gate, with the coupling to CK_N counted twice as it swings against CK. The miss of the driver stands in `signoff/pending`.

`tests/test_ck_cap.tcl` holds each width parameter of the deck to the SIZE of lef/CELL.lef, and fails on a difference, a missing cell or a garbled LEF. It holds the copy of the driver's devices to the CDL. It also compares three figures of one run at tt with hand figures from the extracted capacitors, within 10%. For cu_dff2_mb and cu_dff4_mb the hand figure is the sum of the capacitors on CK over the width, as nothing on CK moves but CK. For the driver it is the same sum with the coupling to CK_N counted twice and that to LCK not at all, as LCK ends the window at the rail to which CK went. In the run of `tclsh tests/run.tcl test_ck_cap.tcl` at commit 73a6e6e the hand figures are 0.0871, 0.0883 and 0.2782 fF/um, and the bench gives 0.0871, 0.0883 and 0.2783 fF/um. The cases of the test are in `tests/cases/ck_cap/`.

### 6.9 Projected energy ratio

The rows energy_ratio_rise and energy_ratio_fall are judged by the edge bench of section 6.5, which needs cu_bank16. Until the bank is tiled, the ratio is projected from the group charge bench and a bench of the kit side, as described below. The projection is not a bench figure, and it judges no row.

`benches/kit_group.sp` clocks sixteen extracted sg13g2_dfrbp_1 through one sg13g2_buf_4 on the conditions of the group charge bench of section 6.4. The clock runs at 200 MHz with edges of 0.1 ns from 20% to 80%, the data are held low, each Q carries 30 fF, and the charge is integrated over the same rising-edge and falling-edge windows of the third period. The flip-flops are reset before the first edge, so that every Q stays low. The kit side's charge is drawn from the supplies of the flip-flops and of their buffer. In the same deck a second sg13g2_buf_4 drives a lumped capacitor equal to the CK pin of the bank, and the charge from its supply is the charge of the bank's clock buffer. `signoff` provides both kit cells extracted from the kit's layout, as it does for every kit cell in a bench.

The capacitance of the bank's CK pin is summed in the table below from the width of each slice and its CK figure at ss. The figures are those of section 6.8. cu_end_slice is not drawn, and its width is taken from its planned area of 8 um2 and its figure from the bare CK wire of cu_tapdecap_slice.

| Part of the CK pin | Width (um) | CK figure at ss | In the bank | Capacitance (fF) |
|--------------------|------------|-----------------|-------------|------------------|
| cu_clkdrv_x4, beyond its devices | 2.40 | 0.279 fF/um | 4 | 2.68 |
| cu_clkdrv_x4, first stage | | 1.092 fF | 4 | 4.37 |
| cu_dff4_mb | 25.44 | 0.0885 fF/um | 4 | 9.01 |
| cu_tapdecap_slice | 25.92 | 0.0740 fF/um | 2 | 3.83 |
| cu_end_slice, planned | 2.12 | 0.0740 fF/um | 2 | 0.31 |
| Sum | | | | 20.20 |

The first stage of the driver before the repair took 1.024 fF, and the pin 19.90 fF. At tt the first stage takes 1.144 fF, which would add 0.2 fF, or 1%, to the pin. The deck uses the figures of ss at both corners.

The bank's charge at each edge is four times the charge of one group from the group charge bench plus the charge of the bank's clock buffer. Both sides draw their charge at one supply voltage, so the ratio of the charges is the ratio of the energies. `check/energy_projection.tcl` reads the printed figures of both benches and computes the projection for each corner, and `tests/test_energy_projection.tcl` holds it to a hand case and to missing and garbled figures. The figures below come from `signoff sim signoff/cutclock.toml kit_group` at commit 5902828 and from the group charge of section 6.4.

| Figure | tt | ss |
|--------|----|----|
| Bank's clock buffer into 20.20 fF, rising edge (fC) | 34.5 | 31.2 |
| Bank's clock buffer into 20.20 fF, falling edge (fC) | 16.3 | 14.5 |
| Bank, rising edge (fC) | 136.7 | 122.4 |
| Bank, falling edge (fC) | 104.4 | 93.8 |
| Kit side, rising edge (fC) | 191.1 | 170.1 |
| Kit side, falling edge (fC) | 187.4 | 166.5 |
| Kit side's buffer alone, rising edge (fC) | 74.2 | 64.9 |
| Kit side's buffer alone, falling edge (fC) | 16.6 | 14.8 |
| Projected energy ratio, rising edge | 0.716 | 0.720 |
| Projected energy ratio, falling edge | 0.557 | 0.563 |

The projection misses energy_ratio_rise by 2.8% at ss and by 2.2% at tt, and meets energy_ratio_fall with 20% to spare at ss. It misses both stretch rows. The group's rising-edge charge, 22.8 fC at ss against the 17.5 fC of group_charge_rise, makes up 75% of the bank's charge at that edge, and section 6.12 gives the part of it that the clocked master keeper adds. The projection leaves out what only the tiled bank holds. These are the CK wiring between the slices beyond the figures above, the drawn end slices, and the recharge of VDDC through the series element of the tapdecap slices, since the group charge bench feeds VDDC from an ideal source. The windows also begin 0.1 ns before each CK edge, where those of the edge bench begin at the edge, and the groups see an edge of 0.1 ns where the bank's clock buffer gives 53 ps at ss. The bench kit_group took 18 s to 32 s per corner in six runs on two cores, extraction of both kit cells included.

`tests/test_kit_group.tcl` holds the width parameters of the deck to the LEF of each drawn slice and runs the bench at ss. It compares the charge of one whole cycle of each side with a hand figure from the kit's Liberty file of ss at an input slew of 0.0966 ns. The kit side's hand figure is sixteen times the rise capacitance of the CLK pin times the supply, plus sixteen times the internal energy of both CLK edges with the data and Q low, over the supply, plus the buffer's internal energy of both edges at its load, over the supply. The bank's buffer is its load times the supply plus its internal energy in the same way. The cycle is compared rather than each edge, because the Liberty file splits the flip-flop's energy about evenly between the edges, where the bench finds 105.2 fC of the sixteen flip-flops' charge at the rising edge and 151.8 fC at the falling edge at ss. The test runs the deck with the simulator options of the characteriser, which move the kit side's charge by 0.1% from that of `signoff sim`, and requires each bench figure within 25% of its hand figure. In its run at commit 71215c2 the kit side drew 336.9 fC against a hand figure of 323.0 fC, and the bank's buffer 45.4 fC against 47.6 fC. In the CI run of issue 28 at commit 4faf8cc, with the bank's CK pin at 20.18 fF, the bank's buffer drew 45.7 fC against 47.9 fC, and the kit side as before.

### 6.10 Clock-to-Q bench

`benches/clk_to_q.sp` holds one group on the conditions of the edge bench of section 6.5, light enough to run in CI at both corners. A kit sg13g2_buf_4 drives CK of cu_clkdrv_x4 and cu_dff4_mb, and a lumped capacitor carries the rest of the bank's CK pin. The pin is summed in section 6.9 to 20.20 fF at ss, of which the group's own driver and slice, 1.762 fF and 2.252 fF, are in the extracted netlists. Another sg13g2_buf_4 drives one sg13g2_dfrbp_1, with the CLK pins of the other fifteen lumped at the rise_capacitance of the kit's Liberty file of the corner, 2.970 fF at tt and 2.786 fF at ss. Both buffers take one CK source of 200 MHz with edges of 0.1 ns from 20% to 80%, and every Q carries 30 fF. The first edge stores a zero. Every D rises while the clock is high in the first cycle and falls while it is high in the second, so that every Q rises at the second edge and falls at the third.

Clock to Q runs from the CK source to each Q, both at half the supply. For each Q edge the worst of the four bits is divided by the kit flip-flop's delay of the same edge, and the figure ratio is the larger of the two quotients. A delay that is not positive sets ratio to 99, so that a Q which moves before its clock cannot pass. The project row clk_to_q_group holds ratio to 1.25 at tt and ss. It is the forerunner of the locked row clk_to_q_ratio on one group, and it is removed when the edge bench exists. The bench also prints phase_skew_ps, the larger time from LCK to LCK_N at half the supply at the two capturing edges.

The figures in the following table come from `signoff sim signoff/cutclock.toml clk_to_q`, at commit 36b820b for the group before the repair described below, and at commit 5902828 for the present group.

| Figure | Before, tt | Present, tt | Before, ss | Present, ss |
|--------|------------|-------------|------------|-------------|
| Group, Q rising (ps) | 445.5 | 453.7 | 698.6 | 707.8 |
| Group, Q falling (ps) | 507.3 | 480.1 | 784.5 | 733.7 |
| Kit flip-flop, Q rising (ps) | 402.0 | 402.0 | 611.9 | 611.9 |
| Kit flip-flop, Q falling (ps) | 386.7 | 386.7 | 598.6 | 598.6 |
| Ratio, Q rising | 1.108 | 1.128 | 1.142 | 1.157 |
| Ratio, Q falling | 1.312 | 1.242 | 1.311 | 1.226 |
| Phase skew at the capturing edges (ps) | 89.1 | 77.7 | 145.4 | 126.2 |

The present group meets clk_to_q_group with 0.7% to spare at tt and 1.9% at ss, and the falling Q is the slower edge. Before the repair the group missed the row by 5% at both corners, close to the clock study's prediction of 1.366 at ss and 1.388 at tt in section 11.5. The four bits lie within 1.9 ps of each other on each edge.

`tests/test_clk_to_q.tcl` checks the bench. It holds the width parameters of the deck to the LEF of each slice. It runs a copy of the deck in which fifteen more extracted flip-flops take the place of the lumped capacitor, and requires the kit flip-flop's delays within 2% of those with the lumped pins. In its run at commit c3f9dbd the lumped pins gave delays 0.44 ps and 0.83 ps shorter than the sixteen flip-flops at ss, for the rising and the falling Q, and 1.21 ps and 1.01 ps longer at tt, all within 0.3%. The test also measures every delay again from the waveforms of a run at tt with the project's own reader, and requires each printed delay within 0.5 ps, each Q at the other rail before its edge and each ratio equal to the quotient of the printed delays. A copy of the deck with three deliberately wrong measures, a rising Q measured at its fall, a falling Q timed from the wrong edge and a ratio taken over the wrong kit delay, must show exactly those misses. Copies with a heavier load on one bit, in either order, and with the kit's Q pulled towards either rail must move the worst bit and the larger ratio accordingly. Copies in which a Q crosses before its clock must print 99, and a deck without its ratio or with its data held must fail.

#### 6.10.1 Repair of the bit

On the network of section 11.6 the slave passes a rising level through its NMOS alone until LCK_N falls one loaded inverter after LCK. A lone NMOS of 0.30 um with its gate and drain at 1.0 V carries 48 uA at ss and 125 C with its source at ground and 0.4 uA with it at 0.5 V, so S stops near half the supply until the slave PMOS opens, and the output inverter then follows a slow S. The waveforms of the group at ss before the repair show LCK at half the supply 307 ps after the CK source, LCK_N 453 ps after it, S at 0.2 V only at 465 ps, at 0.5 V at 569 ps and at 0.9 V at 745 ps, and Q at half the supply at 784 ps.

The repair was chosen by probe runs on copies of the extracted netlists of commit 36b820b in which the widths of the devices were changed, at tt and ss on the clock-to-Q and group charge benches, and at the six corners of section 6.11 on the race and setup benches. These copies and their scripts are not kept in the repository. The main levers are given in the following table as ratios of the falling Q at tt and ss and as the group's rising-edge charge at ss.

| Lever | Ratio, tt | Ratio, ss | Charge at ss (fC) |
|-------|-----------|-----------|-------------------|
| None | 1.312 | 1.311 | 20.18 |
| Shared inverter doubled to 1.28 and 2.00 um | 1.244 | 1.233 | 21.56 |
| Shared inverter NMOS at 1.28 um | 1.226 | 1.216 | 21.28 |
| Driver's first stage at 0.45 um NMOS and 0.30 um PMOS | 1.282 | 1.277 | 20.22 |
| Slave inverter at 0.30 and 0.30 um | 1.287 | 1.288 | 20.17 |
| Output inverter at 1.30 and 1.30 um | 1.276 | 1.270 | 20.18 |
| Slave PMOS at 0.60 um | 1.397 | 1.389 | 19.01 |
| Slave PMOS removed | Q does not fall | Q does not fall | |

Two slaves without the PMOS were also probed. One had no PMOS at all and never wrote a one. The other was written on both nodes through NMOS devices clocked by LCK alone, with a stack of NMOS devices on LCK and MB pulling SB low. It wrote, but its keeper had to be strong enough to lift S, and the same keeper then held S up against the NMOS that writes a zero, so that the rising Q took 1.39 to 1.73 times the kit's delay in the sizes that wrote at all. Sizing levers were therefore combined, and the gate that they add to LCK was paid for by gate taken off LCK_N. The first stage of the driver was turned round at the same gate width, so that LCK rises sooner. The shared inverter's NMOS, which pulls LCK_N down at the capturing edge, was widened. The slave PMOS was narrowed, which takes gate off LCK_N and pays for the shared inverter's charge. The slave inverter, whose output drives only the slave keeper, was made small, which takes gate off S, and the output inverter was given a wider NMOS and narrower PMOS, which lowers its threshold towards the level that the slave NMOS reaches alone. The master's PMOS and its inverter's NMOS were widened for the setup of section 6.11. The table below gives the change of each device in that repair. The master gate and the shared inverter's NMOS have since been resized with the clocked master keeper of section 6.12, and section 4.3 gives the present sizes.

| Device | Before (um) | Repaired (um) |
|--------|-------------|---------------|
| Driver, first stage, NMOS and PMOS | 0.30, 0.45 | 0.45, 0.30 |
| Shared inverter, NMOS and PMOS | 0.64, 1.00 | 0.90, 1.00 |
| Master gate, PMOS | 0.30 | 0.37 |
| Master inverter, NMOS and PMOS | 0.50, 1.00 | 0.64, 1.00 |
| Slave gate, PMOS | 0.90 | 0.70 |
| Slave inverter, NMOS and PMOS | 0.50, 1.00 | 0.30, 0.30 |
| Output inverter, NMOS and PMOS | 1.00, 1.50 | 1.40, 1.20 |

The master PMOS was first drawn at 0.40 um at commit 5389392. It gave a group charge of 20.13 fC at ss, and with the driver's larger first stage on the bank's CK pin the projection of section 6.9 came to 0.657, above the 0.656 of the group before the repair, which the repair must not exceed. At 0.37 um the charge was 20.05 fC and the projection 0.655. Every device kept its place in the bit, and the cell widths were unchanged. The output inverter's wider NMOS finger grew upward beside the slave inverter, and the gate contact of the other finger moved 0.02 um away from it. The master PMOS grew downward, with the poly bar of both master gates 0.10 um lower. The shared inverter's NMOS grew upward, with its gate contact 0.27 um higher.

The repaired cells pass drc, lvs, pex, lef and original in `signoff run`, and the kit's KLayout LVS agrees. The race bench holds every case at the six corners of section 6.11. The group's charge is given in section 6.4 and the projected energy ratio in section 6.9.

### 6.11 Setup, hold and the master's write

`benches/setup_hold.sp` finds the setup and hold of one group at its CK pin, through cu_clkdrv_x4, and of the kit flip-flop at its CLK pin. Both take one ideal CK source of 200 MHz with edges of 0.1 ns from 20% to 80%, and every Q carries 30 fF. Each side tests four cases on its four bits at the second rising edge, the setup of a rising and of a falling data edge and the hold of each, a hold being named by the data edge that follows the clock edge. The offset of a case runs between the middles of the data and clock ramps. A case passes when its Q crosses half the supply towards the level it should capture within 1.1 times its delay with the data 1.2 ns from the edge, and lies within 10% of the supply of that level at the falling edge and at the end of the run. Inside one ngspice session the offset of every case is bisected with `alterparam`, from a bracket of 0.5 ns on the failing side to 1.2 ns on the passing side in 10 halvings, which leaves 1.7 ps. The run at the passing end gives the reference delays, and the run at the failing end must fail every case. When either end gives the other verdict, the bench prints usable as 0 and every constraint as 99000 ps. No row judges the bench.

`benches/master_write.sp` traces the write of an open master. LCK is held low, so that every master of cu_dff4_mb is open and every slave shut, and D rises at 1 ns and falls at 3 ns. The bench prints the time from D to the master node M0 and to its inverse MB0, each at half the supply.

The setup and hold bench runs at tt and ss with `signoff sim signoff/cutclock.toml`, and both benches run at the six corners of the clock study with `signoff sim signoff/corners.toml`. That configuration holds cu_clkdrv_x4 and cu_dff4_mb at tt and ss and at the skewed corners sf and fs at 1.08 V and 125 C and -40 C, which have no Liberty files. Its one row is race_failures of the race bench of section 6.7, and `make check` runs it, so that the race is judged at all six corners in every CI run.

The setup and hold at tt and ss are given in the following table, from `signoff sim` of the bench at commit 5902828.

| Figure (ps) | Group, tt | Kit, tt | Group, ss | Kit, ss |
|-------------|-----------|---------|-----------|---------|
| Setup, D rising | 16.3 | 154.1 | 46.2 | 260.4 |
| Setup, D falling | -81.6 | 144.1 | -124.8 | 238.8 |
| Hold, D rising | 26.3 | -40.1 | 31.3 | -43.5 |
| Hold, D falling | 112.6 | -46.8 | 175.7 | -61.7 |
| Clock to Q, Q rising | 360.5 | 278.2 | 562.6 | 419.9 |
| Clock to Q, Q falling | 386.3 | 263.1 | 587.8 | 406.6 |

At its CK pin the group needs the data for less time before the edge than the kit flip-flop, because the driver delays LCK, and for longer after it, until LCK_N has closed the masters. Its hold of a falling data edge, 175.7 ps at ss, is the figure that a block must meet when it drives D from a register on the same clock. The Liberty files give the slice's own constraints at LCK, as section 4.4 does.

The setup of a rising data edge at the six corners is given in the following table, from `signoff sim signoff/corners.toml setup_hold` at commit 5902828.

| Corner | Group (ps) | Kit (ps) |
|--------|------------|----------|
| tt, 1.20 V, 25 C | 16.3 | 154.1 |
| ss, 1.08 V, 125 C | 46.2 | 260.4 |
| sf, 1.08 V, 125 C | 16.3 | 210.6 |
| sf, 1.08 V, -40 C | 14.6 | 212.2 |
| fs, 1.08 V, 125 C | 26.3 | 198.9 |
| fs, 1.08 V, -40 C | 31.3 | 197.3 |

The write of the master is traced in the following table, from `signoff sim signoff/corners.toml master_write` at commit 5902828. Each entry gives the time from D to M0 and from D to MB0.

| Corner | D rising (ps) | D falling (ps) |
|--------|---------------|----------------|
| tt, 1.20 V, 25 C | 45.9, 97.7 | 49.9, 89.7 |
| ss, 1.08 V, 125 C | 70.0, 146.9 | 71.7, 127.8 |
| sf, 1.08 V, 125 C | 53.4, 116.2 | 58.9, 99.6 |
| sf, 1.08 V, -40 C | 58.5, 121.6 | 61.8, 106.7 |
| fs, 1.08 V, 125 C | 52.5, 108.6 | 55.9, 103.5 |
| fs, 1.08 V, -40 C | 58.4, 120.6 | 59.0, 106.9 |

An open master's keeper is off, so the master gate charges M alone, and both data edges reach M within 72 ps and MB within 147 ps at every corner. The group's setup of a rising data edge lies 82% to 93% below the kit flip-flop's at the six corners.

`tests/test_setup_hold.tcl` checks the bench at one point with a second simulation. It runs the bench at tt and then a deck of its own with three copies of the group and four kit flip-flops on one clock. One copy takes the data 1.2 ns away, one places each of the eight cases 20 ps on the passing side of its printed constraint, and one 20 ps on the failing side. Each case must capture within 1.1 times the reference on the passing side and fail on the other, and the reference delays must agree with the bench's within 1%. The group's rising and falling setups lie more than two margins apart, so a swap of the two would show. The kit's two setups lie 10 ps apart, and a swap of those would not. A stand-in of cu_dff4_mb whose Q pins never move must make the bench print usable 0 and 99000 ps, and a missing or garbled figure must fail.

### 6.12 D fan-out bench

`benches/d_fanout.sp` drives D0 of four extracted cu_dff4_mb from one kit sg13g2_buf_1, and D0 of four extracted cu_dff2_mb from another, with the other D pins held low and 12.5 fF on every Q. LCK comes from an ideal source at 200 MHz with edges of 0.1 ns from 20% to 80%, VDDC from the supply, and the buffers' input is a ramp of 0.1 ns. The input rises while LCK is high in the first cycle and falls while it is high in the second, so that each master opens at a falling LCK edge against the level that it holds. The bench reads each Q0 2 ns after the capturing edges of a one and of a zero, and prints as wrong_bits the count of the 16 that lie on the other side of half the supply. It also prints how far each D net lies from its rail just before each capturing edge.

The results of `signoff run signoff/cutclock.toml` at commit c1c72d9 are given in the following table. Every bit captures both levels. The master keeper of section 4.3 conducts only while its master gate is shut, so an open master takes from the D net only the charge of M, and the D net settles at its rail. The Liberty files give each D pin this charge as its capacitance, section 7.1, so that a driver's Liberty load counts it. `tests/test_d_capacitance.tcl` holds D0 of cu_dff4_mb at tt to a simulation with LCK low, within 5% on each edge, and requires less than half of it with LCK high. It stands in for the arcs check of `signoff`, which samples cu_dff4_mb with LCK high only and stands in `signoff/pending` for its D pins.

| Figure | tt | ss |
|--------|----|----|
| Wrong bits of cu_dff4_mb, of 8 | 0 | 0 |
| Wrong bits of cu_dff2_mb, of 8 | 0 | 0 |
| D of either slice below the supply before the capture of the one (mV) | 0.009 | 0.017 |
| D of either slice above ground before the capture of the zero (mV) | 0.004 | 0.008 |

#### 6.12.1 Cost of the clocked master keeper

Each bit carries one more NMOS gate on LCK and one more PMOS gate on LCK_N, with the wiring that joins them to their phases. The master gate is 0.15/0.15 um, as no keeper opposes its write, and the shared inverter's NMOS 0.96 um, the widest that the NWell spacing allows, which keeps clk_to_q_group within its row. The figures of the group with the always-on keeper of L = 0.40 um, from the runs at commit d51f130, and those of the present group are set side by side in the following table.

| Figure | Always-on keeper, tt | Clocked keeper, tt | Always-on keeper, ss | Clocked keeper, ss |
|--------|----------------------|--------------------|----------------------|--------------------|
| Group charge, rising edge (fC) | 22.5 | 25.6 | 20.1 | 22.8 |
| Projected energy ratio, rising edge | 0.650 | 0.716 | 0.655 | 0.720 |
| Clock to Q over the kit's, worse edge | 1.205 | 1.242 | 1.189 | 1.226 |
| Phase skew (ps) | 88.1 | 96.8 | 142.2 | 156.5 |
| Estimated VDDC droop, falling edge (mV) | 99 | 106 | 91 | 98 |
| D0 capacitance of cu_dff4_mb in the Liberty files (fF) | 1.36 | 5.29 | 1.39 | 5.23 |

The clocked keeper raises the group's rising-edge charge by 2.7 fC at ss, through the gates of its clocked devices and the wiring that joins them to LCK and LCK_N. The projection of section 6.9 then misses energy_ratio_rise, and the estimate of section 6.6 misses vddc_droop at tt. Both rows wait for cu_bank16 in `signoff/pending`, which gives these figures. The clock study of section 11.5 found the same cost for feedback clocked in every bit, which keeps its candidates a to c above 28 fC.

### 6.13 Constraint bench with every bit together

`benches/constraint_together.tcl` finds the setup and hold of both data edges of each flip-flop slice with every bit of the slice moving the same way, the ordinary edge of a bus, and holds them to the Liberty file of the corner. `signoff sim` runs it once for each slice and corner as the benches constraint_together_dff2 and constraint_together_dff4, on the extracted cell. LCK is a straight ramp of 0.2 ns and every D one of 0.05 ns, both from 20% to 80%, and every Q carries 12.5 fF. An LCK edge 2.5 ns before the tested one stores the old level. The bench bisects every bit in the same transients, each in a bracket from 100 ps below to 156 ps above its Liberty value in 9 halvings, which leave 0.5 ps. A bit passes by the characteriser's rule of section 7.1, with Q across half the supply within 1.1 times its delay in a reference run with the data 1 ns from the clock and within 10% of its rail 2 ns after the edge. The bracket's passing end must pass every bit and its failing end fail every bit, or the bench stops. A constraint is optimistic when it exceeds its Liberty value by more than 5% of itself or 2 ps, and the bench prints the count of optimistic constraints as optimistic and the largest excess as worst_excess_ps for the rows of section 5.2.

The results of `signoff sim` of both benches at commit 2fb3674, on the Liberty files of that commit, whose constraints are the worst over the data patterns of section 7.1, are given in the following table. The worst excess is the largest amount by which a re-simulated constraint exceeds its Liberty value less the tolerance, so a negative figure lies inside it. Both rows hold at both corners.

| Slice | Optimistic, tt | Optimistic, ss | Worst excess, tt (ps) | Worst excess, ss (ps) | Worst case |
|-------|----------------|----------------|-----------------------|-----------------------|------------|
| cu_dff2_mb | 0 of 8 | 0 of 8 | -2.0 | -4.9 | Setup of a falling data edge |
| cu_dff4_mb | 0 of 16 | 0 of 16 | -1.5 | -1.0 | Setup of a falling data edge |

On the Liberty files of commit 5902828, whose sessions moved the even and the odd bits in opposite directions only, the same benches at commit 55f402c found the setup of a falling D1 and D3 of cu_dff4_mb at 10.4 ps at tt and 29.0 ps at ss against Liberty values of 3.9 ps and 21.5 ps, and missed both rows. The four runs of that commit, one for each slice and corner, took 79 s side by side on four cores.

`tests/test_together.tcl` holds the tolerance just inside and just past its 2 ps floor and its 5% share, and the count and worst excess to unequal values in both orders. It reads a Liberty file of its own whose every value differs, so that a swapped index or table shows, and it fails on two setup groups of one pin, a garbled value, a missing cell and a file of another corner. It also checks each case's data waveform, the log rule that lets only a bit's missing delay measure pass, and a run without the environment of `signoff sim`. A second simulation checks one point: the bench's deck bisects the setup of a falling D0 and D1 of cu_dff2_mb at tt, and two more runs with the data 2 ps later and 2 ps earlier than that figure must capture and fail. The test's inputs are in `tests/cases/together/`.

## 7 Characterisation

### 7.1 Method

`char/char.tcl` characterises the netlist that `signoff extract` writes to `build/extracted/`, with the kit's models of the corner, by the conventions of the kit's Liberty files. Each cell has a plan in `char/cells/`, which names its supplies, inputs, outputs with their functions, arcs, grid and Verilog body. The measurements are listed in the following table.

| Item | Method |
|------|--------|
| Thresholds | 50% of the supply for delay, 20% to 80% for transitions |
| Input waveform | Straight ramp from rail to rail over slew / 0.6 |
| Grid | 5 input slews by 5 loads, taken from the kit's 7 by 7 grid, and 3 clock slews by 5 loads for a clocked cell |
| Delay, transition, energy | One transient per load with the input rising and then falling two windows later, each edge in a window of its ramp and 8 ns |
| Settling | The output must lie within 1% of the supply of its rail at the end of each window |
| Pin capacitance | Charge from the input's source over the swing, rise and fall, at the reference point |
| Internal energy | Energy of the edge's window by the convention of section 7.5 |
| Leakage | Power from every source above ground, inputs included, at an operating point in each input state |
| Cell leakage | The largest state |
| Reference point | The second slew and load of the grid (0.0966 ns and 0.0234 pF for cu_inv_x1) |

The reference point is used for the pin capacitance, the Verilog delays and the datasheet. Each kind of transient runs with the largest time step that section 7.6 gives for it. A run is void when ngspice reports an error, a failed measure, a step too small or a source whose points go back in time, when a waveform or printed value is missing or is no number, or when a crossing does not lie inside its window.

A clocked cell names its clock, the state and data input of each register, and the two slews of its constraint grid. Its measurements differ from the table above as follows.

| Item | Method |
|------|--------|
| Clock to output | The clock stores a zero, and the data inputs of every clocked arc then rise before the second rising edge and fall before the third, so that every bit switches in the same transient. The clock is high for one window and low for one and a half, and the data moves one window before each rise. Each output has a load of its own, and the loads rotate among the outputs from one transient to the next. Output b takes the load b places after the transient's own, so that over as many transients as there are loads every bit meets every load. Inputs of no arc are held low. |
| Clock-to-output energy | The bits share the supplies, so a transient gives one energy for each edge, that of its rising clock edge's window, which ends where the clock falls, less each output's load energy. Less the clock's rise with the data held low, it is the sum of the bits' shares at their loads, and the sums of the transients are solved for the share at each load, the bits taken as equal. Each bit's table is then moved by the amount by which that bit alone differs from the mean share at the reference point, which one session per cell and corner measures with each bit switching alone in a transient of its own. The clock pin's own energy at the same slew is taken from every edge. |
| Clock pin energy | The clock pulses at each slew of the grid with the data held, as section 7.5 describes. |
| Setup and hold | Bisection to the latest data edge, against the rising clock, whose capture still ends within 10% of the supply of the new rail with at most 10% more clock-to-output delay than a reference run with 1 ns of margin. The first grid point of each pass is bisected over the bracket from -0.5 ns to 1 ns in 8 steps of 5.86 ps, after a run at its upper end, which must capture and gives the reference, and one at its lower end, which must not. |
| Seeded brackets | The other grid points of a pass are bisected in 6 steps inside a bracket of 64 steps around the bound of a neighbouring grid point, 375 ps wide and held inside the whole bracket. The bracket lies on the lattice of the whole bracket, so its bound is the one that the whole bracket would give. Its ends are not run, so a bit that never fails or never passes inside it may have its bound outside. Such a bit's bracket is moved by its own width past the end that the bit never left and bisected again in 6 steps, up to two times, while the other bits rest on their passing end. The characteriser stops with the cell, corner, data input, edge and grid point of a bit that is still open after the second widening. The second grid point is seeded from the first, the third from the first and the fourth from the third, and the points of one clock slew share the reference run of the first of them. ngspice passes each time as text of six digits, so every bound is put back on the lattice of its whole bracket. |
| Constraint grid | 2 clock slews by 2 data slews, 0.05 ns and 0.2 ns for cu_dff2_mb |
| Bits | Every bit has its own data time in the same transient. A cell of N bits runs 4 + 2N passes over the grid, each one data pattern. The first two move the even and the odd bits in opposite directions, bit 0 rising in the first and bit 1 falling, the next two move every bit together, rising and then falling, and each later pair moves one bit alone, rising and then falling, while the others stay low. Each constraint is the largest over the passes that move its bit with its edge. |
| Constraint runs | Each run starts from the state that a clock edge would have stored, set by initial conditions on the nets that the plan's holds name, at the levels of each bit's old data. The clock starts low, or high for a low pulse, the data of a hold or pulse-width run starts at its new level, and the capture edge is the run's only clock edge. It comes 1.27 ns after the start for slews up to 0.2 ns, after the earliest edge that a bracket can ask for and half of the slowest ramp, and the output settles for 1.5 ns after it. |
| Pulse width | Bisection of the high and the low clock pulse at the first input slew of the delay grid, between the ramp plus 5 ps and 1 ns, for both data edges. No pulse narrower than the ramp plus 5 ps is tried, seeded brackets included, so that the clock source's points stay in time order. The high pulse of a rising data edge is bisected over the whole bracket in 8 steps of 3.77 ps. The high pulse of a falling data edge and the low pulse of a rising one are seeded from the high pulses of the other data edge, and the low pulse of a falling data edge from the high pulse of a rising one, each in 6 steps with a reference run of its own and widened as a seeded bracket of setup and hold is. In the run of `make char` on the sources of commit 1f19086 for issue 22, the low pulse of a falling data edge of either flip-flop lay 87 ps to 154 ps below that of a rising edge, but within 57 ps of the high pulse of a rising edge. One width serves every bit, a run passes only when every bit captures, and the larger of both data edges is kept. |
| Time step | The largest step of the clock-to-output sessions and that of the setup, hold and pulse-width runs are each chosen by the step convergence run of section 7.6. |
| Window | The plan's settling time after the ramp, 2 ns for cu_dff2_mb, whose outputs stop at 0.1 pF |
| Pin capacitance | The clock's own rise and fall come first. The clock then stays low, so that the data inputs move while the masters are open and charge the master nodes, as data does before a capturing edge. |
| Leakage | The operating point of each state is guided by a node set, which puts the master and slave nets that the plan's holds name at the levels that a clock edge with that state's data would leave. Unguided, one operating point of cu_dff4_mb left a latch between its levels and gave 84 uW. |

### 7.2 Sessions and workers

One ngspice session is run for each arc and input slew of a cell without a clock, and one for each input slew of a clocked cell, whose clocked arcs share it, with the loads swept inside it in one transient for each load. A clocked cell of several bits adds a session in which each bit switches alone at the reference point. One more session per cell and corner measures the input capacitances, and one the leakage, with one operating point for each input state. A clocked cell adds one session for the clock pin's energy and one session each for setup, hold and pulse width, inside which every bit and grid point is bisected with `alterparam`. The transients of each session are listed in the following table for cu_dff4_mb.

| Session | Transients | Sessions per corner |
|---------|------------|---------------------|
| Clock to output, one input slew | 5, one for each load | 3 |
| Each bit alone | 4, one for each bit | 1 |
| Capacitance | 1 | 1 |
| Clock pin energy | 1 | 1 |
| Setup or hold | 348, twelve passes of 10, 6, 7 and 6 | 2 |
| Pulse width | 31, 10 for the first bisection and 7 for each other | 1 |
| Leakage | 64 operating points | 1 |

A widening of a seeded bracket, section 7.1, adds 6 transients to its session, at most 12 for each seeded bracket, and the planned counts below leave them out. No bracket of group 1 was widened in the run of section 7.9, whose setup and hold sessions ran 58 transients each and its pulse-width sessions 31. Those sessions had the two passes of opposite edges only.

The characteriser prints the number of sessions it plans, and the number of transients and operating points by step kind with the seconds of one worker that they take at the recorded time of each kind. It stops before running any when the sessions are more than 1,000, or when those seconds are more than 1,440, 12 minutes on two workers, the budget of architecture section 10 for the whole library at both corners. The recorded times are kept in `char/plan.tcl` in whole milliseconds, so that a plan one transient over the budget is told from one at it. Each is the largest mean of one cell at either corner in the profile of section 10.2 and is listed in the following table with its cell. Each kind thus takes the time of its most costly cell, so the plan of group 1 takes 1,415.8 s at these times, 2,444 constraint transients among them. The combinational time of 827 ms in that profile is scaled by 1.54, the growth of the largest mean of a cell when the second edge of an unclocked input moved a window later for issue 29. Two runs of `tclsh char/char.tcl -workers 2`, on the sources of commit 80956b9 and of commit cce8618, each held to two cores of its own at the same time, gave 2,265 ms and 3,488 ms for it.

| Kind | Recorded time (ms) | Cell and corner |
|------|--------------------|-----------------|
| Combinational transient | 1,274 | cu_clkdrv_x4, ss, scaled by 1.54 |
| Clock-to-output transient | 2,617 | cu_dff4_mb, tt |
| Capacitance transient | 22,200 | cu_dff4_mb, ss |
| Constraint transient | 362 | cu_dff4_mb, ss |
| Operating point | 160 | cu_tapdecap_slice, tt, a session of one operating point |

The sessions go to a pool of workers whose size is given by `-workers` and defaults to the number of cores, the longest at the recorded times first. Each worker runs in its own folder under `build/char/`, and each ngspice run uses one thread. The seconds and transients of each session are written to `build/char/sessions.txt`, and `char/profile.tcl` sums them by session kind and by cell into `build/char/profile.txt`, with the largest mean time per transient of each kind.

### 7.3 Views

One run writes the views below into `build/`. `make update` copies them over the committed ones, and `[[rebuilt]]` compares the Liberty and Verilog copies with the built ones in every `signoff run`.

| View | Built | Committed |
|------|-------|-----------|
| Liberty, one file per corner | build/lib/ | lib/ |
| Verilog model with specify delays of the typical corner at the reference point, and for a clocked cell the largest setup and hold of each data input and the pulse widths | build/verilog/ | verilog/ |

The datasheets are a step of their own after the characterisation. `make datasheets` writes one page for each planned cell into `build/datasheets/`, from the committed Liberty files and LEF, the description in the cell's plan, the kit's Liberty files of the same corners and the GDS of `make views`. `char/datasheet.tcl` writes the page, and `char/datasheet_picture.py` draws the layout with KLayout and the kit's layer properties `sg13g2.lyp` into a PNG of at most 800 by 300 pixels beside it. A page gives the cell's function, its picture and area, its pins and a table of its figures at tt and ss beside those of the kit cell in the table below.

| Cell | Kit cell |
|------|----------|
| cu_inv_x1 | sg13g2_inv_1 |
| cu_clkdrv_x4 | sg13g2_buf_1 |
| cu_dff2_mb, cu_dff4_mb | sg13g2_dfrbp_1, one for each bit |
| cu_tapdecap_slice | sg13g2_decap_8 |

The figures are read at the reference point of the cell's grid. Between the points of a table, the kit's included, a figure is interpolated linearly along slew and load, and no table is extrapolated. The table of a clocked cell gives clock to Q for both output edges and setup and hold for both data edges, each the largest over the outputs or data inputs, with the clock and the data at the reference slew. It gives the clock pin's capacitance, its internal power at each edge and the leakage per bit. The kit flip-flop's clock energy is the mean of its CLK entries with the when `(!D * RESET_B * !Q * Q_N)` and `(D * RESET_B * Q * !Q_N)`, the states in which Q holds. Where the Liberty file gives the clock pin no internal power, the page gives that figure as not characterised. The table of a combinational cell gives the delays of both output edges, the input capacitance, the internal energy of both output edges summed and the leakage. A cell without signal pins gives its leakage alone. The leakage of both libraries is taken as their largest state.

Each page names the run behind its figures by the commit of `make char`, the last commit that changed the characterisation's inputs. It is the first seven hex digits of `git log -1 --format=%H -- char cells layout magic`, with `char/datasheet.tcl` and `char/datasheet_picture.py` left out, so a commit of pages alone keeps the name. The pages are therefore committed after the commit of the inputs that they describe, and an input changed but not yet committed is named as such on the page.

A page holds 60 lines of markdown source. `tests/test_datasheet.tcl` fails when a committed page is longer, or when a row of its figure table names a figure that the Liberty files do not hold or gives another value than they do. `make update` rewrites the pages and pictures after it has copied the Liberty files. Two `[[rebuilt]]` entries compare the committed pages and pictures with those of `make datasheets` in every `signoff run`, and `make check` writes them before that run. Two drawings of one GDS by the same KLayout are equal byte for byte, which the test also checks.

### 7.4 Checks of the characteriser

The characteriser is tested in `tests/test_char.tcl`. Two of its figures are compared with hand calculations. The input capacitance of cu_inv_x1 at tt is compared with the oxide capacitance of its gates, the sum of W L times 3.9 epsilon0 over the oxide thickness, with the typical thicknesses of SG13G2 Process Specification, section 2.16 Layer Thickness Values (2.65 nm for NMOS, 2.45 nm for PMOS). The hand figure is 2.92 fF, against 2.84 fF in the typical Liberty file of `make char`. The internal energy of a test cell, cu_inv_x1's devices with 50 fF inside the cell between Y and VSS, is compared with that capacitor's C V squared of 72 fJ. The capacitor's charge leaves through VSS as VDD charges it, so the convention of section 7.5 books all of it on the rising output. The test char/energy characterises the cell at tt and gave 73.7 fJ on a rising output, the inverter's own energy included, in the run of `tclsh tests/run.tcl test_char.tcl` for issue 21. Both figures must agree with their hand calculation within 15%.

The bisection is tested in `tests/test_constraints.tcl`. Its judge runs in ngspice on an output whose delay is 109 ps and 111 ps against a reference of 100 ps, and passes the first and refuses the second. With two bits, one of them late in either order, the verdict of every bit fails and that of any bit passes. A bracket whose upper end does not capture, or whose lower end does, stops the characteriser, and so does a missing or garbled value. One setup time is checked by a second simulation with its own stimulus, the largest setup of D0 in the typical Liberty file. A data edge 5% earlier must be captured within 10% more delay, and one 30% later must not.

The hold is checked by a second simulation on both data edges, as Liberty names a hold table by the data edge that follows the clock edge and not by the level that the run captures. The test runs the hold session of cu_dff2_mb at tt and at ss with the characteriser's deck, the two corners side by side, and takes the rise and fall tables of D0 as the Liberty writer gives them. Each corner is then checked on its own models, supply and temperature. At the first grid point, with clock and data slews of 0.05 ns, each data edge is simulated 20 ps later than its hold, where the level before the edge must be captured within 10% more delay than with the data edge 1 ns after the clock edge, and 20 ps earlier, where it must not. The two reference runs of a corner serve both readings of its log. The margin spans more than three bisection steps of 5.9 ps, and the check fails when the holds of the two edges lie no more than two margins apart, too close for a swap to show. The same log is also read by a copy of `char/constraints.tcl` patched with `tests/cases/char/constraints/hold_label_swapped.patch`, a deliberate test bug that labels the tables by the captured level again, and the check must reject both of its figures. The run `tclsh tests/run.tcl test_constraints.tcl` at commit 03bfd57 gave the delays in the following table, when the holds of the two edges lay 87.8 ps apart at tt and 82.0 ps apart at ss. With each hold the worst over the data patterns of section 7.1, the run at commit 2fb3674 finds them 35.2 ps apart at tt, within two margins, and that case stands in `signoff/pending` as a listed miss, while the swap is still rejected and the second simulation passes at both corners.

| Corner | Data edge | Hold (ps) | Delay 20 ps later (ps) | Delay 20 ps earlier (ps) | Reference delay (ps) |
|--------|-----------|-----------|------------------------|--------------------------|----------------------|
| tt | Rise | -89.8 | 197.2 | 261.1 | 184.7 |
| tt | Fall | -2.0 | 158.9 | No capture | 157.7 |
| ss | Rise | -78.1 | 297.0 | 307.0 | 272.6 |
| ss | Fall | 3.9 | 247.9 | 420.7 | 246.1 |

With the tables swapped, a rising data edge 22.0 ps before the clock edge was still captured at tt, in 196.1 ps, and one 16.1 ps before it at ss, in 295.4 ps. A falling data edge 69.8 ps before the clock edge at tt and 58.1 ps before it at ss was not captured. At commit 42349bc the holds at tt were -119.1 ps for the rising and 3.9 ps for the falling edge. On a copy of commit 03bfd57 with the patch applied to `char/constraints.tcl` itself, the same file failed the hold check at both corners, each time because a rising data edge 20 ps earlier than its hold was still captured and a falling data edge 20 ps later than its hold was not. It also failed the four cases of the log mapping for hold, and the check of the swap at both corners, whose patch no longer applied.

The minimum pulse widths of cu_dff2_mb and cu_dff4_mb in the typical Liberty file are checked by a second simulation of each cell's extracted netlist at tt and the first slew of the delay grid. The even bits take a rising and the odd bits a falling data edge in the same run. Every bit must capture a pulse 5% wider within 10% more delay than a pulse of 1 ns, and at least one bit must miss a pulse 30% narrower. The run at commit 42349bc gave the results in the following table, where the push-out is the largest increase of delay over the 1 ns pulse among the bits.

| Cell | Pulse | Width (ps) | Push-out 5% wider (%) | Bits missing 30% narrower |
|------|-------|------------|-----------------------|---------------------------|
| cu_dff2_mb | High | 130.1 | 3.0 | 0, 1 |
| cu_dff2_mb | Low | 194.2 | 6.2 | 0 |
| cu_dff4_mb | High | 145.2 | 1.8 | 0, 1, 2, 3 |
| cu_dff4_mb | Low | 194.2 | 7.5 | 0, 2 |

With these two checks the file took 57 s on two cores at commit 42349bc, against 6 s at commit 4654f94, and the hold session alone takes 21 s on one core. With the hold at both corners, the file took 151 s at commit 03bfd57 and 108 s at commit 80956b9, in runs one after the other on the same machine. The hold section took 85 s and 53 s of these. Other simulations ran on the machine at the same time in all of these runs.

The sessions in which every bit switches are tested in `tests/test_char.tcl` against sessions of one arc, as the characteriser ran each arc before issue 22. The test runs cu_dff4_mb at tt with the characteriser's decks, and compares bit 0 at three grid points on the diagonal of the grid, where each delay, transition and energy must agree within 1%. A session of the arc alone runs the first load and the load of the grid point, so that the other outputs stay on the first load. The differences of the run of `tclsh tests/run.tcl test_char.tcl` for issue 22 are given in the following table, in percent of the figure of the arc alone.

| Figure | 0.0186 ns, 0.001 pF | 0.0966 ns, 0.025 pF | 0.3294 ns, 0.1 pF |
|--------|---------------------|---------------------|-------------------|
| Delay, rise | -0.41 | -0.06 | -0.03 |
| Delay, fall | 0.22 | 0.17 | 0.06 |
| Transition, rise | 0.65 | 0.05 | 0.00 |
| Transition, fall | 0.80 | 0.15 | 0.02 |
| Energy, rise | -0.05 | 0.07 | 0.29 |
| Energy, fall | 0.03 | 0.10 | -0.03 |

The largest differences lie at the smallest load. Off the diagonal, the rising transition of every bit into 0.001 pF at 0.3294 ns lies 1.0% to 1.3% above that of its arc alone, section 7.7. In a run of the same sessions at 0.3294 ns with every largest step halved, made for issue 22, that difference moved by less than 0.03%, so it comes from switching every bit at once and not from the time step. Without the correction of each bit at the reference point, the rising energy of bit 0 lay 1.8% to 2.0% below that of its arc alone at 0.0186 ns, and that of bit 3 within 0.2%.

The same file holds the cases of the readers. A rotation of two outputs on three loads must place each bit's delays and transitions at its own loads, from waveform files that the test writes. A session whose output is missing from one transient's file, or whose output does not switch in one transient, stops the reading with the name of the output and the transient. Two outputs on three loads with known shares must give those shares back, and three outputs on three loads, which give every transient the same sum, must stop the characteriser. The correction of each bit is tested with either bit the larger, and without one bit's energy. The transient budget is tested at the count of constraint transients that fits 1,440 s at the recorded time and one transient over it, and a plan of 200 slews by 40 loads, within the session budget, must stop the characteriser.

The cases of the seeded bisections are in `tests/test_constraints.tcl`. A seeded bracket must reach 32 steps of 5.86 ps to either side of its seed, run 6 transients and hold two widening loops of 6 steps, and a log in which a seeded bracket leaves a bound open after its widenings must stop the reading with the data input, edge and grid point, for setup and for the pulse width. A setup session of two bits must plan 232 transients, a hold session of four bits 348 and a pulse-width session 31. The passes of two bits must move them with opposite edges, together and each alone, and a pass that holds a bit still must bisect and judge only the moving bits. The readers take each table as the largest over its passes from logs written by `tests/cases/char/constraints/two_bit_logs.tcl`, in one of which the largest pass and in the other the smallest holds the worst bound. The initial conditions must put each hold net at its bit's old level or its inverse, and the capture must follow the earliest data edge by half of the slowest ramp and 0.1 ns.

The widening and the floor of the pulse width are tested in `tests/test_brackets.tcl` on two behavioural flip-flops of two bits in `tests/cases/char/brackets/`, whose setup and pulse widths are set by their netlists. The masters of test_moving_setup close when the clock, delayed by 500 ps, reaches 1% of its swing, 0.49 of the ramp before its midpoint, so its setup grows and its hold shrinks by 0.49 of the growth of the clock ramp. Each case sets the second constraint slew of its plan and runs a session at tt with the characteriser's deck. The moves between the first and the third grid point are compared with that hand figure, within two lattice steps, and must lie outside the seed's window of 187.5 ps. From the seed of -377 ps, whose first window the whole bracket's low end shifts up to end at -125 ps, two widenings reach a bound of 607 ps. The cases and the run of `tclsh tests/run.tcl test_brackets.tcl` for issue 29 are listed in the following table.

| Case | Second slew (ns) | Move by hand (ps) | Move found (ps) | Result |
|------|------------------|-------------------|-----------------|--------|
| Setup, both data edges | 0.356 | 249.9 | 246.1 | One widening |
| Hold, both data edges | 0.356 | -249.9 | -252.0 | One widening |
| Setup just inside the count | 1.195 | 935.1 | 931.6 | Two widenings |
| Setup just past the count | 1.317 | 1034.6 | None | Stops with cell, corner, D0 rising, both slews |

The masters of test_pulse_gap follow the data through 300 ps below 40% of the clock's swing, and the slaves follow them through 60 ps above 60%. Its high pulse came to 54.8 ps, 18.8 ps above the floor of the ramp and 5 ps, so the seeded brackets around it reach below the ramp, and its low pulse to 698.8 ps, which only widened brackets reach. On the characteriser of commit 80956b9 the setup session of the first case stopped with `g2p0: the bracket seeded from g0p0 holds no bound for 2 of its bisected times`, and the pulse session with `ngspice reported: Warning : voltage source vlck has non-increasing PWL time points.` The file takes about 7 s on two workers.

### 7.5 Internal energy

The internal energy of an edge is found from the current of every supply pin in the edge's window. The conventions are listed in the following table.

| Item | Convention |
|------|------------|
| Edge | The supply voltage times the mean of the charge that the power pins draw and the charge that the ground pins return in the window |
| Leakage | Each pin's steady current over a quiet tenth of a window, taken for the whole window. It is the tenth before the edge for a clocked output and the clock pin, and the tenth before the first edge, at the end of the lead-in, for both edges of an unclocked output |
| Load | Half of the charge that the output's swing in the window puts on or takes off the load, times the supply, on either output edge |
| Clock pin | The energy of each clock edge with the data held, so that no output moves, written as the clock pin's rise_power and fall_power by input transition. One group holds every data input held high and one every data input held low, each with its `when`. A cell of several bits adds a group with the mean of the two under the `when` of mixed data, such as `(D0\|D1)&(!D0\|!D1)` |
| Clocked arc | The energy of the output edge's clock edge less the mean of the clock pin's rise with the data held low and held high, at the same slew |
| Sign | Every energy of an arc or of the clock pin must be positive at every grid point, or the characteriser stops with the cell, corner, arc and grid point |

Gate charge that an input's swing pushes into a rail is drawn from it again at the input's next edge. Counted from the power pins alone, as the characteriser did up to commit 4654f94, that charge was returned to VDD at the falling output of cu_inv_x1 and drawn at its rising output. The fall was then negative at 15 of the 25 grid points at tt, and the rise about twice that of sg13g2_inv_1 in the kit's typical Liberty file. In the mean of both rails such charge counts half at each edge. The sum of the rise and the fall of an arc is the energy that the power pins give over a cycle, less leakage and the load's C V squared, under either convention. Half of the load's charge at each output edge matches the switching power of half C V squared that a power analysis books for every transition of the output net.

The leakage is taken from a quiet stretch before the edge, since a slow output still takes its load's current at the end of its window. The rising output of cu_inv_x1 into 0.3 pF at ss drew 0.17 uA there in the characterisation of issue 21. The second edge of an unclocked output follows the first window by a window of its own, and both of its edges take the steady current of the lead-in, in the state that the first edge leaves and the second enters. Up to commit 80956b9 the second edge came at the end of the first window and took its steady current from there, where a large load still drew current from the first edge. The two-input NAND test cell of section 7.9 then gave a rising edge of -3.9 fJ into 0.3 pF at ss. The load's charge is that of the swing inside the window, since the last percent of a swing into 0.3 pF is worth more than the cell's own energy. With the steady current taken before and after the window and the load's whole C V squared, the sum of both edges at that load fell 1.3 fJ short.

The clock pin's energy is measured in one session per clocked cell and corner. The clock pulses once at each slew of the grid with every data input low, and again with every data input high. Each level is first stored by a pulse that is not measured, CK is held low, and every output is on the reference load. Every output must stay within 10% of the supply of its rail inside each window and end within 1% of it. Each level is written as a group of its own, and a cell of several bits adds the mean of the two under the condition of mixed data, so that the conditions share no state and cover them all. OpenSTA weights each group by the chance of its condition, and it counts a group without a condition in every state besides the others. With such a group of the mean beside the two levels, as the kit writes its flip-flops, OpenSTA reported 1.5 times the clock power of cu_dff2_mb and 1.125 times that of cu_dff4_mb, the chances of the two levels with the data still being a quarter and a sixteenth. With the clock's rise taken from the clocked arcs, a power analysis books the clock pin at every clock edge and an arc only when its output moves, so that the edges of a capture bank at which Q holds carry their clock energy. The data inputs' own energy, at a data edge while the masters follow it, is not measured. One session of cu_dff4_mb at ss took 2.3 s run alone.

The figures of cu_inv_x1 and cu_dff4_mb at the reference point, and the clock pin's figures at 0.0966 ns, are given in the following table. The figures after the change come from `make char WORKERS=2` for issue 21, which ran the 90 sessions in 336.4 s, and those before it from the Liberty files of commit 4654f94.

| Figure (fJ) | Before, tt | After, tt | Before, ss | After, ss |
|-------------|------------|-----------|------------|-----------|
| cu_inv_x1, A to Y, rise | 3.597 | 1.555 | 2.910 | 1.316 |
| cu_inv_x1, A to Y, fall | -0.364 | 1.678 | -0.166 | 1.428 |
| cu_dff4_mb, LCK to Q0, rise | 15.868 | 13.016 | 12.761 | 10.231 |
| cu_dff4_mb, LCK to Q0, fall | 21.214 | 18.385 | 16.364 | 13.838 |
| cu_dff4_mb, LCK, rise | None | 12.403 | None | 10.156 |
| cu_dff4_mb, LCK, fall | None | 8.629 | None | 7.203 |
| cu_dff2_mb, LCK, rise | None | 6.613 | None | 5.459 |
| cu_dff2_mb, LCK, fall | None | 4.791 | None | 3.983 |

Only the energy tables of the Liberty files changed. The change of each cell's output edges over its grid is given in the following table.

| Cell | tt | ss |
|------|----|----|
| cu_inv_x1 | Rise 2.0 fJ lower and fall 2.0 fJ higher | Rise 1.6 fJ lower and fall 1.6 fJ higher, except the rise at 0.3 pF, which is 0.3 fJ lower after the leakage correction |
| cu_clkdrv_x4 | Rise 1.25 fJ higher and fall 1.25 fJ lower | Rise 0.99 fJ higher and fall 0.99 fJ lower |
| cu_dff2_mb | Each edge 0.9 fJ to 1.3 fJ lower | Each edge 0.4 fJ to 1.3 fJ lower |
| cu_dff4_mb | Each edge 2.6 fJ to 3.6 fJ lower | Each edge 1.7 fJ to 3.1 fJ lower |

The sum of both edges of cu_inv_x1 and cu_clkdrv_x4 moved by less than 0.03 fJ, apart from the column of 0.3 pF of cu_inv_x1 at ss. The flip-flops' arcs no longer hold the clock's own energy at their clock edges, which now stands on the clock pin.

The convention is tested in `tests/test_energy.tcl`, whose figures below come from its run for issue 21. No rise or fall of cu_inv_x1 may be negative, and the greater must lie within 1.15 times the smaller at every grid point. The largest ratio is 1.08 at tt and 1.11 at ss. One edge is checked by a second simulation with its own stimulus, the falling Q0 of cu_dff2_mb at tt at the reference point. A pulse source clocks it with a period of 6 ns, and the clock pin's share is the mean of a clock edge with all data low and one with all data high. The simulation gives 16.668 fJ against 16.682 fJ in the typical Liberty file, and must agree within 10%. The rise at the same point, 12.216 fJ, and the fall doubled are both refused, so the case tells a swapped edge and a factor of 2. The falling Y of cu_inv_x1 at its reference point is simulated in the same way and gives 1.678 fJ, as the Liberty file does. Its rise lies only 7% below, so that case does not tell a swapped edge.

The same deck of cu_dff2_mb gives the clock pin's energy at each data level, from the clock's rise and fall with every data input low and with every one high. The run of `tclsh tests/run.tcl test_energy.tcl` for issue 29 gave the figures of the following table, at tt and 0.0966 ns, against the typical Liberty file of section 7.9.

| Edge | Data | Simulated (fJ) | Liberty (fJ) |
|------|------|----------------|--------------|
| Rise | Low | 7.218 | 7.209 |
| Rise | High | 6.486 | 6.425 |
| Fall | Low | 4.490 | 4.557 |
| Fall | High | 4.782 | 4.857 |

Each must agree within 5%. The two levels' rises lie 11% apart, and the Liberty figure of either level against the simulation of the other is refused, as is a doubled figure, so the case tells swapped levels and a factor of 2.

One clock pin figure is compared with the group charge bench of section 6.4 at ss. The test runs the bench with the supplies of cu_dff4_mb on sources of their own, once with the data held low and once held high, and takes the slice's share of the rising edge by the convention above. The driver's energy and the charge that the driver puts on LCK are left out of the comparison. In the run of `tclsh tests/run.tcl test_energy.tcl` for issue 29, the slice's share is 11.395 fJ with the data low and 10.012 fJ with it high, 10.703 fJ as their mean, at the bench's LCK transition of 0.0999 ns. The rise_power of LCK in the slow Liberty file of section 7.9 at that transition is 10.642 fJ with the data low and 9.391 fJ with it high, and their mean 10.017 fJ is 6.4% lower than the bench's. Each level and the mean must agree within 15%. CK moves in the bench and is held low in the session.

OpenSTA's `report_power` reads the clock pin's figures. A cu_dff2_mb and a cu_dff4_mb, each clocked at 200 MHz with a transition of 0.0966 ns and the data still, report 2.305 uW and 4.098 uW of internal power in the same run. With the data still, each data input is high half of the time, so OpenSTA weights the two levels and the mixed data by their chances, and the power is the mean of the two levels' rise and fall in the typical Liberty file times the frequency. The two must agree within 1%. With the typical Liberty file of commit 4654f94, OpenSTA reports no internal power for the same cu_dff2_mb.

The test holds every judge to cases just inside and just outside its limit, in both directions where it compares two figures, and to missing and garbled input, with hand-made currents and waveform files and the Liberty cases of `tests/cases/energy/`. Run on a copy of commit 4654f94 with its Liberty files, the file failed the split at both corners, the inverter's second simulation at -0.364 fJ against 1.678 fJ, the comparison with the group charge bench and the OpenSTA checks, besides every case of the procedures that the commit lacks.

### 7.6 Time step

Each kind of transient has its own largest time step, which is listed in the table below. Each step is chosen so that halving it moves no figure of the Liberty files by more than 1% of its value. Leakage comes from operating points and takes no step.

| Kind | Transients | Largest step (ps) |
|------|------------|-------------------|
| Combinational | Delay, transition and energy of a cell without a clock | 1 |
| Clock to output | Delay, transition and energy of a clocked arc | 5 |
| Capacitance | Pin capacitance of every cell | 1 |
| Constraint | Every run of the setup, hold and pulse-width bisections | 10 |

Where 1% of a figure is less than the floor of its quantity, its change is judged against that floor. The floor is 0.1 ps for delays and transitions, 0.01 fJ for energies and 0.01 fF for pin capacitances. Setup, hold and pulse width land on the steps of their bisection, so any small shift of a bound can move them by a whole step. Their floor is one step, 5.86 ps for setup and hold and 3.91 ps for the widest bracket of the pulse width, with 0.001 ps added for the last digit that the Liberty file prints.

`char/step_convergence.tcl` characterises the library with the chosen steps and again with every step halved, and compares the Liberty files of both runs figure by figure. It fails when a figure moves by more than its limit, and when a Liberty file or table is missing or garbled. `make step` runs it and copies its report to `char/step_convergence.txt`, and it is not part of `make check`. The largest changes in the run of `make step` on 3 workers on commit d331a1f, which switches every bit in one transient and seeds the constraint brackets, and in the run on 4 workers on commit 9cc8404, with the cells of the repair of section 6.10, are listed in the table below, in percent of the figure and in ps for setup, hold and pulse width. Every largest change of a delay or a transition lies at the smallest load, and the largest change of a clock-to-output energy lies in the clock pin's rise.

| Kind | Quantity | d331a1f, tt | d331a1f, ss | 9cc8404, tt | 9cc8404, ss |
|------|----------|-------------|-------------|-------------|-------------|
| Combinational | Delay | 0.05% | 0.06% | 0.05% | 0.06% |
| Combinational | Transition | 0.34% | 0.11% | 0.34% | 0.11% |
| Combinational | Energy | 0.17% | 0.10% | 0.17% | 0.10% |
| Clock to output | Delay | 0.42% | 0.26% | 0.41% | 0.27% |
| Clock to output | Transition | 0.70% | 0.29% | 1.01% | 0.39% |
| Clock to output | Energy | 0.63% | 0.38% | 0.94% | 0.56% |
| Capacitance | Pin capacitance | 0.01% | 0.01% | 0.02% | 0.01% |
| Constraint | Setup | 5.86 ps | 5.86 ps | 0.00 ps | 5.86 ps |
| Constraint | Hold | 5.86 ps | 5.86 ps | 5.86 ps | 5.86 ps |
| Constraint | Pulse width | 3.77 ps | 3.77 ps | 3.77 ps | 3.77 ps |

The run on commit 9cc8404 fails. Two rising transitions of cu_dff4_mb into 0.001 pF at tt move by more than 1%, the larger by 1.01% or 0.342 ps at an input slew of 0.0966 ns, and the miss stands in `signoff/pending`. No run has traced why the repaired bit moves more than the bit before it.

The run of `make step` on 6 workers on the sources of commit 76e3463, with the clock pin's energy at each data level of section 7.9, fails with 3 figures. The two transitions above move as before, and the rise_power of LCK of cu_dff2_mb with the data held high at 0.0186 ns at tt moves by 1.02%, 0.069 fJ. The group of mixed data, with the mean that the clock pin gave before, stays within 1%, and every other figure moves as in the run on commit 9cc8404. Its report is the committed `char/step_convergence.txt`. A largest clock-to-output step of 4 ps was tried in the same way, and every clock session stopped with "Timestep too small" 37.5 ns into its transient, so the step stays at 5 ps.
The clock-to-output sessions ran with a largest step of 10 ps before. The run of `tclsh char/step_convergence.tcl -corners tt -plans tests/cases/step_convergence/old_step/plans -steps {clock_to_output 10e-12}` on the sources of b1d8ad2 characterises cu_dff2_mb at tt with that step and with 5 ps. It fails with 18 figures outside their limits, and its largest changes lie at the smallest load, 1.91% in a transition and 1.06% in a delay. Its Liberty files are kept in `tests/cases/step_convergence/old_step/`, where `tests/test_step_convergence.tcl` judges them.

The committed Liberty files of commit 4654f94 were made with 10 ps. Against them, the Liberty files of `make char` on the sources of b1d8ad2 differ only in the clock-to-output tables of cu_dff2_mb and cu_dff4_mb. Their transitions change by up to 2.58% at tt and 1.18% at ss, their delays by up to 1.06% and 0.64%, and their energies by up to 0.52% and 0.29%. The Verilog delays and datasheets of both slices change with them.

ngspice 45 stops with "Timestep too small" on reaching a corner of a source with some largest steps. With 1 ps, the clock-to-output session of cu_dff2_mb at tt stopped at the start of a data ramp, 984.5 ps after the clock corner before it. In single runs of the first load of that session, a data ramp moved 0.5 ps earlier was passed and the run stopped at the next data corner, and largest steps of 0.9 ps and 1.1 ps ran to the end. No clocked session needs 1 ps with the chosen steps. A run that stops is void, so a new step is taken only when a whole characterisation with it and with its half runs, as both runs of `make step` did.

`make char` on two workers, held to two cores by `taskset` while other jobs ran on the rest of the machine, took 331.8 s on the sources of 4654f94 and 422.1 s on those of b1d8ad2. The session times of both runs of `make step` are listed in its report.

### 7.7 Changes of the committed figures

The repair of the hold labels, the time step and the energy split changed the committed Liberty files as given in the table below. The files of `make update` on the sources of commit 94a2b6b were compared with those of commit 4654f94 figure by figure through the Liberty reader of `char/step_convergence.tcl`, and each entry is the largest change of its kind at either corner. The hold labels had already been repaired in issue 19, so no setup, hold or pulse width changed by more than 0.1%, and neither did any pin capacitance.

| Cell | Figure | Largest change, tt | Largest change, ss |
|------|--------|--------------------|--------------------|
| cu_inv_x1 | Energy | Fall up from 0.02 fJ to 2.06 fJ at 0.3 pF | Fall up from 0.006 fJ to 1.60 fJ |
| cu_clkdrv_x4 | Energy | Rise up by 1.25 fJ, 39% | Rise up by 0.99 fJ, 38% |
| cu_dff2_mb | Clock to Q delay | 1.06% (1.08 ps) at 0.001 pF | 0.64% |
| cu_dff2_mb | Clock to Q transition | 1.91% at 0.001 pF | 0.98% |
| cu_dff2_mb | Clock to Q energy | 9.8% lower, 1.30 fJ | 11.6% lower, 1.25 fJ |
| cu_dff4_mb | Clock to Q delay | 1.01% (1.04 ps) at 0.001 pF | 0.61% |
| cu_dff4_mb | Clock to Q transition | 2.58% at 0.001 pF | 1.18% |
| cu_dff4_mb | Clock to Q energy | 21.8% lower, 3.53 fJ | 23.3% lower, 3.00 fJ |

The energies of the flip-flops fall by the clock pin's share, which now stands in the new internal power of LCK. The Verilog models of cu_dff2_mb and cu_dff4_mb change by 0.001 ns in a few clock-to-Q delays.

Issue 22 switched every bit of a clocked cell in one transient and started each constraint run from the stored state, with seeded brackets. The files of `make update` on commit d331a1f were compared with those of commit 1f19086 in the same way, and the largest changes of each kind are given in the following table. The figures of cu_inv_x1, cu_clkdrv_x4 and cu_tapdecap_slice, every pin capacitance and every leakage are unchanged, and no pulse width moved by more than 0.001 ps. Every setup or hold that moved, 10 of the 96 at tt and 7 of the 96 at ss, moved by one bisection step of 5.86 ps, the floor of section 7.6.

| Cell | Figure | Largest change, tt | Largest change, ss |
|------|--------|--------------------|--------------------|
| cu_dff2_mb | Clock to Q delay | 0.34% (0.83 ps) | 0.16% (0.34 ps) |
| cu_dff2_mb | Clock to Q transition | 0.58% (0.26 ps) | 0.36% (0.21 ps) |
| cu_dff2_mb | Clock to Q energy | 0.26% (0.035 fJ) | 0.29% (0.028 fJ) |
| cu_dff4_mb | Clock to Q delay | 0.54% (0.56 ps) | 0.50% (0.84 ps) |
| cu_dff4_mb | Clock to Q transition | 1.27% (0.54 ps) | 1.07% (0.63 ps) |
| cu_dff4_mb | Clock to Q energy | 0.35% (0.050 fJ) | 0.28% (0.029 fJ) |

Six transitions of cu_dff4_mb changed by more than the 1% of the test of section 7.4, every one into 0.001 pF at 0.3294 ns: the rising transition of each bit at tt, by 1.03% to 1.27%, and the rising transition of Q2 and the falling transition of Q0 at ss, by 1.07% and 1.03%. The Verilog models of both flip-flops change by up to 0.006 ns in a hold and 0.001 ns in a clock-to-Q delay.

### 7.8 Figures after the clock-to-Q repair

The repair of section 6.10 changed the committed Liberty files of cu_clkdrv_x4, cu_dff2_mb and cu_dff4_mb. The figures of cu_dff4_mb at the reference point of its datasheet are given in the following table, from the Liberty files of `make char` at commit a432c2d before the repair and at commit f3b135e after it.

| Figure of cu_dff4_mb | Before, tt | Repaired, tt | Before, ss | Repaired, ss |
|----------------------|------------|--------------|------------|--------------|
| Clock to Q, Q rising (ps) | 185.9 | 179.8 | 281.5 | 269.0 |
| Clock to Q, Q falling (ps) | 253.8 | 226.1 | 377.1 | 328.0 |
| Setup, D rising (ps) | 228.8 | 195.5 | 305.4 | 248.6 |
| Setup, D falling (ps) | 45.9 | 56.7 | 57.7 | 78.3 |
| Hold, D rising (ps) | -184.1 | -156.3 | -212.7 | -165.8 |
| Hold, D falling (ps) | 12.9 | -0.6 | 31.4 | 16.0 |
| Clock pin capacitance per bit (fF) | 3.411 | 3.549 | 3.348 | 3.541 |
| Clock energy per bit, rising edge, Q held (fJ) | 3.11 | 3.06 | 2.54 | 2.51 |
| Clock energy per bit, falling edge, Q held (fJ) | 2.17 | 2.06 | 1.81 | 1.72 |
| Leakage per bit, largest state (pW) | 318.8 | 283.4 | 1581.8 | 1237.9 |

The second simulations of section 7.4 and 7.5 on the repaired cells are given in the following table, from the project tests of the CI run of issue 28 at commit 4faf8cc. Each passed.

| Check | Figure on the repaired cells |
|-------|------------------------------|
| Hold of D0 of cu_dff2_mb at tt, rising data edge | -89.8 ps, captured in 197.2 ps 20 ps later and 261.1 ps 20 ps earlier, against a reference of 184.7 ps |
| Hold of D0 of cu_dff2_mb at tt, falling data edge | -2.0 ps, captured in 158.9 ps 20 ps later and not 20 ps earlier, against a reference of 157.7 ps |
| High pulse of cu_dff2_mb and cu_dff4_mb at tt | 122.6 ps, largest push-out 2.5% and 3.1% at 5% wider, every bit missing 30% narrower |
| Low pulse of cu_dff2_mb and cu_dff4_mb at tt | 145.2 ps, largest push-out 6.6% and 7.4% at 5% wider, bit 0 and bits 0 and 2 missing 30% narrower |
| Falling Q0 of cu_dff2_mb at tt | 16.283 fJ simulated against 16.362 fJ in the Liberty file |
| Rising LCK of cu_dff4_mb at ss | 10.703 fJ in the group charge bench against 10.017 fJ in the Liberty file |
| Internal power in OpenSTA at 200 MHz | 2.305 uW for cu_dff2_mb and 4.098 uW for cu_dff4_mb, as their Liberty files give |

### 7.9 Repair of the characteriser

Issue 29 repaired four weaknesses of the characteriser, which sections 7.1 and 7.5 describe as it now works. A seeded bracket that holds no bound is widened, every tried pulse lies above the clock ramp, an unclocked edge takes its leakage from the lead-in with its second edge a window later, every energy must be positive, and the clock pin gives its energy for each data level. The Liberty files of this section come from `make char WORKERS=6` on the sources of commit 76e3463, which ran the 70 sessions of group 1 in 243.3 s while other simulations ran on the machine. They are compared with those of `make char` at commit 80956b9.

No bracket of group 1 needed a widening, and every setup, hold and pulse width is unchanged. The figures that moved are listed in the following table.

| Figure | tt | ss |
|--------|----|----|
| cu_inv_x1, rising energy into 0.3 pF | Within 0.02% | 1.2% to 2.6% higher, 1.404 fJ to 1.440 fJ at 0.0186 ns |
| cu_inv_x1, other energies | Within 0.02% | Within 0.2% |
| cu_clkdrv_x4, falling energy | Within 0.01% | Within 0.07% |
| Delays and transitions | Within 0.0001 ps | One delay 0.01 ps longer, 1468.49 ps of cu_inv_x1 |
| Arcs of cu_dff2_mb and cu_dff4_mb | Unchanged | Unchanged |

The clock pin's group without a condition became the group of mixed data with the same figures, and the groups of the two levels were added. Their figures at 0.0966 ns are given in the following table.

| Clock energy at 0.0966 ns (fJ) | Data low, tt | Data high, tt | Data low, ss | Data high, ss |
|--------------------------------|--------------|---------------|--------------|---------------|
| cu_dff2_mb, rise | 7.209 | 6.425 | 5.819 | 5.246 |
| cu_dff2_mb, fall | 4.557 | 4.857 | 3.754 | 4.035 |
| cu_dff4_mb, rise | 13.121 | 11.399 | 10.647 | 9.396 |
| cu_dff4_mb, fall | 7.838 | 8.617 | 6.523 | 7.222 |

The levels of the slices lie 7% to 15% apart. The flip-flop of the kit differs by about a factor of two on its falling edge, 17.7 fJ with D high against 8.7 fJ with D low at 0.0186 ns in its slow Liberty file, with Q held.

The energy at the largest load is tested in `tests/test_energy_load.tcl` on a two-input NAND test cell of the project, `tests/cases/char/nand2/test_nand2.spice`, with NMOS of 0.72 um in series, A next to Y, and PMOS of 0.84 um. Its plan takes slews of 0.0966 ns and 1.263 ns and loads of 0.001 pF and 0.3 pF. The test runs the delay sessions of both arcs at ss with the characteriser's decks, and every rise and fall energy must be positive. A second simulation drives A with B high into 0.3 pF at ss with 40 ns of quiet before and after each edge, takes each supply's steady current from the quiet stretch before each edge, and gives each edge's energy by the convention of section 7.5. The figures of the characteriser must agree with it within 10%. At 0.0966 ns the rise lies 14% below the fall, and the other edge's figure and a doubled figure are both refused. The figures of the arc A to Y into 0.3 pF are listed in the following table, from runs of the file for issue 29 on the characteriser of commit 80956b9, on a copy that took the leakage from the lead-in with the second edge still at the end of the first window, and on the repaired characteriser.

| Slew (ns) | Edge | Second simulation (fJ) | Commit 80956b9 (fJ) | Lead-in only (fJ) | Repaired (fJ) |
|-----------|------|------------------------|---------------------|-------------------|---------------|
| 0.0966 | Rise | 1.690 | -3.878 | 1.762 | 1.719 |
| 0.0966 | Fall | 2.017 | 1.998 | 1.998 | 1.998 |
| 1.263 | Rise | 1.622 | -2.768 | 1.894 | 1.645 |
| 1.263 | Fall | 1.996 | 1.976 | 1.976 | 1.976 |

On the characteriser of commit 80956b9 the file failed first with `energy_load/signs/test_nand2: stopped with 4 energies are not positive: rise_energy of A to Y at 0.0966 ns and 0.3 pF is -3.878 fJ`, and the rises of both slews failed the second simulation. With the lead-in alone, the first edge left the load 1.5 mV above ground at the start of the second window, whose discharge during the slow input's fall made the rise at 1.263 ns 17% too large.

The hold's second simulation at ss, section 7.4, was added by the same issue. It passes on the characteriser of commit 80956b9 as well, so it extends what is checked rather than showing a repair. Applied to `char/constraints.tcl` itself, the patch of the swapped hold tables fails it at both corners.

## 8 Routed block

### 8.1 Design

The capture-control block `capture_control` shows the row cells placed and routed among kit cells by OpenROAD-flow-scripts on the ihp-sg13g2 platform. Its sources are in `block/`, and `make block` runs the flow into `build/block/`. The flow's final database and GDS are the `routed` inputs of `signoff/cutclock.toml`. The cu_bank16 macro is added to this block once it is tiled.

The block holds a 4-bit capture strobe counter, a valid flag and a 4-bit capture register. The strobe leaves through two cu_inv_x1 in series, and each data input enters through a cu_inv_x1. Synthesis maps the remaining logic to the kit's cells. The ports are listed in the table below.

| Port | Direction | Width | Function |
|------|-----------|-------|----------|
| clk | Input | 1 | Clock, 200 MHz |
| rst_n | Input | 1 | Asynchronous reset, active low |
| enable | Input | 1 | Counting enable, the counter is held at zero while low |
| divide | Input | 4 | Terminal count, one strobe every divide + 1 cycles |
| acknowledge | Input | 1 | Clears the valid flag |
| data_in | Input | 4 | Data bus, captured on each strobe |
| strobe | Output | 1 | Capture strobe, high in the cycle after each terminal count |
| valid | Output | 1 | Set by a strobe, cleared by acknowledge |
| data_out | Output | 4 | Last captured data |

### 8.2 Flow settings

The settings below differ from the platform's defaults. They are set in `block/config.mk`.

| Setting | Value | Reason |
|---------|-------|--------|
| Library views | `lef/`, `build/gds/` and both Liberty files | The Liberty files go into the typical and slow lists, since the platform builds its Liberty lists from these |
| Die and core | 150 um square, core from 20 um to 130 um | The platform's power ring needs a core of at least 100 um, 20 um inside the die |
| Routing tracks | `block/make_tracks.tcl` | Every routing layer takes the pitch and offset of the technology LEF, so Metal2 tracks lie on the 0.48 um grid |
| Power grid | `block/pdn.tcl` | The block's own copy of the platform grid, which the bank's macro grid will extend |
| Kept instances | `block/keep_cells.tcl` | Every cu_ instance is marked dont_touch, after its supplies are connected |
| Fill | sg13g2_fill_1 and sg13g2_fill_2 | Fill cells only, without decap cells |
| OR_SEED | 7 | The flow's only seed, used by the detailed router |
| NUM_CORES | The number of cores of the machine | Set by the project's Makefile |

Global connection skips instances marked dont_touch, so `block/keep_cells.tcl` connects VDD and VSS before it marks them. The resizer then does not buffer the ports that a cu_inv_x1 drives or loads directly, which the flow reports as RSZ-0084 and RSZ-0085 warnings.

### 8.3 Results

The figures below are from the clean-clone `.ci/run` of section 10, which ran `make block` on two cores. Synthesis chose cu_inv_x1 for six further inverters, so the block holds twelve instances of it.

| Item | Value |
|------|-------|
| Instances after synthesis | 42, of which 12 are cu_inv_x1 and 10 are sg13g2_dfrbpq_1 |
| Cell area after synthesis | 825.6 um2 |
| Worst setup slack at 200 MHz, typical corner | 3.46 ns |
| Detailed route violations | 0 |
| Pins without an access point in the detailed router | 0 |
| `signoff` routed items | uses/cu_inv_x1, lvs (574 devices) and drc pass |

## 9 Project checks

### 9.1 Two-way LVS

`check/lvs_two_way.tcl` runs the kit's `run_lvs.py` on the GDS and CDL of each drawn cell and requires its verdict to agree with the cell's lvs item in the report of the `signoff run` before it. `make check` runs it after `signoff run`, and its cases are in `tests/test_lvs_two_way.tcl`.

### 9.2 Pending rows

A row of `signoff/pending` must name something that still fails, or a regression of a fixed item would stand under its old row unseen. `signoff` reports a row under which nothing fails when the row names a whole check, but not when it names one item of a check that has other open items. `check/pending_rows.tcl` closes that gap, and the gap itself stands in `signoff/pending` as a row whose reason starts with 'tool:'.

The check reads `signoff/pending` and `build/signoff/cutclock/report.json` of the run before it. Keys follow `signoff help`, NAME:CHECK or NAME:CHECK:ITEM with `*` allowed in NAME and ITEM. The rows are sorted as in the table below.

| Row | Judged by the check |
|-----|---------------------|
| NAME:CHECK:ITEM, with NAME matching the run's name | Fails unless ITEM matches at least one item of CHECK whose status is not pass |
| NAME:CHECK, with NAME matching the run's name | Counted and left to `signoff`, which reports such a row itself |
| Any other key | Counted as a row of the project's own and not judged |

A missing pending list or report, a report that is not JSON, an item without a name or a status, a row that names a check the report does not hold, a key of the run's name that is no key of `signoff`, and a row without a reason each fail the check. `make check` runs it after the two-way LVS, and its cases are in `tests/test_pending_rows.tcl`.

### 9.3 Extraction comparison

Every drawn cell is extracted a second time by klayout-pex 0.6.12, in its 2.5D mode with coupling capacitance, from the cell's GDS and CDL. `make kpex` writes `build/kpex/CELL.spice` through `extract/kpex.tcl`, each cell in its own run folder under `build/kpex/run/` with one thread, and as many cells at once as there are workers. A run that fails, or a netlist without the whole subcircuit of the cell and at least one device, fails the target and leaves no netlist. Magic's netlist stays the one that the Liberty files are made from, as `signoff help drawn` requires.

`check/extraction_compare.tcl` reads both netlists of each cell. It requires the same devices in each, counted by model, W and L finger by finger, and the same ports. A net's figure is its capacitance summed over every other net, with the substrate node of klayout-pex counted as VSS. Nets are matched by name first, which pairs the ports. klayout-pex numbers every inner net, so inner nets are then matched through the devices that they touch, and nets that the devices cannot tell apart, such as the outputs of two inverters that drive the same gates, through their capacitance to nets already matched. The agreement below is the specification's.

| Net | Agreement |
|-----|-----------|
| At least 0.5 fF in either netlist | Within 30% of Magic's figure |
| Under 0.5 fF in both netlists | Within 0.15 fF |

A cell whose comparison fails stands in `signoff/pending` as a row extraction:CELL with both figures of its worst net, and the check then reports it as open. A row on a cell that agrees fails the check, as does a cell that cannot be read. `make extraction` runs the comparison and prints one table per cell and a summary, and its cases are in `tests/test_extraction_compare.tcl`. The summary of `make extraction` on the netlists of commit d51f130, with the cells of the repair of section 6.10, is given below, and the worst net is the one that uses the largest share of its agreement.

| Cell | Worst net | Magic (fF) | klayout-pex (fF) | Nets outside | Verdict |
|------|-----------|------------|------------------|--------------|---------|
| cu_inv_x1 | Y | 0.443 | 0.319 | 0 | Pass |
| cu_clkdrv_x4 | LCK | 0.557 | 0.408 | 0 | Pass |
| cu_dff2_mb | LCK_N | 4.140 | 2.662 | 4 | Open |
| cu_dff4_mb | LCK_N | 8.002 | 5.093 | 6 | Open |
| cu_tapdecap_slice | VDD | 7.929 | 5.584 | 0 | Pass |

klayout-pex gives less capacitance than Magic on every net of 0.5 fF or more, by 7% to 36%. The feed-through CK of cu_dff2_mb, a Metal3 line that touches no device, has 1.171 fF in Magic's netlist and 0.971 fF in klayout-pex's, so the difference lies in the wiring models of the two extractors and not in the devices.

### 9.4 Second simulation on the klayout-pex netlists

`tests/test_extraction_sim.tcl` runs the inverter bench on cu_inv_x1 and the group charge bench on cu_clkdrv_x4 with cu_dff4_mb twice at tt and at ss, once on Magic's netlists and once on klayout-pex's. klayout-pex writes the ports in an order of its own, so each of its subcircuits is wrapped in one with Magic's port order, joined by name. A delay must agree within 10% and a charge within 15% of the figure on Magic's netlists. The figures below come from that test in the CI run of issue 28 at commit 4faf8cc, on the cells of the repair of section 6.10.

| Figure | Magic, tt | klayout-pex, tt | Magic, ss | klayout-pex, ss |
|--------|-----------|-----------------|-----------|-----------------|
| cu_inv_x1 fall delay (ps) | 34.37 | 35.77 | 48.96 | 51.20 |
| cu_inv_x1 rise delay (ps) | 37.32 | 38.81 | 52.15 | 54.39 |
| Group charge, rising edge (fC) | 22.42 | 21.28 | 20.03 | 18.85 |
| Group charge, falling edge (fC) | 20.89 | 20.04 | 18.72 | 17.77 |

Every figure agrees. The klayout-pex netlists are simulated as written. They give no pre_layout parameter, so the kit's models take their default of 1 and add their own estimate of the gate overlap, which Magic's netlists switch off with pre_layout=0. That estimate raises the inverter's delays on the klayout-pex netlist although its output net holds less wiring, and it makes up part of the lower wiring capacitance in the group charge.

### 9.5 Listed misses of the project tests

A case of the project tests that fails while its check stands is kept, and it is listed in `signoff/pending` as a row test:NAME with its reason, so that the one pending list holds every miss of the project. `tests/verdicts.tcl` reads those rows before the tests run. A listed case that fails is printed as MISS and counted apart, and it does not fail the run. A listed case that passes fails the run, as its row must then be removed, and so does a listed name that no case of a whole run reports. A row test:NAME without a reason stops the run. The last line of `make test` gives the passed, failed and listed cases. The cases of the verdicts are in `tests/test_verdicts.tcl`, each run in an interpreter of its own.

## 10 Run times

### 10.1 CI runs

The clean-clone runs of `.ci/run` in the table below each started with an empty HOME and were held to two cores of an 8-core machine by `taskset`. The runs of issues 12 and 13 started while the run before them was still going, so for most of their time two or three such runs shared the machine. The last run of issues 8, 12 and 13 had the machine to itself. So did the run of issue 18. During the run of issue 19, the benches of the redrawn cells ran on the other six cores, during that of issue 20 one file of the project's tests, and during that of issue 21 the characterisation work of issue 22 on up to three cores. The run of issue 23 and that of the last commit of issues 20 to 23 shared the machine for most of their time, each on two cores of its own. During the run of issue 28 one KLayout LVS of the five cells ran on the other cores for a few minutes. It ran the race bench at the six corners of `signoff/corners.toml` in 95 s and the project tests, 628 cases and one listed miss, in 176 s. The machine of the run of issue 29 was about three times slower, as the routed block, which issue 29 did not change, took 83 s against 26 s. Two characterisations of group 1 ran beside it on four other cores for its first 11 minutes. It ran the project tests, 709 cases and one listed miss, in 844 s and the corners in 397 s. The run of issues 42 to 44 had the machine to itself and ran the project tests, 744 cases and one listed miss, in 605 s and the corners in 153 s. Its characterisation ran the data patterns of section 7.1, with 2,444 constraint transients against 588 before. Each row names the run by its issue, and the figures that this document names from a CI run come from these runs.

| Run | Commit | .ci/run (s) | Characterisation, 86 sessions (s) | Block (s) | arcs (s) | faults (s) | logic (s) |
|-----|--------|-------------|-----------------------------------|-----------|----------|------------|-----------|
| Issue 8 | 1d70898 | 2,259 | 1,001.4 | 80 | 668 | 412 | 271 |
| Issue 12 | e833122 | 2,345 | 1,002.2 | 70 | 746 | 426 | 296 |
| Issue 13 | 30e03d9 | 2,553 | 991.1 | 80 | 805 | 457 | 297 |
| Issues 8, 12 and 13, last commit | 39a1faf | 2,795 | 1,188.9 | 89 | 852 | 435 | 350 |
| Issue 18 | 8f684f4 | 2,454 | 931.4 | 90 | 827 | 366 | 450 |
| Issue 19 | 6e4528a | 1,160 | 429.9 | 43 | 369 | 173 | 124 |
| Issue 20 | c84b432 | 852 | 305.5 | 39 | 258 | 98 | 95 |
| Issue 21 | 1f19086 | 1,215 | 449.8 (90 sessions) | 42 | 298 | 158 | 120 |
| Issue 22 | 1c56fe5 | 1,018 | 274.7 (70 sessions) | 47 | 310 | 121 | 119 |
| Issue 23 | 5b11e73 | 972 | 250.5 (70 sessions) | 60 | 279 | 135 | 102 |
| Issues 20 to 23, last commit | 62638c2 | 947 | 275.9 (70 sessions) | 43 | 308 | 88 | 141 |
| Issue 28 | 4faf8cc | 752 | 167.5 (70 sessions) | 26 | 162 | 66 | 55 |
| Issue 29 | cce8618 | 3,035 | 578.2 (70 sessions) | 83 | 701 | 271 | 269 |
| Issues 42 to 44 | 9a45ccf | 2,559 | 910.6 (70 sessions) | 59 | 608 | 128 | 166 |

The characterisation of the library took from 15.5 to 19.8 minutes on two workers in the runs of issues 8 to 18, over the 15 minutes that the plan allows, 7.2 minutes in the run of issue 19, 5.1 minutes in that of issue 20, after the redraw of cu_dff4_mb, and 7.5 minutes for 90 sessions in that of issue 21, after the clock session and the 5 ps clock-to-output step were added. The 42 sessions of cu_dff4_mb took most of it, and cu_tapdecap_slice adds two leakage sessions of under a second each. Section 10.2 gives the cost of the characterisation after issue 22, and section 10.3 projects it and the other steps for the whole library.

From the run of issue 22 on, `.ci/run` prints the time of the package install and of the klayout-pex environment, and `make check` the time of each of its steps. The run of issue 22 at commit 1c56fe5 had the machine to itself and gave the times in the following table. The checks of `signoff run` overlap, so their times add up to more than the step.

| Step | Time (s) |
|------|----------|
| Debian packages, none missing | 0 |
| klayout-pex environment | 28 |
| Views, GDS and LEF | 4 |
| Characterisation, with the extraction of every cell | 280 |
| Routed block | 47 |
| klayout-pex extraction | 24 |
| Project tests, 508 cases | 179 |
| `signoff run` | 431 |
| Check arcs of `signoff run` | 310 |
| Check spec of `signoff run` | 206 |
| Check faults of `signoff run` | 121 |
| Check logic of `signoff run` | 119 |
| Check routed of `signoff run` | 42 |
| Check drc of `signoff run` | 31 |
| Two-way LVS | 25 |
| Pending rows, extraction comparison and area check | 0 |
| Whole `.ci/run` | 1,018 |

In the run of issue 13, `make venv` created the Python environment and installed klayout-pex in 48 s, and `make kpex` extracted the five cells on two workers with one thread each. The runs took 11.4 s for cu_inv_x1, 10.8 s for cu_clkdrv_x4, 27.5 s for cu_dff2_mb, 42.0 s for cu_dff4_mb and 11.8 s for cu_tapdecap_slice, 103.5 s in all. Run alone on two cores, the same two steps took 51.6 s and 57.7 s. The second simulation of section 9.4 takes about 20 s of `make test`.

Before cu_tapdecap_slice, the CI run of issue 7 took 2,560 s, with 84 sessions of characterisation in 1,128.5 s. The CI run of issue 6 characterised 58 sessions in 401.8 s and ran `.ci/run` in 736 s, and the earlier runs took 179 s (issue 4, 14 sessions) and 318 s (issue 5, 28 sessions). The routed block took between 60 s and 83 s in ten runs on two cores, the CI runs among them.

### 10.2 Characterisation profile

The profile below comes from `make char WORKERS=2` on commit d331a1f, held to two cores by `taskset` with no other job on the machine. It took 258.2 s for 70 sessions, 942 transients and operating points, whose sessions add up to 460.4 s. The same command on the sources of commit 1f19086, held to two cores while the CI run of that commit ran on two others, took 486.3 s for 90 sessions, 1,262 transients and operating points and 915.3 s of sessions, and wrote the Liberty files of that commit. Repeated with no other job on the machine, it took 491.9 s and wrote the same files. The time of each session kind is given in the following table, with the sessions and transients of the whole library at each corner.

| Session kind | Sessions per corner | Transients per corner | tt (s) | ss (s) | Before, tt (s) | Before, ss (s) |
|--------------|---------------------|-----------------------|--------|--------|----------------|----------------|
| Delay of a cell without a clock | 10 | 50 | 33.5 | 35.6 | 37.5 | 36.0 |
| Clock to output | 6 | 30 | 57.5 | 57.2 | 176.3 | 197.2 |
| Each bit alone | 2 | 6 | 10.4 | 10.6 | None | None |
| Capacitance | 4 | 4 | 29.9 | 30.6 | 32.7 | 37.5 |
| Clock pin energy | 2 | 2 | 8.5 | 8.7 | 10.3 | 10.2 |
| Leakage | 5 | 85 operating points | 8.6 | 9.0 | 10.2 | 15.2 |
| Setup | 2 | 116 | 30.2 | 28.6 | 71.1 | 69.4 |
| Hold | 2 | 116 | 30.9 | 32.4 | 72.2 | 73.5 |
| Pulse width | 2 | 62 | 18.9 | 19.4 | 31.1 | 34.9 |
| All | 35 | 471 | 228.4 | 232.1 | 441.4 | 473.9 |

Before issue 22 the clock-to-output sessions were 18 per corner with 90 transients, setup and hold 160 transients each and the pulse width 80. A constraint transient of cu_dff4_mb took 0.32 s to 0.42 s at ss, against 0.54 s to 0.63 s before. The time of each cell is given in the following table.

| Cell | tt (s) | ss (s) | Before, tt (s) | Before, ss (s) |
|------|--------|--------|----------------|----------------|
| cu_inv_x1 | 14.1 | 15.7 | 19.5 | 16.7 |
| cu_clkdrv_x4 | 21.2 | 21.6 | 22.9 | 20.8 |
| cu_dff2_mb | 59.1 | 60.1 | 94.0 | 105.7 |
| cu_dff4_mb | 133.9 | 134.5 | 304.9 | 328.0 |
| cu_tapdecap_slice | 0.2 | 0.1 | 0.2 | 2.6 |

The sessions of cu_dff4_mb at ss are listed in the following table.

| Session | Transients | Seconds |
|---------|------------|---------|
| Clock to output, 0.0186 ns, 0.0966 ns and 0.3294 ns | 5 each | 11.6, 11.5 and 14.0 |
| Each bit alone | 4 | 8.6 |
| Capacitance | 1 | 22.2 |
| Clock pin energy | 1 | 5.7 |
| Leakage | 64 operating points | 7.6 |
| Setup | 58 | 18.4 |
| Hold | 58 | 21.9 |
| Pulse width | 31 | 13.0 |

### 10.3 Projection of the whole library

The whole library adds cu_dffr4_mb, cu_dffe4_mb, cu_latch4_mb, cu_fill_slice, cu_end_slice and cu_bank16 to group 1, with the edge, gating and continuity benches and the pairs array. Their characterisation is projected from the sessions of cu_dff4_mb in section 10.2, in seconds of one worker at both corners, with the assumptions of the following table. The time of a transient is taken in proportion to the devices of the netlist, as cu_dff4_mb's 66 devices took 1.7 to 2.5 times the time of cu_dff2_mb's 34 per transient in the run of section 10.2, or per window of the capacitance session. cu_bank16 is taken as four cu_dff4_mb, four cu_clkdrv_x4 and two cu_tapdecap_slice, 350 devices, 5.3 times those of cu_dff4_mb.

| Cell | Sessions beyond those of cu_dff4_mb | Projected (s) |
|------|-------------------------------------|---------------|
| Group 1 | Measured in section 10.2 | 460.4 |
| cu_dffr4_mb | The reset arcs of every bit, with their bits alone, recovery and removal, 128 leakage states and a seventh input's capacitance | 463 |
| cu_dffe4_mb | Setup and hold of EN, 128 leakage states, a seventh input's capacitance and a clock session with EN low | 381 |
| cu_latch4_mb | The arcs from each D to its Q, with their bits alone | 361 |
| cu_fill_slice and cu_end_slice | One operating point each, as cu_tapdecap_slice | 1 |
| cu_bank16 | 16 bits alone, 17 inputs in the capacitance session, three named leakage states, every transient 5.3 times as long | 2,013 |
| Whole library | | 3,679 |

On two workers at the packing of the run of section 10.2, 460.4 s of sessions in 258.2 s, the whole library takes 34.4 minutes, 22.4 minutes over the 12 minutes of architecture section 10. cu_bank16 alone takes 18.8 minutes, of which its capacitance session, with 35 windows at a largest step of 1 ps, takes 5.9 minutes and its bits alone 3.3 minutes. The other cells of group 2 take 11.3 minutes. The leakage session of the characteriser enumerates every input state today, 2 to the 17th for cu_bank16, and the projection takes the three named states that architecture section 8 gives for a multi-bit cell. Group 1's share of the budget, in proportion to its part of the projected whole, is 1.5 minutes, and group 1 took 4.3 minutes, 2.8 minutes over it.

The other steps of `.ci/run` are projected from the CI run of issue 21 on commit 1f19086, held to two cores, read from its log and from the times of the files that each step wrote. That run took 20.2 minutes from the first file that it wrote to the end of its log. Its views, extractions and klayout-pex took 51 s, the characterisation 449.8 s, the block 42 s, the project tests 158 s and `signoff run` 457 s, in which arcs took 298 s, spec 194 s, faults 158 s and logic 120 s, each check overlapping the others. `signoff` re-simulates each bit of a cell in arcs, and the simulations of arcs took 301 s of file times for cu_dff4_mb, 151 s for cu_dff2_mb, 254 s for cu_clkdrv_x4 and 149 s for cu_inv_x1, against 298 s for the check. The projection takes the arcs of a four-bit cell of group 2 as 1.0 to 1.3 times those of cu_dff4_mb, and those of cu_bank16 as four times the bits at 5.3 times the devices, 21 times. The klayout-pex run of cu_bank16 is taken as that of its slices, the block flow with the macro as the longest of the ten runs of section 10.1, the pairs array as the drc and lvs of group 1, and each cell of group 2 as adding half a minute of project tests. The edge bench is taken as the kit group bench and four group charge benches, each run for 30 ns instead of 16 ns at both corners, about 1.5 minutes. The project tests of commit ffd6838, with the test of section 7.4 that runs cu_dff4_mb, took 177.9 s held to two cores. The projection of each step is given in the following table, whose group-1 column takes that run with the characterisation of section 10.2 and these tests in place of its own.

| Step | Group 1 (min) | Whole library, projected (min) | Budget (min) | Over (min) |
|------|---------------|--------------------------------|--------------|------------|
| Install | 0.5 | 0.5 | 2 | None |
| GDS, LEF, extraction, klayout-pex | 0.9 | 2.6 | 4 | None |
| Characterisation, two corners | 4.3 | 34.4 | 12 | 22.4 |
| Bank tiling and block flow | 0.7 | 2 | 5 | None |
| `signoff run` of the library, with faults and the edge bench | 7.6 | 52 | 30 | 22 |
| `signoff run` of the pairs array | None | 1 | 3 | None |
| Project tests | 3.0 | 6.0 | 3 | 3.0 |
| Whole `.ci/run` | 17.4 | 98.5 | 60 | 38.5 |

The CI run of issue 22, with the cheaper characterisation, took 17.0 minutes against the 17.4 minutes of the group 1 column. The arcs of cu_bank16 take 37 of the 52 minutes of `signoff run`, and its characterisation 18.8 of the 34.4 minutes, so cu_bank16 alone takes the projection past 60 minutes. Neither figure has been measured, since the bank is not tiled yet. The steps projected over their budget stand in `signoff/pending` as listed misses with these figures. The projection predates the data patterns of section 7.1, which multiply the constraint transients of a slice of N bits by 2 + N.

## 11 Clock network study

### 11.1 Method

The first drawing of cu_dff4_mb behind cu_clkdrv_x4 drew 64.1 fC at ss on the rising CK edge against the 17.5 fC of group_charge_rise. The clock study chooses the clock network of every flip-flop slice before the slices are redrawn. It measures the wiring of each candidate clock track on extracted test lines, builds schematic-level copies of one group with that wiring, and runs every copy on the same benches at the corners of the table below. The study's scripts are in `benches/clock_study/`. The drawn group of the study is cu_clkdrv_x4 as drawn at commit 480be74, before its first stage was resized, with the first drawing of cu_dff4_mb, and `benches/clock_study/first_drawing/` keeps the two as cu_clkdrv_first and cu_dff4_first. `make study` reruns the study from their extracted netlists and the kit's extracted `sg13g2_buf_4` and `sg13g2_dfrbp_1`, and writes its two reports, `benches/clock_study/wiring.txt` and `benches/clock_study/results.txt`. It took 826 s on 3 workers and is not part of `make check`. Every figure of this section comes from the run of `make study` on the sources of commit 1bc0fb4, after the redraw of cu_clkdrv_x4 and cu_dff2_mb, whose reports are committed. The tests of the study's readers, netlist writer and width estimate, and of the test lines against a hand calculation, are `tests/test_clock_study.tcl` and `tests/test_clock_study_wiring.tcl`, which `make test` runs.

| Corner | Models | VDD (V) | Temperature (C) | Benches |
|--------|--------|---------|-----------------|---------|
| tt | mos_tt | 1.20 | 25 | All |
| ss | mos_ss | 1.08 | 125 | All |
| sf_hot, sf_cold | mos_sf | 1.08 | 125, -40 | Charge and race |
| fs_hot, fs_cold | mos_fs | 1.08 | 125, -40 | Charge and race |

Each copy is run on four benches, all with 30 fF on every Q and clock edges of 0.1 ns from 20% to 80% at 200 MHz.

1. The charge bench is the group charge bench of section 6.4 on the copy. It also gives the phase slew and skew as the phase bench of section 6.3 defines them, at both edges of the third period. Two more runs, one without the copy's wiring and one of its clock inverters alone, split the rising-edge charge into wiring, clocked gates and inverters.
2. The clock-to-Q bench drives the group's CK through the kit's `sg13g2_buf_4`, loaded also with the CK line of a 146.6 um bank and the first stages of three more drivers. The kit side is sixteen extracted `sg13g2_dfrbp_1` behind their own `sg13g2_buf_4`, as in the edge bench of section 6.5. Delays run from the buffer's input to Q at half the supply, with Q rising at one edge and falling at the next. The ratio is the larger of the two edges' ratios to the kit's.
3. The constraint bench bisects setup and hold at one point in 9 halvings from -0.4 ns to 1.2 ns, which leaves 3 ps. A case passes when Q reaches the captured level within 1.1 times its delay with the data 1.2 ns from the edge and stays there until the next edge. A hold case is named by the data edge that follows the clock edge.
4. The race bench moves D at nine times evenly spread over each CK edge's overlap window, which runs from the first time either phase has left its rail by a tenth of the supply to the last time either is within a tenth of its new rail. At a rising edge D either comes back to the stored level or leaves it, and Q must cross half the supply at most once and rest within a tenth of a rail. At a falling edge D leaves the level just stored, and Q must hold that level within a tenth of the supply until the next rising edge. Each corner tests 36 rising-edge cases, two levels and two motions at nine times, and 18 falling-edge cases, two levels at nine times, each of the latter twice.

The rows that the network must meet are those of architecture section 5.3.2, judged at ss. The largest time step of every transient is 5 ps. One charge run of the drawn copy at ss gave the same charge within 0.01% and the same phase slew within 0.2 ps with 2 ps.

### 11.2 Wiring of the test lines

`benches/clock_study/lines.tcl` draws each test structure in Magic with the kit's technology file, over the rails, taps and Metal2 pin straps of the slice template, at two lengths that differ by two bits, or by 1.20 um for the Metal2 stub. Each is written to GDS and extracted in a fresh Magic with the commands that `signoff extract` uses, and `benches/clock_study/wiring.tcl` takes the figure per um from the difference of the two netlists, which removes the end effects. The figures are given in the following table in fF per um of line. Coupling is to the structure's clock neighbour, data to the bit's data straps, and ground to the substrate and both rails.

| Structure | Line and what lies beside it | Total | Coupling | Data | Ground |
|-----------|------------------------------|-------|----------|------|--------|
| m1_phase_today | Metal1 LCK_P of cu_dff2_mb as drawn, LCK_N 0.30 um away | 0.260 | 0.151 | 0.091 | 0.018 |
| m1_phase_apart | The same with the opposite phase 0.58 um away, behind the contact track | 0.191 | 0.036 | 0.106 | 0.049 |
| m2_phase | Vertical Metal2 stub between two quiet straps on the neighbouring tracks | 0.339 | | 0.328 | 0.011 |
| m3_between | Metal3 track with a line on each neighbouring track | 0.430 | 0.418 | 0.006 | 0.005 |
| m3_one_side | Metal3 track with a line on one neighbouring track | 0.253 | 0.209 | 0.008 | 0.037 |
| ck_edge | CK on the track at y = 0.42 um, the two tracks inward empty, a line on the third | 0.085 | 0.037 | 0.006 | 0.042 |
| m3_phase_apart | Metal3 track 4 with the opposite phase on track 6, 0.64 um away across the empty track 5 | 0.109 | 0.063 | 0.008 | 0.039 |

A horizontal Metal2 phase line cannot cross a bit, as the D and Q straps together span its whole height, so Metal2 serves only as stubs. The Metal1 lines of the first network cost twice their coupling, as opposite phases swing in opposite directions, which gives 0.411 fF/um. For the same reason each phase of the new track plan costs 0.172 fF/um along the bits. `tests/test_clock_study_wiring.tcl` compares ck_edge with a hand calculation from the area, fringe and sidewall coefficients of the kit's Magic extraction rules, 0.079 fF/um, within 15%, each coupling of m3_between with the Metal3 sidewall coefficient of 0.215 fF/um at 0.22 um, within 5%, and the coupling of m3_phase_apart with the same coefficient at 0.64 um, 0.0633 fF/um, within 5%.

### 11.3 Schematic copies and their calibration

`benches/clock_study/group.tcl` writes each copy as one subcircuit of the driver, the shared inverters and four bits, with the kit's models and a contacted diffusion of 0.19 um on every device, the length that the 57 aF drains of the extracted cu_dff2_mb give. Each clock net carries the per-um figures of its track times its length. Each gate on a Metal1 phase of the drawn copy adds 0.097 fF, and each finger of a shared inverter that drives a phase 0.705 fF. These two figures were taken from cu_dff2_mb as first drawn, whose LCK_N and LCK_P held 1.483 fF and 2.892 fF beyond their Metal1 lines and the couplings local to the clock inverters, each with 8 gates and with one and three inverter fingers. The copy of the drawn group holds the devices of `cu_clkdrv_first.cdl` and `cu_dff4_first.cdl` in `benches/clock_study/first_drawing/`, model, W and L alike, which `tests/test_clock_study.tcl` checks. It also carries three figures read from the extracted cu_dff4_first, for which no test line stands: LCK's 2.68 fF to VDDC 0.52 um away and the 2.04 fF of each LCK_D net. Each clocked gate of the new track plan adds 0.588 fF, taken from the redrawn cu_dff2_mb, whose LCK and LCK_N hold 3.567 fF and 4.086 fF of wiring. Their tracks take 1.162 fF and 1.086 fF at the figures of ck_edge and m3_phase_apart, and the shared inverter's finger 0.705 fF, which leaves 2.405 fF and 2.296 fF for the four clocked gates on each. Of the 1.222 fF between the two phases, 0.595 fF lies beyond the tracks, where the master gates' stubs cross the other phase's track. The copies give it as a coupling of 0.074 fF between the phases for each clocked gate, and the other 0.439 fF of each gate to ground. The figure also holds the coupling of LCK to CK and of LCK_N to VDDC, for which no test line of the new plan stands, and the shared inverter's input stack. `tests/test_clock_study.tcl` recomputes it from a committed copy of the capacitors of LCK and LCK_N.

The copy of the drawn group is calibrated against the extracted group on every bench, which is also the second simulation of every kind of figure that the study reports. The charges are held within 10% by the study itself, which exits with an error otherwise. The figures are given in the following table.

| Figure | Copy, tt | Extracted, tt | Copy, ss | Extracted, ss |
|--------|----------|---------------|----------|---------------|
| Charge, rising edge (fC) | 78.5 | 71.4 | 69.6 | 64.0 |
| Charge, falling edge (fC) | 79.0 | 73.7 | 69.8 | 65.7 |
| Phase slew (ps) | 118.1 | 112.2 | 181.9 | 174.7 |
| Phase skew (ps) | 29.4 | 8.5 | 47.6 | 20.8 |
| Clock to Q rising (ps) | 614.5 | 600.7 | 964.4 | 952.9 |
| Clock to Q falling (ps) | 695.5 | 700.6 | 1,090.2 | 1,116.7 |
| Latest setup (ps) | -140.6 | -109.4 | -218.8 | -171.9 |
| Latest hold (ps) | 203.1 | 175.0 | 312.5 | 281.2 |
| Race cases held | 432 of 432 | 432 of 432 | | |

The extracted group is cu_clkdrv_first with cu_dff4_first, the first drawing of cu_dff4_mb on the first network, and the copy keeps the devices and wiring of both. The copy draws 6.2% to 9.9% more charge than the extracted group. It gives slews within 5.3%, delays within 2.4% and the latest setup and hold within 47 ps. Its phase skew is 21 ps to 27 ps larger, so a skew from the study carries that error. The race counts cover all six corners.

### 11.4 Candidates

Each candidate has one set of shared inverters beside the driver, and LCK ends there unless it is itself a phase. The phases run over the bits on tracks 4 and 6, as section 11.6 places them, with the coupling of m3_phase_apart between them, and each clocked gate adds the wiring of section 11.3. The driver and the shared inverters of each were chosen from charge runs at ss over a few sizings, which are not part of `make study`, for the least charge with a phase slew within 150 ps and, where the scheme can reach it, a skew within 50 ps. The candidates are given in the following table, with W of NMOS and PMOS in um and L = 0.13 um unless given.

| Candidate | Phases | Latches | Shared inverters | Driver output | Clocked gates per bit |
|-----------|--------|---------|------------------|---------------|-----------------------|
| Drawn | LCK_N from LCK, LCK_P from LCK through LCK_D, two sets | Transmission gates, clocked feedback | 0.64/1.00, 0.64/1.00, 1.35/2.10, twice | 0.64/1.00 | 8 |
| a | As drawn, one set | Transmission gates, clocked feedback | 0.50/0.80, 0.30/0.45, 0.64/1.00 | 0.64/1.00 | 8 |
| b | LCK_N from LCK, LCK_P from LCK_N | Clocked CMOS | 0.64/1.00, 0.64/1.00 | 0.64/1.00 | 8 |
| c | LCK itself and LCK_N from it | Clocked CMOS | 0.64/1.00 | 0.64/1.00 | 8 |
| d | LCK itself and LCK_N from it | Transmission gates, keepers | 0.64/1.00 | 0.64/1.00 | 4 |
| e | As a | Transmission gates, keepers | 0.40/0.60, 0.30/0.45, 0.50/0.80 | 0.50/0.80 | 4 |

The clocked devices are 0.30 um wide and the latch inverters 0.30/0.30 in the drawn bit and in candidates a to c, whose feedback is a clocked inverter. A keeper is an inverter of 0.15/0.15 with L = 0.40 um that is always on. In the bits with keepers the latch inverters are 0.50/1.00 and the slave gate's PMOS 0.90 um, so that the slave is written high through its keeper. With 0.50/0.80 inverters and a 0.30 um PMOS the slave node of candidate e stopped at 0.42 V at fs and -40 C. Every output inverter is 1.00/1.50.

The width of each cell is estimated from the gate columns of its diffusion strips at the pitches of the drawn bit, 0.51 um between contacted gates and 0.35 um inside a series stack, with two ends of 0.34 um, a break of 0.53 um and a clearance of 0.63 um to the next strip. The estimate gives the first drawing of cu_dff4_mb its 68 sites. Each new bit is laid out as one strip without a break, which an ordering of its devices allows, and a bit with keepers adds the 0.27 um of each longer keeper gate.

### 11.5 Results

The figures at ss are given in the following table. Charges are in fC, times in ps, widths in Metal2 tracks, and the race counts cover all six corners. The rows are 17.5 fC, 150 ps of slew, 50 ps of skew, a ratio of 1.25, 0.10 fF/um of CK and 53 tracks.

| Candidate | Rising charge | Wiring, gates, inverters | Falling charge | Slew | Skew | Clock to Q rise, fall | Ratio | Latest setup, hold | Race held | CK (fF/um) | Width | Misses |
|-----------|---------------|--------------------------|----------------|------|------|-----------------------|-------|--------------------|-----------|------------|-------|--------|
| Drawn | 69.6 | 39.4, 7.0, 23.1 | 69.8 | 181.9 | 47.6 | 964.4, 1,090.2 | 1.818 | -218.8, 312.5 | 432 of 432 | 0.253 | 68 | Charge, slew, ratio, CK, width |
| a | 33.5 | 18.4, 7.1, 8.0 | 35.2 | 231.0 | 42.6 | 882.6, 998.0 | 1.664 | -140.6, 206.2 | 432 of 432 | 0.085 | 55 | Charge, slew, ratio, width |
| b | 31.9 | 18.1, 6.3, 7.5 | 32.8 | 158.9 | 225.2 | 1,016.5, 938.6 | 1.660 | -75.0, 256.2 | 432 of 432 | 0.085 | 61 | Charge, slew, skew, ratio, width |
| c | 28.3 | 17.3, 6.3, 4.7 | 30.3 | 159.3 | 225.1 | 769.9, 1,139.1 | 1.899 | 25.0, 271.9 | 432 of 432 | 0.085 | 59 | Charge, slew, skew, ratio, width |
| d | 22.0 | 10.6, 6.7, 4.7 | 21.2 | 123.8 | 164.0 | 721.8, 819.0 | 1.366 | 71.9, 215.6 | 432 of 432 | 0.085 | 51 | Charge, skew, ratio |
| d, repaired and drawn | 20.1 | | 18.7 | 106.4 | 142.2 | 693.4, 711.6 | 1.189 | 76.1, 160.7 | 864 of 864 | 0.088 | 53 | Charge, skew |
| e | 25.3 | 12.1, 6.7, 6.5 | 23.5 | 227.7 | 16.7 | 811.8, 832.2 | 1.388 | -53.1, 134.4 | 432 of 432 | 0.085 | 55 | Charge, slew, ratio, width |

The kit side gives 612.4 ps for Q rising and 599.7 ps for Q falling at ss, and 401.1 ps and 386.1 ps at tt. The figures at tt are given in the following table.

| Candidate | Rising charge | Falling charge | Slew | Skew | Clock to Q rise, fall | Ratio | Latest setup, hold |
|-----------|---------------|----------------|------|------|-----------------------|-------|--------------------|
| Drawn | 78.5 | 79.0 | 118.1 | 29.4 | 614.5, 695.5 | 1.802 | -140.6, 203.1 |
| a | 37.9 | 39.8 | 153.2 | 31.3 | 563.6, 636.4 | 1.649 | -90.6, 134.4 |
| b | 35.9 | 37.0 | 106.5 | 138.7 | 644.7, 598.7 | 1.607 | -53.1, 159.4 |
| c | 31.7 | 34.0 | 106.7 | 138.6 | 494.8, 726.2 | 1.881 | 12.5, 178.1 |
| d | 24.9 | 23.9 | 81.9 | 101.7 | 465.0, 535.8 | 1.388 | 56.2, 134.4 |
| d, repaired and drawn | 22.5 | 20.9 | 69.2 | 88.1 | 444.8, 466.0 | 1.205 | 57.8, 97.7 |
| e | 28.7 | 26.5 | 149.8 | 17.8 | 518.7, 541.5 | 1.403 | -18.8, 78.1 |

The rows named d, repaired and drawn, give the extracted cu_clkdrv_x4 and cu_dff4_mb of the repair of section 6.10 on the library's benches at commit d51f130 and not on the study's. They are the charge and phases of sections 6.4 and 6.3, the clock to Q of section 6.10, the setup and hold at the group's CK pin of section 6.11, the race bench of section 6.7 at the six corners and the CK figure of section 6.8. Their clock to Q is taken behind the bank's lumped CK pin of 20.18 fF, where the study's copies carried the CK line of a 146.6 um bank. Moving the phases to Metal3 tracks and keeping one set of inverters removes half to two thirds of the drawn group's charge. No candidate meets 17.5 fC once the coupling of the two phases across track 5 and the wiring of each clocked gate are counted as the redrawn cu_dff2_mb measures them, and the eight clocked gates of a bit with clocked feedback keep candidates a to c above 28 fC. Keepers halve the clocked gates. A PMOS whose gate falls at the rising edge fills its channel from VDD, so the wider slave PMOS of the bits with keepers costs rising-edge charge too. An earlier run of the study, with the wiring figures of the first drawing, 0.50/0.80 latch inverters, a 0.30 um slave PMOS and keepers of L = 0.50 um, gave 55 and 54 of the 72 race cases held at fs and -40 C for d and e. With the same bit, candidate e is 1.388 times the kit and d 1.366, as the phase that opens the slaves is LCK itself in d and two inverters behind it in e. The shared inverters of a, b, c and e were sized for the wiring figures of the first drawing, and with the measured figures they miss the slew row. They were not sized again, as wider inverters add charge to candidates that already miss it by more than d. Every candidate held every race case at all six corners, the two-inverter schemes with a skew of 164 ps to 225 ps included.

### 11.6 Chosen network

Candidate d is chosen. It has the least charge and the lowest clock-to-Q ratio of the candidates, and it is the only one within the slew and width rows. No candidate meets every row, and d misses the charge, the phase skew and the ratio at ss. Its skew is that of the one inverter between LCK and LCK_N, and the race bench, which tests the failure that the skew row guards against, held at all six corners. LCK itself is the phase that opens the slaves. It runs from cu_clkdrv_x4 over the shared inverter and the four bits and ends at the last bit. This departs from the LCK row of the slice template in architecture section 4, which ends LCK at the shared inverters, but keeps its purpose, as none of LCK's length runs dead over the bits. In sizing runs of this bit with the wiring figures of the first drawing, a shared inverter of 1.30/2.00 brought the skew only from 113.0 ps to 91.7 ps, for 2.6 fC more, so the scheme cannot meet the skew row within the charge budget. These runs were not repeated with the measured wiring. The devices of the group are given in the following table, with L = 0.13 um unless given.

| Devices | Function | W, NMOS and PMOS (um) |
|---------|----------|-----------------------|
| Driver, first stage | CK to CK_N, from VDDC | 0.30, 0.45 |
| Driver, output stage | CK_N to LCK, from VDDC | 0.64, 1.00 |
| Shared inverter | LCK to LCK_N, from VDDC | 0.64, 1.00 |
| Master gate | D to M, on while LCK is low, NMOS gate LCK_N, PMOS gate LCK | 0.30, 0.30 |
| Master inverter | M to MB | 0.50, 1.00 |
| Master keeper | MB to M, always on, L = 0.40 um | 0.15, 0.15 |
| Slave gate | MB to S, on while LCK is high, NMOS gate LCK, PMOS gate LCK_N | 0.30, 0.90 |
| Slave inverter | S to SB | 0.50, 1.00 |
| Slave keeper | SB to S, always on, L = 0.40 um | 0.15, 0.15 |
| Output inverter | S to Q, two fingers | 1.00, 1.50 |

The Metal3 tracks of every redrawn slice are given in the following table. Track 0 is not used, as its wire would cross the bottom edge, and VDDC's wide-metal space closes track 7.

| Track | y (um) | Use |
|-------|--------|-----|
| 1 | 0.42 | CK, across the whole width |
| 2, 3 | 0.84, 1.26 | Empty, CK's clearance |
| 4 | 1.68 | LCK, from cu_clkdrv_x4 to the last bit of the cell after it |
| 5 | 2.10 | Empty, between the phases |
| 6 | 2.52 | LCK_N, from the shared inverter over the four bits |
| 8 | 3.36 | VDDC, 0.44 um wide from y = 3.14 to 3.58, across the whole width |

The study estimated each bit at 12 Metal2 tracks and the shared inverter at 3, so that cu_dff4_mb would be 51 tracks. The bit pair of section 3, as drawn in cu_dff2_mb, takes 25 tracks, which gives 53 tracks for cu_dff4_mb, 25.44 um wide and 96.2 um2. The predicted figures at ss are 22.0 fC on the rising edge against 17.5 fC, of which 10.6 fC charge wiring, 6.7 fC the clocked gates and 4.7 fC the inverters, and 21.2 fC on the falling edge. CK carries 0.085 fF/um, of which 0.037 fF/um couples to LCK on track 4, which moves after CK's edge. The copy of the drawn group overstated the extracted charge by 8.7% at ss, so the redrawn group is expected near 20 fC.

The network misses group_charge_rise with 22.0 fC, phase_skew with 164.0 ps and clk_to_q_ratio with 1.366 at ss and 1.388 at tt. The misses stand in `signoff/pending`. The latest hold is 215.6 ps after CK at ss, for a falling data edge, against 312.5 ps for the copy of the drawn group.

### 11.7 Redrawn cells against the study

cu_clkdrv_x4, cu_dff2_mb and cu_dff4_mb were redrawn on the chosen network, and the figures of their extracted netlists are set against the study's in the following table. The first prediction applies the wiring rules of the study's run at commit 6c6cb92 to the track lengths of cu_dff2_mb, 10.86 um of LCK and 9.96 um of LCK_N, each with four clocked gates. The corrected prediction is that of section 11.3, which takes its gate wiring from these same nets. The group figures are those of cu_clkdrv_x4 with cu_dff4_mb, from the group charge bench of section 6.4 at commit 19f558c and the phase bench of section 6.3 at commit 02d6449, and those of candidate d for the study.

| Figure | First prediction | Corrected prediction | Drawn |
|--------|------------------|----------------------|-------|
| CK of cu_dff2_mb (fF/um) | 0.085 | 0.085 | 0.087 |
| LCK wiring of cu_dff2_mb (fF) | 2.06 | 3.57 | 3.567 |
| LCK_N wiring of cu_dff2_mb (fF) | 2.68 | 4.09 | 4.086 |
| Group charge at the rising edge at ss (fC) | 16.4 | 22.0 | 20.2 |
| Group charge at the falling edge at ss (fC) | | 21.2 | 18.4 |
| Phase slew of the group at ss (ps) | | 123.8 | 107.7 |
| Phase skew of the group at ss (ps) | | 164.0 | 145.4 |

CK lies within 3% of its prediction. The first wiring rules understated LCK by 42% and LCK_N by 34%, for two reasons. The phases of the chosen plan lie one empty track apart and couple by 0.063 fF/um, which the first run left out, and the stacks and stubs of the drawn clocked gates carry 0.588 fF each, where the first run assumed 0.283 fF. Section 11.3 corrects both, and `benches/clock_study/wiring.txt` holds the new test line.

The redrawn group draws 8.3% less than the corrected prediction on the rising edge and 13% less on the falling edge at ss, within the 15% by which architecture section 5.3.2 requires the study to predict the extracted group, and near the 20 fC that section 11.6 expected from the copies' overstatement. It misses group_charge_rise by 2.7 fC. Its slew and skew lie 13% and 11% below the prediction.
