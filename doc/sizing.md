# Sizing of the unit current source, switch pair and bias

Each sub-DAC sinks 1 mA through 63 unit sources, so the unit carries 15.873 uA. The unit is an `nfet_01v8` current source under an `nfet_01v8` cascode. Its area is set by the DNL limit and its cascode by the output impedance that INL and PSRR need. Both must fit under the cascode drain at ss, where the AMUX and switch gates sit at DVDD = 1.62 V.

All figures below come from one run of `.venv/bin/python -m kavit.sizing` on the tree of commit 63a0f9d, on 2026-12-19, which wrote `kavit/sizes.toml` (10 min 17 s wall, 15.1 CPU minutes, two ngspice runs at a time, with other work on the machine). Every ngspice run had its own folder under `build/sizing/`, one thread and a fixed seed. The whole sizing, mirror step included, was run again on commit 95af8f9 on 2026-12-20 as `.venv/bin/python -m kavit.sizing --out /tmp/sizes_rerun.toml --work build/sizing_rerun` (11 min 24 s wall, 16.4 CPU minutes, with a CI run beside it), and it wrote a file identical to the committed `kavit/sizes.toml`. Once the current-factor term was added to the unit's sigma, the sizing was run on the tree of commit 87680d0 with that change, on 2026-12-20, as `.venv/bin/python -m kavit.sizing --out /tmp/sizing_run/sizes.toml --work /tmp/sizing_run/work --jobs 4` (6 min 23 s wall, 13.7 CPU minutes). Every size came out the same, and only the sigma figures moved, by 0.06 % of their value at most. Its file is the committed one, and the unit table below is taken from it.

The unit, the cascode and the switch pair are sized together. The first pass takes the widest switch in the search (4 um a unit), which leaves the most headroom, so the unit is the smallest that any switch allows. The switch width is then searched with that unit and cascode, and the two steps repeat until the search returns the width that the unit and cascode were chosen with. The run above took the 2.9 / 2.5 um unit on the first pass, and settled on the second pass with a switch of 3.0 um a unit.

Each switch is modelled as the quad draws it: a switch of weight w is 2w fingers of half a unit's width, each a device of its own (m = 2w), because Magic extracts every finger as a device. An earlier version took the weight-8 switch as two wide halves, which put the gate bound of the switch 54 mV too low at ss (1.384 V against 1.438 V for the drawn fingers at 1.25 um a unit, the latter from a throwaway ngspice deck run on 2026-12-19 and not kept).

## Mismatch of nfet_01v8

The kit's mismatch models were simulated with single devices at four sizes (section `tt_mm` of the combined library). Each size ran 200 devices in one deck, every device with its own draw, seeds 11 to 14. Threshold and current factor of each device were fitted from sqrt(Id) at Vgs = 0.9, 1.0 and 1.1 V and Vds = 1.2 V.

| W / L (um) | Samples | sigma(Vth), mV | sigma(beta)/beta |
|---|---|---|---|
| 2 / 2 | 200 | 2.184 | 0.033 % |
| 4 / 2 | 200 | 1.453 | 0.034 % |
| 4 / 4 | 200 | 0.926 | 0.005 % |
| 8 / 4 | 200 | 0.608 | 0.005 % |

A least-squares fit of sigma = A / sqrt(WL) gives A_Vth = 4.149 mV um for one device (5.867 mV um for the difference of a pair) and A_beta = 0.065 % um. The kit varies only the threshold (`delvto`), with a matching constant of 3.356 mV um and small-width and short-length factors, so the current-factor term is mostly a fitting residue and the threshold term decides the unit. The sizing still carries both terms. The fit lies above the kit's constant because its small-width factor is 1.13 at W = 2 um and near 1.0 at the unit's width, so the prediction for the unit is on the safe side.

## Unit

