# Cells

Each cell is drawn by its generator in `kavit/layout/`, takes its sizes from `kavit/sizes.toml`, and has an xschem schematic in `xschem/` that is netlisted for LVS. A cell is listed in `signoff/kavit_dac.toml` once its drc, lvs and pex pass.

| Cell | Contents | Outline | drc, lvs, pex |
|---|---|---|---|
| `kavit_unit_source` | unit source 2.9 / 2.5 um under a cascode 1.09 / 0.25 um, P+ tap ring to VSS | 4.34 x 6.72 um, 29.17 um2 | pass |
| `kavit_switch_pair_w1` | two steering switches of 3.0 / 0.15 um as a cross-coupled quad, P+ tap ring to VSS | 3.50 x 6.99 um, 24.47 um2 | pass |
| `kavit_switch_pair_w2` | the same with switches of 6.0 / 0.15 um | 3.50 x 6.99 um, 24.47 um2 | pass |
| `kavit_switch_pair_w4` | the same with switches of 12.0 / 0.15 um | 5.00 x 6.99 um, 34.95 um2 | pass |
| `kavit_switch_pair_w8` | the same with switches of 24.0 / 0.15 um | 8.44 x 6.99 um, 59.00 um2 | pass |
| `kavit_switch_driver` | inverter and cross-coupled NAND2 pair from DVDD, N-well with an N+ tap to DVDD, P+ tap to VSS | 3.19 x 5.175 um, 16.51 um2 | pass |
| `kavit_driver_strip` | the ten `kavit_switch_driver`s of one sub-DAC, turned half round, in the sub-DAC's x frame, with their rails, N-well and implant bands joined from end to end | 71.08 x 5.175 um, 367.84 um2 | pass, in the run of its section |
| `kavit_unit_array` | 126 units of sub-DACs A and B and two reference units, interleaved, in a ring of 52 dummies, all `kavit_unit_source`; drains on met2 and met3; P+ guard ring to VSS | 141.50 x 83.02 um, 11747 um2 | pass |
| `kavit_cascode_mirror` | VBC branch of the low-voltage cascode bias: unit-sized copy device, pfet pair in an N-well ring to AVDD, cascode replica over a bottom device; P+ guard ring to VSS | 18.42 x 19.78 um, 364.35 um2 | pass |
| `kavit_decap` | MOS capacitor on VBC: one nfet_01v8 of 16.0 / 5.6 um in 5 fingers, gate on TOP, source, drain and body on VSS; P+ guard ring to VSS | 33.38 x 19.78 um, 660.26 um2 | pass, in the run of its section |
| `kavit_subdac` | one sub-DAC's switch row: seven weight-8 pairs and the weight-4, 2 and 1 pairs abutted, P and N lines on met3 | 71.08 x 6.99 um, 496.85 um2 | pass, in the run of its section |
| `kavit_dac_core` | the unit array, sub-DAC A's row below it, B's row above it mirrored, the cascode mirror, P+ ring to VSS, extracted with resistance | 144.56 x 142.52 um, 20603 um2 | pass, in the run of its section |
| `kavit_clock_buffer` | pass gate and inverter split of CK, two inverter chains, cross-coupled NAND2 pair driving PHA and PHB, the two sides mirrored, N-well with an N+ tap to DVDD, P+ tap to VSS | 41.39 x 5.755 um, 238.2 um2 | pass, in the run of its section |
| `kavit_amux` | eight AMUX switches of 40 / 0.15 um in 10 fingers each, A's and B's interleaved on one common centroid per pair, P+ tap ring to VSS, extracted with resistance | 11.43 x 21.86 um, 249.86 um2 | pass, in the run of its section |
| `kavit_load` | four 200 ohm loads, each two `res_high_po` bodies of 5.73 / 5.775 um in parallel, in a mirrored order with a dummy at each end, P+ tap ring to VSS | 65.68 x 34.06 um, 2237.1 um2 | pass |
| `kavit_dac` | the block: the core, the AMUX and the loads inside a P+ ring to VSS and an N-well ring to AVDD, both driver strips and the clock buffer outside them, extracted with capacitance only | 207.36 x 165.15 um, 34246 um2 | pass, in the run of its section |

Every figure in this table, and the extracted wiring capacitance quoted below, comes from `signoff run signoff/kavit_dac.toml -v` on commit bc1485a on 2026-12-20, on the sizes of that commit, which gave the same figures as the run of f7c7d31 for every cell but the mirror, which that run did not hold. Older runs that a section quotes are named where they appear.

## kavit_unit_source

| Port | Net | Layer |
|---|---|---|
| D | cascode drain | met1 pad |
| VBN | unit gate | met1 strap, both side edges |
| VBC | cascode gate | met1 strap, both side edges |
| VSS | sources, body and tap ring | met1 rails, top and bottom |

The unit sits at the bottom and the cascode above it, both centred on the cell's vertical axis. The node between them is an li1 bar. The VSS, VBN and VBC straps run to both side edges, so cells placed side by side join by abutment, and the tap ring keeps half the diffusion-to-tap spacing inside the outline so that abutted rings stay legal.

The bench `benches/unit_source.sp` holds the cascode drain 0.98 V below the supply, at or below the drain that the AMUX and switch leave the weight-1 cell, which is the lowest of any cell (0.647 V at ss in the sizing run). It servoes the unit gate to 15.873 uA and holds the node between the devices at 0.39 V, the ss value of the low-voltage bias. It prints the output resistance at 1 Hz and the impedance at 10 MHz, which rows of our own hold to the sizing targets. Run by `signoff sim signoff/kavit_dac.toml unit`, with and without `--schematic`, on commit f7c7d31 on 2026-12-19:

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| Ro, extracted | unit_ro, at least 1.98 Mohm | 13.72 Mohm | 2.69 Mohm | 27.55 Mohm |
| impedance at 10 MHz, extracted | unit_z10m, at least 2.51 Mohm | 9.44 Mohm | 2.57 Mohm | 13.21 Mohm |
| impedance at 10 MHz, schematic | | 12.36 Mohm | 2.65 Mohm | 21.15 Mohm |
| unit gate VBN | | 0.901 V | 0.924 V | 0.881 V |
| cascode gate VBC | | 1.331 V | 1.350 V | 1.327 V |

The layout's own capacitance at the node between the devices takes 3 % off the 10 MHz impedance at ss and 24 % at tt. The ss figure keeps only 2 % above its row, so the cascode and this node's wiring must not grow. The sizing holds the stack 10 % above the row for this reason, and the bench's drain and node sit lower than the sizing stack's, which costs the rest.

![kavit_unit_source](kavit_unit_source.png)

The picture is generated by `python -m kavit.view build/gds/kavit_unit_source.gds doc/kavit_unit_source.png`.

## kavit_switch_pair_w1, _w2, _w4 and _w8

A switch pair holds the two steering switches of a cell of weight w and nothing else. Its driver is a primitive of its own in the DVDD strip. Each switch is an `nfet_01v8` of w x `switch_w_per_unit` at `switch_l` from `kavit/sizes.toml` (now w x 3.0 / 0.15 um), split into two halves of w fingers. Every finger is `switch_w_per_unit` / 2 wide, so the four weights have the same height and differ in width only.

The halves sit in two rows around a shared source strip. In the top row the N half is on the left and the P half on the right. The bottom row is the top row mirrored, so the P halves sit top-right and bottom-left and the N halves top-left and bottom-right. The gate centroid of each switch falls on the centre of the quad, so a linear gradient in any direction moves both switches alike. Each row ends in one N and one P half, so the row ends also load both switches equally.

The N half's gate bar lies above the top row and the P half's below it, in the middle of the quad. The lower half of the cell is the upper half mirrored about the horizontal axis with N and P exchanged, so the two switches see the same wiring. Every drain leaves its row on the side away from its own gate bar, and no drain crosses a gate bar. The sources are li1 strips that run from row to row over the CS rail. Four met2 columns join the rails in the middle of the quad to those along its top and bottom.

| Port | Net | Layer |
|---|---|---|
| CS | common source, joined by the cascode drain | met1 rail across the middle |
| DP | P drain | met1 rail on the left below CS and met1 rail along the top, met2 column |
| DN | N drain | met1 rail on the left above CS and met1 rail along the bottom, met2 column |
| GP | P gate | met1 strap on the right above CS and met1 strap along the bottom, met2 column |
| GN | N gate | met1 strap on the right below CS and met1 strap along the top, met2 column |
| VSS | body and tap ring | met1 rails, top and bottom |

The labels sit on the middle rails. Only the VSS rails run to the side edges. The other rails stay inside the tap ring, so pairs placed side by side do not join their sources or gates.

| Weight | Fingers per switch | Outline | Extracted wiring |
|---|---|---|---|
| 1 | 2 | 3.50 x 6.99 um, 24.47 um2 | 5.67 fF |
| 2 | 4 | 3.50 x 6.99 um, 24.47 um2 | 6.68 fF |
| 4 | 8 | 5.00 x 6.99 um, 34.95 um2 | 9.64 fF |
| 8 | 16 | 8.44 x 6.99 um, 59.00 um2 | 15.86 fF |

Weights 1 and 2 have the same width because the met2 columns, not the fingers, set it. The drc, lvs and pex checks pass for all four cells in the run named under the first table. Magic finds the 4w fingers of each cell as devices of their own, and the schematic draws each switch the same way, as one device of `switch_w_per_unit` / 2 with mult = 2w. It first drew each switch as one device of w x `switch_w_per_unit` with nf = 2w, which lvs matched as well, but ngspice evaluates such a device at its finger's width in the bin of its whole width, and for the weight-2 pair (6.0 um, nf = 4) the bin's mobility went negative and stopped every run of that schematic. `test_schematics_of_every_weight_simulate` in `tests/test_switch_pair.py` runs all four schematics at tt, ss and ff and failed at all three on the old weight-2 schematic.

The couplings of the drains below were taken from the extracted netlists of `signoff run signoff/kavit_dac.toml -v` on commit f05f202 on 2026-12-19, with the earlier 1.0 um a unit, in fF. They were not taken again at 3.0 um.

| Coupling | w1, DN | w1, DP | w8, DN | w8, DP |
|---|---|---|---|---|
| to VSS | 0.62 | 0.68 | 0.98 | 1.01 |
| to CS | 0.23 | 0.21 | 1.12 | 1.12 |
| to its own gate | 0.10 | 0.10 | 0.51 | 0.51 |
| to the other gate | 0.48 | 0.41 | 0.53 | 0.47 |
| to the other drain | 0.19 | 0.19 | 0.24 | 0.24 |
| total | 1.62 | 1.59 | 3.38 | 3.35 |

The met2 columns are the one part of the wiring that is not mirrored, since the columns of DN and DP sit at different distances from the centre, and the differences left come from them.

The generator works for any `switch_w_per_unit` on the 10 nm grid from 0.84 um up. Besides the sized 3.0 um, we ran it on commit f05f202 at 0.84, 2.5 and 4.0 um with L = 0.15 um, at 1.37 um with 0.18 um and at 3.99 um with 0.5 um, each in a copy of the tree whose `kavit/sizes.toml` held those values. `signoff run signoff/kavit_dac.toml --only drc,lvs,pex` passed for all four weights at every size, and the implant and NPC test of `tests/test_layout.py` passed on the same layouts. Below 0.84 um a finger is narrower than 0.42 um and the generator stops with an error, and so it does for a width off the 10 nm grid.

Some checks are our own. `tests/test_switch_pair.py` reads each cell back from its GDS at the file's sizes and at 2.5 / 0.18 um. It finds each gate's switch through the net that its poly reaches from the GP or GN label, and checks that both switches have their centroid exactly on the centre of the diffusion, that the two halves of a switch sit on opposite corners and hold equal area, and that each gate lies between CS and its own drain. `tests/test_layout.py` checks psd.7, npc.4 and licon.15, which signoff's deck leaves out. Antenna rules are not run.

The row ends have no dummy fingers. Both switches see the same ends, so this costs no matching between them, but the outer fingers differ from the inner ones.

![kavit_switch_pair_w8](kavit_switch_pair_w8.png)

The picture is generated by `python -m kavit.view build/gds/kavit_switch_pair_w8.gds doc/kavit_switch_pair_w8.png`, on commit f7c7d31.

## kavit_switch_driver

The driver turns the data bit D into the gate voltages of one steering pair, from DVDD. An inverter makes DBAR, and two NAND2 gates are cross-coupled as a latch:

- GP = NAND(D, GN)
- GN = NAND(DBAR, GP)

D high puts GN high and GP low, which steers the cell's current to the N side. Each NAND's falling output needs both of its inputs high, and one of them is the other output, so a falling output waits until the other output has risen. The crossing of GP and GN therefore sits high and both switches conduct through the transition. Note that the data inputs are the other way round from GP = NAND(DBAR, GN) and GN = NAND(D, GP), which would give GP high for D high.

In each NAND the two pfets are in parallel and the two nfets in series, with the feedback nfet next to the output. The inverter, being the middle of a shared row, has two fingers of each type.

| Device | W / L (um) | Key |
|---|---|---|
| every NAND nfet | 0.42 / 0.15 | `drv_n_w`, `drv_l` |
| every NAND pfet | 2.0 / 0.15 | `drv_p_w`, `drv_l` |
| inverter nfet | 2 x 0.42 / 0.15 | |
| inverter pfet | 2 x 2.0 / 0.15 | |

The sizes live in `kavit/sizing/driver.py` and reach `kavit/sizes.toml` through `python -m kavit.sizing`. Every pfet is the same width and every nfet the same width because each type sits on one unbroken diffusion.

### Layout

The nfet row sits above a P+ tap under the VSS rail, and the pfet row below an N+ tap under the DVDD rail. The N-well covers the pfet row and the N+ tap and runs to the top and side edges. Six poly columns cross both rows, in the order GN, D, D, D, DBAR, GP. The strips, from the left, are:

| Row | Strip nets |
|---|---|
| pfet | DVDD, GP, DVDD, DBAR, DVDD, GN, DVDD |
| nfet | GP, GP_STACK, VSS, DBAR, VSS, GN_STACK, GN |

Between the rows there are three levels of contacts and met1. GP joins its two strips in li1 on the lowest level and runs in met1 to the poly contact of the GP column at the right end, which sits on the top level. GN joins its strips in li1 on the middle level and runs in met1 to the GN column's contact at the left end. DBAR is one li1 bar from strip 3 of both rows to the DBAR column's contact. The three D columns share a poly bar, contacted under the D pad on the top level. One NPC band covers every poly contact.

| Port | Net | Layer |
|---|---|---|
| D | data input, DVDD levels | met1 pad, top contact level |
| GP | gate of the P switch | met1 track, lowest contact level |
| GN | gate of the N switch | met1 track, middle contact level |
| DVDD | pfet sources, N-well and N+ tap | met1 rail along the top edge, edge to edge |
| VSS | nfet sources and P+ tap | met1 rail along the bottom edge, edge to edge |

The outline is 3.19 x 5.175 um. The rails, the N-well, the implants and the NPC band run to the side edges, and everything else keeps half its spacing inside them, so drivers placed side by side join their rails and wells (`test_cells_abut_side_by_side`). The N-well keeps its 0.18 um enclosure of the pfet row and the N+ tap inside the outline, because Magic checks the cell on its own. Abutment above and below is not checked yet.

The generator draws the rules that signoff's KLayout deck leaves out or that Magic rebuilds itself, and `tests/test_switch_driver.py` checks them on the drawn GDS at three sets of sizes: well enclosure and spacing of both diffusions and both taps, implant enclosure and the 0.13 um opposite-implant spacing, implant width and area, NPC against gates and around poly contacts, poly contacts 0.11 um from psdm, and gates 0.3 um from taps.

### Signoff

`signoff run signoff/kavit_dac.toml -v` on commit f7c7d31 on 2026-12-19 passes drc, lvs and pex for the cell, with 16.51 um2 of area and 5.64 fF of extracted wiring capacitance. The generator was also run through `signoff run signoff/kavit_dac.toml --only drc,lvs,pex` on commit dcd209d with the sizes file edited to three other sets (L, nfet W, pfet W of 0.18, 1.0, 2.0 um, of 0.15, 0.42, 0.42 um and of 0.15, 3.0, 4.0 um), and all passed.

### Sizing

The driver is sized against the gate bound of the switch sizing: one weight-8 switch alone, as its drawn fingers, must carry eight unit currents with its source at the two Vdsat of unit and cascode and its drain at the full-scale line, which needs 1.398 V at ss with the present sizes (`ss_gate_min_v` in `kavit/sizes.toml`). The choice below was made against the earlier bound of 1.384 V, with 1.25 um of switch a unit. The crossing is raised by strong pull-ups and weak pull-downs, since a falling output starts only once the rising one has turned on the feedback nfet. The first sizes, 0.64 um nfets and 1.0 um pfets, crossed at 1.35 V at ss in a first form of the `switch` bench (8 um switch gates, drains 0.65 V below DVDD) on the tree of commit 1290966, below the bound. A throwaway ngspice deck of the driver's schematic netlist with the four widths edited in, a 10 um weight-8 pair, the drains at 0.681 V and eight unit currents from CS, run at ss on 2026-12-19 on the tree of commit 1290966 and not kept in the repository, gave:

