# CI budget

CI must end within 60 minutes, and we plan for 30 on eight cores with the two-core projection under 120. Each stage's time below was measured on a clean clone with an empty HOME, by `bash .ci/run` with CI=true on commit ea57e8e, on 2026-12-20, on an eight-core machine of this kind. Three other jobs were running on the machine at the same time (load average about 4), so the figures lean high. The unit tests run in one process and every ngspice run is single-threaded. Signoff runs its tool jobs side by side.

| Stage | Runs | Measured | Plan |
|---|---|---|---|
| install (`make .venv/installed`: virtual environment, pip) | | 40 s wall | |
| build (GDS and LVS netlists) | 13 cells | 36 s wall, 50 s CPU (timed again alone, `make build` after removing `build/gds` and `build/netlist` in the same clone) | 6 min with the unit tests |
| unit tests | 680 tests, among them ngspice runs of 5 to 40 s each | 273 s | |
| signoff lock | 3 files | 0 s | |
| signoff drc | 13 cells | 29 s | 5 min for all cells |
| signoff lvs | 13 cells | 14 s | |
| signoff pex | 13 cells, the array, both rows, the core and the AMUX with resistance | 70 s | |
| unit, switch and bias benches | 3 runs each (tt, ss, ff) | 0 to 1 s, 3 to 4 s and 14 to 21 s a run (commit ad0628d) | |
| core bench | 3 runs (tt, ss, ff) on the core extracted with resistance | 110, 80 and 99 s a run (commit ad0628d) | |
| clock bench | 3 runs (tt, ss, ff) on the buffer and loads extracted with capacitance and the AMUX with resistance | 37, 40 and 42 s wall a run, 36, 39 and 41 s CPU | |
| spec stage as a whole | 15 runs | 167 s | |
| static, tone, sweep, ripple, settle benches | | not built yet | 85 min |
| faults: `guard_ring_gap` (copy, rebuild, ring check on the clean and the patched copy) | 1 | 54 s | 16 min for all faults |
| whole `.ci/run` | | 576 s wall, 17.9 CPU minutes | |

The clock bench's times are of its three decks as signoff wrote them, run alone with `/usr/bin/time ngspice -b run.sp` in a copy of the run folders of `signoff run signoff/kavit_dac.toml -v` on the tree of commit 20a80d4, on 2026-12-20. Each is a 40 ns transient at a 5 ps maximum step (about 8,000 time points), and about 15 s of each is loading the models.

The core bench is the slowest run. Its extracted netlist holds 76802 wiring resistors (42099 of them in the array), and one `.dc` sweep of eleven states takes 80 to 110 s, of which about 15 s is loading the models. KLU and a start near each corner's bias are what keep it there. With the default solver one operating point of the array alone took 114 s instead of 30 s, and without the start the first point of the core fell back to gmin stepping, which ran for over ten minutes.

On two cores the unit tests and the install stay as they are (about 5.2 minutes), and the signoff stages, about 12 CPU minutes in this run, take about 6 to 7 minutes on two jobs, so the projection is about 13 minutes. The longest single run, the core bench at tt, sets no limit at that size.

The slowest unit tests are the ngspice checks of the sizing (`tests/test_sizing.py`, `tests/test_switch_sizing.py`, `tests/test_cascode_mirror.py`) and the crossing of the driver on its schematic (`tests/test_switch_driver.py`), each one run that loads the kit's models. The schematic runs of the four switch pairs at three corners (`tests/test_switch_pair.py`) take about 24 s together. The clock buffer's tests run its schematic at three corners (about 40 s, the listed miss `kavit:miss:clock_schematic_figures`) and the extracted load at tt.

The sizing run, `python -m kavit.sizing`, is not part of CI. It took 10 min 17 s wall and 15.1 CPU minutes on the tree of commit 63a0f9d, and 11 min 24 s wall and 16.4 CPU minutes with the mirror step on commit 95af8f9, with two ngspice runs at a time. With the current-factor term added to the unit's sigma it took 6 min 23 s wall and 13.7 CPU minutes on the working tree of commit 87680d0, with four runs at a time (`--jobs 4`). With the clock buffer and load steps it took 8 min 40 s wall with six runs at a time (`--jobs 6`) on the tree of commit 20a80d4 less its sizes file, on 2026-12-20, while other jobs shared the machine. Its output is committed as `kavit/sizes.toml`.
