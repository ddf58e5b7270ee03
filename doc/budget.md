# CI budget

CI must end within 60 minutes, and we plan for 30 on eight cores with the two-core projection under 120. Each stage's time below was measured on a clean clone in a folder made by `mktemp -d`, with an empty HOME, by `bash .ci/run` with CI=true on commit a698bc0, on 2026-12-20, on an eight-core machine of this kind with nothing else of ours running. The folder has no copy of the locked specification beside it, so signoff's lock check read N/A there; `signoff lock` passes in the project's own checkout. The unit tests run in one process and every ngspice run is single-threaded. Signoff runs its tool jobs side by side.

| Stage | Runs | Measured | Plan |
|---|---|---|---|
| install (`make .venv/installed`: virtual environment, pip) | | 34 s wall | |
| build (GDS and LVS netlists) | 17 cells | 36 s wall, 50 s CPU for 13 cells on commit ea57e8e (`make build` alone) | 6 min with the unit tests |
| unit tests | 1008 tests, among them ngspice runs of 5 to 40 s each | 318 s | |
| signoff drc | 16 cells | 44 s | 5 min for all cells |
| signoff lvs | 16 cells | 15 s | |
| signoff pex | 16 cells, the array, both rows, the core and the AMUX with resistance, the block with capacitance | 76 s | |
| unit, switch and bias benches | 3 runs each (tt, ss, ff) | 0 to 1 s, 3 to 4 s and 14 to 21 s a run (commit ad0628d) | |
| core bench | 3 runs (tt, ss, ff) on the core extracted with resistance | about 2 min a run with the shunt (see the core's open points in the cells notes) | |
| clock bench | 3 runs (tt, ss, ff) on the buffer and loads extracted with capacitance and the AMUX with resistance | 37, 40 and 42 s wall a run, 36, 39 and 41 s CPU | |
| static bench | 123 runs (nominal and 40 samples at tt, ss and ff) on the block extracted with capacitance only | see Static run below | 51 CPU min |
| spec stage as a whole | 138 runs | 637 s | |
| tone, sweep, ripple, settle benches | | not built yet (the tone deck is timed below) | 34 min |
| faults: `guard_ring_gap` and `nwell_ring_gap` (copy, rebuild, ring check), `msb_double_width_inl` and `cascode_gate_open` (copy, rebuild, extraction, the inl row at three corners) | 4 | 167 s | 16 min for all faults |
| whole `.ci/run` | | 1200 s wall, 99.5 CPU minutes | |

The clock bench's times are of its three decks as signoff wrote them, run alone with `/usr/bin/time ngspice -b run.sp` in a copy of the run folders of `signoff run signoff/kavit_dac.toml -v` on the tree of commit 20a80d4, on 2026-12-20. Each is a 40 ns transient at a 5 ps maximum step (about 8,000 time points), and about 15 s of each is loading the models.

The core bench is the slowest single run. Its extracted netlist holds 82051 wiring resistors with the decap (76802 before, 42099 of them in the array), and one `.dc` sweep of eleven states took 80 to 110 s on commit ad0628d and about 2 minutes now, of which about 15 s is loading the models. KLU, a start near each corner's bias and a 1 Tohm shunt on every node are what keep it there. With the default solver one operating point of the array alone took 114 s instead of 30 s, and without the start the first point of the core fell back to gmin stepping, which ran for over ten minutes.

On two cores the install and the unit tests stay as they are (about 6 minutes), and the signoff stages, about 93 CPU minutes in this run, take about 47 minutes on two jobs, so the projection is about 53 minutes, most of it the static bench's 123 runs. The longest single runs, the core bench and the static bench's ff samples, set no limit at that size.

The slowest unit tests are the ngspice checks of the sizing (`tests/test_sizing.py`, `tests/test_switch_sizing.py`, `tests/test_cascode_mirror.py`) and the crossing of the driver on its schematic (`tests/test_switch_driver.py`), each one run that loads the kit's models. The schematic runs of the four switch pairs at three corners (`tests/test_switch_pair.py`) take about 24 s together. The clock buffer's tests run its schematic at three corners (about 40 s, the listed miss `kavit:miss:clock_schematic_figures`) and the extracted load at tt.

The sizing run, `python -m kavit.sizing`, is not part of CI. It took 10 min 17 s wall and 15.1 CPU minutes on the tree of commit 63a0f9d, and 11 min 24 s wall and 16.4 CPU minutes with the mirror step on commit 95af8f9, with two ngspice runs at a time. With the current-factor term added to the unit's sigma it took 6 min 23 s wall and 13.7 CPU minutes on the working tree of commit 87680d0, with four runs at a time (`--jobs 4`). With the clock buffer and load steps it took 8 min 40 s wall with six runs at a time (`--jobs 6`) on the tree of commit 20a80d4 less its sizes file, on 2026-12-20, while other jobs shared the machine. Its output is committed as `kavit/sizes.toml`.

## Tone run

The deck `benches/tone_timing.sp` is the first transient of the whole block. It plays the period-5 pattern at fout = 2/5 fs (fs = 250 MS/s, Ts = 4 ns, CK at 125 MHz) for one sample of warm-up and a record of ten samples, with a maximum step of Ts/200 = 20 ps. It prints the average current of AVDD and DVDD over the record (AVDD includes the IREF branch, which the bench feeds from AVDD), the IREF pin and the differential output in the middle of every sample. It holds no row. Sub-DAC A plays the even samples (CK high) and B the odd ones, and each sub-DAC's data change in the middle of the other one's sample, so that each settles on the dump load for Ts/2. The data lines are DVDD-level PWL sources with 50 ps edges, written by `python -m kavit.tone`, which `tests/test_tone.py` checks against the deck.

The codes are round(31.5 + 31.5 sin(2 pi (2/5) n + 38.5 deg)) for n = 0 to 4:

| n | 0 | 1 | 2 | 3 | 4 |
|---|---|---|---|---|---|
| value | 51.109 | 30.126 | 14.114 | 61.005 | 1.146 |
| code | 51 | 30 | 14 | 61 | 1 |

The amplitude is full scale. The five sample phases are the phase plus multiples of 0.4 pi, so a phase and that phase plus 72 deg give the same five codes, and we scanned 0 to 72 deg in steps of 0.5 deg at this amplitude. 38.5 deg puts every value at least 0.354 LSB away from a half-code tie (the nearest is sample 4, 0.354 from 1.5), the largest margin of the scan. At 36 deg sample 1 sits exactly on the 31.5 tie, where the code would follow rounding noise. A plays 51, 14, 1, 30, 61 and B plays 30, 61, 51, 14, 1, so each sub-DAC sees all five codes in the ten samples.

The deck runs alone through `make tone-timing`, which writes `build/tone/tone_timing.sp` from the kit's tt models, the block's extracted netlist (`build/extracted/kavit_dac.spice`, from `signoff extract`) and the deck, with a start-up file that holds signoff's ngspice settings. Without `set ng_nomodcheck` and `set ngbehavior=hsa`, reading and expanding the kit's models for the block took 77 s instead of 6 to 17 s. Through signoff it is `signoff sim signoff/kavit_dac.toml tone_timing --corner tt` with a `[[bench]]` entry of that name. The signoff run's deck (`build/signoff/kavit_dac.sim.tone_timing/spec/tone_timing/tt/run.sp`) holds the deck's `.options klu` and `.options acct`, its log says "Using KLU as Direct Linear Solver", and its `.spiceinit` holds `set num_threads=1`.

### Settings and the measured run

We chose KLU, one sample of warm-up, ngspice's default tolerances (reltol 1e-3, abstol 1e-12, vntol 1e-6) and the trapezoidal method. Every figure in this section was measured on 2026-12-20 in a working tree of commit 20a80d4 that holds this deck. For the block's figures it also held the block's files as they stood in the block's own working tree at 17:37 (its generator, schematics and signoff entry, which had passed drc, lvs and pex in that tree). Here the block was built with `make build` and extracted with capacitance only by `signoff extract signoff/kavit_dac.toml kavit_dac`. Timing runs were one at a time, one ngspice thread each, apart from a few seconds of unit tests beside the first stand-in runs, on the eight-core machine shared with three other workers. The load average at the start of each run is given next to it.

| Run (chosen settings, real block) | Wall | CPU | ngspice: reading, transient | Load average |
|---|---|---|---|---|
| `signoff sim signoff/kavit_dac.toml tone_timing --corner tt` | 87.8 s | 88.6 s | 5.7 s, 70.3 s | 1.95 |
| `make tone-timing` (`/usr/bin/time -v`) | 77.0 s | 76.9 s | 14.6 s, 62.8 s | 1.84 |

Both runs took 2347 time points and 7393 transient iterations, and printed the same figures: AVDD 2.0632 mA, DVDD 0.2428 mA, IREF pin 0.9046 V, and outputs of 124.07, -9.59, -111.26, 186.80, -192.88, 123.85, -9.58, -111.21, 186.79 and -192.84 mV. From samples 3 and 4 (codes 61 and 1) the swing from code 0 to 63 is 398.67 mV, so one LSB at the output is 6.328 mV against 400 mV / 63 = 6.349 mV. The tables below use 6.349 mV.

The block's extracted netlist holds 1307 devices (1094 nfets, 203 pfets and 10 res_high_po bodies) and 2014 capacitors on 346 nets, 27 of them ports. The deck adds 23 voltage sources and one current source. ngspice solves 6884 equations, because every kit MOS device brings its own internal nodes. 504 of the nfets are the 1.5 um fingers of the 20 switch pairs and 80 are the AMUX fingers.

The 60 s of the CI budget is not reached. The signoff run missed it by 28 s (16 s in ngspice alone), and the run by hand by 17 s. The same deck, unchanged, took 72 to 116 s alone over the day, so the slowest run took 60 % longer than the fastest, with what else ran on the machine. Its iterations did not vary. At the lowest cost per iteration we saw on the block (7.5 ms, in a signoff run of the two-sample warm-up at a load average of 1.5 to 2.0), the chosen settings would take 4 s to read and 55 s of transient, so about 60 s with no margin.

### Levers

Each lever below was one change to the deck run by hand with two samples of warm-up, KLU and default tolerances, against the third of four base runs (load average 1.96). The changes are those of the lever run against the base run: the two supply currents, and the output at the worst of the ten sample middles. Iterations are the figure to compare, because the cost of an iteration moved from 7.7 to 12.1 ms between four runs of the unchanged deck.

| Run | Wall | CPU | Load | Time points | Iterations | ms per iteration | AVDD | DVDD | Output, worst sample |
|---|---|---|---|---|---|---|---|---|---|
| base, four runs | 72.3 to 115.5 s | 72.3 to 115.1 s | 1.70 to 3.56 | 2557 | 8180 | 7.7 to 12.1 | | | |
| default solver in place of KLU | 128.5 s | 128.4 s | 2.62 | 2557 | 8180 | 14.0 | 0 | 0 | 0 |
| warm-up of one sample | 73.6 s, 100.4 s | 73.5 s, 100.3 s | 1.99, 3.74 | 2347 | 7393 | 8.6, 11.4 | +0.04 uA | -0.05 uA | +10.7 uV, 0.0017 LSB (sample 0) |
| reltol 3e-3 | 102.4 s | 102.3 s | 3.14 | 2522 | 7948 | 10.9 | 0.00 uA | +0.11 uA | -1.0 uV, 0.0002 LSB |
| reltol 1e-2 | 82.6 s | 82.6 s | 2.13 | 2522 | 7879 | 8.8 | +0.01 uA | +0.11 uA | -1.0 uV, 0.0002 LSB |
| abstol 1e-10, vntol 1e-5 | 94.2 s | 94.1 s | 2.81 | 2557 | 7904 | 9.9 | 0.00 uA | 0.00 uA | -0.1 uV, 0.0000 LSB |
| method gear | 79.1 s | 79.1 s | 2.23 | 2580 | 7285 | 9.2 | -0.06 uA | -0.96 uA | +14.7 uV, 0.0023 LSB |
| switch fingers merged two by two (504 into 252) | 68.0 s | 68.0 s | 1.90 | 2557 | 8179 | 6.9 | 0.00 uA | 0.00 uA | +0.1 uV, 0.0000 LSB |
| switch fingers merged into one device each (504 into 40) | 55.4 s | 55.3 s | 1.28 | 2557 | 8179 | 5.7 | 0.00 uA | 0.00 uA | +1.2 uV, 0.0002 LSB |
| every set of parallel MOS fingers merged (1297 into 633) | 40.1 s | 40.1 s | 1.76 | 2557 | 8186 | 3.8 | 0.00 uA | +0.11 uA | +1.3 uV, 0.0002 LSB |
| tt_mm models, seed 1 (one mismatch sample) | 89.9 s | 89.8 s | 2.11 | 2557 | 8167 | 9.6 | -2.93 uA | -0.04 uA | mismatch itself, -1777 uV |

What each lever did:

- The default solver cost 14.0 ms an iteration on the block against KLU's 10.5 ms at a like load (7.7 to 12.1 ms over the day), and 17.6 against 9.7 ms on the stand-in below. KLU takes a quarter to a half off the transient and moves no printed figure.
- One sample of warm-up takes 9.6 % off the iterations. It moves sample 0 by 10.7 uV and samples 1 to 4 by 4 uV or less, and the supplies by 0.05 uA.
- The tolerances save about 3 to 4 % of the iterations, because the time step is held at 20 ps by the maximum step and not by the truncation error. They moved the output by 1 uV and DVDD by 0.11 uA. We kept the defaults, since the saving is within the run-to-run noise and the corners are not tried.
- Gear takes 11 % off the iterations, but moves DVDD by 1 uA and every sample by 1 to 15 uV, because it damps the edges. The spectrum will be integrated over the edges, so we keep the trapezoidal method until the image figure can show that gear leaves it alone.
- The cost of an iteration follows the device count. The finger runs merged parallel fingers in a private copy of the extracted netlist into one instance with m (keeping the first finger's diffusion areas), which is an estimate of what wider fingers in the layout would give, without the layout's own change in wiring capacitance. Halving the switch fingers, to the 252 devices that the CI budget section of the Kavit architecture expects from wider fingers, gave 6.9 ms an iteration against 7.7 ms at a like load, one device a switch gave 5.7 ms, and merging every parallel set gave 3.8 ms and a 40 s run. The layout was not redrawn.
- A mismatch sample (tt_mm) read in about the same time and took 9.6 ms an iteration at a load of 2.1, within the spread of the nominal runs. We take the 40 mismatch runs of the tone row to cost as much as a nominal one.

### The stand-in

Before the block's layout existed, we timed the deck on a stand-in: a private wrapper with the block's port order that placed the core, ten kavit_switch_driver instances a side, the clock buffer, the AMUX and the loads, each cell extracted with capacitance only by `signoff extract` on a private copy of the signoff configuration without its resistance entries. It held the same 1307 devices and 6884 equations as the block and took 8183 iterations against the block's 8180. Its DVDD current was 231.4 uA against the block's 242.9 uA, from the strips' wiring, and its outputs were within 0.03 mV of the block's. These runs used two samples of warm-up:

| Stand-in run | Wall | CPU | Load | Iterations | ms per iteration |
|---|---|---|---|---|---|
| alone without signoff's ngspice settings (models read in 77 s) | 124.8 s | 124.6 s | 7.02 | 8183 | 7.9 |
| alone with them | 89.7 s | 89.6 s | 3.85 | 8183 | 9.2 |
| `signoff sim` on the private configuration | 89.0 s | 89.1 s | 6.60 | 8183 | 9.0 |
| alone, default solver | 154.9 s | 154.8 s | 4.25 | 8183 | 17.6 |
| alone, one sample of warm-up | 107.2 s | 106.7 s | 2.81 | 7393 | 12.3 |

### Projection

The table projects each stage of the CI budget from the tone run. A transient stage is scaled from the chosen settings' runs by its simulated samples: 6.0 s of transient a sample (the mean of 62.8 s and 70.3 s over eleven samples, 9.0 ms an iteration) plus 5 s of reading a run, which is 71 s a tone run. Eight and two cores are the CPU time over the cores, as signoff runs one job a core.

| Stage | Runs | Assumes | CPU minutes, plan | CPU minutes, projected |
|---|---|---|---|---|
| build, unit tests, drc, lvs and pex | | the clean run of commit cbda054 above, which holds the block's drc, lvs and pex: about 15 CPU minutes for the install, build, unit tests, drc, lvs and pex, taken as the whole run's 24.9 CPU minutes less the spec stage and the faults, on a loaded machine | 13 | 15 |
| static | 123 | no static run was measured. A 64-code DC sweep of sub-DAC A on the block, driven by behavioural data sources, had not finished after 10 minutes and was stopped. The lower figure takes 128 codes at 8 iterations each from the last solution, the upper one 65 iterations each (a fresh operating point, as the tone run's took), at 9.0 ms an iteration plus 5 s of reading | 51 | 29 to 164 |
| tone | 43 | 71 s a run, a mismatch run as long as a nominal one | 43 | 51 |
| sweep | 3 runs of 3 tones | 20 samples a tone and one of warm-up, at the same step | 8 | 19 |
| ripple | 3 | 50 samples and one of warm-up | 12 | 16 |
| settle | 3 | two samples after the step and one of warm-up | 2 | 1 |
| faults | 4 copies, 6 static and 6 tone runs | 1.7 minutes to build and extract a copy (`make build` from clean took 90 s of CPU here before the block was added, the block's extraction 12 s), static runs as above | 20 | 15 to 22 |
| total | | | about 150 | 146 to 288 |
| eight cores | | | 19 minutes | 18 to 36 minutes |
| two cores | | | 75 minutes | 73 to 144 minutes |

At the lower static figure the budget holds on both machines, with the tone, sweep and ripple stages over their targets and the static stage under its own. At the upper one the eight-core run passes the 30 minutes we plan for and the two-core run passes the 120 minutes after which a landing is refused. The static sweep therefore decides the budget, and it must continue each code from the last solution. The next cut is the device count. In the probe above, halving the switch fingers was worth about a tenth of each transient, one device a switch about a quarter, and merging every parallel set half.

## Static run

The static bench (`benches/static.sp`, described under Static bench in the cells notes) sweeps 128 states by one `.dc` and then runs six AC analyses, each after an operating point of its own. Every figure below was measured on 2026-12-20 on the working tree of commit cbda054 with the bench's files, the block built by `make build` and extracted with capacitance only. Runs by hand are `/usr/bin/time ngspice -b run.sp` in a copy of the tt run folder that signoff wrote, with the start-up settings that signoff gives ngspice (those of `make tone-timing`). One ngspice thread each, on the eight-core machine shared with two other workers. The load average at the start of each run is given next to it.

### Measured run

| Run | Wall | CPU | Load | Iterations |
|---|---|---|---|---|
| final deck by hand | 18.6 s | 18.6 s | 1.84 | 3422 |
| the same | 19.7 s | 19.7 s | 1.66 | 3422 |
| the same, beside the resistance run of this bench | 34.1 s | 33.5 s | 2.63 | 3422 |
| `signoff sim signoff/kavit_dac.toml static --corner tt --samples 0 -j 1` | 33.0 s, of which 10.2 s before ngspice starts, 22.3 s in ngspice and 0.4 s of post script | 33.7 s | 3.48 | 3422 |
| the same at ss and ff, `--corner ss,ff -j 2` | 14.8 s (ss) and 30.5 s (ff) in ngspice | | 3.17 | 2296 (ss), 5881 (ff) |

Reading the models and the block takes about 5.5 s of each run. The rest is the Newton iterations, which cost 3.8 to 8.3 ms each on this machine over the day, with what else ran beside. At 3.8 ms the tt run takes 18.6 s, within the 25 s a static run may take, and at 8.3 ms 34 s. The tt mismatch runs below took 16 to 36 s, 24.0 s on average. The ss run needs 2296 iterations and stays within 25 s at any cost seen. The ff run needs 5881 iterations and 24 runs of gmin stepping, about 17 of them in the sweep, so it takes 28 to 54 s and misses the 25 s by 3 to 29 s (41 to 71 s in the mismatch runs below, at the day's load). Neither gmin 1e-11 (5726 iterations) nor the default reltol (5865) helps at ff, and a 1 Gohm shunt (4607 iterations) moves the tt PSRR by 0.04 dB.

The mismatch runs, through signoff with two jobs at a time and two other workers on the machine:

| Run | Runs | Wall | CPU | ngspice a run (from the run folder's file times) |
|---|---|---|---|---|
| `signoff sim signoff/kavit_dac.toml static --corner tt --samples 40 -j 2` (beside the resistance run) | 41 | 521.7 s | 1011 s, 24.7 s a run | 16.3 to 35.9 s, mean 24.0 s |
| `signoff sim signoff/kavit_dac.toml static --corner ss,ff --samples 40 -j 2` | 82 | 1501 s | 2946 s, 17.7 s a run at ss and 54.1 s at ff (shared by the runs' ngspice times) | ss 13.4 to 24.3 s, mean 17.5 s; ff 30.5 (nominal) to 70.6 s, mean 53.4 s |

### Levers

Each lever is one change to the final deck, run by hand one at a time at tt, while the resistance run of this bench held another core. The changes are those of the lever's figures against the final deck's. Iterations are the figure to compare, because the cost of an iteration moved by a factor of two over the day.

| Run | Wall | CPU | Load | Iterations | Runs of gmin stepping | dnl_lsb | inl_lsb | psrr_db |
|---|---|---|---|---|---|---|---|---|
| final deck: Gray order, each code from the last, KLU, 10 Gohm shunt, reltol 1e-4, bypass, operating points by gmin stepping | 34.1, 19.7, 18.6 s | 33.5, 19.7, 18.6 s | 2.63, 1.66, 1.84 | 3422 | 9 | 0.000090 | 0.000140 | 41.5477 dB |
| every code from scratch (signoff's HSPICE compatibility left on) | 69.7 s | 69.2 s | 2.41 | 8204 | 134 | 0 | 0 | 0 |
| counting order in place of the Gray order | 44.2 s | 44.1 s | 2.19 | 5381 | 12 | +0.000074 | +0.000041 | 0 |
| default solver in place of KLU | 45.8 s | 45.5 s | 2.09 | 3268 | 7 | 0 | 0 | -0.0018 dB |
| 1 Tohm shunt in place of 10 Gohm | 25.0 s | 25.0 s | 2.32 | 4472 | 10 | -0.000062 | -0.000094 | +0.0030 dB |
| no shunt | 26.9 s | 26.8 s | 2.15 | 4373 | 8 | -0.000079 | -0.000095 | +0.0030 dB |
| default reltol (1e-3) | 19.4 s | 19.4 s | 2.56 | 3099 | 7 | +0.000971 | +0.001018 | -0.0076 dB |
| no bypass | 28.2 s, 25.8 s | 28.2 s, 25.7 s | 2.53, 1.76 | 3212 | 6 | 0 | 0 | +0.0008 dB |
| a first Newton pass before gmin stepping at each operating point | 20.7 s | 20.7 s | 2.35 | 3697 | 4 | 0 | 0 | +0.0008 dB |
| a `.nodeset` of IREF and VBC from a first run | 25.1 s | 25.0 s | 2.23 | 3424 | 9 | 0 | 0 | 0 |

What each lever did:

- Signoff reads the kit with `ngbehavior=hsa`, and in HSPICE compatibility a `.dc` sweep solves every point as a fresh operating point. That is the likely cause of the 75 iterations a code seen before, and of the first sweep on the block that had not finished after 10 minutes: without a shunt every one of those fresh points fell into gmin stepping here, which took about 20 s a point, and the deck's first version, with a 1 Tohm shunt and the default reltol, took 116 s. Turning the mode off before the sweep takes 58 % of the iterations off and moves no figure.
- With each code starting from the last, the Gray order takes 36 % of the iterations off against counting order, where up to four lines change at once (code 7 to 8 and its repeats).
- KLU takes 5 % more iterations than the default solver here, but an iteration costs 12.3 ms with the default solver against 3.8 to 8.3 ms with KLU.
- The 10 Gohm shunt takes a fifth off the iterations and moves the figures by 0.0001 LSB and 0.003 dB. It likely holds the nodes that only leakage would otherwise set, such as the stacks of off transistors in the drivers' gates, but that was not probed. 1 Tohm does nothing for the time.
- reltol 1e-4 costs a tenth more iterations and brings the sweep within 0.0001 LSB of the figures that a solve from scratch gives at every code (the run without the switch). The default was 0.001 LSB off. Both are far inside the rows, and we keep the tighter one for its small cost.
- Bypass takes a quarter off the run at like load with 6 % more iterations.
- Going straight to gmin stepping at the seven operating points saves 275 iterations, since most of them missed the first hundred iterations of the plain Newton pass.
- A `.nodeset` of IREF and VBC did nothing.

### Projection

The static stage is 123 runs: the nominal run and 40 samples at tt, ss and ff. A run through signoff cost 24.7 s of CPU at tt, 17.7 s at ss and 54.1 s at ff in the mismatch runs above, with the preparation shared over the samples, which is 66 CPU minutes for the stage. At the lowest cost of an iteration seen (3.8 ms, plus 5.5 s of reading) the three corners take 18.5, 14.2 and 27.8 s, which is 41 CPU minutes. The faults stage is recounted with 6 static runs at these times (2.0 to 3.2 minutes), 1.7 minutes for each of the 4 copies and 6 tone runs of 71 s.

| Stage | Runs | CPU minutes, plan | CPU minutes, projected in the tone run | CPU minutes now |
|---|---|---|---|---|
| build, unit tests, drc, lvs and pex | | 13 | 15 | 15 |
| static | 123 | 51 | 29 to 164 | 41 to 66 |
| tone | 43 | 43 | 51 | 51 |
| sweep | 3 runs of 3 tones | 8 | 19 | 19 |
| ripple | 3 | 12 | 16 | 16 |
| settle | 3 | 2 | 1 | 1 |
| faults | 4 copies, 6 static and 6 tone runs | 20 | 15 to 22 | 16 to 17 |
| total | | about 150 | 146 to 288 | 159 to 185 |
| eight cores | | 19 minutes | 18 to 36 minutes | 20 to 23 minutes |
| two cores | | 75 minutes | 73 to 144 minutes | 80 to 93 minutes |

The static stage now sits between 10 under and 15 over the plan's 51 CPU minutes, the excess all in the ff runs. On two cores it takes 21 to 33 minutes. The whole CI stays under the 30 minutes we plan for on eight cores and under the 120 after which a landing is refused on two, but passes the plan's 75 minutes on two cores by 5 to 18. The tone, sweep and ripple stages still carry the projections of the tone run. The next cut is the ff corner: its 5881 iterations are 1.7 times those of tt, much of it in about 17 points of the sweep that fall back to gmin stepping, which neither the solver's tolerances nor gmin moved. The device count is the other lever, as in the tone run.
