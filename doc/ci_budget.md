# CI budget

CI must end within 60 minutes on a 2-core machine. We keep 15 % slack, so the measured items may add up to at most 52 minutes. The budget column is the plan's share for each item; the measured column is wall clock on 2 cores.

## Measured

Run: `.ci/run` on a clean clone of main at df84a17, under `taskset -c 0,1`, with an empty HOME and no `.venv`, on 2026-12-24. The tools were already on the machine, so nothing was installed through apt.

| item | budget | measured | notes |
|---|---|---|---|
| tools (apt where missing) | 4 min with the venv | 0 s | every tool present |
| venv (pip, pinned versions) | | 27 s | hdl21, sky130-hdl21, klayout, numpy, pytest |
| `make test` | 3 min | 18 s | 71 tests, 17.6 s in pytest |
| `make signoff`, build of views | | 3.4 s | two GDS and two schematics, from an empty build/ |
| `signoff run signoff/prims.toml` | 3 min | 7.7 s | drc 6 s, lvs 1 s, pex 1 s, spec 6 s (`arrayratio` at tt, ss and ff), `unitarray` and `unitarray_7x8` |
| `signoff run signoff/dac.toml` | 8 min for DRC, LVS and extraction | 0.6 s | no layout and no bench yet, every row pending |
| whole run | 52 min | 56 s | tools 0 s, venv 27 s, test 18 s, signoff 11 s |

The two `signoff run` figures, the seconds of their checks and the build figure come from an earlier clone at 58692fb, which held the same cells and configurations, timed with `/usr/bin/time` under `taskset -c 0,1`. Checks report their own seconds and may overlap, since signoff runs some of them side by side, so the step times are the figures that count.

## Not yet measured

These items do not exist yet, and their share of the budget is still the plan's estimate.

| item | budget |
|---|---|
| DAC drc, lvs and Magic RC extraction | 8 min |
| `linearity` (58 runs of 16 weight states) | 8 min |
| `majorcarry` (18 runs) | 7 min |
| `settling`, `bbm` and `enob` | 3 min |
| faults | 14 min |