The worst DNL step is code 7 to 8, where the unary cell of weight 8 turns on and the binary cells of weight 4, 2 and 1 turn off. Fifteen units take part, so sigma(DNL) is sqrt(15) times the unit's relative current sigma. A sub-DAC has seven such steps, and the DNL row takes the worse of two sub-DACs in each of 120 fixed-seed samples (40 at each corner). For the worst of these 1680 steps to stay inside the limit with 99 % confidence, each step needs z = 4.527. With 80 % of the 0.25 LSB limit given to random mismatch, the rest being left to gradients and output impedance, the unit needs sigma(I)/I <= 1.141 %.

For overdrives of 0.40 V down to 0.20 V (at tt), the code sized the width for each length from 0.5 um to 8 um at 15.873 uA, and took the smallest device whose sigma met the target at tt, ss and ff. That sigma is gm/Id times A_Vth / sqrt(WL) and A_beta / sqrt(WL) added in quadrature, and for the chosen unit the second term is 0.024 %. It then took the largest overdrive that leaves the headroom below.

| Figure | tt | ss | ff |
|---|---|---|---|
| unit W / L | 2.9 / 2.5 um | | |
| overdrive Vgs - Vth | 0.350 V | 0.416 V | 0.277 V |
| gm/Id | 5.47 /V | 4.68 /V | 6.74 /V |
| predicted sigma(I)/I | 0.842 % | 0.722 % | 1.039 % |

