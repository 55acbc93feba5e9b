# CI budget

CI must end within 60 minutes on a 2-core machine. We keep 15 % slack, so the measured items may add up to at most 52 minutes. The budget column is the plan's share for each item; the measured column is wall clock on 2 cores.

## Measured

Run: `.ci/run` on a clean clone of main at a5d03a1, under `taskset -c 0,1`, with an empty HOME and no `.venv`, on 2026-12-24. The tools were already on the machine, so nothing was installed through apt.

| item | budget | measured | notes |
|---|---|---|---|
| tools (apt where missing) | 4 min with the venv | 0 s | every tool present |
| venv (pip, pinned versions) | | 24 s | hdl21, sky130-hdl21, klayout, numpy, pytest |
| `make test` | 3 min | 30 s | 98 tests, 28.7 s in pytest, of which the `sw3` truth tables and on-resistance check are ngspice runs |
| `make signoff`, build of views | | 1.7 s | six GDS and six schematics, from an empty build/ |
| `signoff run signoff/prims.toml` | 3 min | 13.4 s | drc 5 s, lvs 2 s, pex 2 s, spec 13 s (`arrayratio` and `sw3_levels` at tt, ss and ff) on `unitarray`, `unitarray_7x8`, `mos_n`, `mos_p`, `sw3_msb` and `sw3_lsb` |
| `signoff run signoff/dac.toml` | 8 min for DRC, LVS and extraction | 0.6 s | no layout and no bench yet, every row pending |
| whole run | 52 min | 67 s | tools 0 s, venv 24 s, test 30 s, signoff 13 s |

The two `signoff run` figures and the build figure were timed again in the same clone with `/usr/bin/time` under `taskset -c 0,1`, after the whole run. Checks report their own seconds and may overlap, since signoff runs some of them side by side, so the step times are the figures that count.

## Not yet measured

These items do not exist yet, and their share of the budget is still the plan's estimate.

| item | budget |
|---|---|
| DAC drc, lvs and Magic RC extraction | 8 min |
| `linearity` (58 runs of 16 weight states) | 8 min |
| `majorcarry` (18 runs) | 7 min |
| `settling`, `bbm` and `enob` | 3 min |
| faults | 14 min |