| nfet W | pfet W | least max(GP, GN) | lowest CS |
|---|---|---|---|
| 0.64 um | 1.0 um | 1.371 V | 0.483 V |
| 0.42 um | 1.0 um | 1.449 V | 0.549 V |
| 0.64 um | 2.0 um | 1.487 V | 0.566 V |
| 0.42 um | 2.0 um | 1.540 V | 0.592 V |

We took 0.42 um nfets and 2.0 um pfets, which keep one row of each type and the same layout. A 0.5 um length on the feedback nfets raised the crossing by another 48 to 115 mV in the same run, but needs a second length in the nfet row, and is not used.

### Crossing

`python -m kavit.sizing.driver` drives each output into the gate of a kit `nfet_01v8` of 8 x `switch_w_per_unit` by `switch_l`, with source and drain held at 0.6 V. D toggles at 125 MS/s with 100 ps edges (two rising and two falling edges), and the run prints the least value of max(GP, GN) after each kind of edge. The delay runs from D at half DVDD to the falling output at half DVDD. The figures below come from `signoff extract signoff/kavit_dac.toml kavit_switch_driver` and then `python -m kavit.sizing.driver`, on commit f7c7d31 on 2026-12-19. The switch gates are 24 um (3.0 um a unit) and 32 um (4 um a unit, the top of the width search).

| Corner | Switch gate W | Least max(GP, GN), D rises | D falls | Delay |
|---|---|---|---|---|
| tt | 24 um | 1.651 V | 1.656 V | 515 ps |
| ss | 24 um | 1.524 V | 1.530 V | 775 ps |
| ff | 24 um | 1.762 V | 1.765 V | 372 ps |
| tt | 32 um | 1.645 V | 1.648 V | 632 ps |
| ss | 32 um | 1.518 V | 1.523 V | 948 ps |
| ff | 32 um | 1.753 V | 1.757 V | 459 ps |

The delay at ss is inside the 2 ns that a sub-DAC has to settle on the dump load. The extracted netlist holds wiring capacitance only, at the extractor's nominal values, so the high-R and high-C ss corner of the specification is not applied to it.

### Open points

- The load of D (gate width 7.26 um, including the two-finger inverter) has not been measured against what the serializer can drive.
- The inverter has two fingers only because the rows are unbroken. It is larger than DBAR needs.

![kavit_switch_driver](kavit_switch_driver.png)

The picture is generated by `python -m kavit.view build/gds/kavit_switch_driver.gds doc/kavit_switch_driver.png`.

## kavit_driver_strip

The strip holds the ten `kavit_switch_driver`s of one sub-DAC in a row on DVDD, in the order of the sub-DAC's cells: 8_0 to 8_6, then 4, 2 and 1. Each driver is an instance of the cell that `switch_driver.draw` makes, the one signed off alone, and nothing inside it is redrawn. The strip is drawn in the x frame of `kavit_subdac`, so each gate port sits at exactly the x of the sub-DAC's own GP or GN port and the block joins each pair by a straight vertical met2 run. The block places the strip outside its N-well ring twice: A's strip below A's switch row, and B's, the same cell mirrored about a horizontal line, above B's row.

| Port | Net | Layer and place |
|---|---|---|
| D8_0 to D8_6, D4, D2, D1 | data input of each cell's driver, DVDD levels | met2, bottom edge |
| GP8_0, GN8_0 to GP1, GN1 | gates of each cell's switch pair | met2, top edge, at the sub-DAC's GP and GN x |
| DVDD | pfet sources, N-well and N+ taps of all ten drivers | met1 rail along the bottom, edge to edge |
| VSS | nfet sources and P+ taps of all ten drivers | met1 rail along the top, edge to edge |

The subcircuit line of `xschem/kavit_driver_strip.sch` lists the ports in this order. The schematic places the drivers through `xschem/kavit_switch_driver.sym`, whose pins D, GP, GN, DVDD and VSS follow the driver's own schematic, and `xschem/kavit_driver_strip.sym` carries the strip's pins for the block's schematic.

### Layout

Every driver is turned half round, so that its P+ tap and VSS rail lie along the strip's top edge and its N-well and DVDD rail along the bottom edge. The top edge faces the block's N-well ring to AVDD, and the strip's own N-well ends 2.265 um below it, which is more than the 1.27 um that two N-wells on different nets must keep apart. Turned this way the gate outputs also have the shorter way out, because their met1 tracks lie nearer the nfet row: the GP and GN columns are 1.525 and 1.925 um long.

The GN via sits at the right end of GN's met1 track and the GP via one gate pitch of the sub-DAC (0.43 um) to the left of it on the GP track. The D via sits on the D pad. Each via1 stands in its own met1 pad of 0.32 x 0.26 um, which lies flush with the track on the side away from the neighbouring track, because the tracks are only 0.14 um apart. From the vias the GP and GN columns run up to the top edge and the D column down to the bottom edge, all 0.26 um wide, the width of the sub-DAC's gate columns. In every driver, D, GP and GN leave at 2.025, 2.440 and 2.870 um from the driver's left edge. The drivers are placed so that GP lands on the sub-DAC's GP port, which puts them 5.25 um apart among the weight-8 cells, 1.06 um apart between the weight-4 and weight-2 cells and 0.31 um apart between the weight-2 and weight-1 cells.

The rails, the N-well, the implant bands and the NPC band of the drivers run from one side of a driver to the other, and the strip carries each of them on through the gaps and out to both ends. The strip therefore has one N-well and one rail of each supply. The taps stay inside the drivers.

The outline is 71.08 x 5.175 um (367.84 um2): the sub-DAC's width and the driver's own height. The port positions, in um from the left edge, are:

| Cell | D | GP | GN | Driver from | to |
|---|---|---|---|---|---|
| 8_0 | 4.450 | 4.865 | 5.295 | 2.425 | 5.615 |
| 8_1 | 12.890 | 13.305 | 13.735 | 10.865 | 14.055 |
| 8_2 | 21.330 | 21.745 | 22.175 | 19.305 | 22.495 |
| 8_3 | 29.770 | 30.185 | 30.615 | 27.745 | 30.935 |
| 8_4 | 38.210 | 38.625 | 39.055 | 36.185 | 39.375 |
| 8_5 | 46.650 | 47.065 | 47.495 | 44.625 | 47.815 |
| 8_6 | 55.090 | 55.505 | 55.935 | 53.065 | 56.255 |
| 4 | 61.810 | 62.225 | 62.655 | 59.785 | 62.975 |
| 2 | 66.060 | 66.475 | 66.905 | 64.035 | 67.225 |
| 1 | 69.560 | 69.975 | 70.405 | 67.535 | 70.725 |

The generator draws the sub-DAC in a scratch layout and reads these x positions, the GP to GN pitch and the column width from its labels, so the strip follows the sub-DAC when its sizes change. It refuses sizes that make two drivers overlap. The 3.5 um between the GP ports of cells 2 and 1 holds a driver with a length of up to 0.2 um (3.49 um wide), and 0.205 um fails.

