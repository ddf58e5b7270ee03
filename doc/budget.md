# CI budget

CI must end within 60 minutes on two cores. Each stage's time below was measured on a clean clone with an empty HOME, by `bash .ci/run` with CI=true on commit 36e2c66, on 2026-12-19, on an eight-core machine of this kind. The unit tests run in one process and every ngspice run is single-threaded, so the CPU minutes carry over to two cores. Signoff runs two jobs at a time.

| Stage | Runs | Measured | Plan |
|---|---|---|---|
| install (`make .venv/installed`: virtual environment, pip) | | 30 s wall | |
| build (GDS and LVS netlists) | 6 cells | under 5 s | 6 min with the unit tests |
| unit tests | 255 tests, 9 of them ngspice runs of 9 to 13 s | 92 s | |
| signoff lock | | not applicable in the clone, which has no lock beside it; 0 s in the working tree | |
| signoff drc | 6 cells | 8 s | 5 min for all cells |
| signoff lvs | 6 cells | 1 s | |
| signoff pex | 6 cells | 1 s | |
| unit bench, `kavit_unit_source` | 3 runs (tt, ss, ff) | 5 s for both benches | |
| switch bench, `kavit_switch_driver` and `kavit_switch_pair_w8` | 3 runs (tt, ss, ff), 38 ns transient | | |
| static, tone, sweep, ripple, settle benches | | not built yet | 85 min |
| faults | | none listed yet | 16 min |
| whole `.ci/run` | | 135 s wall, 148 s CPU | |

The slowest unit tests are the mismatch and operating-point checks of the sizing (`tests/test_sizing.py`, `tests/test_switch_sizing.py`) and the crossing of the driver on its schematic (`tests/test_switch_driver.py`), each one ngspice run that loads the kit's models.

The sizing run, `python -m kavit.sizing`, is not part of CI. It took 8 min 2 s wall and 11.8 CPU minutes on commit 6767b7c, with two ngspice runs at a time, and its output is committed as `kavit/sizes.toml`.
