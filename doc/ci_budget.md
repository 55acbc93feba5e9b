# CI budget

CI must end within 60 minutes on a 2-core machine. We keep 15 % slack, so the measured items may add up to at most 52 minutes. The budget column is the plan's share for each item; the measured column is wall clock on 2 cores.

## Measured

Run: `.ci/run` on a clean clone of main at d2790d6, under `taskset -c 0,1`, with an empty HOME and no `.venv`, on 2026-12-25. The tools were already on the machine, so nothing was installed through apt. The test durations come from `pytest --durations=25` on the same tree under `taskset -c 0,1`.

| item | budget | measured | notes |
|---|---|---|---|
| tools (apt where missing) | 4 min with the venv | 0 s | every tool present |
| venv (pip, pinned versions) | | 44 s | hdl21, sky130-hdl21, klayout, numpy, pytest |
| `make test` | 3 min | 522 s | 417 tests and three listed misses. The reset bench on the schematic (`tests/test_reset.py`) takes 245 s: three points side by side, each four end codes of a conversion and a reset, about 116 s a point on one core. The `dac` command at ss, 85 degC, 2.97 V (`tests/test_cli.py`) takes 91 s and the weight run at tt (`tests/test_weights.py`) 64 s. The rest is as before: the `sw3` truth tables and on-resistance check, the `arrayratio` cases, the ideal bridge network, bbm on the extracted cells and against drain currents on the schematic, `arrayratio` on the extracted unit array, and the Magic probes of `tests/test_overlap.py` and `tests/test_guardring.py`. The step is now almost three times its share |
| `make signoff`: build of views, `make rings`, `signoff run signoff/prims.toml` and `signoff/dac.toml` | 3 min for prims, 8 min for DAC drc, lvs and extraction | 90 s | not timed apart. prims reported drc 11 s, lvs 9 s, pex 9 s (eleven cells), spec 46 s and faults 38 s. dac.toml checks only that `cells/dac.spice` is rebuilt; it has no layout and no bench yet, and every row is pending |
| whole run | 52 min | 656 s | tools 0 s, venv 44 s, test 522 s, signoff 90 s |

The weight run has grown with the DAC's logic. The same command on the committed netlist took 34 s at dc4e2a0 (one break-before-make sequence a cell), 47 s at b54308f (the release tree) and 65 s on this one (the timer, the holds and the two-step Y reset), each on a core of its own while other runs went on beside it. KLU in place of ngspice's default solver made no difference. The `dac` command runs the same 16 states, so it grew alike. Together with the reset bench this puts the tests 5.7 minutes over their share, which the items below must absorb. Today's shares add up to 50 minutes, so 55.7 minutes would pass the 52 we allow. The first extracted DAC will show whether linearity and the faults fit, and if they do not, the weight deck's operating point is the first place to look.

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

One run of `crumbcap/analysis/weights.py` with its 16 states took 20 to 27 s on the schematic at c3b6924 with nothing else running, about half of it (12 of 24 s in one timing) ngspice reading the models and expanding the kit's devices before the first state. With the reset's logic it now takes 65 s. At that rate the 58 runs of `linearity` would take about 31 minutes on 2 cores, far over the plan's 8, before the extracted netlist's wiring is counted. The weight deck must therefore get faster before `linearity` lands, and the share will be set from the extracted DAC's own run.