In the core, the gate ports at its edge are 0.28 um wide (the array's track width) at the same x as the sub-DAC's, so a straight run of either width keeps the 0.14 um met2 spacing between GP and GN.

### Signoff

The strip carries no DC current in its wiring and is extracted with capacitance only. `signoff run signoff/kavit_dac.toml --only drc,lvs,pex -v` on the working tree of commit 20a80d4 on 2026-12-20 passes drc, lvs (100 devices and 32 ports) and pex for the strip, with 367.84 um2 of area and 78.38 fF of extracted wiring capacitance, and passes the thirteen other cells as well.

The capacitance below is every extracted capacitor on the net, to the rails and to the other nets, from the netlist of that run.

| Net | Capacitance |
|---|---|
| GP of any weight-8 cell and of cell 4 | 2.10 fF |
| GN of any weight-8 cell | 1.97 fF |
| GP2, GP1 | 2.12 fF, 2.13 fF |
| GN4, GN2, GN1 | 1.98 fF, 2.00 fF, 1.99 fF |
| D of any cell | 1.39 to 1.40 fF |

Of this, 0.76 fF lies between GP and GN of the same driver. The drivers of cells 2 and 1, 0.31 um apart, see each other through 0.07 fF (GN2 to GP1) and 0.05 fF (D2 to D1), and the gate nets of cells 4, 2 and 1 carry up to 0.03 fF more than those of the weight-8 cells.

`tests/test_driver_strip.py` reads the strip back from its GDS. It checks that every port label is present once on metal of its layer, that gate ports sit at the top edge and data ports at the bottom edge, that each gate port lies at the x of the sub-DAC's label in `build/gds/kavit_subdac.gds` (a port moved one grid step either way must fail) and that its end has the same width and place as the sub-DAC's column at its edge. It traces each port through poly, li1, met1 and met2 to its own driver's label, DVDD and VSS to all ten drivers, and holds every pair of port nets apart. It also checks the ten instances in row order in one orientation, that every driver sees its ports at the same offset, that the placed driver equals the one drawn alone, the single N-well, the rails from end to end, the VSS side facing the top edge, the well and implant spacings that signoff's KLayout deck leaves out, the widest driver that fits, garbled and missing sizes, the schematic's pins and instances (and a copy with GN1 removed, which must fail), the symbols' pins and the registration in `kavit.layout.CELLS`, the Makefile and `signoff/kavit_dac.toml`.

### Open points

- The taps stay inside the drivers, so the 5.25 um gaps between weight-8 drivers hold N-well and implant bands without a tap. Each driver's devices are tapped within the driver, as in the driver signed off alone.
- The strip has not been simulated with its extraction. Its gate nets carry about 2 fF of wiring each, against the 24 um switch gate they drive.
- Abutment of the strip's top edge to the block's ring is left to the block's generator and its drc.

![kavit_driver_strip](kavit_driver_strip.png)

The picture is generated by `python -m kavit.view build/gds/kavit_driver_strip.gds doc/kavit_driver_strip.png`, on the working tree of commit 20a80d4 on 2026-12-20.

## Switch bench

The `switch` bench (`benches/switch.sp`) drives the extracted weight-8 pair from the extracted driver, with the data toggling at 125 MS/s with 100 ps edges and eight unit currents drawn from CS by an ideal current source, a bench element. Both drains sit 0.94 V below DVDD, where the AMUX holds a sub-DAC line at full scale (0.681 V at ss in the sizing run). The bench prints `gate_cross_v`, the lowest max(GP, GN) after the first edge, and `cs_min_v`, the lowest common source. The row `switch_gate_cross` holds the crossing at 1.40 V or more, the ss gate bound of the switch sizing rounded up, at tt, ss and ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| gate_cross_v, extracted | 1.655 V | 1.528 V | 1.761 V |
| gate_cross_v, schematic | 1.643 V | 1.520 V | 1.746 V |
| cs_min_v, extracted | 0.789 V | 0.636 V | 0.911 V |
| lowest drain that keeps unit and cascode saturated | 0.442 V | 0.532 V | 0.344 V |

The figures come from `signoff run signoff/kavit_dac.toml -v` and `signoff sim signoff/kavit_dac.toml switch --schematic` on commit f7c7d31 on 2026-12-19. The row is met with 128 mV to spare at ss. The common source stays above the two Vdsat of unit and cascode at every corner, so the cell's current does not dip while the switches cross. The ideal current source at CS leaves out the cascode's own capacitance and any recovery of the unit.

## kavit_unit_array

The array holds the 126 unit sources of sub-DACs A and B and the reference units of the cascode mirror (`ref_units` in `kavit/sizes.toml`, now two). Each unit is an instance of `kavit_unit_source`, placed in 16 columns and 8 rows inside a ring of 52 dummy units, and every instance has the same orientation. A P+ guard ring to VSS, drawn by `kavit.layout.guard_ring.ring`, surrounds the whole cell.

Each cell of the sub-DACs has its own drain net: the seven unary cells A8_0 to A8_6 of weight 8, the binary cells A4, A2 and A1, and the same for B. The reference units share the net REF.

### Arrangement

The arrangement is a parameter of the generator, a list of rows of group names with the top row first. The committed one is `ARRANGEMENT` in `kavit/layout/unit_array.py`, which is the output of `interleave()` in the same file (a test holds the two equal). Columns and rows below are counted from 0 at the bottom left, ring included.

```
     0     1     2     3     4     5     6     7     8     9    10    11    12    13    14    15    16    17
 9   dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy
 8   dummy B8_0  A8_5  B8_2  A8_0  B8_4  A8_2  B8_6  B4    A4    A8_6  B8_2  A8_4  B8_0  A8_2  B8_5  A8_0  dummy
 7   dummy A8_4  B8_1  A8_6  B8_3  A8_1  B8_5  A8_3  A4    B4    B8_3  A8_5  B8_1  A8_3  B8_6  A8_1  B8_4  dummy
 6   dummy B8_4  A8_1  B8_6  A8_3  B8_1  A8_5  B8_3  B2    A2    A8_3  B8_5  A8_1  B8_3  A8_6  B8_1  A8_4  dummy
 5   dummy A8_0  B8_5  A8_2  B8_0  A8_4  B8_2  A8_6  REF   B1    B8_6  A8_2  B8_4  A8_0  B8_2  A8_5  B8_0  dummy
 4   dummy B8_0  A8_5  B8_2  A8_0  B8_4  A8_2  B8_6  REF   A1    A8_6  B8_2  A8_4  B8_0  A8_2  B8_5  A8_0  dummy
 3   dummy A8_4  B8_1  A8_6  B8_3  A8_1  B8_5  A8_3  A2    B2    B8_3  A8_5  B8_1  A8_3  B8_6  A8_1  B8_4  dummy
 2   dummy B8_4  A8_1  B8_6  A8_3  B8_1  A8_5  B8_3  B4    A4    A8_3  B8_5  A8_1  B8_3  A8_6  B8_1  A8_4  dummy
 1   dummy A8_0  B8_5  A8_2  B8_0  A8_4  B8_2  A8_6  A4    B4    B8_6  A8_2  B8_4  A8_0  B8_2  A8_5  B8_0  dummy
 0   dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy
```

Columns p and 17 - p (p from 1 to 7) hold unary cells p - 1 and (p + 3) mod 7 of both sub-DACs, two units of each in every column, on a checkerboard of A and B. Every group except REF, A1 and B1 is point-symmetric about the centre, so its centroid is the centre. The two middle columns hold the binary cells, REF sits in the middle of column 8, and A1 and B1 sit above each other in the middle of column 9. Turned upside down with A and B exchanged, the arrangement is unchanged, which is what lets A's wiring mirror B's.

The check in `kavit/check/arrangement.py` measures positions in pitches of each axis from the centre of the grid. It holds every arrangement to the rules below, and the generator refuses one that breaks any of them with the check's message.

| Rule | Committed arrangement |
|---|---|
| every group has exactly its units (8, 4, 2, 1 and `ref_units`) | yes |
| the outer row and column on every side are dummies | 52 dummies |
| every group of weight 2 or more and REF has its centroid within 1 pitch of the centre in each axis | worst REF, 0.5 pitch in x; every other group 0 |
| A's and B's 63-unit centroids agree within 0.05 pitch in each axis | 0 in x, 1/63 = 0.0159 in y |
| A1 and B1 lie on opposite sides of the centre in at least one axis | A1 at (9, 4), B1 at (9, 5), centre (8.5, 4.5) |

We read "either side of the centre" as across one axis at least. Placing A1 and B1 on a diagonal of the middle four cells would cross both axes but leave A's and B's centroids 1/63 pitch apart in both, where the committed placement leaves them apart in y only.

### Layout

The D pad of `kavit_unit_source` lies in a met1 band 0.23 um high between the VBC strap and the top VSS rail, 0.14 um from each. A via1 needs 0.26 um of met1, so it cannot land on the pad, and the pad cannot leave the band sideways once the cells abut. The columns therefore stand 3.54 um apart. The pad runs out along its band into the channel on its right, where the met1 widens for the via1 up to the drain track. The rows abut, so the column pitch is 7.88 um and the row pitch 6.72 um.

Every channel holds vertical met2 tracks 0.28 um wide at a 0.42 um pitch, one for each group that the column holds: A's tracks, a VSS shield and B's tracks, with B's first right of the centre. Column 8 also carries a shield on each side of its sub-DAC tracks and then the REF track. A's groups go by their lowest unit and B's by their highest, so every B track sits at the mirror place of its A track about the shield. A's tracks run down to met3 buses below the array and B's up to buses above it, one bus for each group, with REF's bus outermost below. The leftmost track of each group runs on over the guard ring to the cell edge, where its port label sits. The shields run over every inner row and land on the VSS bridge of each row through a via1.

The VSS rails of abutting rows are joined in met1, and the bottom rails are bridged across every channel. The VBN and VBC straps are bridged across the channels between inner columns and joined by two met2 tracks in the channel right of the left ring column. Every dummy has its drain tied to its top VSS rail in the channel on its right. The straps of the ring dummies are their own, so they are tied to VSS as well, and the schematic holds each dummy with its drain and both gates on VSS.

The guard ring's met1 is tied to the VSS rails of both side columns, row by row. A met3 strap 2 um wide runs over every row boundary from ring to ring, tied to the joined rails under it through a via1, a met2 pad and a via2 over the middle of every column, and a met3 spine of the same width over each side of the ring joins the straps. The straps lie wholly inside the units' rows, so they cross the drain tracks in the channels but none of the buses. The guard-ring check reads only the cell's own labels, so the D, VBN and VBC labels inside each placed `kavit_unit_source` are not taken for other nets on the ring.

| Port | Net | Layer and place |
|---|---|---|
| A8_0 to A8_6, A4, A2, A1 | drains of sub-DAC A's cells | met2, bottom edge |
| B8_0 to B8_6, B4, B2, B1 | drains of sub-DAC B's cells | met2, top edge |
| REF | drains of the reference units | met2, bottom edge |
| VBN | unit gates | met2, bottom edge, left |
| VBC | cascode gates | met2, bottom edge, left |
| VSS | sources, taps and dummies | met1, the bottom rail's bridge in the first channel; the guard ring's met1 has a VSS label of its own |

The outline is 141.50 x 83.02 um (11747 um2), of which the array inside the ring takes 138.53 x 79.93 um.

The schematic `xschem/kavit_unit_array.sch` places `kavit_unit_source` through the symbol `xschem/kavit_unit_source.sym` as vector instances, one for each group and one of 52 dummies. It fixes two reference units, so a change of `ref_units` needs the schematic redrawn, and the tests fail until it is.

### Signoff

The array carries both sub-DACs' full-scale current in its VSS rails, so it is extracted with resistance (`parasitics = "rc"`). `signoff run signoff/kavit_dac.toml --only drc,lvs,pex -v` on the working tree of commit ddd5c12 on 2026-12-20, with the straps, passes drc, lvs and pex with 1457 fF and 42099 resistors of extracted wiring. The figures of the rest of this section come from the earlier capacitance-only runs they name.

`signoff run signoff/kavit_dac.toml -v` on commit f7c7d31 on 2026-12-19, with the 2.9 / 2.5 um unit, passes drc, lvs and pex for the cell with 360 devices and 24 ports, 11747 um2 and 1326 fF of extracted wiring. `python -m kavit.check guard_ring build/gds/kavit_unit_array.gds --cell kavit_unit_array --kind ptap --net VSS` passes on the same layout, and the `guard_ring_gap` fault of `signoff/kavit_dac.toml` runs that command on a clean and on a patched copy. On commit 3c69354, with the earlier 3.8 / 2.5 um unit, the stages took 14 s (drc), 7 s (lvs) and 7 s (pex) for all seven cells on two jobs, and `signoff extract signoff/kavit_dac.toml kavit_unit_array` alone took 7.6 s. The generator also drew the committed arrangement's mirror image and the arrangement widened by a column of dummies in the middle, and `signoff run signoff/kavit_dac.toml --only drc` passed both on commit 00c7db0 on 2026-12-19 (the generator is that of 3c69354). Their lvs was not run, because the schematic holds the committed arrangement's dummies only. `tests/test_unit_array.py` reads all three layouts back and finds each unit's drain on the port of its group.

The capacitance of each drain net, in fF, is the sum of the capacitors on it in `build/signoff/kavit_dac/netlists/kavit_unit_array.spice` from the run of commit f7c7d31.

| Cell | A, total | B, total | A, to the other sub-DAC's drains | B, to the other sub-DAC's drains |
|---|---|---|---|---|
| 8_0 | 71.03 | 70.17 | 0.56 | 1.24 |
| 8_1 | 75.19 | 74.16 | 1.22 | 1.20 |
| 8_2 | 72.04 | 71.15 | 1.18 | 1.20 |
| 8_3 | 68.87 | 67.99 | 1.21 | 1.09 |
| 8_4 | 75.44 | 74.95 | 1.12 | 1.22 |
| 8_5 | 75.44 | 74.90 | 1.20 | 1.20 |
| 8_6 | 68.10 | 67.58 | 1.19 | 1.03 |
| 4 | 34.47 | 34.04 | 0.31 | 0.19 |
| 2 | 21.10 | 20.37 | 0.50 | 0.16 |
| 1 | 11.79 | 11.34 | 0.08 | 0.05 |

A's nets come out 0.4 to 1.0 fF above B's. With the earlier unit (commit 3c69354), 26 to 35 fF of a unary cell's total went to VSS and 38 to 48 fF to the drains of its own sub-DAC, mostly to the tracks beside its own in the channels, and VBC took 37.0 fF from each sub-DAC's drains, mostly because the run of every D pad to its channel lies 0.14 um above the VBC strap. In the run of f7c7d31 REF carries 11.27 fF, VBN 325.83 fF and VBC 206.35 fF.

### VSS under load

A block-sized deck of the extracted cells had lost 9 % of its full-scale current once the array carried resistance. We ran the array alone, extracted with resistance, at tt with KLU: every drain held at 0.87 V (the tt line voltage of the sizing), VBC held at 1.2698 V, and IREF of two unit currents into REF tied to VBN, as the core joins them. The deck was a throwaway in /tmp, on the working tree of commit ddd5c12 on 2026-12-20.

| Run | VBN | Full scale of A and of B | Largest weight error | Largest step error |
|---|---|---|---|---|
| schematic netlist | 0.9033 V | 0.99976 mA | 0.000 LSB | 0.000 LSB |
| extracted with resistance, before the straps | 0.9237 V | 0.99971 mA | 0.001 LSB | 0.002 LSB |
| extracted with resistance, with the straps | 0.9237 V | 0.99976 mA | 0.001 LSB | 0.003 LSB |

With the units' own reference on VBN the full scale stays within 0.05 % of the schematic's. The extracted netlist puts the array's VSS port about 14 mV below the taps of every unit (13.3 to 13.9 mV over all 180 units) and each unit's source another 3.9 mV above its tap, through the li1 of its own source connection. The reference units sit on the same VSS and see the same rise, so VBN rises with it (by 20 mV) and the currents hold. The 9 % came from an ideal VBN tied to the bench's ground, which the rise took off every unit's gate drive. The straps did not move the rise, because it lies between the extracted port and the rails and inside the units. They hold the rails of the whole array within 0.6 mV of each other. The rise is common to every unit, so it costs headroom, not matching, and the core must tie its ground to the array's at many points.

### Open points

- The 14 mV between the extracted VSS port and the units' taps lowers the headroom of every cell at ss by as much. Where the extractor places the port of a net that has many labels was not found out.
- The channels take 45 % of the width. A unit cell whose D pad could hold a via1 would let the columns abut, with the tracks over the cells.
- A unary cell's drain carries about 70 fF of wiring and the weight-1 cell's about 12 fF. The switch sizing counts only the device capacitance at the common source (48 fF for the weight-8 cell at tt, `tt_switch_source_ff`), so its settling figures leave the array out. With the array's wiring the common-source time constant of the weight-8 cell comes to about 26 ps at tt instead of 10 ps, still small against the 2 ns of settling.
- The unary drains of one sub-DAC couple to each other by up to 48 fF. A cell that switches while its sub-DAC drives the dump load disturbs its neighbours then, and they settle before the sub-DAC returns to the output.

![kavit_unit_array](kavit_unit_array.png)

The picture is generated by `python -m kavit.view build/gds/kavit_unit_array.gds doc/kavit_unit_array.png`, on commit f7c7d31.

## kavit_subdac

The row holds the ten switch pairs of one sub-DAC side by side: `kavit_switch_pair_w8` seven times (cells 8_0 to 8_6), then `kavit_switch_pair_w4`, `_w2` and `_w1`, left to right. Each pair is an instance of the cell that `switch_pair.draw` makes, the same cell that is signed off alone, and nothing inside it is redrawn. The pairs abut, so their VSS rails join along the top and bottom edges. The row has no ring of its own, because the core that places it draws the P-tap ring around everything. The core places it twice, as A below the array and as B above it, mirrored about the horizontal axis so that B's CS ports face the array too.

| Port | Net | Layer |
|---|---|---|
| CS8_0 to CS8_6, CS4, CS2, CS1 | common source of each cell's pair, which the core joins to that cell's drain group in the array | met2 at the top edge, over the pair's middle |
| GP8_0, GN8_0 to GP1, GN1 | gates of each pair, from its driver | met2 at the bottom edge, on the pair's GP and GN columns |
| P | every pair's DP | met3 line, right edge |
| N | every pair's DN | met3 line, right edge |
| VSS | tap rings of all ten pairs | met1 rails along the top and bottom edges |

The schematic `xschem/kavit_subdac.sch` lists the ports in this order and places the pairs through the symbols `kavit_switch_pair_w1.sym` to `_w8.sym`, whose pins CS, DP, DN, GP, GN and VSS follow the pairs' own schematics. `xschem/kavit_subdac.sym` carries the row's pins for the core's schematic.

### Layout

The P and N lines are met3, 2.0 um wide and 0.3 um apart, P above the pairs' middle and N below it. Both start at the first pair's DP column and end at the right edge, where P and N are labelled. Each pair's DP and DN met2 columns land on their line through a row of five via2 on a widened met2 pad. Every pair of a weight is tapped in the same place, and the N taps are the P taps mirrored about the pair's middle, so the pairs of a weight differ only in their distance from the port.

The kit gives 6.8 mA/um as the average current density of met3 at Tj = 90 C (`DCCURRENTDENSITY` in `libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef` under the PDK), so 1 mA needs 0.15 um of met3, and a via2 needs 0.33 um to land. We draw 2.0 um, which keeps the IR drop of the line itself below 1 mV at full scale (0.91 mV up to the first pair's tap, from the sheet resistance of 0.047 ohm/sq). The same file allows 0.48 mA in one via2 and a weight-8 pair carries 0.127 mA, so one via2 would do. Five cut the via resistance to about 0.7 ohm. The generator refuses a line that carries less than 1 mA at the kit's density or that cannot land a via2.

Each CS column rises from a via1 on the pair's CS rail, in the middle of the quad, to the top edge. The pair's GP and GN columns are extended down to the bottom edge. The CS column also runs down under the N line and the GP column up over the P line, so that CS, GP and GN each cross both lines over the same area. Without these stubs CS would couple to the P line only and GP mostly to the N line. The outline is 71.08 x 6.99 um. The port positions, in um from the left edge, are:

| Cell | CS | GP | GN |
|---|---|---|---|
| 8_0 | 4.220 | 4.865 | 5.295 |
| 8_1 | 12.660 | 13.305 | 13.735 |
| 8_2 | 21.100 | 21.745 | 22.175 |
| 8_3 | 29.540 | 30.185 | 30.615 |
| 8_4 | 37.980 | 38.625 | 39.055 |
| 8_5 | 46.420 | 47.065 | 47.495 |
| 8_6 | 54.860 | 55.505 | 55.935 |
| 4 | 61.580 | 62.225 | 62.655 |
| 2 | 65.830 | 66.475 | 66.905 |
| 1 | 69.330 | 69.975 | 70.405 |

The CS ends are 0.26 um wide and at least 3.24 um apart (cells 2 and 1). The core needs 0.42 um, the pitch of the array's drain tracks that they join, and `tests/test_subdac.py` holds them to it.

### Signoff

`signoff run signoff/kavit_dac.toml --only drc,lvs,pex -v -j 3` on the working tree of commit ddd5c12 on 2026-12-20 passes drc, lvs (20 devices and 33 ports) and pex for the row, with 496.85 um2 of area, 177.4 fF of extracted wiring capacitance and 3994 wiring resistors, and it passes the other eight cells as well. The run took 13 s, with 12 s of drc, 8 s of lvs and 8 s of pex for all nine cells on three jobs. `signoff extract signoff/kavit_dac.toml kavit_subdac` alone took 5.4 s.

The line figures below come from `build/signoff/kavit_dac/netlists/kavit_subdac.spice` of that run. The resistance is that of the extracted network of each line between its port and all drain terminals of one pair tied together, so it holds the pair's own drain wiring as well as the line. The drop is the mean voltage of a pair's drain terminals with the port held and every cell's full-scale current (w x 15.873 uA, shared evenly by its fingers) drawn from its drains, which is code 63 on N or code 0 on P. An ngspice operating point of the P network with the same currents gave the same drops.

| Cell | P, resistance | P, drop | N, resistance | N, drop |
|---|---|---|---|---|
| 8_0 | 21.54 ohm | 3.46 mV | 21.51 ohm | 3.44 mV |
| 8_1 | 21.34 ohm | 3.43 mV | 21.32 ohm | 3.42 mV |
| 8_2 | 21.14 ohm | 3.38 mV | 21.12 ohm | 3.37 mV |
| 8_3 | 20.94 ohm | 3.30 mV | 20.92 ohm | 3.29 mV |
| 8_4 | 20.74 ohm | 3.20 mV | 20.72 ohm | 3.19 mV |
| 8_5 | 20.54 ohm | 3.08 mV | 20.52 ohm | 3.06 mV |
| 8_6 | 20.34 ohm | 2.93 mV | 20.32 ohm | 2.91 mV |
| 4 | 36.59 ohm | 2.56 mV | 36.54 ohm | 2.54 mV |
| 2 | 69.51 ohm | 2.35 mV | 69.39 ohm | 2.34 mV |
| 1 | 94.90 ohm | 1.56 mV | 94.79 ohm | 1.55 mV |

Two weight-8 pairs next to each other differ by 0.199 ohm, which is the 8.44 um of 2.0 um met3 between their taps. The rest lies inside the pairs, in the li1 drain strips and the met1 rails, and grows as the fingers get fewer. The drop lowers a cell's drain and with it its headroom at ss (115 mV at the weight-1 cell and 123 mV at a weight-8 cell in the sizing, which asks for 100 mV). The weight-1 cell loses 1.6 mV of its 15 mV to spare and cell 8_0 3.5 mV of its 23 mV.

| Capacitance of the line's wiring to | P | N |
|---|---|---|
| the common sources | 22.36 fF | 22.46 fF |
| VSS | 12.15 fF | 11.97 fF |
| the other line | 12.51 fF | 12.51 fF |
| the GP gates | 6.84 fF | 7.16 fF |
| the GN gates | 7.40 fF | 8.03 fF |
| total | 61.26 fF | 62.13 fF |

The switch sizing took the line's capacitance as that of its devices only, the switch drains and both AMUX sources, which is 332.0 fF at ss (`ss_switch_line_ff` in `kavit/sizes.toml`). The row's wiring adds 62 fF to that, or 19 %. About 40 fF of it is the pairs' own drain wiring (the DP nets of the pairs as extracted alone, 7 x 4.69 + 2.93 + 2.07 + 1.93 fF in the same run), and about 22 fF comes from the lines, via stacks and columns of the row. At 394 fF the line's time constant at ss would be 41.2 ps instead of 34.8 ps, and the worst one of the sizing 54.5 ps instead of 48.1 ps, which is still far inside the 2 ns of settling. The AMUX and the routing of the core will add to this.

`tests/test_subdac.py` reads the row back from its GDS. It checks that every port label is present once and on metal of its layer, that each CS, GP and GN port reaches its own pair's CS, GP or GN and nothing else, that P reaches every pair's DP and no DN and N the reverse, that VSS joins all ten pairs, and that no two port nets are joined through the stack from diffusion to met3. It also checks the placement order and abutment, that the placed pair cells equal the ones drawn alone, the line width against 1 mA at the kit's density, the taps and the stubs described above, the CS spacing (with ends moved just inside 0.42 um, which must fail), the schematic's pins and instances (and a copy with GN4 removed, which must fail), the symbols' pins and the registration in `kavit.layout.CELLS` and `signoff/kavit_dac.toml`.

### Open points

- The wiring capacitance above is not yet in the switch sizing. The 19 % it adds leaves the settling far inside its budget, but the figures of the sizing notes leave it out.
- The pairs' DP and DN columns sit at different distances from the middle, so each line couples a little more to the GN gates than to the GP gates (7.40 against 6.84 fF on P).
- The pair's own drain wiring reaches 95 ohm in the weight-1 cell. The pairs are signed off alone with capacitance only, so this shows only in the row's extraction.

![kavit_subdac](kavit_subdac.png)

The picture is generated by `python -m kavit.view build/gds/kavit_subdac.gds doc/kavit_subdac.png`, on the working tree of commit ddd5c12.

## kavit_dac_core

The core holds what sits inside the block's P-tap ring: the shared `kavit_unit_array`, sub-DAC A's `kavit_subdac` below it, sub-DAC B's above it, `kavit_cascode_mirror` and `kavit_decap` on VBC, all placed as instances of the cells that are signed off alone. It holds no DVDD device. The switch drivers, their strips and the N-well ring come with the block.

| Port | Net | Layer and place |
|---|---|---|
| A8_0_GP, A8_0_GN to A1_GP, A1_GN | switch gates of sub-DAC A | met2, bottom edge |
| B8_0_GP, B8_0_GN to B1_GP, B1_GN | switch gates of sub-DAC B | met2, top edge |
| A_P, A_N, B_P, B_N | the sub-DACs' lines | met3, right edge |
| IREF | reference input, on the array's REF and VBN and the mirror's VBN | met3, left edge |
| AVDD | the mirror's pfets and N-well ring | met2, bottom edge, left |
| VSS | every ring and rail | met1 of the core's ring |

The subcircuit line of `xschem/kavit_dac_core.sch` lists the ports in this order, and the `core` bench instantiates the core in the same order. The schematic places the array, the mirror, the decap and the two rows through `kavit_unit_array.sym`, `kavit_cascode_mirror.sym`, `kavit_decap.sym` and `kavit_subdac.sym`, and ties REF and VBN of the array to IREF, so the two reference units are diode-connected and set the unit gates. The decap's TOP is on VBC.

### Floorplan

B's row is A's row mirrored about the middle of the array's units, so the two rows, their channels and their gate tracks are mirror images and neither sub-DAC sees more wiring than the other. The axis is the middle of the units and not of the array's outline, which holds one bus more below (REF's) than above. Both rows stand 34.04 um from the array's left edge. The generator starts from the centred place and moves the rows by grid steps until no drain track of the array comes within a track pitch (0.42 um) of another net's track down to a row, which took 0.315 um.

Each channel between the array and a row holds one met3 level for each net, at the bus pitch of the array (0.63 um). A net's drain track comes down from the array's edge in met2 to its level, runs along it in met3, and goes down again in met2 to its CS port, so no two nets share a layer where they cross. A's channel also carries VBN (with REF) and VBC to the mirror, and VBN's level runs on to the left edge as IREF. B's channel has the same height, so it leaves two levels free.

The mirror stands below the array's left end, turned half round so that VBN and VBC face the channel. AVDD leaves its N-well ring through a via1 and runs to the bottom edge in met2. The ring around everything is drawn the same distance above the axis as below it, which the mirror's height sets, so B's side holds a band as high as the mirror.

The decap fills that band left of B's row, in the mirror's place mirrored about the axis, 2.15 um from the row. The generator refuses a decap that is higher than the mirror or that would come closer to the row than the mirror does to A's row. The array's VBC joining track (the right one of the two met2 tracks in the channel right of the left ring column) runs on up through the top dummy row and over the array's ring, jogs left in met2 just under the decap and meets the decap's TOP track. The jog lies left of every drain track of B's channel, so it crosses none of them. The decap's ring is tied to the core's ring by one met1 tie on the left, as the mirror's is.

The array's ring is tied to the core's ring by five met1 ties on each side, the mirror's ring and the decap's ring by one each, and the rows' bottom VSS rails run out to the core's ring on the right. The array's rails are joined by its met3 straps. The two reference units stand in the middle of the array on the same rails as the units they mirror, so VBN is set against the array's own VSS, with its rise under load (see VSS under load in the array's section). The mirror's copy device, which only sets VBC, stands on the mirror's own ring.

The outline is 144.56 x 142.52 um (20603 um2). The array takes 57 % of it.

### Signoff

The core is extracted with resistance (`parasitics = "rc"`), as are the array and the rows. `signoff run signoff/kavit_dac.toml --only drc,lvs,pex -v` on the working tree of commit ddd5c12 on 2026-12-20 passes drc, lvs (405 devices and 47 ports) and pex for the core, with 2015 fF and 76802 resistors of extracted wiring. `python -m kavit.check guard_ring build/gds/kavit_dac_core.gds --cell kavit_dac_core --kind ptap --net VSS` passes on the same layout (1672 contacts, 0.340 um apart at most), and `tests/test_dac_core.py` runs the same check on every test run.

### Core bench

The `core` bench (`benches/core.sp`) runs on the extracted core. AVDD is the corner's supply, IREF an ideal source of two unit currents, and each of the four lines is held by a voltage source at the full-scale line voltage of the sizing (`tt_switch_line_v`, `ss_switch_line_v` and `ff_switch_line_v` of `kavit/sizes.toml`: 0.870, 0.682 and 1.083 V). One `.dc` sweep of a state source drives the gates through B-sources, so each state starts from the solution of the one before. In state k (0 to 9) cell k of both sub-DACs is on P and every other cell on N, in the order 8_0 to 8_6, 4, 2, 1, and in state 10 every cell is on N. The deck writes the current of each line to `core_lines.txt`, and `python3 -m kavit.measure.core` turns it into the figures.

| Figure | Meaning |
|---|---|
| `gain_match_pct` | A's full scale less B's, over their mean, in percent (full scale is the N line's current in state 10) |
| `weight_error_lsb` | largest magnitude over both sub-DACs of a cell's P current less its weight times its sub-DAC's full scale over 63, in LSB of that sub-DAC |
| `step_error_lsb` | largest magnitude over every weight-8 cell of both sub-DACs of its error less the errors of the weight-4, 2 and 1 cells |
| `fs_a_ma`, `fs_b_ma` | full-scale currents |
| `total_change_lsb` | largest change of P + N from the full scale over the states, which shows a switch that does not steer fully |
| `idle_p_lsb` | P current left with every cell on N |

`signoff run signoff/kavit_dac.toml -v` on the working tree of commit ddd5c12 on 2026-12-20, on the core extracted with resistance:

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| gain_match_pct | core_gain_match, within -0.1 to 0.1 % | -0.000245 % | -0.000547 % | -0.000270 % |
| weight_error_lsb | core_weight_error, at most 0.1 LSB | 0.001537 LSB (B8_3) | 0.001091 LSB (A8_3) | 0.001894 LSB (B8_3) |
| step_error_lsb | core_step_error, at most 0.05 LSB | 0.001341 LSB (B8_0) | 0.001734 LSB (A8_3) | 0.001703 LSB (B8_0) |
| fs_a_ma | | 0.999356 mA | 0.995903 mA | 1.001157 mA |
| fs_b_ma | | 0.999359 mA | 0.995908 mA | 1.001160 mA |
| total_change_lsb | | 0.000148 LSB | 0.000679 LSB | 0.000113 LSB |
| idle_p_lsb | | 0.000007 LSB | 0.000007 LSB | 0.000008 LSB |
| IREF pin | | 0.934 V | 0.954 V | 0.916 V |
| AVDD less IREF | | 0.866 V | 0.666 V | 1.064 V |
| run time, three corners on three jobs | | 175 s | 123 s | 82 s |

The same bench on the core's schematic netlist (`signoff sim signoff/kavit_dac.toml core --schematic --corner tt`, on the working tree of commit ad0628d with the switch pairs' schematics drawn finger by finger, on 2026-12-20, 3.5 s) gives a full scale of 0.99954 mA for both sub-DACs, IREF at 0.903 V, a weight error of 0.000007 LSB and a step error of 0.000014 LSB. The extracted core's IREF sits 31 mV higher, the rise of the array's VSS under load, and its errors of about 0.0015 LSB are what the layout adds.

Every figure sits at least 28 times inside its row. The weight and step errors are of the size of the solver's tolerance on the line currents (about 0.001 of a weight-8 cell), so they show that the array's gradients, its VSS network and the rows' lines leave no systematic error that matters, not what it is. IREF stays 0.67 V below AVDD at ss. The full scale is 0.4 % low at ss against the sizing's 1 mA. The reference units' drains sit at VBN, 0.3 V above the cells' cascode drains at ss, so the finite output resistance of the stacks is one part of it. The parts were not taken apart, and the gain of the block is set by IREF in any case.

`tests/test_measure_core.py` holds the post script to a hand calculation, to cases just inside and just past each row, to the worst pick with A or B and an early or late cell the worse, and to missing, garbled and short records, which must fail. It also runs the deck in plain ngspice on a stand-in core of ideal cells with planted errors at the three supplies and reads every planted figure back, which catches a swapped P and N, a sign error or a factor of 2. `tests/test_dac_core.py` holds the deck's instance line to the schematic's port order.

### Decap on VBC

The block's PSRR row asks for 40 dB from AVDD to the differential output at 10 MHz at the worst code. Without decoupling the static bench read 41.55 dB at tt, 38.16 dB at ss and 41.91 dB at ff, so ss missed the row. An AC probe of the extracted block at ss (sub-DAC A at code 0 on the output, AVDD with ac 1) put 10.5 % of the AVDD ripple on VBC (6.7 % at tt) and 0.66 % on VBN. A 1 uF bench capacitor from VBC to ground raised ss to 61.24 dB and took VBN's ripple down to 0.05 %, while the same capacitor on IREF alone gave only 45.08 dB. The ripple therefore enters at VBC, most likely through the capacitances of the mirror's pfet source, whose drain sits in the N-well on AVDD and whose gate COPY follows AVDD. It moves the gate of every cascode alike, and with all 1 mA of a sub-DAC on one side it appears in full at the output.

We sized the decap from the probe at ss, where the 1 uF case and the bare case give VBC's admittances at 10 MHz (omega = 62.83 Mrad/s):

- Coupling from AVDD: 7.02e-8 of the ripple is left across 1 uF, so |Yc| = 7.02e-8 x omega x 1 uF = 4.41 uS, which is 70.2 fF if it is all capacitance.
- VBC's own admittance to ground: |Y| = 4.41 uS / 0.1051 = 42.0 uS. With 1 pF added the probe reads 0.0482, so |Y + j omega 1 pF| = 91.6 uS, and the two give G = 36.2 uS (27.6 kohm, the diode-connected replica on its bottom device) and B = 21.3 uS (338 fF, the wiring and gates on VBC).
- Output: with VBC held the PSRR is 61.24 dB (8.67e-4 of the ripple left), so VBC's ripple reaches the output with a gain of (0.01236 - 0.00087) / 0.1051 = 0.109.
- For 46 dB (5.01e-3) with the two parts in phase, VBC may carry at most (5.01e-3 - 0.87e-3) / 0.109 = 3.79 %, so |G + j(B + omega C)| must reach 4.41 uS / 0.0379 = 116.4 uS, which needs C of at least 1.42 pF.

The same probe with an ideal capacitor from VBC to ground, at each corner (deck of `/tmp/psrr/benches/psrr_probe.sp` with the capacitor swept by `alter`, on the extraction of that probe, run by ngspice in /tmp on 2026-12-20 and not kept):

| C on VBC | 0 | 0.5 pF | 1 pF | 1.5 pF | 2 pF | 3 pF | 4 pF | 6 pF | 1 uF |
|---|---|---|---|---|---|---|---|---|---|
| tt | 41.55 dB | 44.66 dB | 47.59 dB | 49.91 dB | 51.75 dB | 54.45 dB | 56.32 dB | 58.65 dB | 62.22 dB |
| ss | 38.16 dB | 41.80 dB | 44.89 dB | 47.25 dB | 49.11 dB | 51.86 dB | 53.79 dB | 56.30 dB | 61.24 dB |
| ff | 41.91 dB | 44.18 dB | 46.69 dB | 48.85 dB | 50.61 dB | 53.30 dB | 55.21 dB | 57.68 dB | 62.14 dB |

The simulation crosses 46 dB at ss between 1 and 1.5 pF, a little below the analysis, because the two parts of the output are not quite in phase. We drew twice the analysis' figure and as much as the band left of B's row holds: `kavit_decap` with 448 um2 of gate, 3.47 pF at ss. In the same probe its schematic device on VBC gave 55.43 dB at tt, 52.84 dB at ss and 54.31 dB at ff.

The `static` bench of the block (its deck, post script and `[[bench]]` entry copied from the static bench's working tree on 2026-12-20 at 19:31, the deck netlisted again from this schematic), run by `signoff sim CONFIG static --corner C --samples 0` on the working tree of commit ee67ff7 with the decap, on 2026-12-20, where CONFIG is `signoff/kavit_dac.toml` with that `[[bench]]` entry:

| Figure | Row | tt | ss | ff |
|---|---|---|---|---|
| PSRR at 10 MHz, without the decap | psrr, at least 40 dB | 41.55 dB | 38.16 dB | 41.91 dB |
| PSRR at 10 MHz, with the decap | psrr, at least 40 dB | 55.30 dB | 52.57 dB | 54.27 dB |
| DNL, with the decap | dnl, at most 0.25 LSB | 0.000090 LSB | 0.000311 LSB | 0.000088 LSB |
| INL, with the decap | inl, at most 0.5 LSB | 0.000140 LSB | 0.001361 LSB | 0.000322 LSB |
| IREF pin, with the decap | | 0.903 V | 0.924 V | 0.885 V |

The figures without the decap are those of the static bench on the layout of the static bench's working tree, which is that of commit ee67ff7 without the decap. Its DNL and INL there (0.00009 and 0.00014 LSB at tt, 0.00031 and 0.00136 LSB at ss, 0.000088 and 0.00032 LSB at ff) are the same as with the decap. The worst PSRR with the decap is at code 63 of sub-DAC A at every corner read (52.57 dB at ss, against 52.87 dB at code 0), where it was at code 0 before. Every corner now holds the row by 12.5 dB or more, and ss holds the 46 dB aimed at by 6.5 dB.

### Open points

- The solver needs a start near the bias of each corner (`.nodeset` in the deck) for the sweep's first point. Without it the run falls back to gmin stepping, which took over ten minutes.
- With the decap on VBC, the sweep fell back to gmin stepping four times at tt and five at ff, and a run took 19 and 28 minutes, although the same deck with the decap's devices taken out of the netlist fell back as well, so the cause was not found. The deck now carries a 1 Tohm shunt on every node (`.options rshunt=1e12`), with which `signoff sim signoff/kavit_dac.toml core --corner C --samples 0` took 123 s at tt and 127 s at ff (with the core's extraction), on the working tree that became commit a698bc0, on 2026-12-20. The figures moved by 0.00004 LSB at most: weight error 0.00150 and 0.00185 LSB, step error 0.00130 and 0.00165 LSB, gain match -0.000245 and -0.000269 % at tt and ff.
- The mirror sits on A's side and the decap on B's, so the core is not symmetric in those bands. The decap couples to B's row and channel, not to A's.
- The ties between the core's ring and the array's ring are met1 of the ring's width. The ground of the block must reach the array's met3 spines directly.

![kavit_dac_core](kavit_dac_core.png)

The picture is generated by `python -m kavit.view build/gds/kavit_dac_core.gds doc/kavit_dac_core.png`, on the working tree of commit ee67ff7 with the decap.

## kavit_amux

The AMUX holds the eight nfet switches that steer each sub-DAC's lines to the output or to the dump load. Every switch is an `nfet_01v8` of `amux_w` / `amux_l` from `kavit/sizes.toml` (now 40 / 0.15 um), drawn as 10 fingers of 4.0 um. The schematic draws each switch as one device of one finger with `mult=10`, as the layout extracts.

| Device | Drain, gate, source |
|---|---|
| M1 | OUTP, PHA, A_P |
| M2 | OUTN, PHA, A_N |
| M3 | DUMPP, PHB, A_P |
| M4 | DUMPN, PHB, A_N |
| M5 | OUTP, PHB, B_P |
| M6 | OUTN, PHB, B_N |
| M7 | DUMPP, PHA, B_P |
| M8 | DUMPN, PHA, B_N |

All bodies are on VSS. PHA is high while A drives the output and PHB is its complement, both from `kavit_clock_buffer`.

| Port | Net | Layer and place |
|---|---|---|
| A_P, A_N, B_P, B_N | the sub-DACs' lines | met2 lane, left edge |
| OUTP, OUTN, DUMPP, DUMPN | output and dump nodes | met2 lane, right edge |
| PHA, PHB | switch gates | met3 column, bottom edge, either side of the middle |
| VSS | bodies and the P+ tap ring | met1 rail of the ring, bottom |

The subcircuit line of `xschem/kavit_amux.sch` lists the ports in this order.

### Layout

The switches stand in four rows of 20 gates. The upper two rows hold the P side (A_P, OUTP, B_P, DUMPP) on top and the N side below it, and their strips repeat line A, output, line B, dump. Every strip is shared by two switches, and the gates alternate PHA and PHB along the row. The lower two rows are the upper two mirrored about the horizontal axis with A and B, and PHA and PHB, exchanged. Each switch therefore has five fingers in a row of the upper half and five in the mirror row of the lower half. Corresponding switches of A and B (for example M1 and M5) share their gate centroid exactly, so a linear gradient in any direction moves them alike. The rows end on A's strips in the upper half and on B's in the lower half, so the end fingers are shared equally as well.

In each row the PHA gates run to a poly bar on one side and the PHB gates to a bar on the other. The two rows of a half share the bar between them. Each bar carries a row of licons along its length and a met1 strap over them. Two met3 columns, PHA left of the middle and PHB right of it, reach every strap of their phase through a via1 and via2 stack and run to the bottom edge. Both columns span the same height and cross the same lanes, so the two phases carry the same metal.

Every source and drain strip has a met1 strip over its li1 and a via1 up to one of four met2 lanes across its row. The lines' lanes run out to the left edge and the outputs' lanes to the right edge. A met3 trunk for each net joins its lanes of the upper and the lower half through via2 arrays. A P+ tap ring to VSS encloses everything.

Each switch carries up to 1 mA. The metal is sized with the kit's DC current densities (`DCCURRENTDENSITY` in the `sky130_fd_sc_hd` nominal techlef):

| Metal | Kit limit | Drawn | Current |
|---|---|---|---|
| met1 strip on a source or drain strip | 2.8 mA/um | 0.26 um, 10 mcons, 1 via1 | two fingers, 0.2 mA |
| met2 lane | 2.8 mA/um | 0.77 um | a whole switch, 1 mA |
| met3 trunk | 6.8 mA/um | 0.73 um | 1 mA |
| via2 from a lane to its trunk | 0.48 mA per cut | 4 cuts | 1 mA |

The generator refuses a size whose lanes or strips fall short of these figures. The outline is 11.43 x 21.86 um (249.86 um2).

### Signoff

The AMUX carries the lines' DC current, so it is extracted with resistance (`parasitics = "rc"`). `signoff run signoff/kavit_dac.toml --only drc,lvs,pex -v` on a copy of the working tree of commit 9db8ffc on 2026-12-20 passed drc, lvs (8 devices and 11 ports match) and pex for `kavit_amux`, with 138.2 fF and 1133 resistors of wiring. The full run, `signoff run signoff/kavit_dac.toml -v` in a copy of commit 20a80d4 on 2026-12-20, gives the same figures, and the cell's phases drive the clock bench below.

The figures below come from `build/extracted/kavit_amux.spice` of `signoff extract signoff/kavit_dac.toml kavit_amux` on the same tree. The resistance is the one between the two ports with the switch's ten fingers replaced by shorts, so it holds the strips, contacts, lanes and trunks of that switch and not the device. The capacitance is every extracted capacitor on the net, to VSS and to the other nets.

| Switch | Line to output | Resistance |
|---|---|---|
| M1 | A_P to OUTP | 7.77 ohm |
| M5 | B_P to OUTP | 7.99 ohm |
| M3 | A_P to DUMPP | 7.83 ohm |
| M7 | B_P to DUMPP | 8.02 ohm |
| M2 | A_N to OUTN | 7.31 ohm |
| M6 | B_N to OUTN | 7.41 ohm |
| M4 | A_N to DUMPN | 7.25 ohm |
| M8 | B_N to DUMPN | 7.30 ohm |

| Net | Capacitance |
|---|---|
| PHA | 23.16 fF |
| PHB | 23.18 fF |
| OUTP | 28.02 fF |
| OUTN | 25.75 fF |
| DUMPP | 26.70 fF |
| DUMPN | 23.31 fF |

PHA and PHB differ by 0.025 fF (0.1 %). At 1 mA the wiring drops about 8 mV in series with each switch. B's paths are up to 0.22 ohm (0.2 mV at 1 mA) above A's. The likely cause is the place of the labels, since the output labels sit on the upper lanes, A's line labels on the upper lanes and B's on the lower ones. The trunks of A and B also stand at different distances from the middle, because the cell is mirrored about its horizontal axis and the trunks are vertical.

### Open points

- The figures above were taken with a script outside the tree, which solves the extracted resistor network. It has no test of its own and is not kept.
- The phase columns leave at the bottom edge on either side of the middle, 0.63 um apart, while the clock buffer's phase columns are 1.38 um apart. The block's wiring between them must be matched.
- The line and output nodes differ by up to 4.7 fF among themselves. The dump nodes do not match the output nodes, which matters for the settling on the dump load.
- `tests/test_amux.py` holds the schematic's `mult=10` to the generator's `FINGERS`. A change of the finger count needs the schematic redrawn.

![kavit_amux](kavit_amux.png)

The picture is generated by `python -m kavit.view build/gds/kavit_amux.gds doc/kavit_amux.png`, on the working tree of commit 9db8ffc.

## kavit_clock_buffer

The buffer makes the two AMUX phases from CK on DVDD. PHA follows CK and drives the switches that connect sub-DAC A to the output and B to the dump load. PHB is its complement. CK splits into a pass gate (true side) and an inverter (complement side), each side runs through two inverters, and the two sides meet in a cross-coupled NAND2 pair:

- PHA = NAND(DB, PHB)
- PHB = NAND(DA, PHA)

A falling phase waits until the other has risen, so both AMUX switches of a line conduct through every changeover. The pass gate is sized against the split inverter so that, with CK's 50 ps edges, the crossing after CK rises and the one after CK falls lag CK by the same time. The sizes, the gate bound and the figures at tt, ss and ff are in the clock buffer section of `doc/sizing.md`.

| Port | Net |
|---|---|
| CK | clock input, DVDD levels |
| PHA | gates of the AMUX switches OUTP/OUTN from A and DUMPP/DUMPN from B |
| PHB | the other four AMUX gates |
| DVDD | supply |
| VSS | ground |

| Device | Fingers (nfet 1.0 / 0.15 um, pfet 2.0 / 0.15 um) |
|---|---|
| split inverter | 2 nfet, 2 pfet |
| pass gate | 1 nfet (gate on DVDD), 1 pfet (gate on VSS) |
| first inverter, each side | 1 nfet, 1 pfet |
| second inverter, each side | 3 nfet, 3 pfet |
| each NAND device | 4 nfet, 16 pfet; feedback nfet next to the output |

The schematic `xschem/kavit_clock_buffer.sch` draws every device as one finger with `mult`, and its devices and connections are those of the sizing's own netlist (`test_schematic_matches_the_sizing_netlist`).

### Layout

![kavit_clock_buffer](kavit_clock_buffer.png)

The cell is one nfet row over a P+ tap under the VSS rail and one pfet row under an N+ tap under the DVDD rail, with the N-well over the pfets and the N+ tap, as in `kavit_switch_driver`. The half left of the vertical axis holds the true side (pass gate, TB, DA) and the NAND that drives PHB. The half right of it is the same drawing mirrored, with the split inverter in place of the pass gate, so C, CT, DB and PHA take the places of T, TB, DA and PHB. From the outer edge to the axis each half holds the first stage, the two inverters and the NAND, the input pfet (16 fingers) outside and the feedback pfet next to the axis, each with its four nfets under its left end.

| Port | Net | Layer and place |
|---|---|---|
| CK | clock input | met2, bottom edge on the axis |
| PHA | phase A | met2 column, top edge, 0.71 um right of the axis |
| PHB | phase B | met2 column, top edge, 0.71 um left of the axis |
| DVDD | pfet sources, N-well and N+ tap | met1 rail along the top edge, edge to edge |
| VSS | nfet sources and P+ tap | met1 rail along the bottom edge, edge to edge |

Every device is drawn by `kavit.layout.device.Nfet` (the pfets under psdm), one finger a gate. Each inverter's nfet and pfet share their column, and their gate bars are joined by a poly strip. The outputs run in li1 on a level between the two rows of gate contacts to the next column, where a met1 drop reaches its nfet gate strap. Both NAND outputs leave their devices on one li1 bar. CK comes in at the bottom edge and runs in met2 under the nfets to both first stages, the pass gate's sources on one side and the split inverter's gate strap on the other. The pass nfet's gate runs in met1 to the DVDD rail and the pass pfet's gate in met2 to the VSS rail, at the left edge.

The cross-coupling must cross the axis, so PHA and PHB cannot be exact mirror images. Each phase rises in a met2 column from its own NAND, and the two columns are mirrored. PHA then crosses the axis in met2 over the pfets to the feedback pfet strap of the other NAND, and PHB crosses under the nfets to the feedback nfet strap, the two crossings being the same shapes turned by half a turn about the middle contact level. The phases therefore carry the same area on every layer (`test_phases_carry_the_same_metal`), and their li1 is mirrored exactly (`test_phases_mirror_each_other`).

The generator refuses an inverter with unequal nfet and pfet fingers, a pass gate of more than one finger a device, and more NAND nfet than pfet fingers, because the columns are drawn on those assumptions.

### Signoff

`signoff run signoff/kavit_dac.toml --only drc,lvs,pex -v`, in a copy of the working tree of commit 9b31f66 with the thirteen `clk_` keys of the sizing (and the three `load_` keys of `kavit_load`) appended to its `kavit/sizes.toml`, on 2026-12-20, passes drc, lvs (20 devices and 5 ports match) and pex for the cell, with 65.63 fF of extracted wiring. The cell is extracted with capacitance only.

The capacitance below is every extracted capacitor on the net, to the rails and to the other nets, from `build/extracted/kavit_clock_buffer.spice` of `signoff extract signoff/kavit_dac.toml kavit_clock_buffer` on the same copy.

| Net | Capacitance | Net | Capacitance |
|---|---|---|---|
| PHA | 15.52 fF | PHB | 15.60 fF |
| DB | 6.14 fF | DA | 6.15 fF |
| SA | 1.90 fF | SB | 1.90 fF |
| CT | 2.02 fF | TB | 2.03 fF |
| C | 1.54 fF | T | 1.26 fF |
| CK | 7.17 fF | | |

PHB carries 0.08 fF (0.5 %) more than PHA. Of the couplings, PHA has 6.68 fF to DVDD against PHB's 6.61 fF, and PHB has 0.21 fF to CK against PHA's 0.12 fF, because PHB's crossing runs under the nfets nearer the CK line. C and T differ by 0.28 fF, since the split inverter has one more finger of each type than the pass gate and its output runs from a different strip.

The full run, `signoff run signoff/kavit_dac.toml -v` in a copy of commit 20a80d4 on 2026-12-20 (the sizes file now carries the `clk_` and `load_` keys of `python -m kavit.sizing`), passes drc, lvs and pex with the same figures. The extracted buffer is held by the rows of the clock bench below.

The picture is generated by `python -m kavit.view build/gds/kavit_clock_buffer.gds doc/kavit_clock_buffer.png`, on the working tree of commit 9b31f66 on 2026-12-20.

## kavit_load

The cell holds the four 200 ohm loads of the block: the output loads on OUTP and OUTN and the dump loads on DUMPP and DUMPN, each from its port to AVDD. Each load is two `sky130_fd_pr__res_high_po` bodies of 5.73 / 5.775 um in parallel (`load_w`, `load_l` and `load_bodies` in `kavit/sizes.toml`, see Loads in `doc/sizing.md`). A dummy body of the same size stands at each end of the row with both heads on AVDD, so it carries no current.

| Port | Net | Layer and place |
|---|---|---|
| OUTP | output load, P side | met1, third bar below the row |
| OUTN | output load, N side | met1, second bar below the row |
| DUMPP | dump load, P side | met1, lowest bar |
| DUMPN | dump load, N side | met1, bar right under the row |
| AVDD | top head of every body and both heads of the dummies | met1, bar over the top heads |
| VSS | substrate under the bodies, P+ tap ring | met1 of the ring |

The subcircuit line of `xschem/kavit_load.sch` lists the ports in this order. The schematic draws every body as an instance of its own, the dummies included, and takes its model name from `load_w` (`sky130_fd_pr__res_high_po_5p73`), because Magic extracts a body of a fixed width as that device. Each instance carries `nf=1`, which `kavit.netlist` asks of every kit device.

### Layout

![kavit_load](kavit_load.png)

The ten bodies stand side by side, 0.48 um apart (poly.9), in the order dummy, DUMPP, OUTP, OUTN, DUMPN, DUMPN, OUTN, OUTP, DUMPP, dummy. The two bodies of each load sit at mirrored places, so all four loads have their centroid in the middle of the row and a linear gradient along the row moves all four alike. A gradient across the row moves every body alike. Each body is contacted at both ends by eight 0.19 x 2.0 um slot contacts, 0.52 um apart, as Magic draws them. One RPM, P+ implant and NPC box covers the whole row.

Every top head sits under one met1 bar, 6 um high, which is AVDD. The dummies' bottom heads come up to it in met1 over their own bodies. The bottom heads of each load are joined by a met1 bar below the row, the innermost pair (DUMPN) right under its heads and each pair further out one bar lower, so the bars nest and need no second metal. Each bar's half length is three times its width, so that every load sees about the same wiring resistance. The block reaches the inner bars from above. The P+ ring to VSS is drawn by `kavit.layout.guard_ring.ring` around everything. The outline is 65.68 x 34.06 um (2237.1 um2).

### Signoff

The cell is extracted with capacitance only, because Magic's resistance extraction can fail on a cell with no MOS device, and its wiring resistance is left to the block's extraction. `signoff run signoff/kavit_dac.toml --only drc,lvs,pex -v`, in a copy of the working tree of commit 9db8ffc with `load_w = 5.73`, `load_l = 5.775` and `load_bodies = 2` appended to its `kavit/sizes.toml`, on 2026-12-20, passed drc, lvs (10 devices and 6 ports) and pex for the cell, with 71.2 fF of extracted wiring. The full run, `signoff run signoff/kavit_dac.toml -v` in a copy of commit 20a80d4 on 2026-12-20, gives the same figures. The extracted netlist gives each body as `sky130_fd_pr__res_high_po_5p73` with `l=5.775` and its third terminal on VSS.

### Resistance

LVS does not compare resistor bodies, so `test_drawn_resistance_is_200_ohm_at_tt` in `tests/test_load.py` simulates the extracted netlist itself at tt, 1 mA from each port, and holds each port's resistance to AVDD within 1 % of 200 ohm and the four within 0.2 % of each other. It reads `build/signoff/kavit_dac/netlists/kavit_load.spice`, or runs `signoff extract signoff/kavit_dac.toml kavit_load` when that file is absent, and fails if neither gives a netlist. On the netlist of the run above:

| Port | Resistance to AVDD at tt |
|---|---|
| OUTP | 199.933 ohm |
| OUTN | 199.933 ohm |
| DUMPP | 199.933 ohm |
| DUMPN | 199.933 ohm |

The hand calculation from the kit's subcircuit gives 199.933 ohm as well. The four agree exactly because the netlist holds no wiring resistance. Each bar puts three squares of met1 (about 0.4 ohm at 0.125 ohm/sq) in series with each body, so about 0.2 ohm with each load, and the drops from the heads add less. The block's extraction will give the real figure.

## Clock bench

`benches/clock.sp` drives the extracted `kavit_clock_buffer` from an ideal CK of 125 MHz at exactly 50 % duty (50 ps edges), into the extracted `kavit_amux` and the extracted `kavit_load`. Sub-DAC A sits at code 63 and B at code 0, so a bench current source of 1 mA sinks A_N and another sinks B_P, and every output and dump node carries the full scale in turn. The run is 40 ns at a 5 ps maximum step. `python3 -m kavit.measure.clock` leaves the first CK period out and reads the rest:

- `duty_error_pct`: A's window less B's, over twice the CK period, in percent, for the whole period in which it is largest. A's window runs from the crossing of PHA and PHB after CK rises to the next crossing, and B's window from there to the next one.
- `phase_cross_v`: the lowest crossing of PHA and PHB.
- `window_a_ns`, `window_b_ns`, and `delay_rise_ns`, `delay_fall_ns`, the delay from CK at half swing to the crossing that follows each edge, for the notes.

Two rows of ours hold the bench at tt, ss and ff. `clock_duty_error` holds the duty error within 0.1 % either way, and `clock_phase_cross` holds the crossing at 1.47 V or above, which is the AMUX gate bound of the sizing at ss (`clk_ss_gate_bound_v`, 1.465 V) rounded up.

`signoff run signoff/kavit_dac.toml -v` in a copy of commit 20a80d4 on 2026-12-20 gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| duty error (limit 0.1 %) | +0.0102 % | +0.0125 % | +0.0150 % |
| lowest crossing (limit 1.47 V) | 1.696 V | 1.552 V | 1.827 V |
| A's window | 4.00082 ns | 4.00100 ns | 4.00120 ns |
| B's window | 3.99918 ns | 3.99900 ns | 3.99880 ns |
| CK rising to crossing | 287.0 ps | 402.4 ps | 216.5 ps |
| CK falling to crossing | 287.8 ps | 403.4 ps | 217.7 ps |

Both rows are met at every corner. Against the sizing's own run (the buffer's netlist with 30 fF of phase wiring, the AMUX gates at a fixed line voltage, see Clock buffer in `doc/sizing.md`), the extracted cells add 16 ps (tt) to 25 ps (ss) of delay, since each phase now carries the buffer's 15.5 fF and the AMUX's 23.2 fF of extracted wiring. The crossing agrees within 0.5 mV at ss and sits 11 mV (tt) and 27 mV (ff) lower. A's window is longer than B's by 1.6 to 2.4 ps, against -1.5 to +1.8 ps in the sizing, which keeps every corner within the 0.05 % that the sizing aims at. We have not yet traced the shift to one cause. The extracted PHB couples more to CK than PHA does (0.21 against 0.12 fF), which is one candidate.

The post script is tested against planted waveforms whose crossings and windows have closed forms (`tests/test_measure_clock.py`). A test also runs the bench deck itself in ngspice with stand-in cells whose phases follow CK and an offset copy of its complement, where the crossing and the duty error have closed forms: the offset of 0.36 V must read -0.125 % and a crossing of 1.08 V, and no offset must read 0 %. A window taken from the wrong pair of crossings would read with the other sign and fail that test.

## kavit_dac

The block places the signed-off cells as instances and joins their ports: `kavit_dac_core` in the middle, `kavit_amux` and `kavit_load` on the core's axis at the right, all three inside a P+ ring to VSS and an N-well ring to AVDD, and outside the rings A's `kavit_driver_strip` and `kavit_clock_buffer` below the core and B's strip above it. No cell is redrawn. The generator is `kavit/layout/dac.py`, and every position it uses is read from the cells it draws (labels and the metal under them), apart from the AMUX's lower lanes, which come from the AMUX generator's own geometry and are checked against its labels.

| Port | Net | Layer and place |
|---|---|---|
| AVDD | loads, N-well ring, the core's AVDD | met2, right edge (also the ring's met1 label) |
| DVDD | both strips and the clock buffer | met2, left edge |
| VSS | every P+ ring and rail, the strips' and the buffer's VSS | met2, bottom edge (also the P+ ring's met1 label) |
| IREF | the core's IREF | met3, left edge |
| CK | the clock buffer's CK | met2, bottom edge |
| DA_T[6:0], DA_B[2:0] | D of A's drivers 8_6 to 8_0, then 4, 2 and 1 | met2, bottom edge, under each driver |
| DB_T[6:0], DB_B[2:0] | the same for B | met2, top edge, mirror images of A's |
| OUTP, OUTN | output loads | met3, right edge |

CK runs at 125 MHz with DVDD levels and 50 % duty within 0.1 %, with edges as fast as the clock bench's 50 ps. Slower edges add a duty error of the buffer's own, which can take the image row past its limit.

The subcircuit line of `xschem/kavit_dac.sch` lists the ports in this order, with the buses expanded from bit 6 (or 2) down to bit 0.

### Floorplan

The core sits at the origin, so its axis (the middle of its A and B lines, y = 33.6 um) is the block's axis. B's strip, gate wires, data pins and lines are drawn as the mirror images of A's, and the AMUX and the loads are centred on it.

- Lines. Each line leaves the core's right edge on the core's own met3 (2.0 um), turns in a 2.0 um met3 column towards the axis and enters the AMUX on a 0.77 um met2 lane through ten via2. A's lines enter A's lower lanes, below the axis, and B's the upper ones, so the two routes are mirror images. The line farther from the axis takes the column farther from the core, so the two lines of a side never cross in met3. A_P and B_P carry 45.8 um of met3 each, A_N and B_N 56.3 um.
- AMUX. It stands 0.5 um right of the second column, centred on the axis.
- Loads. They are turned a quarter clockwise, 1 um right of the AMUX, so that their port bars face the AMUX and their AVDD bar faces the right edge. Each output lane of the AMUX runs on in met2 over the nearer bars to its own bar, where via1 land it, both lanes of each net. OUTP and OUTN leave their upper lanes through via2 in the gap and run to the right edge in met3 of the lane's width. Four 1 um met2 straps join the AVDD bar to the right edge, with via1 on the N-well ring on their way.
- Rings. The P+ ring surrounds the core, the AMUX and the loads (the analog region, from (-3.015, -37.66) to (193.135, 104.86) um), and the N-well ring surrounds the P+ ring. Both are drawn by `kavit.layout.guard_ring.ring`. Six met1 ties on each of three sides join the core's ring to the P+ ring, the AMUX's top and bottom rails run in met1 to the core's ring, and six ties join the loads' ring to the P+ ring.
- Strips and buffer. The band below the N-well ring holds A's strip at the x of the core's sub-DAC row, so that every GPk and GNk leaves the strip's top edge under the core's Ak_GP and Ak_GN and rises straight in met2 over both rings. B's strip is A's mirrored about the axis. The data inputs run 0.5 um down to the block's edge. The clock buffer stands in the same band, mirrored left to right so that PHA is on the left as at the AMUX, and centred under the AMUX's phase columns.
- Phases. Each phase leaves the buffer in met2, jogs inward 0.5 um above it, goes up to met3 through one via2 and runs 65.1 um in a 0.33 um met3 column to the AMUX's bottom edge. The two routes are mirror images about the middle of the pair, 0.30 um apart in met3.
- Supplies. DVDD runs from each strip's rail to a 1 um met2 bus along the left edge, and from A's strip to the buffer in met1. A 2 um met2 riser left of each strip joins the strip's VSS rail, crosses the N-well ring and lands on the P+ ring and on a 2 um met1 tie to the core's ring through 18 via1, enough for both sub-DACs' 2 mA. A's riser runs on to the bottom edge as the VSS pin. The buffer's VSS rises to the P+ ring beside it. The core's AVDD runs down in met2 to the N-well ring.

![kavit_dac](kavit_dac.png)

The picture is generated by `python -m kavit.view build/gds/kavit_dac.gds doc/kavit_dac.png`, on the working tree of commit ee67ff7 with the decap.

The outline is 207.36 x 165.15 um (34246 um2), inside the specification's stretch row `area` (at most 50000 um2).

| Part | Area | Share |
|---|---|---|
| core | 20603 um2 | 60.2 % |
| two driver strips | 736 um2 | 2.1 % |
| AMUX | 250 um2 | 0.7 % |
| loads | 2237 um2 | 6.5 % |
| clock buffer | 238 um2 | 0.7 % |
| rings, routing and the space between | 10182 um2 | 29.7 % |

### Signoff

The block is extracted with capacitance only, and has no `[[cell]]` entry in `signoff/kavit_dac.toml`. With resistance the block's benches would not fit the CI budget (see CI budget in the architecture), and the wiring resistance is held by the rows on the core, the AMUX and the clock buffer. `signoff run signoff/kavit_dac.toml --only drc,lvs,pex,faults -v -j 2` on the working tree of commit 20a80d4, with the driver strip's generator and schematics copied in, on 2026-12-20, passes drc, lvs (643 devices and 27 ports match) and pex for the block, with 2743 fF of extracted wiring, drc, lvs and pex for the other 14 cells, and both planted faults.

The extracted capacitance of the phase and output nets, each the net's total to every other net in the block's extraction, the wiring inside the cells included:

| Net | Capacitance | Largest parts |
|---|---|---|
| PHA | 48.63 fF | PHB 17.80 fF, VSS 10.68 fF, DVDD 6.71 fF |
| PHB | 48.93 fF | PHA 17.80 fF, VSS 11.50 fF, DVDD 6.64 fF |
| OUTP | 59.52 fF | DUMPP 12.16 fF, VSS 11.02 fF, B_P 9.94 fF |
| OUTN | 49.70 fF | A_N 9.90 fF, B_N 9.89 fF, OUTP 7.82 fF |

The clock buffer extracted alone gives 15.52 fF on PHA and 15.60 fF on PHB, 4.23 fF of it between them, so the routes to the AMUX and the AMUX's own phase wiring add about 33 fF to each phase, and the 65 um of side-by-side met3 adds about 13.6 fF between the two. The lines come out as matched as the phases: A_P 105.77 fF against B_P 105.14 fF, and A_N 105.21 fF against B_N 104.78 fF.

Both ring checks pass on the block, with the analog region as the box inside:

    python -m kavit.check guard_ring build/gds/kavit_dac.gds --cell kavit_dac --kind nwell --net AVDD --around=-3.015,-37.66,193.135,104.86 --dvdd-cells kavit_driver_strip,kavit_switch_driver,kavit_clock_buffer
    python -m kavit.check guard_ring build/gds/kavit_dac.gds --cell kavit_dac --kind ptap --net VSS --around=-3.015,-37.66,193.135,104.86

The N-well ring has 2072 contacts and the P+ ring 2012, 0.340 um apart at most, and 23 instances of the DVDD cells lie outside the N-well ring. The P+ ring needs `--around` as well, because the strips and the buffer hold P+ taps outside it. `tests/test_dac.py` runs both checks on a freshly drawn block and holds the fault's box to the analog region of that block. argparse reads a value that starts with a minus sign as an option, so the check's command line first joins `--around` and the box that follows it into one word. Written with a space or with `=`, the box is read alike (`test_ring_check_command_takes_a_negative_box_after_a_space` and `..._after_an_equals_sign`).

### Planted fault

`tests/faults/nwell_ring_gap.patch` makes the block generator leave a 2 um piece out of the left side of the N-well ring on the axis, in every layer of the ring. The `nwell_ring_gap` entry of `signoff/kavit_dac.toml` runs the N-well ring check above and expects "widest gap". On a scratch copy of the working tree the check passes, and on a copy with the patch applied (`patch -p1`) it prints:

    FAIL N+ tap in N-well: open, widest gap 2.000 um (limit 0.000 um); 22 pieces face the region, where a closed ring leaves one (the others are reached through a gap or lie between the region and the ring)
    FAIL N-well: open, widest gap 2.000 um (limit 0.000 um); 4 pieces face the region, where a closed ring leaves one (the others are reached through a gap or lie between the region and the ring)
    FAIL contacts, net and placement: not checked, since the tap does not form one closed ring
    guard_ring kavit_dac nwell AVDD: FAIL

### Planted faults of the static rows

Two faults are held to the `inl` row (`fails = "spec:inl"`, `build = "make build"` in `signoff/kavit_dac.toml`). Each is a patch in `tests/faults/` that changes the array generator and the array's schematic alike, so the patched copy is rebuilt, passes drc and lvs, and is extracted like the clean one.

The row reads the largest |INL| of both sub-DACs against the endpoint line. When one cell of a sub-DAC carries e unit currents too many (or too few), the full scale becomes 63 + e units, and for the unary cell that turns on at code c the INL is e (63 - c) / (63 + e) at code c and -e (c - 1) / (63 + e) at code c - 1. The first cell to turn on (c = 8) and the last (c = 56) give the largest figure, 55 e / (63 + e), and a middle cell gives about half of it. Both end cells give the same figure, so the choice holds whichever way the serializer orders the thermometer lines. Our deck turns DA_T[0] (cell 8_0) on first, and so does the static bench as drafted.

- `msb_double_width_inl` draws the eight units of group B8_0 (sub-DAC B's cell 8_0) with the unit device at twice its width, as two fingers of the unit's 2.9 / 2.5 um under the unit's own cascode. The layout places them as a second unit cell, `kavit_unit_source_w2`, 7.12 um wide against 4.34 um, and the generator takes the column pitch from it (R3-3). The pitch grows from 7.88 to 10.66 um and the array from 141.50 to 188.76 um in width. The other units stand at the left of their columns, and their straps and drains cross the widened gap in met1. The schematic places the group through `xschem/kavit_unit_source_w2.sym`, whose unit device is two devices of the unit in parallel, as the layout's two fingers are. With e = 8 the analysis gives 6.20 LSB. The cascode is not widened, so it carries twice its current at the same VBC, and the node under it drops far enough that the group carries about 7.3 to 7.4 units more, not 8. The measured INL follows from the measured full scale through the same formula.
- `cascode_gate_open` leaves out the met1 bridge that carries VBC across the channel between columns 15 and 16 of the top unit row. Each row's VBC strap is fed from the left only, so the cut isolates the cascode gate of one unit, the one at column 16, row 8, which belongs to A8_0 (sub-DAC A's cell 8_0). The gate is left on its own strap, 1.0 fF of wiring in the extraction (0.55 fF to VSS, 0.30 fF to A8_0) with no DC path. A cut further left would open every unit to its right in the row and mix cells of both sub-DACs. The last bridge of a row serves one unit only, and in rows 1, 4, 5 and 8 that unit belongs to cell 8_0 of A or B. We took the top row, away from the reference units of rows 4 and 5, and sub-DAC A, so that the two faults of the row between them hold both sub-DACs' INL to it. The schematic places that unit as its own instance with its cascode gate on `VBC_OPEN`, marked as not connected, so lvs matches. With the cascode gate at or near VSS the unit carries no current, so e = -1 and the analysis gives 55 / 62 = 0.887 LSB. A unit of a middle cell would give 31 / 62 = 0.50 LSB, on the limit itself, which is why an end cell is used.

The open piece needs a DC path in the bench, or ngspice finds its matrix singular at that node. The runs below carry `.options rshunt=1e12` (1e12 ohm from every node to ground), which ties the piece to VSS and turns the cascode off. The clean block needs the same option in practice, since without it every code of our first run of the deck below fell back to gmin stepping and the run was stopped after ten minutes. The bench that lands must carry the shunt, or this fault is not caught (see below). A floating gate on silicon holds whatever charge it was left with, so the fault stands for the unit being off and not for every possible charge.

We ran both faults on scratch copies of the working tree of commit cbda054 on 2026-12-20. Each patch applies with `patch -p1 --fuzz=0` to a clean copy, `make build` builds the patched copy, and `signoff run signoff/kavit_dac.toml --only drc,lvs -v` passes drc and lvs for all 15 cells on both patched copies (643 devices and 27 ports match for the block). With the msb fault the array grows to 15671 um2, the core to 27338 um2 and the block to 42050 um2, which is inside the stretch row `area`.

The static bench was not committed when these figures were taken. Its draft deck (`benches/static.sp`, generated from `xschem/tb_static.sch`) and post script (`kavit.measure.static`) as they stood on 2026-12-20 were copied into scratch copies of the clean tree and of both patched trees, with `rshunt=1e12` added to the deck's options, which the draft did not yet carry. Each copy then ran `signoff sim signoff/kavit_dac.toml static --corner CORNER --samples 0`, which judges the `inl` row on that copy alone:

| Copy | tt | ss | ff |
|---|---|---|---|
| clean | 0.000046 LSB, met | 0.001271 LSB, met | 0.000263 LSB, met |
| msb_double_width_inl | 5.7946 LSB, missed | 5.7298 LSB, missed | 5.7927 LSB, missed |
| cascode_gate_open | 0.88691 LSB, missed | 0.88755 LSB, missed | 0.88705 LSB, missed |

A run took 114 to 199 s. So both faults are caught by the row at every corner on the draft bench, as the row would judge them in signoff (a fail on the patched copy and a pass on the clean one). Both faults also fail the `dnl` row (6.5 and 1.0 LSB), which they are not held to. The `[[fault]]` entries themselves were not run through `signoff run`, because the bench is not in this tree. The same draft without the shunt ran the cascode fault at tt for 12 minutes, fell back from gmin and source stepping to ngspice's transient operating point 33 times without finishing its first sweep, and was stopped. At that rate the run would pass its 30 minutes, and a time-out is no catch.

A deck of our own, `tests/cases/inl_probe.sp`, gave the same INL figures before the draft bench existed. It sweeps both sub-DACs over all 64 codes with CK high and then low on the extracted block and reads INL against the endpoint line, with the same shunt. It was registered as a bench `inlprobe` in each scratch copy only, and run as `signoff sim signoff/kavit_dac.toml inlprobe --corner CORNER`. A run took 64 to 75 s at tt and ss and 186 to 190 s at ff.

| Figure | Copy | tt | ss | ff |
|---|---|---|---|---|
| largest INL, A and B | clean | 0.000046 LSB | 0.0013 LSB | 0.00026 LSB |
| largest INL of B | msb_double_width_inl | 5.79 LSB (code 8) | 5.73 LSB (code 8) | 5.79 LSB (code 8) |
| full scale of B | clean | 399.65 mV | 465.08 mV | 334.89 mV |
| full scale of B | msb_double_width_inl | 446.65 mV | 518.84 mV | 374.28 mV |
| largest INL of A | cascode_gate_open | 0.887 LSB (code 8) | 0.888 LSB (code 8) | 0.887 LSB (code 8) |
| full scale of A | cascode_gate_open | 393.32 mV | 457.71 mV | 329.58 mV |

The other sub-DAC of each patched copy reads as the clean block does. `tests/test_faults.py` applies each patch to a copy of the generators, schematics and Makefile, draws and netlists the array there, and checks what the patch plants: exactly the eight B8_0 units at twice the unit width in the GDS and the netlist and the column pitch grown by the difference of the two cell widths, and exactly one unit, the A8_0 unit at column 16 of row 8, whose VBC strap the VBC port no longer reaches, with the one cascode gate on a net of its own in the netlist. The clean copy is held to the opposite, so a generator that drifts until a patch applies without effect fails the test.

### Phases in the block

The rows of the `clock` bench drive the AMUX from the buffer without the block's phase routes, which add about 33 fF to each phase and 13.6 fF between the two. `benches/clock_block.sp` reads the same figures on the extracted block, with the same post script: CK at exactly 50 % duty, sub-DAC A at code 63 and B at code 0 from their data pins, IREF from a bench current source, and zero-load copies of the block's PHA and PHB nets written to the record. No row holds it, because a run takes about 220 s against the clock bench's 40 s, so `signoff run` leaves it out. `signoff sim signoff/kavit_dac.toml clock_block --corner CORNER`, in a copy of the tree of commit 286db51 with the deck and its `[[bench]]` entry, on 2026-12-20, gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| duty error (the clock row's limit, 0.1 %) | +0.0106 % | +0.0121 % | +0.0156 % |
| lowest crossing (the clock row's limit, 1.47 V) | 1.736 V | 1.580 V | 1.879 V |
| CK rising to crossing | 302.6 ps | 424.6 ps | 228.0 ps |
| CK falling to crossing | 303.4 ps | 425.6 ps | 229.3 ps |
| ngspice run alone (tt), wall and CPU | 225 s, 224 s | | |

The duty error moves by less than 0.001 % from the clock bench's, so the routes add no skew between the phases that the bench can see. The routes add 11 to 22 ps of delay. The crossing sits 28 to 53 mV higher than in the clock bench. The block's lines come from the sub-DACs and are held by them, while the clock bench leaves A_P and B_N without a source, which is the likely cause. The figures meet both clock rows' limits at every corner.

### Open points

- The block's ground reaches the core only through its ring's met1 (0.29 um) and the ties to it. The core's open point that the ground should reach the array's met3 spines directly stands, and the block's extraction holds no resistance that would show it.
- OUTP carries 9.8 fF more than OUTN. The difference sits in OUTP's coupling to DUMPP (12.16 fF against 6.93 fF between OUTN and DUMPN) and to VSS (11.02 against 6.98 fF). The loads' bars nest with DUMPP's outermost, beside OUTP's, which would explain it, but the parts were not taken apart. The output nodes see 200 ohm, so the difference is about 2 ps of time constant.
- A's P and N lines differ in length (45.8 against 56.3 um of 2 um met3, about 0.25 ohm apart at 0.047 ohm/sq). A and B match each other exactly.
- The fault command holds the analog region as numbers. `tests/test_dac.py` fails when they no longer match the drawn block.
- The space right of the core above and below the loads is empty, about 48 x 38 um on each side.

## Static bench

The `static` bench holds the dnl, inl and psrr rows on the extracted block. Its testbench `xschem/tb_static.sch` places `xschem/kavit_dac.sym` with labels on every pin, and `benches/static.sp` is xschem's netlist of it below a title line and a note that says it is generated. `python -m kavit.static` writes both, the schematic from the sweep order and the deck through xschem (the same call as the cells' netlists, but with the top as plain deck lines), and drops xschem's path comments so that the deck does not depend on the folder it was made in. The deck carries xschem's copies of the block's schematic cells, which signoff drops in favour of the extracted block. xschem carries everything the deck needs: the sources are its `vsource`, `isource` and `bsource` symbols, and the options and the control block are two `code_shown` symbols.

| Element | Value |
|---|---|
| Vavdd | `{vdd}` with an AC amplitude of 1 |
| Vdvdd | `{vdd}` |
| Iref | 2 x 1 mA / 63 from AVDD into IREF |
| Vstate | the swept state, 0 to 127 |
| Bck, Bda_t6 to Bda_b0, Bdb_t6 to Bdb_b0 | 0 or `{vdd}` at each whole state, a `pwl` of the state voltage |

States 0 to 63 play the 64 codes of sub-DAC A with CK high, and states 64 to 127 those of B with CK low. Within a sub-DAC the codes go up by thermometer group, and in each group the three LSBs follow the Gray sequence 0, 1, 3, 2, 6, 7, 5, 4, forwards under an even number of thermometer lines and backwards under an odd one. Every step of the sweep therefore changes exactly one line (CK alone from state 63 to 64). B holds code 0 while A sweeps and A holds code 56, where it ended, while B sweeps. After the sweep the deck runs AC at 10 MHz at the states of codes 0, 32 and 63 of each sub-DAC.

The deck writes two records to the run folder:

- `static_dc.txt`: CK, the twenty data lines and OUTP - OUTN at every state.
- `static_ac.txt`: the state, AVDD and OUTP - OUTN (real and imaginary) of each AC point.

`python3 -m kavit.measure.static` reads each state's sub-DAC from CK and its code from that sub-DAC's lines, and refuses a line off its rail by more than a tenth of the high level, thermometer lines that are no thermometer, and a code that a sub-DAC plays twice or never. It sorts the outputs by code. Each sub-DAC's LSB is its own (v63 - v0) / 63, and DNL and INL are taken against the line through its own two end points. The AC points take their codes from the DC record at their state.

| Figure | Meaning |
|---|---|
| `dnl_lsb` | largest magnitude of DNL over codes 1 to 63 of both sub-DACs |
| `inl_lsb` | largest magnitude of INL over codes 0 to 63 of both sub-DACs |
| `psrr_db` | least of the six AC points of 20 log10(AVDD amplitude / differential output amplitude) |
| `fs_a_mv`, `fs_b_mv` | v63 - v0 of each sub-DAC |
| `iref_v`, `iref_margin_v` | the IREF pin and AVDD less it, printed by the deck |

The post script also names the code and sub-DAC of each worst figure and prints all six PSRR points.

### Solver settings

Signoff reads the kit with ngspice's HSPICE compatibility (`ngbehavior=hsa`), and in that mode a `.dc` sweep solves every point from scratch, as an operating point of its own. This is the likely reason why an earlier sweep in counting order took about 75 iterations a code. The deck turns it off before the sweep: it sets `ngbehavior=a`, reads a second circuit of one resistor with `circbyline` (ngspice takes the mode anew when it reads a circuit) and returns to the bench with `setcirc 2`. The kit is already read, so its models are not touched, and the figures match a sweep that solves every code from scratch (see Static run in the CI budget notes). Should a later ngspice keep the mode, the run is only slower. Should `setcirc 2` pick the wrong circuit, the sweep finds no Vstate and the run fails.

The other settings are KLU, a 10 Gohm shunt on every node (`rshunt`), reltol 1e-4, device bypass, and `noopiter`, which sends every operating point straight to gmin stepping because most of them missed the first hundred iterations. A run takes 3422 Newton iterations at tt, about 500 of them in the seven operating points, so about 23 a code. The levers and their times are in the CI budget notes, under Static run.

### Figures

The rows run in `signoff run signoff/kavit_dac.toml -v`, in a copy of the working tree that became commit a698bc0 (the block with the decap on VBC), on 2026-12-20. Mismatch columns give the worst of the 40 samples and the sample.

| Figure | Row and limit | tt | ss | ff |
|---|---|---|---|---|
| dnl_lsb, nominal | dnl, at most 0.25 LSB | 0.000090 LSB | 0.000311 LSB | 0.000088 LSB |
| dnl_lsb, 40 samples | mismatch_dnl, at most 0.25 LSB | 0.0972 LSB (sample 39) | 0.0853 LSB (sample 39) | 0.1187 LSB (sample 39) |
| inl_lsb, nominal | inl, at most 0.5 LSB | 0.000140 LSB | 0.001361 LSB | 0.000322 LSB |
| inl_lsb, 40 samples | mismatch_inl, at most 0.5 LSB | 0.1096 LSB (sample 37) | 0.0954 LSB (sample 37) | 0.1339 LSB (sample 37) |
| psrr_db, nominal | psrr, at least 40 dB | 55.30 dB | 52.57 dB | 54.27 dB |
| psrr_db, 40 samples | mismatch_psrr, at least 40 dB | 54.23 dB (sample 29) | 51.95 dB (sample 29) | 53.05 dB (sample 29) |
| fs_a_mv, fs_b_mv, nominal | | 399.659 mV | 465.077 mV | 334.896 mV |

All six rows are met at every corner and have left `signoff/pending`. On the nominal extraction the two sub-DACs are alike to 1 uV and DNL and INL sit near the solver's tolerance (about 0.0001 LSB), since the capacitance-only block has no wiring resistance and every unit is drawn alike, so the linearity rows rest on the mismatch samples. The largest mismatch DNL, 0.119 LSB at ff, is 47 % of its row.

PSRR is worst at codes 0 and 63, where a sub-DAC's whole current sits on one side, and reads 73 to 80 dB at code 32. Before the decap on VBC (see Decap on VBC in the core's section) the same bench read 41.55, 38.16 and 41.91 dB nominal at tt, ss and ff and 37.28 dB over the samples at ss, so the row was missed at ss. Those figures came from `signoff sim signoff/kavit_dac.toml static --corner CORNER --samples 0 -j 1` (and `--samples 40 -j 2`) on the working tree of commit cbda054 with the bench's files, on 2026-12-20, where the worst mismatch samples were 9 (DNL 0.0986 LSB at ff) and 34 (INL 0.1526 LSB at ff). The decap adds a device to the netlist, so the same seeds draw different samples now.

### Resistance

At tt the three figures were taken once more on the block extracted with resistance, with a private copy of `signoff/kavit_dac.toml` that adds a `[[cell]]` entry for `kavit_dac` with `parasitics = "rc"`, run by `signoff sim build/rc/kavit_dac_rc.toml static --corner tt --samples 0 -j 1 --out build/signoff/static_rc` on the same tree and date. The netlist holds 122597 resistors and 7220 capacitors.

| Figure | Capacitance only | With resistance | Difference |
|---|---|---|---|
| dnl_lsb | 0.000090 LSB | 0.001338 LSB (B8) | +0.0012 LSB |
| inl_lsb | 0.000140 LSB | 0.000792 LSB (B8) | +0.0007 LSB |
| psrr_db | 41.548 dB (A0) | 40.531 dB (A0) | -1.017 dB |
| fs_a_mv | 399.659 mV | 407.494 mV | +1.96 % |
| fs_b_mv | 399.659 mV | 407.505 mV | +1.96 % |
| iref_v | 0.903 V | 0.917 V | +14 mV |
| run | 33 s (signoff sim) | 1442 s (signoff sim), of which 1360 s in ngspice | |

The wiring adds about 0.001 LSB of DNL and INL, far inside both rows, but takes 1.0 dB off the PSRR at tt, leaving 0.53 dB of margin. This run was made before the decap, when ss already missed the row on the capacitance-only block. It was not repeated with the decap, nor run at ss. The full scale rises by 2 %, as about 4 ohm of wiring in series with each 200 ohm load would give if the current stayed the same, and IREF sits 14 mV higher, likely the rise of the array's ground under load as on the core. The parts were not taken apart. The ngspice run took 1360 s against 22 s and 4743 iterations against 3422, so it stays outside CI, as the pending row `kavit:extraction:block_rc` says.

### Plots

![DNL and INL at tt](static_tt.png)

Nominal tt, from the record of the nominal tt run above (`python -m kavit.measure.plot build/signoff/kavit_dac.sim.static/spec/static/tt/static_dc.txt doc/static_tt.png`). Both sub-DACs lie on top of each other.

![Mismatch sample 9 at ff](static_ff_sample_9.png)

Sample 9 at ff, the largest mismatch DNL of the three corners before the decap (0.0986 LSB, 39 % of its row), from the record of the ff mismatch run on commit cbda054 named above (`python -m kavit.measure.plot build/signoff/static_mm_ssff/spec/static/ff_sample_9/static_dc.txt doc/static_ff_sample_9.png`). The same seed gives the largest DNL at tt and ss as well.

![Mismatch sample 34 at ff](static_ff_sample_34.png)

Sample 34 at ff, the largest mismatch INL before the decap (0.1526 LSB), from `build/signoff/static_mm_ssff/spec/static/ff_sample_34/static_dc.txt` of the same run.

### Tests

`tests/test_measure_static.py` holds the post script to a hand calculation on a planted record (a raised code and a raised end point, with the arithmetic in the docstring), to a line through the wrong end and to a least-squares line (a bow whose end-point INL is 0.4 LSB and best-fit INL 0.2625 LSB), to a common gain, to 20 log10 of the supply amplitude over the output's, to cases just inside and just past each limit, to the worst pick in either sub-DAC, either sign and either order, and to missing, empty, garbled and ragged records, wrong columns, a line between the logic levels, thermometer lines out of order, a missing or repeated code, a swapped output sign, CK held high, a flat sweep and bad AC records, which must fail. It also runs `benches/static.sp` itself in ngspice on a stand-in block of two 200 ohm loads and behavioural line currents, with one thermometer cell of A weighing 8.4 units and each side's currents growing with AVDD by its own factor, and reads back the planted DNL (0.391167 LSB), INL (0.195584 LSB), both full scales and a psrr_db of 40.000 dB at code 63 of B, which catches a factor of 2, a swapped sub-DAC or a power ratio in place of an amplitude ratio. Other tests hold the sweep to every code once a side and one line a step, the deck's sources to the states, the deck's instance to the schematic's port order, and the schematic and the deck to what the generator and xschem write now.

### Open points

- The resistance takes 1 dB off the PSRR at tt (measured before the decap). With the decap every corner holds the row by 12 dB or more over the samples, but the resistance run was not repeated.
- A run at ff takes 5881 iterations against 3422 at tt, with about 17 points of the sweep falling back to gmin stepping, so it misses the 25 s a static run may take (30.5 s alone, 41 to 71 s in the mismatch runs).
- An AMUX stuck on one sub-DAC, or with its phases swapped, leaves one sweep flat at the other sub-DAC's held code, which the post script refuses (`test_a_flat_sweep_fails`). An AMUX that put both sub-DACs on the output at once would add the idle one's fixed current as an offset of half the full scale, which moves no figure of the bench. `test_the_idle_sub_dacs_current_on_the_output_is_refused` holds that case and fails (`kavit:miss:static_offset`).
- The compatibility switch leans on ngspice's behaviour of taking the mode when a circuit is read. Without it the figures are the same and a run takes 2.4 times as long.

## kavit_cascode_mirror

The mirror draws what the low-voltage cascode bias needs outside the unit array. IREF enters VBN, which the level above ties to the array's REF port, so the array's two reference units are diode-connected and set VBN. In the mirror, a copy device of the unit's size sinks one unit current from a pfet diode on AVDD, and a pfet of the same size sources that current into a diode-connected replica of the cascode. The replica stands on a bottom device whose gate is also on VBC and which sits in triode, so the replica's source lands where the units' node must be (unit Vdsat + 50 mV). The sizing and the reasons for this circuit are in the Bias section of `doc/sizing.md`.

| Device | Drain, gate, source | W / L | Keys |
|---|---|---|---|
| M1, copy | COPY, VBN, VSS | 2.9 / 2.5 um | `unit_w`, `unit_l` |
| M2, pfet diode | COPY, COPY, AVDD | 20.0 / 0.5 um, 4 fingers | `mirror_pfet_w`, `mirror_pfet_l`, `mirror_pfet_nf` |
| M3, pfet source | VBC, COPY, AVDD | 20.0 / 0.5 um, 4 fingers | the same |
| M4, cascode replica | VBC, VBC, NODE | 1.09 / 0.25 um | `cas_w`, `cas_l` |
| M5, bottom device | NODE, VBC, VSS | 0.98 / 2.5 um | `mirror_bottom_w`, `mirror_bottom_l` |

The nfet bodies are on VSS and the pfet bodies on AVDD. The schematic's subcircuit line is `.subckt kavit_cascode_mirror VBN VBC AVDD VSS`.

| Port | Net | Layer and place |
|---|---|---|
| VBN | IREF input and unit gates | met2 track out at the bottom edge, left |
| VBC | cascode gates | met2 track out at the bottom edge, right |
| AVDD | pfet sources, N-well and its N+ ring | met1 of the N-well ring, labelled in the middle of its bottom side |
| VSS | nfet sources and the P+ ring | met1 of the P+ ring, labelled in the middle of its bottom side |

### Layout

The nfets form the bottom row. The copy device is on the left with its gate strap out to the VBN track. The bottom device and the cascode replica stand on the right, joined by an li1 bar as in `kavit_unit_source`, with both gate straps out to the VBC track. The pfets sit above, side by side inside an N-well guard ring to AVDD that holds a solid N-well. Their gates share one met1 strap (COPY), and the drains of the pfet source run down in li1 under that strap to a met1 line (VBC) below it. The sources of every device run in li1 into the li1 of their ring. COPY runs in met2 from its strap over the N-well ring down to a pad on the copy device's drain. A P+ guard ring to VSS encloses both rows, and VBN and VBC leave over it in met2.

The pfets are drawn with the `Nfet` geometry under psdm. Their poly contacts must stay 0.11 um from psdm (licon.9), and the psdm encloses the diffusion by 0.125 um, so `Nfet` takes a `contact_space` that holds the contacts 0.235 um from the diffusion. At its default of 0 every other cell draws the same layout as before, which `klayout.db.LayoutDiff` showed for `kavit_unit_source`, `kavit_switch_pair_w1`, `kavit_switch_pair_w8`, `kavit_switch_driver` and `kavit_unit_array` on 2026-12-20.

The outline is 18.42 x 19.78 um (364.35 um2). Most of it is the clearance of 1.485 um that the N-well ring keeps on both sides of its tap.

### Signoff

`signoff run signoff/kavit_dac.toml --only drc,lvs,pex -v` on commit e0e5825 on 2026-12-20 passes drc, lvs (5 devices and 4 ports match) and pex, with 28.9 fF of extracted wiring. The whole `signoff run signoff/kavit_dac.toml` on the same commit ends SIGNOFF OPEN with only the block's specification rows open. The guard-ring check passes both rings on the same layout:

    python -m kavit.check guard_ring build/gds/kavit_cascode_mirror.gds --cell kavit_cascode_mirror --kind ptap --net VSS
    python -m kavit.check guard_ring build/gds/kavit_cascode_mirror.gds --cell kavit_cascode_mirror --kind nwell --net AVDD --around 5,9,14,15

The N-well ring needs `--around`, because without it the check looks for a loop of N-well around free space and the mirror's N-well is solid. Its test takes the box from the pfet diffusions.

### VBC

`python -m kavit.sizing.mirror --check NETLIST` runs the mirror's netlist with two `kavit_unit_source` instances (their schematic netlist) as the reference units, REF on VBN, IREF of 31.746 uA from an ideal source and AVDD at the corner's supply. The node is the one between unit and cascode of the first reference unit. Run on commit e0e5825 on 2026-12-20, on the schematic netlist and on `build/extracted/kavit_cascode_mirror.spice` from `signoff extract signoff/kavit_dac.toml kavit_cascode_mirror`:

| Figure | tt | ss | ff |
|---|---|---|---|
| VBC asked by the unit sizing | 1.2698 V | 1.3577 V | 1.1849 V |
| VBC, schematic | 1.2745 V | 1.3538 V | 1.1892 V |
| VBC, extracted | 1.2737 V | 1.3527 V | 1.1887 V |
| node, extracted (unit Vdsat + 50 mV) | 0.3432 V (0.3401 V) | 0.3957 V (0.3914 V) | 0.2779 V (0.2791 V) |
| VBN, extracted | 0.9031 V | 0.9237 V | 0.8851 V |
| AVDD current with IREF, extracted | 63.79 uA | 63.08 uA | 64.46 uA |

`test_vbc_of_the_schematic_at_every_corner` holds the schematic's VBC within 20 mV of the unit sizing's, the tolerance that the mirror sizing itself allows, and VBN at least 0.3 V below AVDD.

### Open points

- The pfet diode and the pfet source sit side by side, and the copy device lies outside the array's dummy ring. Their mismatch and any gradient across them change the VBC branch current and so VBC. Neither has been simulated with mismatch.
- VBC is decoupled by `kavit_decap` in the core (see Decap on VBC in the core's section). The kick that the switching drains give VBC through their coupling in the array has not been simulated.
- The bias has no state without current, because the copy device conducts as soon as IREF lifts VBN. A throwaway transient at tt on 2026-12-20 (not kept) started the schematic with COPY at AVDD and VBN and VBC at 0, and it settled to the operating point above within 2 us. The same run with the copy device cascoded on VBC left VBC near 0.5 V after 1 us while the ideal IREF drove VBN to 25 V.
- The schematic fixes a copy of one unit and a VBC branch of the same current (`mirror_copy_units` and `mirror_branch_ratio` in the sizes file), so a change of either needs the schematic redrawn, and the tests fail until it is.

![kavit_cascode_mirror](kavit_cascode_mirror.png)

The picture is generated by `python -m kavit.view build/gds/kavit_cascode_mirror.gds doc/kavit_cascode_mirror.png`, on commit e0e5825.

## kavit_decap

The decap holds VBC against the AVDD ripple that reaches it through the mirror's pfet source (see Decap on VBC in the core's section). It is one `sky130_fd_pr__nfet_01v8` drawn by `Nfet` of `kavit/layout/device.py`, with its gate as the top plate and its source, drain and body on VSS. At VBC (1.27 V at tt, 1.35 V at ss, 1.19 V at ff) the channel is in strong inversion, so the capacitance is that of the gate oxide.

| Size | Value | Constant in `kavit/layout/decap.py` |
|---|---|---|
| finger width W | 16.0 um | `WIDTH` |
| length L | 5.6 um | `LENGTH` |
| fingers (mult in the schematic) | 5 | `FINGERS` |
| gate area | 448 um2 | |

The size is not read from `kavit/sizes.toml`, because the sizing code does not set it. The schematic `xschem/kavit_decap.sch` writes the same W, L and mult as numbers, with nf = 1, and `tests/test_decap.py` holds the two equal. Its subcircuit line is `.subckt kavit_decap TOP VSS`.

| Port | Net | Layer and place |
|---|---|---|
| TOP | the gates, VBC in the core | met2 track out at the bottom edge, left |
| VSS | sources, drains, body and the P+ ring | met1 of the ring, labelled in the middle of its bottom side |

### Layout

The five gates share one diffusion and join in a poly bar below it. One met1 strap covers the bar's contacts and ends in a via1 at its left end, from which TOP runs down over the ring in met2. Every source and drain strip runs up in li1 into the li1 of the P+ ring, so the strips and the ring form one li1 piece. The length of 5.6 um keeps 95 % of the device's width under gate, and the channel's resistance, about 25 ohm for the five fingers in inversion by a hand estimate (the kit's model holds no channel resistance in AC), is small against the 4.6 kohm of 3.47 pF at 10 MHz.

