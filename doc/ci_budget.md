# CI budget

CI must end within 60 minutes on a 2-core machine. We keep 15 % slack, so the measured items may add up to at most 52 minutes. The budget column is the plan's share for each item; the measured column is wall clock on 2 cores.

## Measured

Run: `.ci/run` on a clean clone of main at cc244ad, under `taskset -c 0,1`, with an empty HOME and no `.venv`, on 2026-12-25. The tools were already on the machine, so nothing was installed through apt. The step times are those that `.ci/run` printed, and the check times those that `signoff run` reported in the same run. Checks report their own seconds and may overlap, since signoff runs some of them side by side, so the step times are the figures that count.

| item | budget | measured | notes |
|---|---|---|---|
| tools (apt where missing) | 4 min with the venv | 0 s | every tool present |
| venv (pip, pinned versions) | | 50 s | hdl21, sky130-hdl21, klayout, numpy, pytest |
| `make test` | 3 min | 944 s | 589 tests and six listed misses; see below |
| `make signoff`: views, `make rings`, `make centroids`, `signoff run` on both configurations | 3 min for prims, 8 min for DAC drc, lvs and extraction | 242 s | prims: drc 11 s, lvs 12 s, pex 15 s, spec 103 s, faults 64 s. dac: drc 9 s, lvs 18 s, pex 42 s (Magic's RC extraction of the whole DAC), faults 24 s (bridge_short_lvs and ring_open). The DAC has no bench in `signoff/dac.toml` yet |
| whole run | 52 min | 1236 s | tools 0 s, venv 50 s, test 944 s, signoff 242 s |

The matched pair and the mirror added 36 s to the primitives' spec (their four rows: 3 corners and 40 samples each, 86 small runs) and the `pair_pattern_aabb` fault to their faults, which rebuilds the views and runs `make centroids`. Their tests (`tests/test_pair_mirror.py`, `tests/test_matching.py`, `tests/test_centroid.py`) took 38 s on one core alone at 762790e; the slowest is the pair's sigma test, 13 s for 40 copies of the schematic in four runs. The earlier run at 15033ef took 1410 s (test 1115 s, signoff 241 s), so the test step's time moves by a few minutes between runs on this machine.

The test step is 12.7 minutes over its share. Per-test times were not taken in this run. `pytest --durations=20` on the tree at 2a26a13, under `taskset -c 2,3` while other runs went on beside it, gave these for the slow tests, before the reset bench gained its sample and its flat-netlist run:

| test | time | what it runs |
|---|---|---|
| `tests/test_reset.py` fixture | 360 s | three points of the reset bench side by side, four end codes each. Each point now takes 229 to 266 s alone on one core with the sample (`doc/dac.md`), so the fixture takes longer at 15033ef |
| `tests/test_cli.py::test_commands_of_the_table_in_order` | 206 s | the architecture's commands in order: the `dac` command draws the layout, runs `signoff extract` on it and runs the schematic's weights |
| `tests/test_weights.py` fixture | 86 s | the weight run at tt on the schematic |
| `tests/test_cli.py::test_extract_only_stops_after_the_extraction` | 47 s | `dac --extract-only` on 3 main, 2 sub and 2 trim bits |
| `tests/test_bbm.py` | 56 s | bbm on the extracted `sw3` cells and against drain currents |
| `tests/test_layout.py` | 15 s | the DAC drawn at two sizes, its devices and labels |

The reset bench on a flattened copy of the schematic, which checks that the bench reads flat names, took 91 s when it was written.

## The extracted DAC

Magic's RC extraction takes 62 s inside `signoff run` on 2 cores and 48 to 55 s through `signoff extract` on one core. Its netlist holds 1,557 devices, 24,396 resistors and 34,493 capacitors on about 8,300 nodes, and vdd and vss carry resistors of 1e7 to 4e12 ohm. ngspice 45 simulates it very slowly, so no bench of the DAC runs on it in CI yet:

| run on the RC netlist, one core | time |
|---|---|
| operating point of the weight deck | 11.7 min (10.4 min of CPU); 64 s on the schematic, 79 s on the C-only extraction |
| `crumbcap/analysis/weights.py`, 16 states | stopped after 55 min unfinished; 65 s on the schematic |
| `crumbcap/analysis/reset.py` at ff 3.63 V 0 degC | stopped after 84 min with no code finished; 383 s on the C-only extraction, 256 s on the schematic |

On Magic's C-only extraction of the same layout (`parasitics = "c"`, 13.6 s to extract, 9,203 capacitors) the reset bench took 383, 541 and 614 s at its three points on one core, about twice the schematic's, because the extracted reset is slower and ss needs a 100 ns span. The rows that the plan gives 8 minutes (`linearity`, 58 weight runs) and 3 minutes (`settling`, `bbm`, `enob`) therefore cannot run on signoff's RC netlist at this speed. The next issue that brings a bench to the extracted DAC has to make that netlist simulate in minutes, or these rows stay pending.

## Not yet measured

| item | budget |
|---|---|
| `linearity` (58 runs of 16 weight states) | 8 min |
| `majorcarry` (18 runs) | 7 min |
| `settling`, `bbm` on the DAC and `enob` | 3 min |
| faults on the DAC's rows | 14 min |

Today's measured items and these shares add up to 52.6 minutes, 0.6 minutes over the 52 we allow, and the tests alone take 15.7 minutes of it.
