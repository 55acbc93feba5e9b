# CI budget

CI must end within 60 minutes on a 2-core machine. We keep 15 % slack, so the measured items may add up to at most 52 minutes. The budget column is the plan's share for each item; the measured column is wall clock on 2 cores.

## Measured

Run: `.ci/run` on a clean clone of main at c3b6924, under `taskset -c 0,1`, with an empty HOME and no `.venv`, on 2026-12-25. The tools were already on the machine, so nothing was installed through apt.

| item | budget | measured | notes |
|---|---|---|---|
| tools (apt where missing) | 4 min with the venv | 0 s | every tool present |
| venv (pip, pinned versions) | | 25 s | hdl21, sky130-hdl21, klayout, numpy, pytest |
| `make test` | 3 min | 180 s | 379 tests and four listed misses. The ngspice runs are the `sw3` truth tables and on-resistance check, the `arrayratio` cases, the ideal bridge network, and the tests that call `signoff sim`: bbm on the extracted cells at both row points, the bbm rule against drain currents on the schematic, and `arrayratio` on the extracted unit array at tt. The DAC's schematic adds three: one weight run at tt (`tests/test_weights.py`, about 20 s), the `dac` command at ss, 85 degC, 2.97 V (`tests/test_cli.py`, about 28 s), and two transients side by side (`tests/test_smp_ok.py`, about 45 s on 2 cores). Magic runs in `tests/test_overlap.py` (three probe squares, `signoff extract` of `mim_unit` and `mim_trim`) and in `tests/test_guardring.py` (two extractions with `extract unique`, under a second each). The step now uses its whole share of the plan |
| `make signoff`: build of views, `make rings`, `signoff run signoff/prims.toml` and `signoff/dac.toml` | 3 min for prims, 8 min for DAC drc, lvs and extraction | 45 s | not timed apart. prims reported drc 5 s, lvs 4 s, pex 4 s (eleven cells), spec 21 s (`arrayratio` with five rows and `sw3_levels` at tt, ss and ff, `bbm` at ff 3.63 V and two temperatures, and the `rings` bench that signoff refuses) and faults 21 s (`no_break_before_make`: rebuild, extraction and two bbm runs; `bridge_full_pad`: rebuild, extraction and three `arrayratio` runs; `ring_open`: rebuild and `make rings`). dac.toml checks only that `cells/dac.spice` is rebuilt; it has no layout and no bench yet, and every row is pending |
| whole run | 52 min | 250 s | tools 0 s, venv 25 s, test 180 s, signoff 45 s |

The step times are those that `.ci/run` printed, and the check times those that `signoff run` reported in the same run. Checks report their own seconds and may overlap, since signoff runs some of them side by side, so the step times are the figures that count.

## Not yet measured

These items do not exist yet, and their share of the budget is still the plan's estimate.

| item | budget |
|---|---|
| DAC drc, lvs and Magic RC extraction | 8 min |
| `linearity` (58 runs of 16 weight states) | 8 min |
| `majorcarry` (18 runs) | 7 min |
| `settling`, `bbm` on the DAC and `enob` | 3 min |
| faults | 14 min |

One run of `crumbcap/analysis/weights.py` with its 16 states takes 20 to 27 s on the schematic with nothing else running. About half of it (12 of 24 s in one timing) is ngspice reading the models and expanding the kit's devices before the first state. At that rate the 58 runs of `linearity` take 10 to 13 minutes on 2 cores, over the plan's 8, before the extracted netlist's wiring is counted. The share will be set from the extracted DAC's own run.