The outline is 33.38 x 19.78 um (660.26 um2), as high as the mirror, so that it fills the mirror's place mirrored in the core.

### Signoff

`signoff run signoff/kavit_dac.toml --only drc,lvs,pex -v -j 3` on the working tree of commit ee67ff7 with the decap, on 2026-12-20, passes drc, lvs (1 device and 2 ports match) and pex for the decap, with 17.09 fF of extracted wiring, and it passes the other 15 cells as well. Magic extracts the five fingers as five devices of 16.0 / 5.6 um, which netgen merges into the schematic's mult of 5. `python -m kavit.check guard_ring build/gds/kavit_decap.gds --cell kavit_decap --kind ptap --net VSS` passes on the same layout (296 contacts, 0.340 um apart at most), and `tests/test_decap.py` runs the same check.

The capacitance at VBC was read by an AC run of the schematic device alone, gate held at the extracted block's VBC of the corner and everything else on ground, at 10 MHz (a throwaway deck in /tmp on the same day, not kept):

| | tt | ss | ff |
|---|---|---|---|
| gate DC | 1.2736 V | 1.3495 V | 1.1919 V |
| capacitance | 3.479 pF | 3.470 pF | 3.492 pF |
| per gate area | 7.77 fF/um2 | 7.75 fF/um2 | 7.79 fF/um2 |

