# Sizing of the unit current source

Each sub-DAC sinks 1 mA through 63 unit sources, so the unit carries 15.873 uA. The unit is an `nfet_01v8` current source under an `nfet_01v8` cascode. Its area is set by the DNL limit and its cascode by the output impedance that INL and PSRR need. Both must fit under the cascode drain at ss, where the AMUX and switch gates sit at DVDD = 1.62 V.

All figures below come from one run of `python -m kavit.sizing` on commit b539b09, on 2026-12-19, which wrote `kavit/sizes.toml` (3 min 49 s wall, 4.1 CPU minutes, two ngspice runs at a time). Two earlier runs of the same search on commits 51ff1d4 and d112762 wrote the same file. Every ngspice run had its own folder under `build/sizing/`, one thread and a fixed seed.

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

The cascode was sized for 0.15 V of overdrive at tt, and the shortest length whose stack met both targets at ss was taken. The stack was simulated with the unit's drain held 50 mV above its Vdsat, as the low-voltage cascode bias will hold it, and with the cascode drain at the voltage the AMUX leaves.

| Figure | tt | ss | ff |
|---|---|---|---|
| cascode W / L | 1.09 / 0.25 um | | |
| Ro at 1 Hz | 7.73 Mohm | 2.93 Mohm | 8.29 Mohm |
| impedance at 10 MHz | 6.91 Mohm | 2.81 Mohm | 7.52 Mohm |
| unit gate VBN | 0.851 V | 0.864 V | 0.842 V |
| cascode gate VBC | 1.229 V | 1.308 V | 1.152 V |

## Headroom at ss

The AMUX switch is 40 / 0.15 um and the steering switch 1 um of width per unit at 0.15 um, both with their gates at DVDD. These widths are inputs to the solve, and the switch width is provisional until the switch pair is sized from its settling. With the whole 1 mA through one AMUX switch and a weight-8 cell behind it, the cascode drain sits at 0.613 V at ss (1.62 V, 85 C).

| Figure at ss | Value |
|---|---|
| cascode drain | 0.613 V |
| unit Vdsat | 0.304 V |
| cascode Vdsat | 0.186 V |
| headroom above both Vdsat | 122 mV (at least 100 mV) |

The same figure from one operating point of the whole stack at ss (200 ohm load, AMUX, weight-8 switch, cascode and eight units in one circuit, gates at the VBN and VBC above) agrees within 25 mV in `test_headroom_matches_an_operating_point_of_the_whole_stack`. A 20 um AMUX left only 0.551 V at the cascode drain, and no unit overdrive of 0.25 V or more then fitted, which is why the AMUX is 40 um. At tt the headroom is 397 mV and at ff 703 mV.

The cascode gate at ss is 1.31 V, 0.31 V below AVDD. The IREF pin of a low-voltage cascode mirror sits at the unit's gate (0.86 V), so the 0.3 V row is expected to hold with room. That row is measured once the mirror exists.
