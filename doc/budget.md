# CI budget

CI must end within 60 minutes, and we plan for 30 on eight cores with the two-core projection under 120. Each stage's time below was measured on a clean clone with an empty HOME, by `bash .ci/run` with CI=true on commit ad0628d, on 2026-12-20, on an eight-core machine of this kind, with little else running. The unit tests run in one process and every ngspice run is single-threaded. Signoff runs its tool jobs side by side, three at a time in this run.

| Stage | Runs | Measured | Plan |
|---|---|---|---|
| install (`make .venv/installed`: virtual environment, pip) | | 36 s wall | |
| build (GDS and LVS netlists) | 10 cells | 31 s (timed again alone, `make build` after `make clean` in the same clone) | 6 min with the unit tests |
| unit tests | 554 tests, about 25 of them ngspice runs of 5 to 13 s | 179 s | |
| signoff lock | 3 files | 0 s | |
| signoff drc | 10 cells | 20 s | 5 min for all cells |
| signoff lvs | 10 cells | 10 s | |
| signoff pex | 10 cells, the array, both rows and the core with resistance | 66 s | |
| unit, switch and bias benches | 3 runs each (tt, ss, ff) | 0 to 1 s, 3 to 4 s and 14 to 21 s a run | |
| core bench | 3 runs (tt, ss, ff) on the core extracted with resistance | 110, 80 and 99 s a run | |
| spec stage as a whole | 12 runs | 178 s | |
| static, tone, sweep, ripple, settle benches | | not built yet | 85 min |
| faults: `guard_ring_gap` (copy, rebuild, ring check on the clean and the patched copy) | 1 | 58 s | 16 min for all faults |
| whole `.ci/run` | | 479 s wall, 14.5 CPU minutes | |

The core bench is the slowest run. Its extracted netlist holds 76802 wiring resistors (42099 of them in the array), and one `.dc` sweep of eleven states takes 80 to 110 s, of which about 15 s is loading the models. KLU and a start near each corner's bias are what keep it there. With the default solver one operating point of the array alone took 114 s instead of 30 s, and without the start the first point of the core fell back to gmin stepping, which ran for over ten minutes.

On two cores the unit tests and the install stay as they are (about 3.6 minutes), and the signoff stages, about 10 CPU minutes in this run, take about 5 to 6 minutes on two jobs, so the projection is about 11 minutes. The longest single run, the core bench at tt, sets no limit at that size.

The slowest unit tests are the ngspice checks of the sizing (`tests/test_sizing.py`, `tests/test_switch_sizing.py`, `tests/test_cascode_mirror.py`) and the crossing of the driver on its schematic (`tests/test_switch_driver.py`), each one run that loads the kit's models. The schematic runs of the four switch pairs at three corners (`tests/test_switch_pair.py`) came after this run and took 24 s together in the working tree.

The sizing run, `python -m kavit.sizing`, is not part of CI. It took 10 min 17 s wall and 15.1 CPU minutes on the tree of commit 63a0f9d, and 11 min 24 s wall and 16.4 CPU minutes with the mirror step on commit 95af8f9, with two ngspice runs at a time. With the current-factor term added to the unit's sigma it took 6 min 23 s wall and 13.7 CPU minutes on the working tree of commit 87680d0, with four runs at a time (`--jobs 4`). Its output is committed as `kavit/sizes.toml`.
