# CI budget

CI must end within 60 minutes on two cores. Each stage's time below was measured on a clean clone with an empty HOME, by `bash .ci/run` with CI=true on commit 812ae98, on 2026-12-19, on an eight-core machine of this kind. Every ngspice run is single-threaded, so the CPU minutes carry over to two cores.

| Stage | Runs | Measured | Plan |
|---|---|---|---|
| install (virtual environment, pip) | | 41 s wall | |
| build (`kavit_unit_source` GDS and LVS netlist) | 1 cell | 1 s | 6 min with the unit tests |
| unit tests | 55 tests, 4 of them ngspice runs of 9 to 11 s | 49 s | |
| signoff lock | | 0 s in the working tree (the clone had no lock beside it, so signoff marked it not applicable) | |
| signoff drc, `kavit_unit_source` | 1 cell | 8 s | 5 min for all cells |
| signoff lvs, `kavit_unit_source` | 1 cell | 1 s | |
| signoff pex, `kavit_unit_source` | 1 cell | 1 s | |
| unit bench, `kavit_unit_source` | 3 runs (tt, ss, ff) | 2 s | |
| static, tone, sweep, ripple, settle benches | | not built yet | 85 min |
| faults | | none listed yet | 16 min |
| whole `.ci/run` | | 101 s wall, 99 s CPU | |

The sizing run, `python -m kavit.sizing`, is not part of CI. It took 3 min 49 s wall and 4.1 CPU minutes on commit b539b09, with two ngspice runs at a time, and its output is committed as `kavit/sizes.toml`.
