# CI budget

CI must end within 60 minutes on a 2-core machine. We keep 15 % slack, so the measured items may add up to at most 52 minutes. The budget column is the plan's share for each item; the measured column is wall clock on 2 cores.

## Measured

Run: `.ci/run` on a clean clone of main at 6865da7, under `taskset -c 0,1`, with an empty HOME and no `.venv`, on 2026-12-24. The tools were already on the machine, so nothing was installed through apt.

| item | budget | measured | notes |
|---|---|---|---|
| tools (apt where missing) | 4 min with the venv | 1 s | every tool present |
| venv (pip, pinned versions) | | 31 s | hdl21, sky130-hdl21, klayout, numpy, pytest |
| `make test` | 3 min | 47 s | 142 tests. The ngspice runs are the `sw3` truth tables and on-resistance check (6 s) and the two bbm tests that call `signoff sim`: the extracted cells at both row points (15 s with the build of the views) and the rule against drain currents on the schematic (10 s) |
| `make signoff`, build of views | | 1.9 s | six GDS and six schematics, from an empty build/ |
| `signoff run signoff/prims.toml` | 3 min | 41 s | drc 6 s, lvs 3 s, pex 3 s, spec 25 s (`arrayratio` and `sw3_levels` at tt, ss and ff, `bbm` at ff 3.63 V and two temperatures), faults 14 s (`no_break_before_make`: rebuild, extraction and two bbm runs) |
| `signoff run signoff/dac.toml` | 8 min for DRC, LVS and extraction | 0.5 s | no layout and no bench yet, every row pending |
| whole run | 52 min | 122 s | tools 1 s, venv 31 s, test 47 s, signoff 43 s |

The two `signoff run` figures, the build figure and the slowest tests were timed again in the same clone under `taskset -c 0,1`, after the whole run. Checks report their own seconds and may overlap, since signoff runs some of them side by side, so the step times are the figures that count.

## Not yet measured

These items do not exist yet, and their share of the budget is still the plan's estimate.

| item | budget |
|---|---|
| DAC drc, lvs and Magic RC extraction | 8 min |
| `linearity` (58 runs of 16 weight states) | 8 min |
| `majorcarry` (18 runs) | 7 min |
| `settling`, `bbm` on the DAC and `enob` | 3 min |
| faults | 14 min |