At the worst corner (ff) this is sigma(DNL) = 0.040 LSB and sigma(INL) = 0.041 LSB (endpoint fit, sqrt(31 x 32 / 63) unit sigmas at mid-scale). `test_predicted_unit_sigma_matches_a_direct_mismatch_run` runs 200 units of the chosen size (seed 23, tt, at the unit's own gate and drain bias) and holds the measured sigma within 0.75 to 1.33 times the prediction. The earlier 3.8 / 2.5 um unit measured 0.767 % there, 12 % below its prediction.

## Cascode and output impedance

A single-ended output with units of output resistance Ro has an INL of about 63^2 x 200 ohm / (4 Ro). Giving 0.1 LSB of INL to this needs Ro >= 1.98 Mohm. For PSRR, a ripple on AVDD reaches the differential output through the on side's resistance only, since the capacitances of both sides match. With all 63 units on one side, 40 dB plus a 6 dB margin needs a unit impedance of 2.51 Mohm at 10 MHz. Both targets leave out the AMUX's own cascode gain, which raises the figure further.

The cascode was sized for 0.15 V of overdrive at tt, and the shortest length whose stack met headroom and both targets at ss was taken. The stack was simulated with the unit's drain held 50 mV above its Vdsat, as the low-voltage cascode bias will hold it. At ss the cascode drain was held at the lowest drain of any cell (0.647 V, see below), and at tt and ff at the drain of the weight-8 cell. Every length is tried, because a short cascode sized at tt can need more Vdsat at ss than the next longer one. The 10 MHz impedance must clear its target by 10 % in the sizing stack, because the drawn cell's own capacitance under the cascode took 7 to 9 % off it after extraction.

| Figure | tt | ss | ff |
|---|---|---|---|
| cascode W / L | 1.09 / 0.25 um | | |
| Ro at 1 Hz | 8.32 Mohm | 2.93 Mohm | 8.86 Mohm |
| impedance at 10 MHz | 7.42 Mohm | 2.82 Mohm | 8.03 Mohm |
| unit gate VBN | 0.903 V | 0.924 V | 0.885 V |
| cascode gate VBC | 1.270 V | 1.358 V | 1.185 V |

The extracted cell gives 2.57 Mohm at 10 MHz at ss in the unit bench (`doc/cells.md`), 2 % above the 2.51 Mohm row.

## Headroom at ss

The AMUX switch is 40 / 0.15 um and the steering switch 3.0 um of width per unit at 0.15 um, both with their gates at DVDD. With the whole 1 mA through one AMUX switch, the cascode drain of each cell sits one switch Vgs below DVDD. Every switch is drawn in fingers of half a unit's width, and the weight-1 cell, whose AMUX carries the most current besides its own, has the lowest drain. The budget is held at that cell.

The fingers are simulated as devices of their own (m) and not as fingers of one device (nf). For a device with fingers, ngspice picks the kit's model bin from the total width but evaluates it at the finger's width. At ff and -40 C some widths then stop the run on a negative mobility, and at other widths the device is evaluated outside its bin.

| Figure at ss (1.62 V, 85 C) | Value |
|---|---|
| cascode drain of the weight-1 cell, switch in fingers | 0.647 V |
| cascode drain of the weight-8 cell, switch as one device | 0.655 V |
| unit Vdsat | 0.345 V |
| cascode Vdsat | 0.187 V |
| headroom at the weight-1 cell | 115 mV (at least 100 mV) |
| headroom at the weight-8 cell, switch as one device | 123 mV |

`test_headroom_matches_an_operating_point_of_the_whole_stack` checks the weight-8 figure against one operating point of the whole stack (200 ohm load, AMUX, weight-8 switch, cascode and eight units, gates at the VBN and VBC above) within 25 mV. `test_lowest_cell_headroom_matches_an_operating_point_of_the_whole_stack` does the same for the weight-1 cell with its switch in fingers. At tt the lowest headroom is 395 mV and at ff 699 mV.

The notes of commit b539b09 record that a 20 um AMUX left only 0.551 V at the weight-8 drain with a 1 um switch, and that no unit overdrive of 0.25 V or more then fitted. That is why the AMUX is 40 um. It was not run again with the present switch.

The cascode gate at ss is 1.36 V, 0.26 V below AVDD. The IREF pin of a low-voltage cascode mirror sits at the unit's gate (0.92 V), so the 0.3 V row on the IREF pin is expected to hold with room. The cascode gate is set by the mirror's own branch, whose headroom comes with the mirror.

## Switch pair

Each cell of weight w has two steering switches of w x 3.0 um at 0.15 um (`switch_w_per_unit`, `switch_l`). The serializer changes a sub-DAC's data Ts/2 before the AMUX steers that sub-DAC to the output, so the cell has 2 ns at 250 MS/s to settle on the dump load. We treat the settling as one exponential, the settling pulse p(t) = exp(-(t + Ts)/tau) h(t) of "Analysis and Calibration for Wideband Times-2 Interleaved Current-Steering DACs", Section V-A, equations (10) to (16). The error left when the sub-DAC reaches the output is then the step times exp(-(Ts/2)/tau).

### Target

We hold the error of a full-scale step (63 LSB) at the end of the 2 ns margin to 0.05 LSB, a tenth of the 0.5 LSB of the settling row. This needs tau <= 280 ps. The margin of ten is there because the model is first order and small-signal. It leaves out the edges and the crossing of the gate drivers, charge fed through the switch overlaps, the wiring of the output lines and the capacitance of the dump load and its node, and all of these are in the settling row, which is measured after extraction. The sizing stops with an error when no width meets the target.

### Time constant

Tau is the sum of two time constants, each taken from ngspice operating points of the kit's models at the currents and voltages of the headroom solve, at tt, ss and ff.

- The common source of the pair (the cascode drains of the cell) is seen through the on switch's source resistance, 1 / (gm + gmbs + gds). Its capacitance holds the drain of the w cascodes, the sources of both switches with the on switch's gate-source and channel share (BSIM css plus the overlap cgso plus the junction capbs), and the share gds / (gm + gmbs + gds) of the capacitance under the cascode, since that node moves with the common source.
- The sub-DAC output line is seen through the AMUX switch's source resistance with the 200 ohm load on its drain, (1 + gds R) / (gm + gmbs + gds). Its capacitance holds the drains of all the cells' switches on the line (63 units' worth, each cell taken at the larger of its on and off switch) and the sources of both AMUX switches on that line.

Every weight is simulated, and the largest tau is taken. Both nodes were checked against an AC run at 100 MHz with the other node held (`test_node_resistance_and_capacitance_match_an_ac_run`, R and C within 10 %). The junction areas come from the 0.29 um diffusion that `kavit/sizing/devices.py` assumes, not from the drawn quad, in which the two switches share their source diffusion. The wiring of the unit array is left out: the extracted array adds about 13 fF to a weight-1 drain net and about 80 fF to a weight-8 one (`doc/cells.md`), which would take the common-source time constant of the weight-8 cell from about 10 ps to roughly 30 ps, still small against the 2 ns margin.

Wider switches settle the common source faster but load the output line, and narrower ones lower the drain. The search ran over 0.84 to 4 um a unit and kept the widths that leave 100 mV of headroom at the lowest cell at ss and at which the stack still meets both impedance targets (the 10 MHz one with its 10 % margin) at that drain. It then took the least settling error at the worst corner. The candidates on the final pass, with the 2.9 / 2.5 um unit and the 1.09 / 0.25 um cascode:

| Width a unit | Worst tau (ss) | Error after 2 ns | Headroom at ss | Impedance at ss |
|---|---|---|---|---|
| 0.84 um | 44.6 ps | 2.1e-18 LSB | -6 mV | short |
| 1.00 um | 38.9 ps | 3.0e-21 LSB | 31 mV | short |
| 1.25 um | 37.2 ps | 2.7e-22 LSB | 59 mV | short |
| 1.50 um | 37.5 ps | 4.4e-22 LSB | 76 mV | short |
| 2.00 um | 40.6 ps | 2.6e-20 LSB | 93 mV | short |
| 2.50 um | 44.2 ps | 1.3e-18 LSB | 106 mV | short |
| 3.00 um | 48.1 ps | 5.4e-17 LSB | 115 mV | met |
| 4.00 um | 56.5 ps | 2.7e-14 LSB | 125 mV | met |

The chosen 3.0 um a unit gives:

| Figure | tt | ss | ff |
|---|---|---|---|
| tau, worst weight | 40.5 ps (weight 8) | 48.1 ps (weight 4) | 31.8 ps (weight 8) |
| common source: R, C, tau | 217 ohm, 48.1 fF, 10.5 ps | 464 ohm, 28.7 fF, 13.3 ps | 238 ohm, 42.9 fF, 10.2 ps |
| output line: R, C, tau | 99.7 ohm, 300.8 fF, 30.0 ps | 104.7 ohm, 332.0 fF, 34.8 ps | 82.2 ohm, 262.7 fF, 21.6 ps |
| tau / Ts | 0.010 | 0.012 | 0.008 |

At ss the error of a full-scale step after 2 ns is 5.4e-17 LSB, far below the 0.05 LSB target, and the model reaches 0.5 LSB after 0.23 ns. Every width in the search settles by many orders of magnitude, so the choice is set by headroom and impedance, and the settling row will be set by what the model leaves out rather than by this tau.

### Power loss

Settling also lowers the tone power. With no data timing error (c+ = 2 on both sub-DACs), equation (13a) gives K0 = sinc(f/fs) + fs M(f) P(f). The code computes its power at f0 against the sinc alone. At f0 = 0.26 fs and tau/Ts = 0.3 this gives -0.983 dB, against the 1 dB of Section V-A (`test_power_loss_matches_section_v_a`, within 0.05 dB of -0.98). At the design's own worst tau (48.1 ps at ss) the settling term is 393 dB below the sinc at 0.26 fs, so the loss is 0 dB to double precision.

### Gate bound of the switch

The switch-driver crossing must keep a switch on. The bound for the `switch` bench row is the lowest gate voltage at which one weight-8 switch alone, as its 16 drawn fingers, carries eight unit currents, with its source at the lowest cascode drain that keeps the unit and the cascode saturated (unit Vdsat plus cascode Vdsat at that corner) and its drain on the output line.

| Corner | Source | Drain (line) | Lowest gate |
|---|---|---|---|
| tt (1.80 V, 27 C) | 0.442 V | 0.870 V | 1.262 V |
| ss (1.62 V, 85 C) | 0.532 V | 0.682 V | 1.398 V |
| ff (1.98 V, -40 C) | 0.344 V | 1.083 V | 1.125 V |

The ss bound is the largest, 1.398 V or 0.22 V below DVDD at ss, and the row `switch_gate_cross` holds the crossing at 1.40 V or more. `test_gate_bound_carries_eight_units` puts the switch at that gate voltage and finds eight unit currents within 2 %.

## Bias

The two reference units of the array (`ref_units` = 2) carry IREF, so IREF is twice the unit current, 31.746 uA. IREF enters the array's REF port, which is tied to VBN at the level above, so the reference stacks are diode-connected and the IREF pin sits at the unit gate. `kavit_cascode_mirror` sets VBC from a branch of its own:

- a copy device of the unit's size (2.9 / 2.5 um) with its gate on VBN sinks one unit current from a pfet diode on AVDD,
- a second pfet of the same size sources that current into the VBC branch,
- the VBC branch is a diode-connected replica of the cascode (1.09 / 0.25 um) on top of a bottom device whose gate is also on VBC. The bottom device sits in triode and sets the replica's source at the node voltage that the units need under their cascodes.

The copy device has no cascode. With a cascode on VBC it would copy the unit current more exactly, but VBC = 0 would then be a second operating point in which no branch carries current. The copy device alone conducts as soon as IREF lifts VBN. Its drain sits 0.3 to 0.55 V above a unit's node, so it carries 3 to 5 % more than a unit.

The bottom device has the unit's length, so that its current factor follows the unit's over the corners. Its width was searched against the VBC that the unit sizing asks for at each corner (`tt_vbc_v`, `ss_vbc_v`, `ff_vbc_v`), first from 0.42 um to 2.42 um in steps of 0.2 um, then in steps of 0.01 um within one coarse step of the best. The width with the least error at the worst corner was taken, and the sizing stops if that error exceeds 20 mV or the width lies on the edge of the search. The pfets are 0.5 um long, in fingers of 5 um. The narrowest of 5, 10, 20 and 40 um that keeps 100 mV between its Vds and its Vdsat at ss, with its drain at `ss_vbc_v` plus the 20 mV allowed, was taken. It has only AVDD - VBC, about 0.27 V, to work with.

| Device | W / L | Key |
|---|---|---|
| copy | 2.9 / 2.5 um | `unit_w`, `unit_l` |
| pfet diode and pfet source | 20.0 / 0.5 um each, 4 fingers | `mirror_pfet_w`, `mirror_pfet_l`, `mirror_pfet_nf` |
| cascode replica | 1.09 / 0.25 um | `cas_w`, `cas_l` |
| bottom device | 0.98 / 2.5 um | `mirror_bottom_w`, `mirror_bottom_l` |

Each candidate was simulated as the whole bias, with the two reference stacks, IREF as an ideal source, the copy, the pfets and the replica. A plain diode from VSS fed with one unit current was simulated beside it for comparison. Its 0.42 um width and its length of 1.3 um were chosen to meet VBC at tt.

| Figure | tt | ss | ff |
|---|---|---|---|
| VBC asked by the unit sizing | 1.270 V | 1.358 V | 1.185 V |
| VBC of the mirror | 1.274 V | 1.353 V | 1.189 V |
| VBC of the plain diode | 1.267 V | 1.409 V | 1.154 V |
| node under the reference cascodes | 0.343 V | 0.396 V | 0.278 V |
| unit Vdsat + 50 mV | 0.340 V | 0.391 V | 0.279 V |
| VBN, the IREF pin | 0.903 V | 0.924 V | 0.885 V |
| copy current | 16.50 uA | 16.35 uA | 16.70 uA |
| VBC branch current | 15.55 uA | 14.98 uA | 16.01 uA |
| pfet source, Vds - Vdsat | 0.411 V | 0.139 V | 0.691 V |

The replica holds VBC within 5 mV of the unit sizing's at every corner, where the plain diode is 51 mV high at ss and 31 mV low at ff. At ss a VBC 51 mV high takes the node up by about as much, which leaves the cascode of the weight-1 cell about 20 mV above its Vdsat instead of 69 mV. The IREF pin is 0.70 V below AVDD at ss, well clear of the 0.3 V row.

### Against the bias bench

The `bias` bench (`benches/bias.sp`) runs the extracted mirror with the extracted unit array, its REF port tied to VBN and IREF from an ideal source, and a weight-8 cell of the array behind the extracted weight-8 switch pair, whose P gate is on DVDD and whose drain sits 0.94 V below DVDD. The figures below come from `signoff run signoff/kavit_dac.toml -v` on commit bc1485a on 2026-12-20, against the unit sizing's figures in `kavit/sizes.toml`.

| Figure | tt | ss | ff |
|---|---|---|---|
| VBN, bench / sizing | 0.903 / 0.903 V | 0.924 / 0.924 V | 0.885 / 0.885 V |
| VBC, bench / sizing | 1.274 / 1.270 V | 1.350 / 1.358 V | 1.192 / 1.185 V |
| weight-8 cell drain, bench / lowest cell drain of the sizing | 0.829 / 0.837 V | 0.646 / 0.647 V | 1.015 / 1.044 V |
| headroom above both Vdsat, bench drain / sizing | 0.387 / 0.395 V | 0.114 / 0.115 V | 0.671 / 0.699 V |
| weight-8 current over eight unit currents | 0.9995 | 0.9971 | 1.0010 |
| `iref_margin_v` (row: at least 0.3 V) | 0.897 V | 0.696 V | 1.095 V |
| `headroom_lsb` (row: at most 0.1 LSB) | 0.0055 | 0.0272 | 0.0053 |

The headroom of the bench is its cell drain less the sizing's two Vdsat at that corner. Only the ff drain differs by more than 20 mV: the bench holds the line 0.94 V below DVDD at every corner, while the AMUX leaves it 0.90 V below at ff (1.083 V in the sizing run), so the bench's line and drain sit 43 mV and 29 mV lower there. With the drain lowered by another 100 mV the weight-8 cell loses 0.027 LSB at ss, so the headroom of this note holds in the circuit with the real bias.

### Supply current

AVDD carries both sub-DACs' full scale (1 mA through the output loads and 1 mA through the dump loads), IREF and the mirror's two branches. DVDD carries the dynamic current of the drivers and the clock buffer, which are not characterised yet. We take a placeholder of 0.3 mA at 1.8 V for it and scale it with the supply, as a C V f current scales.

| Figure | tt | ss | ff |
|---|---|---|---|
| AVDD | 2.064 mA | 2.063 mA | 2.064 mA |
| DVDD, placeholder | 0.300 mA | 0.270 mA | 0.330 mA |
| total | 2.364 mA | 2.333 mA | 2.394 mA |

The sizing stops if the total at tt exceeds 3 mA, a quarter below the 4 mA of the specification. The estimate is only as good as the DVDD placeholder, which must be replaced by the characterised figure of the drivers and the clock buffer.

These figures come from `.venv/bin/python -m kavit.sizing.mirror`, which runs the mirror step alone on the figures of `kavit/sizes.toml`, on commit e0e5825 on 2026-12-20 (six ngspice runs, about 50 s on two cores). `python -m kavit.sizing` calls the same step after the switch sizing and writes its lines into the sizes file, and its run on commit 95af8f9 (named at the top of these notes) gave the same lines. `test_sizes_file_is_what_the_sizing_writes` runs the mirror step on the file's figures and writes the whole file again with `write_sizes`, which must give the committed file exactly.

## Clock buffer

The clock buffer makes the AMUX phases PHA (following CK) and PHB from CK on DVDD. CK feeds a pass gate (T, true side) and an inverter (C, complement side). Each side then runs through two inverters of the same size into a cross-coupled NAND2 pair, PHA = NAND(DB, PHB) and PHB = NAND(DA, PHA), as in the switch driver. A falling phase waits until the other phase has risen, so the crossing sits high. Each crossing is started by the falling input of one NAND, DB after CK rises and DA after CK falls. The C side's fall comes from the inverter's nfet and the T side's fall from the pass gate, so matching the split inverter against the pass gate matches the two CK-to-crossing delays, and with them A's and B's windows. The two NAND halves and the two inverter chains are identical, so the latch adds no skew of its own.

### Gate bound

The crossing must leave one AMUX switch able to carry the whole 1 mA. We take the bound as the switch sizing took its own. A weight-8 switch with its gate at DVDD holds its source at the two Vdsat of unit and cascode, and one AMUX switch (40 / 0.15 um) carries the full scale from the 200 ohm load into that line, its gate servoed until the weight-8 switch carries its eight units. The line then sits at 0.549 V at ss and the AMUX gate at 1.465 V. With the AMUX gate on DVDD and 1 mA the line sits at 0.682 V at ss, which is the line voltage the AMUX gates are loaded at. Note that a bound taken with the source at that line voltage would be DVDD itself, since that line voltage is defined with the gate on DVDD. The choice keeps the crossing 50 mV above the bound at ss (`clk_crossing_margin_v`).

### Bench and choice

Each candidate is simulated as a netlist of its fingers on the kit's models at tt, ss and ff, one ngspice thread a run in its own folder. CK has 50 ps edges, 50 % duty at half DVDD and a period of 8 ns. Each phase drives four AMUX nfets of ten 4.0 / 0.15 um fingers each, sources and drains at the line voltage of the corner, and 30 fF of wiring. Three periods are run and the last two measured. A's window is the time from the crossing after CK rises to the crossing after CK falls, B's window the rest of the period, and the window difference is A's less B's over 2 T.

The search runs in two steps. Five latches (driver and NAND fingers) are run at ss with the split at its start value, and the one of least DVDD current that keeps the crossing margin is kept. Fifteen splits (inverter and pass-gate fingers) are then run at every corner, and the one of least worst-corner window difference is chosen. The step fails if no candidate meets 0.05 %. Every nfet is a 1.0 / 0.15 um finger and every pfet a 2.0 / 0.15 um finger.

| Stage | nfet fingers | pfet fingers | Keys |
|---|---|---|---|
| split inverter (C) | 2 | 2 | `clk_split_n_m`, `clk_split_p_m` |
| pass gate (T) | 1 | 1 | `clk_pass_n_m`, `clk_pass_p_m` |
| first inverter, each side | 1 | 1 | `clk_pre_n_m`, `clk_pre_p_m` |
| second inverter, each side | 3 | 3 | `clk_drv_n_m`, `clk_drv_p_m` |
| each NAND device | 4 | 16 | `clk_nand_n_m`, `clk_nand_p_m` |

| Figure | tt | ss | ff |
|---|---|---|---|
| line voltage, AMUX gate on DVDD | 0.870 V | 0.682 V | 1.083 V |
| AMUX gate bound | 1.312 V | 1.465 V | 1.156 V |
| crossing, least of both edges | 1.707 V | 1.552 V | 1.853 V |
| window difference (limit 0.1 %) | -0.0014 % | -0.0092 % | +0.0115 % |
| A's window less B's | -0.23 ps | -1.48 ps | +1.85 ps |
| CK to crossing, CK rising | 271.3 ps | 377.8 ps | 205.3 ps |
| CK to crossing, CK falling | 271.2 ps | 377.1 ps | 206.2 ps |
| DVDD current | 152 uA | 138 uA | 164 uA |

The split search shows how strongly the window depends on the split. One more pass-gate nfet finger moves it by about -0.06 % at tt and -0.09 % at ss, one more split nfet finger by about +0.1 %. The crossing hardly moves with the split (within 2 mV at ss). The chosen split stays within 0.012 % at every corner.

These figures come from `.venv/bin/python -m kavit.sizing.clock --sizes kavit/sizes.toml --work /tmp/clk/sizing --jobs 3` on the working tree of commit 9db8ffc on 2026-12-20 (3 operating-point runs and 50 transient runs, about 7 minutes on three cores). `python -m kavit.sizing` calls the same step after the mirror and writes its `clk_` lines into the sizes file. Its full run, `.venv/bin/python -m kavit.sizing --out /tmp/sz/sizes_new.toml --work /tmp/sz/work --jobs 6` on the tree of commit 20a80d4 less its sizes file, on 2026-12-20, chose the same devices and gave the same figures, and its output is the committed `kavit/sizes.toml`. The unit, switch and mirror lines did not change. `tests/test_clock_buffer.py` checks the window arithmetic against waveforms worked out in closed form, the gate bound against an operating point of the AMUX switch at the bound, and the sizes file's crossing and window figures against a run of the xschem netlist. That last test fails and is listed as `kavit:miss:clock_schematic_figures` in `signoff/pending`. The xschem netlist carries no diffusion areas, and its run (`python -m kavit.sizing.clock --check`) crosses 1.710, 1.555 and 1.858 V with window differences of +0.0102, +0.0062 and +0.0237 % at tt, ss and ff, 2 to 5 mV and 0.012 to 0.016 % away from the figures above.

## Loads

Each of the four loads (OUTP, OUTN, DUMPP and DUMPN to AVDD) is 200 ohm of `sky130_fd_pr__res_high_po` and carries at most the 1 mA full scale. The kit makes this resistor in five widths only (0.35, 0.69, 1.41, 2.85 and 5.73 um). The kit on this machine states no current rating for it or for its slot contacts, which span the body's width. We hold body and contacts to 100 uA per um of width and never pass 500 uA/um, the figures the SkyWater PDK's device documentation is known for. That documentation is not on this machine and was not read here, so the figures stay an assumption until the kit confirms them. One 5.73 um body would carry 174.5 uA/um, so each load is two 5.73 um bodies in parallel, 87.3 uA/um each. The widest width needs the fewest bodies and gives the most area to match. The eight slot contacts at each head carry 62.5 uA each.

The length comes from ngspice on the kit's subcircuit, which holds the head and contact resistance (345.83 ohm um over the effective width plus 0.156 um) beside the body (325 ohm/sq over a length 0.247 um longer than drawn). A coarse sweep of 1 to 20 um in 0.1 um steps and a fine sweep on the 0.005 um grid around the best coarse length, both at tt, pick the length closest to 200 ohm. The step fails if that length misses by more than 0.1 %. `tests/test_load.py` holds the simulated load against a hand calculation from the same subcircuit.

`.venv/bin/python -m kavit.sizing.load --work /tmp/kload_sizing2 --jobs 2` on the working tree of commit 9db8ffc, on 2026-12-20 (40 s wall), gave:

| Figure | Key | Value |
|---|---|---|
| width, length | `load_w`, `load_l` | 5.73 / 5.775 um |
| bodies in parallel | `load_bodies` | 2 |
| one body at tt | `load_body_ohm` | 399.865 ohm |
| load at tt | `tt_load_ohm` | 199.933 ohm (-0.034 %) |
| load at 85 C, nominal resistor | `ss_load_ohm` | 205.261 ohm |
| load at -40 C, nominal resistor | `ff_load_ohm` | 195.443 ohm |
| current density | `load_density_ua_um` | 87.26 uA/um |
| current a slot contact | `load_slot_ua` | 62.5 uA |

The full sizing run named under Clock buffer chose the same load and wrote these figures into `kavit/sizes.toml`.

These rows take the kit's nominal resistor. The signoff ss and ff corners also take its high and low corners, which move the load further than temperature does. The hand calculation gives 58.767 ohm of head and 341.098 ohm of body at 27 C, 399.865 ohm a body.
