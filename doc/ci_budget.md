# CI budget

CI must end within 60 minutes on a 2-core machine. We keep 15 % slack, so the measured items may add up to at most 52 minutes. The budget column is the plan's share for each item; the measured column is wall clock on 2 cores.

## Measured

Run: `.ci/run` on a clean clone of main at 79c82a2, under `taskset -c 6,7`, with an empty HOME and no `.venv`, on 2026-12-25, while six reset runs of `doc/simulation.md` used other cores of the machine. The tools were already on the machine, so nothing was installed through apt. The step times are those that `.ci/run` printed, and the check times those that `signoff run` reported in the same run. Checks report their own seconds and may overlap, since signoff runs some of them side by side, so the step times are the figures that count. The run before this issue's change, at cc244ad under `taskset -c 0,1`, took 1236 s (venv 50 s, test 944 s, signoff 242 s).

| item | budget | measured | notes |
|---|---|---|---|
| tools (apt where missing) | 4 min with the venv | 0 s | every tool present |
| venv (pip, pinned versions) | | 26 s | hdl21, sky130-hdl21, klayout, numpy, pytest |
| `make test` | 3 min | 714 s | 687 tests and seven listed misses |
| `make signoff`: views, `make rings`, `make centroids`, `signoff run` on both configurations | 3 min for prims, 8 min for DAC drc, lvs and extraction | 169 s | prims: drc 7 s, lvs 8 s, pex 10 s, spec 70 s, faults 48 s. dac: drc 13 s, lvs 9 s, pex 28 s (Magic's RC extraction of the whole DAC), faults 17 s (bridge_short_lvs and ring_open). The DAC has no bench in `signoff/dac.toml` yet |
| whole run | 52 min | 909 s | tools 0 s, venv 26 s, test 714 s, signoff 169 s |

The test step ran 714 s against 944 s at cc244ad; the two runs shared the machine differently, so the difference is not a measure of this change. `tests/test_weights.py` now runs four schematic runs side by side (the network solve, the AC transfer, a copy with the trim bus reversed and a mismatch sample), each about 35 s on one core, and the new files (`test_network.py`, `test_merge.py`, `test_mimdraw.py`, `test_msbstep.py`, `test_samples.py`, `test_walk.py`) take under 5 s together. `tests/test_cli.py::test_commands_of_the_table_in_order` now runs the walk on the schematic and on the extracted DAC in place of the AC run.

The matched pair and the mirror added 36 s to the primitives' spec (their four rows: 3 corners and 40 samples each, 86 small runs) and the `pair_pattern_aabb` fault to their faults, which rebuilds the views and runs `make centroids`. Their tests (`tests/test_pair_mirror.py`, `tests/test_matching.py`, `tests/test_centroid.py`) took 38 s on one core alone at 762790e; the slowest is the pair's sigma test, 13 s for 40 copies of the schematic in four runs. The earlier run at 15033ef took 1410 s (test 1115 s, signoff 241 s), so the test step's time moves by a few minutes between runs on this machine.

The test step is 8.9 minutes over its share. Per-test times were not taken in these runs. `pytest --durations=20` on the tree at 2a26a13, under `taskset -c 2,3` while other runs went on beside it, gave these for the slow tests, before the reset bench gained its sample and its flat-netlist run:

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

Magic's RC extraction takes 62 s inside `signoff run` on 2 cores and 48 to 55 s through `signoff extract` on one core. Its netlist holds 1,557 devices, 24,382 resistors and 34,454 capacitors on about 8,300 nodes. `doc/simulation.md` gives what each kind of run costs on it and why the DAC's benches now solve with KLU, take their weights from the capacitor network, and may merge the supply pieces. Before that, ngspice 45 took 11.7 min for one operating point with its default solver, the AC weight run was stopped after 55 min unfinished, and the reset bench at ff 3.63 V 0 degC was stopped after 84 min with no code finished.

### Cost of each row of the DAC

Times are on one core, measured on the session machine while other runs shared its 8 cores, so they are upper figures; "2 cores" halves a row whose points run side by side. A projection names the runs it scales.

| item | points | one point, one core | on 2 cores | share | status |
|---|---|---|---|---|---|
| `linearity` rows `dnl`, `inl`, `subdac_step`, `trim_monotonic` | 18 | 23 to 32 s for the weights, pinned to one core at tt, ss and ff (walk, device run and solve), plus the SAR loop and trim search (not built) | about 4.5 min for the weights | 15 min with the next two lines | weights measured, loop projected |
| `dnl_yield` | 40 samples at tt | 1.8 s a sample once the network is cached, 23 s for the first (measured) | under 1 min | | measured |
| `dnl_fault_point`, `trim_monotonic_fault_point` with `msb_unit_removed`, `bridge_short_dnl`, `trim_bits_reversed` | 1 each | a re-extraction (62 s) and one point (about 25 s) | 3 faults, about 2.5 min | | projected from the extraction and the weight run |
| `break_before_make` and `plate_excursion` (reset bench) | ff 0 and 85 degC, ss 85 degC, 4 end codes each | about 71 min an end code at ff 3.63 V 0 degC on the merged netlist with Sparse 1.3, so about 4.7 h a point; more than 150 min a code on the whole netlist (unfinished) | about 7 h for three points | 10 min | measured; does not fit |
| `no_break_before_make` | 2 | as one point of the reset bench, with a re-extraction | | | projected |
| `bridge_short_lvs`, `ring_open` | | 17 s for both in `signoff run` (CI run at 79c82a2) | | in the DAC's 2 min | measured |
| `inverted_comparator` | | a unit test of the SAR loop on fixture weights, seconds | | | projected |
| `majorcarry` | 18 | about 7 min: 18 carry states held 15 ns each, 270 ns of transient at the 0.2 ns print step (28.5 s for 20 ns on the merged netlist at review) and 30 s of reading the kit | 63 min | 11 min | projected; does not fit at this step |
| `settling` | 1 | about 1.5 min: 30 ns at a 0.2 ns step and 170 ns at a 5 ns step to reach the value 200 ns later | 1.5 min | 4 min with `enob` and the fault | projected from the MSB step runs |
| `vcm_switch_narrow` | 1 | a re-extraction and one settling run, about 2.5 min | | | projected |
| `enob` | 18 | the loop on the weights, seconds once the weights exist | | | projected |

What gives if these do not fit:

- `majorcarry` at 63 min does not fit its 11. A settled voltage needs no fine step after each state has settled, so the print and maximum steps will be set by measurement, and each state held only as long as the slowest carry takes to settle (the MSB step settles to 0.5 LSB in 11.7 ns at ss). If that is still over its share, the row stays pending with its measured time.
- The reset bench is the largest cost today. Its runs take a largest step of 200 ps with trtol = 1, and each end code runs a 21 ns conversion before the 71 ns of reset and sample that it measures. On the C-only extraction one point of four codes took 383 s, so the RC netlist's 8,300 nodes cost more than 40 times as much, and a 1 ns largest step alone did not help (a code stopped unfinished after 53 min). Before it joins CI, its print and maximum steps must be set by measurement, each end code must start from its settled state, and its solver chosen on the merged RC netlist by a timed run of each. Until then `break_before_make` and `plate_excursion` stay pending with these times.

## Not yet measured

| item | budget |
|---|---|
| `linearity` SAR loop and trim search at 18 points and 40 samples | in the 15 min above |
| `majorcarry` (18 runs) | 11 min |
| `settling`, `enob` and the VCM-switch fault | 4 min |
