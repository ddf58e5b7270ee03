# CI budget

CI must end within 60 minutes on two cores. Each stage's time below was measured on a clean clone with an empty HOME, by `bash .ci/run` with CI=true on commit 8c5778c, on 2026-12-19, on an eight-core machine of this kind. The unit tests run in one process and every ngspice run is single-threaded, so the CPU minutes carry over to two cores. Signoff runs two jobs at a time.

| Stage | Runs | Measured | Plan |
|---|---|---|---|
| install (`make .venv/installed`: virtual environment, pip) | | 37 s wall | |
| build (GDS and LVS netlists) | 7 cells | under 10 s | 6 min with the unit tests |
| unit tests | 392 tests, 9 of them ngspice runs of 9 to 13 s | 112 s | |
| signoff lock | | not applicable in the clone, which has no lock beside it; 0 s in the working tree | |
| signoff drc | 7 cells | 12 s | 5 min for all cells |
| signoff lvs | 7 cells | 6 s | |
| signoff pex | 7 cells | 6 s | |
| unit and switch benches | 3 runs each (tt, ss, ff) | 5 s | |
| static, tone, sweep, ripple, settle benches | | not built yet | 85 min |
| faults: `guard_ring_gap` (copy, rebuild, ring check on the clean and the patched copy) | 1 | 39 s | 16 min for all faults |
| whole `.ci/run` | | 222 s wall, 262 s CPU | |

The unit array takes most of the drc, lvs and pex time, about 6 s of each. The slowest unit tests are the mismatch and operating-point checks of the sizing (`tests/test_sizing.py`, `tests/test_switch_sizing.py`) and the crossing of the driver on its schematic (`tests/test_switch_driver.py`), each one ngspice run that loads the kit's models.

The sizing run, `python -m kavit.sizing`, is not part of CI. It took 10 min 17 s wall and 15.1 CPU minutes on the tree of commit 63a0f9d, with two ngspice runs at a time and other work on the machine, and its output is committed as `kavit/sizes.toml`.