`tests/test_decap.py` checks the ports against the schematic's pins, the schematic's W, L and mult against the constants (and a changed mult, which must differ), schematics with a garbled W, with no mult or with the fingers in nf, which must fail, the netlist's one device on TOP and VSS, the gate count and area for the committed size and another one, sizes off the grid, below the kit's minimum or not a number, which must fail, the strips' li1 into the ring, the ring check, the decap's place and its TOP on the array's VBC track in the core, a decap one finger wider or 0.5 um higher, which must stop the core's generator, the core schematic's decap on VBC, and the registration.

![kavit_decap](kavit_decap.png)

The picture is generated by `python -m kavit.view build/gds/kavit_decap.gds doc/kavit_decap.png`, on the working tree of commit ee67ff7 with the decap.

## Guard rings

`ring(shapes, inner, kind, net)` in `kavit/layout/guard_ring.py` draws a closed ring around the box `inner` (nm) into a `Shapes` and returns a `Ring` of boxes. A `ptap` ring is a P+ tap under psdm, normally tied to VSS. An `nwell` ring is an N-well with an N+ tap under nsdm, normally tied to AVDD. Both kinds carry li1 and met1 all round and a met1 label of the net (68/5) at the middle of the bottom side.

| Loop | Layer | Width |
|---|---|---|
| tap | 65/44 | 0.41 um |
| implant | psdm 94/20 or nsdm 93/44 | 0.66 um |
| N-well, nwell ring only | 64/20 | 0.84 um |
| li1 | 67/20 | 0.33 um |
| met1 | 68/20 | 0.29 um |

