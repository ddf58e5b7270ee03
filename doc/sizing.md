# Sizing of the unit current source and switch pair

Each sub-DAC sinks 1 mA through 63 unit sources, so the unit carries 15.873 uA. The unit is an `nfet_01v8` current source under an `nfet_01v8` cascode. Its area is set by the DNL limit and its cascode by the output impedance that INL and PSRR need. Both must fit under the cascode drain at ss, where the AMUX and switch gates sit at DVDD = 1.62 V.

All figures below come from one run of `.venv/bin/python -m kavit.sizing` on commit 6767b7c, on 2026-12-19, which wrote `kavit/sizes.toml` (8 min 2 s wall, 11.8 CPU minutes, two ngspice runs at a time). A second run of the same commit with `--work build/sizing_second` wrote a byte-identical file and log. The tests named below passed in `.venv/bin/python -m pytest -q tests` (99 passed) on the commit that brought in these notes, on the same day. Every ngspice run had its own folder under `build/sizing/`, one thread and a fixed seed.

The unit, the cascode and the switch pair are sized together. The unit and cascode are chosen with a switch width, the switch width is then searched with that unit and cascode, and the two steps repeat until the search returns the width that the unit and cascode were chosen with. The run above started from 1 um a unit, took a larger unit (5.265 / 2.5 um) on the first pass, and settled on the second pass with the unit below and a switch of 1.25 um a unit.

## Mismatch of nfet_01v8

The kit's mismatch models were simulated with single devices at four sizes (section `tt_mm` of the combined library). Each size ran 200 devices in one deck, every device with its own draw, seeds 11 to 14. Threshold and current factor of each device were fitted from sqrt(Id) at Vgs = 0.9, 1.0 and 1.1 V and Vds = 1.2 V.

| W / L (um) | Samples | sigma(Vth), mV | sigma(beta)/beta |
|---|---|---|---|
| 2 / 2 | 200 | 2.184 | 0.033 % |
| 4 / 2 | 200 | 1.453 | 0.034 % |
| 4 / 4 | 200 | 0.926 | 0.005 % |
| 8 / 4 | 200 | 0.608 | 0.005 % |

A least-squares fit of sigma = A / sqrt(WL) gives A_Vth = 4.149 mV um for one device (5.867 mV um for the difference of a pair) and A_beta = 0.065 % um. The kit varies only the threshold (`delvto`), with a matching constant of 3.356 mV um and small-width and short-length factors, so the current-factor term is a fitting residue and the threshold term decides the unit. The fit lies above the kit's constant because its small-width factor is 1.13 at W = 2 um and near 1.0 at the unit's width, so the prediction for the unit is on the safe side.

## Unit

The worst DNL step is code 7 to 8, where the unary cell of weight 8 turns on and the binary cells of weight 4, 2 and 1 turn off. Fifteen units take part, so sigma(DNL) is sqrt(15) times the unit's relative current sigma. A sub-DAC has seven such steps, and the DNL row takes the worse of two sub-DACs in each of 120 fixed-seed samples (40 at each corner). For the worst of these 1680 steps to stay inside the limit with 99 % confidence, each step needs z = 4.527. With 80 % of the 0.25 LSB limit given to random mismatch, the rest being left to gradients and output impedance, the unit needs sigma(I)/I <= 1.141 %.

For overdrives of 0.40 V down to 0.20 V (at tt), the code sized the width for each length from 0.5 um to 8 um at 15.873 uA, and took the smallest device whose sigma, gm/Id times A_Vth / sqrt(WL), met the target at tt, ss and ff. It then took the largest overdrive that leaves the headroom below.

| Figure | tt | ss | ff |
|---|---|---|---|
| unit W / L | 3.8 / 2.5 um | | |
| overdrive Vgs - Vth | 0.300 V | 0.359 V | 0.235 V |
| gm/Id | 6.48 /V | 5.62 /V | 7.90 /V |
| predicted sigma(I)/I | 0.872 % | 0.757 % | 1.063 % |

