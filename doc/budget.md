# CI budget

CI must end within 60 minutes on two cores. Each stage's time below was measured on a clean clone with an empty HOME, by `bash .ci/run` with CI=true on commit 95af8f9, on 2026-12-20, on an eight-core machine of this kind, while a sizing run used two more cores. The unit tests run in one process and every ngspice run is single-threaded, so the CPU minutes carry over to two cores. Signoff runs two jobs at a time.

| Stage | Runs | Measured | Plan |
|---|---|---|---|
| install (`make .venv/installed`: virtual environment, pip) | | 47 s wall | |
| build (GDS and LVS netlists) | 8 cells | under 15 s | 6 min with the unit tests |
| unit tests | 450 tests, about 20 of them ngspice runs of 5 to 13 s | 206 s | |
| signoff lock | | not applicable in the clone, which has no lock beside it; 0 s in the working tree | |
| signoff drc | 8 cells | 22 s | 5 min for all cells |
| signoff lvs | 8 cells | 12 s | |
| signoff pex | 8 cells | 12 s | |
| unit, switch and bias benches | 3 runs each (tt, ss, ff) | 17 s | |
| static, tone, sweep, ripple, settle benches | | not built yet | 85 min |
| faults: `guard_ring_gap` (copy, rebuild, ring check on the clean and the patched copy) | 1 | 58 s | 16 min for all faults |
| whole `.ci/run` | | 361 s wall, 470 s CPU | |

The unit array takes most of the drc, lvs and pex time. The slowest unit tests are the ngspice checks of the sizing (`tests/test_sizing.py`, `tests/test_switch_sizing.py`, `tests/test_cascode_mirror.py`) and the crossing of the driver on its schematic (`tests/test_switch_driver.py`), each one run that loads the kit's models. The clean run of commit 8c5778c, without other work on the machine and before the mirror, took 222 s wall.

The sizing run, `python -m kavit.sizing`, is not part of CI. It took 10 min 17 s wall and 15.1 CPU minutes on the tree of commit 63a0f9d, and 11 min 24 s wall and 16.4 CPU minutes with the mirror step on commit 95af8f9, with two ngspice runs at a time. Its output is committed as `kavit/sizes.toml`.