The licons sit on the middle line of the tap at a pitch of exactly 0.34 um, on all four sides and on the four corners. The tap and li1 enclose each licon by their along-run enclosures (0.12 um for licon.7, 0.08 um for li.5) on both sides across the ring, so a corner contact needs no pad. To keep the pitch exact, the ring rounds each side of its middle line up to a whole number of pitches, which adds up to 0.335 um in each direction, and the slack goes into the inner clearance. The mcons sit on the same line at 0.36 um or a little more, corners included.

The tap keeps a clearance to the two free boxes that the ring returns, 0.505 um for a ptap ring and 1.485 um for an nwell ring, on both sides. The caller may draw anything inside `Ring.inside`, which holds `inner`, and outside `Ring.outer`. The kit's spacings then hold for diffusion, tap, poly, gates, poly contacts, licon, NPC, li1, mcon, met1, both implants and the N-well. For a ptap ring the clearance is set by the 0.38 um implant spacing (nsd.2) beyond the 0.125 um implant enclosure of the tap, and for an nwell ring by the 1.27 um well spacing (nwell.2a) beyond the 0.215 um well enclosure of the tap. Resistor, high-voltage and deep N-well layers are not covered. Rings nest directly, since each keeps its clearance outside too.

| Field of `Ring` | Box |
|---|---|
| `outer` | the caller may draw anything outside it |
| `inside` | the caller may draw anything inside it, and it holds `inner` |
| `tap_outer`, `tap_inner` | outer and inner edges of the tap |
| `metal_outer`, `metal_inner` | outer and inner edges of the met1 loop, for straps that join the ring |