At the worst corner (ff) this is sigma(DNL) = 0.041 LSB and sigma(INL) = 0.042 LSB (endpoint fit, sqrt(31 x 32 / 63) unit sigmas at mid-scale). A direct mismatch run of the chosen unit (200 devices, seed 23, tt, at the unit's own gate and drain bias) gave 0.767 %, 12 % below the prediction (`test_predicted_unit_sigma_matches_a_direct_mismatch_run`).

## Cascode and output impedance

A single-ended output with units of output resistance Ro has an INL of about 63^2 x 200 ohm / (4 Ro). Giving 0.1 LSB of INL to this needs Ro >= 1.98 Mohm. For PSRR, a ripple on AVDD reaches the differential output through the on side's resistance only, since the capacitances of both sides match. With all 63 units on one side, 40 dB plus a 6 dB margin needs a unit impedance of 2.51 Mohm at 10 MHz. Both targets leave out the AMUX's own cascode gain, which raises the figure further.

The cascode was sized for 0.15 V of overdrive at tt, and the shortest length whose stack met headroom and both targets at ss was taken. The stack was simulated with the unit's drain held 50 mV above its Vdsat, as the low-voltage cascode bias will hold it. At ss the cascode drain was held at the lowest drain of any cell (0.594 V, see below), and at tt and ff at the drain of the weight-8 cell. Every length is tried, because the 0.55 / 0.15 um cascode needs 10 to 20 mV more Vdsat at ss than the 1.09 / 0.25 um one.

| Figure | tt | ss | ff |
|---|---|---|---|
| cascode W / L | 1.695 / 0.35 um | | |
| Ro at 1 Hz | 10.79 Mohm | 3.11 Mohm | 12.81 Mohm |
| impedance at 10 MHz | 7.78 Mohm | 2.81 Mohm | 9.22 Mohm |
| unit gate VBN | 0.851 V | 0.864 V | 0.842 V |
| cascode gate VBC | 1.171 V | 1.239 V | 1.106 V |

The 1.09 / 0.25 um cascode of the earlier notes keeps 103 mV of headroom at the lowest drain, but its impedance there is 2.33 Mohm at 10 MHz, short of 2.51 Mohm, so the length went up to 0.35 um. The cell figures in `doc/cells.md` are of the 1.695 / 0.35 um cascode, on commit 585e02b.

## Headroom at ss

The AMUX switch is 40 / 0.15 um and the steering switch 1.25 um of width per unit at 0.15 um, both with their gates at DVDD. With the whole 1 mA through one AMUX switch, the cascode drain of each cell sits one switch Vgs below DVDD. The quad draws each switch as two halves, so the weight-1 switch is two devices of 0.625 um. These narrow halves need more gate drive than one wide device, and the weight-1 cell has the lowest drain. The budget is therefore held at that cell.

The halves are simulated as two devices (m = 2) and not as two fingers (nf = 2). For a device with fingers, ngspice picks the kit's model bin from the total width but evaluates it at the finger's width. At ff and -40 C some widths then stop the run on a negative mobility, and at other widths the device is evaluated outside its bin.

| Figure at ss (1.62 V, 85 C) | Value |
|---|---|
| cascode drain of the weight-1 cell, switch in halves | 0.594 V |
| cascode drain of the weight-8 cell, switch as one device | 0.625 V |
| unit Vdsat | 0.304 V |
| cascode Vdsat | 0.181 V |
| headroom at the weight-1 cell | 110 mV (at least 100 mV) |
| headroom at the weight-8 cell, switch as one device | 140 mV |

The weight-8 figure is the one of the earlier notes, and `test_headroom_matches_an_operating_point_of_the_whole_stack` still checks it against one operating point of the whole stack (200 ohm load, AMUX, weight-8 switch, cascode and eight units, gates at the VBN and VBC above) within 25 mV. `test_lowest_cell_headroom_matches_an_operating_point_of_the_whole_stack` does the same for the weight-1 cell with its switch in halves. At tt the lowest headroom is 384 mV and at ff 674 mV.

The earlier notes (commit b539b09) record that a 20 um AMUX left only 0.551 V at the weight-8 drain with a 1 um switch, and that no unit overdrive of 0.25 V or more then fitted. That is why the AMUX is 40 um. It was not re-run with the present switch.

The cascode gate at ss is 1.24 V, 0.38 V below AVDD. The IREF pin of a low-voltage cascode mirror sits at the unit's gate (0.86 V), so the 0.3 V row is expected to hold with room. That row is measured once the mirror exists.

## Switch pair

Each cell of weight w has two steering switches of w x 1.25 um at 0.15 um (`switch_w_per_unit`, `switch_l`). The serializer changes a sub-DAC's data Ts/2 before the AMUX steers that sub-DAC to the output, so the cell has 2 ns at 250 MS/s to settle on the dump load. We treat the settling as one exponential, the settling pulse p(t) = exp(-(t + Ts)/tau) h(t) of "Analysis and Calibration for Wideband Times-2 Interleaved Current-Steering DACs", Section V-A, equations (10) to (16). The error left when the sub-DAC reaches the output is then the step times exp(-(Ts/2)/tau).

### Target

We hold the error of a full-scale step (63 LSB) at the end of the 2 ns margin to 0.05 LSB, a tenth of the 0.5 LSB of the settling row. This needs tau <= 280 ps. The margin of ten is there because the model is first order and small-signal. It leaves out the edges and the crossing of the gate drivers, charge fed through the switch overlaps, the wiring of the output lines and the capacitance of the dump load and its node, and all of these are in the settling row, which is measured after extraction. The sizing stops with an error when no width meets the target.

### Time constant

Tau is the sum of two time constants, each taken from ngspice operating points of the kit's models at the currents and voltages of the headroom solve, at tt, ss and ff.

- The common source of the pair (the cascode drains of the cell) is seen through the on switch's source resistance, 1 / (gm + gmbs + gds). Its capacitance holds the drain of the w cascodes, the sources of both switches with the on switch's gate-source and channel share (BSIM css plus the overlap cgso plus the junction capbs), and the share gds / (gm + gmbs + gds) of the capacitance under the cascode, since that node moves with the common source.
- The sub-DAC output line is seen through the AMUX switch's source resistance with the 200 ohm load on its drain, (1 + gds R) / (gm + gmbs + gds). Its capacitance holds the drains of all the cells' switches on the line (63 units' worth, each cell taken at the larger of its on and off switch) and the sources of both AMUX switches on that line.

Every weight is simulated, and the largest tau is taken. Both nodes were checked against an AC run at 100 MHz with the other node held (`test_node_resistance_and_capacitance_match_an_ac_run`, R and C within 10 %). The junction areas come from the 0.29 um diffusion that `kavit/sizing/devices.py` assumes, not from the drawn quad, in which the two switches share their source diffusion.

Wider switches settle the common source faster but load the output line. The search ran over 0.84 to 4 um a unit, kept the widths that leave 100 mV of headroom at the lowest cell at ss, and took the least settling error at the worst corner. Below 1.25 um the narrow weight-1 halves lose headroom and settle slower, and above it the line takes over. The candidates on the final pass:

| Width a unit | Worst tau (ss) | Error after 2 ns | Headroom, weight-1 cell at ss |
|---|---|---|---|
| 0.84 um | 45.0 ps | 3.2e-18 LSB | 49 mV |
| 1.00 um | 39.8 ps | 9.8e-21 LSB | 84 mV |
| 1.25 um | 38.5 ps | 1.8e-21 LSB | 110 mV |
| 1.50 um | 39.0 ps | 3.3e-21 LSB | 126 mV |
| 2.00 um | 42.2 ps | 1.6e-19 LSB | 143 mV |
| 2.50 um | 45.4 ps | 4.8e-18 LSB | 156 mV |
| 3.00 um | 49.1 ps | 1.3e-16 LSB | 164 mV |
| 4.00 um | 57.3 ps | 4.4e-14 LSB | 174 mV |

The chosen 1.25 um a unit gives:

| Figure | tt | ss | ff |
|---|---|---|---|
| tau (weight-1 cell, the worst) | 29.6 ps | 38.5 ps | 22.7 ps |
| common source: R, C, tau | 3.61 kohm, 3.69 fF, 13.3 ps | 4.02 kohm, 4.85 fF, 19.5 ps | 3.39 kohm, 3.25 fF, 11.0 ps |
| output line: R, C, tau | 99.7 ohm, 163.1 fF, 16.3 ps | 104.7 ohm, 181.6 fF, 19.0 ps | 82.2 ohm, 141.9 fF, 11.7 ps |
| tau / Ts | 0.0074 | 0.0096 | 0.0057 |

At ss the error of a full-scale step after 2 ns is 1.8e-21 LSB, far below the 0.05 LSB target, and the model reaches 0.5 LSB after 0.19 ns. We expect the settling row to be set by what the model leaves out rather than by this tau.

### Power loss

Settling also lowers the tone power. With no data timing error (c+ = 2 on both sub-DACs), equation (13a) gives K0 = sinc(f/fs) + fs M(f) P(f). The code computes its power at f0 against the sinc alone. At f0 = 0.26 fs and tau/Ts = 0.3 this gives -0.983 dB, against the 1 dB of Section V-A (`test_power_loss_matches_section_v_a`, within 0.05 dB of -0.98). At the design's own worst tau (38.5 ps at ss) the settling term is 484 dB below the sinc at 0.26 fs, so the loss is 0 dB to double precision.

### Gate bound of the switch

The switch-driver crossing must keep a switch on. The bound for the `switch` bench row is the lowest gate voltage at which one weight-8 switch alone carries eight unit currents, with its source at the lowest cascode drain that keeps the unit and the cascode saturated (unit Vdsat plus cascode Vdsat at that corner) and its drain on the output line.

| Corner | Source | Drain (line) | Lowest gate |
|---|---|---|---|
| tt (1.80 V, 27 C) | 0.404 V | 0.870 V | 1.258 V |
| ss (1.62 V, 85 C) | 0.484 V | 0.681 V | 1.384 V |
| ff (1.98 V, -40 C) | 0.317 V | 1.083 V | 1.098 V |

The ss bound is the largest, 1.384 V or 0.24 V below DVDD at ss. `test_gate_bound_carries_eight_units` puts the switch at that gate voltage and finds eight unit currents within 2 %.
