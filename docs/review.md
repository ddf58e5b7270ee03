# Review table

The plan of `kavit_dac` went through one design review before work started, and its nine findings are DR1 to DR9 below. A second reading of the plan and the specification brought four more cases, R2-1 to R2-4. Each row names the test or run that shows the fix holds, or the part still to be built that will carry it. A row whose part is not built yet stays open on `signoff/pending`.

## First review

| ID | Finding | Fix | Shown by | State |
|---|---|---|---|---|
| DR1 | quantization error read as the interleave image | tone at exactly 2/5 fs with a period-5 code pattern, spectrum from the continuous waveform | unit tests of `kavit.measure`: an ideal record below -100 dBc in the image bin, a planted 1/63 gain error at -39.8 dBc within 0.3 dB | not built yet, with the tone bench (`kavit_dac:spec:image*`) |
| DR2 | DVDD spur row measures quantization, not ripple | the tone pattern over 50 samples, with and without ripple in one deck | unit test: ideal codes below -90 dBFS in every ripple bin | not built yet, with the ripple bench (`kavit_dac:spec:dvdd_spur*`) |
| DR3 | the 2019 image model overstates the duty-cycle image of a DAC | the model also carries the fixed-code form, which the clock-buffer budget uses | unit test: fixed-code form against a direct integration of the held waveform within 0.05 dB at three points | not built yet (`kavit:study:model`) |
| DR4 | a hand-sized amux_inverter fault can pass the image row | the mis-sizing is taken from a transistor-level run | the fault's signoff item with the caught image figure at all three corners | not built yet (`kavit:fault:amux_inverter`) |
| DR5 | cascode bias above the supply and no headroom at ss | low-voltage cascode bias; the sizing code solves unit overdrive, cascode and AMUX width together at ss | `test_headroom_matches_an_operating_point_of_the_whole_stack` in `tests/test_sizing.py`: the sizing code's ss headroom against one operating point of load, AMUX, switch, cascode and units at ss; figures in `docs/sizing.md` | sizing done; the IREF pin row comes with the cascode mirror and the first bench (`kavit:cell:cascode_mirror`) |
| DR6 | a locked wildcard pending row hides regressions | one pending row per specification row, no wildcard over drc, lvs, pex or faults, met rows dropped for good | `signoff lock` passes on our copy; cells enter `signoff/kavit_dac.toml` only once clean | no specification row is met yet, so the run in which a met row is made to fail cannot be made until one is |
| DR7 | CI time past 60 minutes on two cores | one static deck for three rows, 20-sample tone, nominal and mismatch forms, faults on nominal rows | `docs/budget.md`, with each stage's measured time | kept current with every stage |
| DR8 | the guard-ring check turns CI red before the ring exists | the check runs as the command of the guard_ring_gap fault, added with the ring | the fault's signoff item, and the checker's own tests on rings drawn in the test | not built yet (`kavit:cell:guard_ring`, `kavit:fault:guard_ring_gap`) |
| DR9 | make mc, about 18 CPU hours, is too long to land in one piece | landed on one corner and a few seeds, then run whole in the background, sharded by seed | `docs/mc.md` | not built yet (`kavit:mc:long_form`) |

## Second review

These four cases came from reading the plan. None of their parts is built yet, so no block was simulated for them. The figures of R2-1 to R2-3 were checked with `python3 docs/review_probe.py`, a numerical model of the held output of both sub-DACs (20 samples of the 2/5 fs pattern, every edge settling with 30 ps), which reads the image at fs/2 - fout from the waveform's integral and from 64 points per Ts at five grid offsets. Each rule below is carried on the pending row of the part that must keep it.

| Probe case (run on 2026-12-19) | Integral | 64 points per Ts, over five offsets |
|---|---|---|
| A-to-B edges 32 ps late | -39.95 dBc | -45.48 to -36.72 dBc |
| A-to-B edges 40 ps late | -38.01 dBc | -42.15 to -36.21 dBc |
| CK at 49 % duty | -31.99 dBc | -32.80 to -30.58 dBc |
| A and B 2 % apart | -37.72 dBc | -37.72 dBc |
| A and B 1/63 apart | -39.73 dBc | -39.73 dBc |

A gain error reads the same on both grids, which is why unit tests that plant only a gain error cannot expose the coarse grid.

| ID | Case | Rule for the part | State |
|---|---|---|---|
| R2-1 | Two unit arrays mirrored about the block's centre line do not cancel a linear gradient across that line. A 2 % difference between the array centres is a 2 % gain error, -37.7 dBc at 0.4 fs, and mismatch samples hold no gradient, so no row would see it. | Drop the mirrored arrangement. Both sub-DACs are interleaved in one array, their 63-unit centroids agree within a twentieth of a pitch, and the two one-unit cells sit either side of the centre. | not built yet (`kavit:cell:unit_array`) |
| R2-2 | Resampling the output at 64 points per Ts (62.5 ps) is too coarse for edge errors of 30 to 40 ps, which use the whole image budget. The grid is locked to the clock, so its error does not average out, and a 40 ps edge error that truly gives -38.0 dBc reads -42.2 dBc at one offset. | `kavit.measure` integrates the piecewise-linear waveform over ngspice's own time points, with a small maximum step, for every bin. Its unit tests add a 32 ps edge shift at several grid offsets, expecting -40 dBc within 0.3 dB. | not built yet (`kavit_dac:spec:image*`) |
| R2-3 | CK's duty cycle has no tolerance, yet the AMUX windows are CK's own high and low times. A 49 % clock is a 160 ps window difference, alpha of 1 %, and -32.0 dBc from the clock alone. | The port table and datasheet state a largest CK duty error of 0.1 %. The image that this error causes, from the fixed-code model, is added to the measured amplitude before image_dbc is reported. | not built yet (`kavit_dac:spec:image*`, `kavit:view:datasheet`) |
| R2-4 | A switch pair drawn with its drivers puts DVDD devices on the analog side of the N-well ring, which no check sees. | `switch_pair` is the steering quad alone. The cross-coupled driver is a primitive of its own in the DVDD strip, and the guard-ring check also fails when a DVDD device lies on the analog side of the ring. | not built yet (`kavit:cell:switch_pair`, `kavit:cell:guard_ring`) |