### Signoff

The generator was run through `signoff run CONFIG --only drc,lvs,pex,faults` on commit 390b215 on 2026-12-19, where CONFIG was a temporary configuration in `build/` with eight test cells, each schematic a SPICE subcircuit. The generator is the same as on 635af32. Neither the configuration nor the GDS was kept.

| Test cell | Ring | Region inside | Outer box | drc | lvs | pex |
|---|---|---|---|---|---|---|
| small | ptap | 0.005 x 0.005 um | 9.73 um2 | pass | no device | pass |
| middle | ptap | 3.0 x 2.0 um | 30.13 um2 | pass | no device | pass |
| long | ptap | 22.335 x 3.325 um | 155.86 um2 | pass | no device | pass |
| small | nwell | 0.005 x 0.005 um | 45.97 um2 | pass | no device | pass |
| middle | nwell | 3.0 x 2.0 um | 86.79 um2 | pass | no device | pass |
| long | nwell | 22.335 x 3.325 um | 297.46 um2 | pass | no device | pass |
| nfet 1.0 / 0.5 um | ptap | the nfet | 18.55 um2 | pass | pass | pass |
| nfet 1.0 / 0.5 um | ptap inside nwell | the nfet | 129.25 um2 | pass | pass | pass |

The drc check ran KLayout's deck and Magic on every cell. Signoff's lvs refuses a schematic without a device, so a ring alone is checked for drc and pex only, and the two cells with an nfet carry the lvs run.

### The check

    python -m kavit.check guard_ring GDS --cell CELL --kind ptap|nwell --net NET [--around X0,Y0,X1,Y1] [--dvdd-cells A,B]

The check reads the GDS with gdstk, not with klayout.db, so that a generator bug is not repeated in it. It prints one line for each rule and a last line that ends in PASS or FAIL.

| Exit | Meaning |
|---|---|
| 0 | every rule passed |
| 1 | a rule failed |
| 2 | the check cannot run, because of a bad argument, a missing file, a file that gdstk cannot read, a missing cell, a reference to a missing cell or a shape that is not Manhattan |
| 3 | internal error |

| Rule | Limit |
|---|---|
| the ring's tap (tap under psdm and off the N-well for ptap, tap under nsdm inside the N-well for nwell) is one closed loop | no gap, the widest gap is reported |
| for an nwell ring, the N-well is one closed loop as well | no gap, the widest gap is reported |
| largest distance along the ring's middle line between neighbouring licons that sit on the ring's tap under li1 | 0.35 um, which is the 0.34 um pitch plus two 5 nm grid steps |
| the met1 that the ring's licons reach through li1 and mcon carries a text of NET (68/5, 68/16 or 68/20) and no other text of the cell's own (texts inside placed cells name their own nets) | |
| without `--around`, every diffusion and poly shape of the cell lies inside the ring | |
| for an nwell ring, no instance of a DVDD cell at any depth overlaps the ring or its inside | `kavit_switch_driver` unless `--dvdd-cells` names the cells |

Without `--around` the ring is the outermost tap of its kind in the cell. A flood from outside the cell must meet exactly one tap piece, and that piece must enclose some free space. With `--around` the flood starts in the box and must meet exactly one piece, which it cannot get past. Every other tap of the kind inside the ring must then lie inside the box. The box is needed where taps of the kind lie outside the ring, as they will around the N-well ring with the DVDD strip beside it.

When the ring is open, the tap pieces are grown by squares until the ring closes, and twice the least growth is reported as the widest gap, to 1 nm. A gap of one 5 nm grid step fails, two gaps of 0.5 and 1.2 um report 1.200 um in either order, and a missing side reports its own length. Without `--around` the growth is measured against the hole that the pieces facing the outside outline, set in by their thinnest side, so the cells inside with taps of their own do not close the gap.

The check has these limits:

- Contacts are measured only along a rectangular ring, and any other ring fails with its contacts not measured.
- Taps are found by their layers. The net is followed through li1, mcon and met1 only, so a label on met2 does not count.
- A DVDD device drawn flat, not as an instance of a listed cell, is not seen.
- When other taps of the kind sit close to an open ring, the figure can be the distance to them rather than the gap. The verdict is a fail in either case.

The tap rings of `kavit_unit_source` and the switch pairs are substrate ties and skip their corners. `python -m kavit.check guard_ring build/gds/CELL.gds --cell CELL --kind ptap --net VSS` on commit 2120b4c on 2026-12-19 reads 0.665 um between the corner contacts of `kavit_unit_source`, 0.620 um for `kavit_switch_pair_w1` and 0.710 um for `kavit_switch_pair_w8`, and passes the rest. The check is meant for the guard rings of this generator and not for those cells.

### Planted fault

`tests/faults/guard_ring_gap.patch` removes the left side of every ring in the generator, with its tap, implant, N-well, li1, met1 and contacts. The `guard_ring_gap` entry of `signoff/kavit_dac.toml` runs the check on the unit array:

    [[fault]]
    name = "guard_ring_gap"
    patch = "tests/faults/guard_ring_gap.patch"
    build = "make build"
    command = ".venv/bin/python -m kavit.check guard_ring build/gds/kavit_unit_array.gds --cell kavit_unit_array --kind ptap --net VSS"
    says = "widest gap"

A closed ring prints no gap figure, so `widest gap` appears only when the ring is open. An entry of the same form on the temporary configuration above passed in the run named there. Its build redrew the test cells, and its command checked the ptap ring around the 3.0 x 2.0 um region, which read `open, widest gap 3.330 um` on the patched copy, the height of the ring's hole. `tests/test_guard_ring.py` applies the patch to a copy of the generator and checks that rings drawn with it fail, alone and around a 3 x 2 array of `kavit_unit_source`.
