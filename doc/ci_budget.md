# CI budget

CI must end within 60 minutes on a 2-core machine. We keep 15 % slack, so the measured items may add up to at most 52 minutes. The budget column is the plan's share for each item; the measured column is wall clock on 2 cores.

## Measured

Run: `.ci/run` on a clean clone of main at 685bb77, under `taskset -c 0,1`, with an empty HOME and no `.venv`, on 2026-12-26, with the rest of the machine idle but for a few short runs. The tools were already on the machine, so nothing was installed through apt. The step times are those that `.ci/run` printed, and the check times those that `signoff run` reported in the same run.

| item | budget | measured | notes |
|---|---|---|---|
| tools (apt where missing) | 2 min with the venv | 0 s | every tool present |
| venv (pip, pinned versions) | | 23 s | hdl21, sky130-hdl21, klayout, numpy, pytest |
| `make test` | 4 min | 241 s | 682 tests and seven listed misses, 238 s in pytest |
| prims: views, `make rings`, `make centroids`, `signoff run signoff/prims.toml` | 4 min | about 2.5 min | drc 7 s, lvs 7 s, pex 9 s, spec 63 s, faults 42 s |
| dac: drc, lvs and extraction | 2 min | 42 s | drc 11 s, lvs 7 s, pex 24 s |
| dac: `break_before_make`, `plate_excursion`, `plate_excursion_ss` (bench `bbm`) | 10 min with the fault | 1227 s | ff 3.63 V 0 and 85 degC side by side, then ss 2.97 V 85 degC alone |
| dac: faults | | 925 s | `no_break_before_make` at ff 0 and 85 degC one after the other (not caught, listed), `bridge_short_lvs` and `ring_open` |
| whole run | 52 min | 2526 s (42 min) | tools 0 s, venv 23 s, test 241 s, signoff 2262 s |

A second run at 5159a70, the same tree but for two mends of the reset deck that leave its text unchanged and a new deck test, ended rc 0 in 2627 s: venv 26 s, test 276 s (683 tests, 274 s in pytest), signoff 2325 s with the DAC's spec at 1245 s and its faults at 945 s. The test step therefore sits at its share in one run and 36 s over it in the other.

A run at 0e43455, with the SAR loop, the trim command, `make mc` and the `inverted_comparator` fault, ended rc 0 in 2607 s under the same conditions while other runs shared the machine's other cores: venv 32 s (matplotlib is new in the pins), test 286 s (774 tests and seven listed misses, 283 s in pytest), signoff 2289 s with the DAC's spec at 1209 s and its faults at 962 s. The faults stage now holds `inverted_comparator`, which was caught. The test step is 46 s over its share. A second run at c4e53e7, which takes trim_monotonic's increments from `bridge.increments` and adds three tests, ended rc 0 in 2512 s: venv 30 s, test 260 s (780 tests and seven listed misses, 257 s in pytest), signoff 2222 s with the DAC's spec at 1238 s and its faults at 871 s, `inverted_comparator` caught again. The test step is 20 s over its share there.

The run ends inside its 60 minutes but not inside the 35 that the reset bench's issue asked. The `bbm` rows and their fault take 36 min against a share of 10 (`crumbcap:ci:bbm_share`). The run before this change, at d78a2ca under `taskset -c 0,1`, took 894 s (venv 33 s, test 694 s, signoff 166 s).

## The tests

`make test` has a share of 4 minutes. At 140a9e4 it took 775 s and at d78a2ca 694 s, most of it in three fixtures that ran benches at full scale. Those benches now run as signoff rows on the extracted DAC, so the tests keep one point, a small DAC or a cached network, and every figure keeps one cross-check:

| test | before | now | where the full-scale check stands |
|---|---|---|---|
| `tests/test_reset.py` fixture | three points of the schematic, four end codes each, 303 s | the schematic at ff 3.63 V 0 degC with end code 101101110, and the same code on the flattened schematic beside it | `break_before_make`, `plate_excursion` and `plate_excursion_ss` on the extracted DAC at ff 0 and 85 degC and ss 85 degC, four end codes (bench `bbm`) |
| `tests/test_reset.py::test_smp_ok_delay_at_ss` | the schematic at ss | removed | the `bbm` bench at ss prints `smp_ok_ps` (66.7 ns on the extracted DAC), and fails its run when `smp_ok` leaves less than 5 ns of the span |
| `tests/test_reset.py::test_flattened_schematic_measures_alike` | its own run after the fixture, 50 s | a job of the fixture, beside the schematic run | |
| `tests/test_weights.py` fixture | four full-size runs side by side, 111 s | two full-size runs (the cached tt network with a mismatch sample twice, and the reversed trim bus) and a small DAC's network and AC runs, two at a time | the network against the AC transfer now runs on a DAC of 3 main, 2 sub and 3 trim bits at every code, within 2e-5 of the total; the reversed trim bus stays on the full schematic, because the small DAC's trim steps are too uneven for its 10 % bound |
| `tests/test_cli.py::test_commands_of_the_table_in_order` | the default DAC with its extraction, 87 s | the commands in order on 3 main, 2 sub and 2 trim bits, and the default DAC's sizing and bridge study with `signoff` hidden, in one fixture two at a time | the default layout's extraction is the `pex` item of `signoff run signoff/dac.toml` |
| `tests/test_cli.py::test_extract_only_stops_after_the_extraction` | 18 s | a job of the same fixture | |
| 38 other tests of `tests/test_cli.py` | a `python -m crumbcap` process each, about 1.2 s | `crumbcap.cli.main` in the test's process, 0.01 to 0.07 s; the `as_typed` tests and the fixture's jobs stay processes | |

The SAR loop brought four test files or parts of them, all but two lines on fixture weights with no simulation: `tests/test_sar.py` (29 tests, 0.4 s), `tests/test_linearity.py` (35 tests, 2.7 s, of which 0.9 s draws a plot), `tests/test_mc.py` (17 tests, about 4 s, most of it three `make mc` runs as typed), and in `tests/test_weights.py` the trim command and three `make mc` samples on the fixture's cached network (2 s). The two runs on netlists ride on fixtures that existed: `trim` joins the commands in order on the small DAC in `tests/test_cli.py`, and the fixture of `tests/test_weights.py` now has the weights command write the network cache that the test then reads back. The whole suite at 097bd16 took 265 s under `taskset -c 2,3` while other runs shared the machine, against 250 s at 926946c.

The plan's small DAC for the command test (2 main, 2 sub, 1 trim bit) has no layout, so the command test runs 3, 2 and 2 bits (`crumbcap:case:layout_sizes`).

`pytest --durations=15` of the whole suite at 926946c, under `taskset -c 0,1` with the rest of the machine idle: 683 passed and 7 xfailed in 250 s, against 238 s in the CI run at 685bb77. The suite sits at its share, with about 10 s between runs.

| test | time |
|---|---|
| `tests/test_reset.py` fixture (setup) | 51.6 s |
| `tests/test_cli.py` fixture `dac_runs` (setup) | 51.3 s |
| `tests/test_weights.py` fixture (setup) | 39.6 s |
| `tests/test_bbm.py::test_off_switches_read_off_in_settled_states_of_extracted_cells` | 14.5 s, and 3.4 s of setup |
| `tests/test_bbm.py::test_schematic_gap_matches_device_currents` | 12.6 s |
| `tests/test_pair_mirror.py::test_pair_sigma_against_pelgrom` | 8.6 s |
| `tests/test_arrayratio.py::test_extracted_array_matches_its_netlist_read_by_hand` (setup) | 6.0 s |
| `tests/test_overlap.py::test_unit_overlap_against_magic` (setup) | 4.1 s |
| `tests/test_pair_mirror.py::test_longer_source_on_one_half_reads_a_larger_offset` | 3.1 s |
| `tests/test_pair_mirror.py::test_mirror_sigma_against_pelgrom` | 2.8 s |
| `tests/test_sw3.py::test_ron_bench_matches_device_gds` | 2.6 s |
| `tests/test_sw3.py::test_driver_truth_table[n]` and `[p]` | 2.3 s each |
| `tests/test_pair_mirror.py::test_extracted_mirror_ratio_against_schematic[tt]` (setup) | 2.1 s |

## The extracted DAC

Magic's RC extraction takes 25 to 62 s inside `signoff run` on 2 cores. Its netlist holds 1,557 devices, 24,400 resistors and about 34,500 capacitors on about 8,300 nodes. `doc/simulation.md` gives what each kind of run costs on it, why the DAC's benches solve with KLU, take their weights from the capacitor network and merge the supply pieces, and how the reset bench took its start, solver and steps.

### Cost of each row of the DAC

Times are on one core of the session machine while other runs shared its 8 cores, so they are upper figures. Signoff runs two points of a row side by side on 2 cores, but the points of a fault one after the other.

| item | points | one point, one core | on 2 cores | share | status |
|---|---|---|---|---|---|
| `break_before_make`, `plate_excursion`, `plate_excursion_ss` (bench `bbm`) | ff 3.63 V 0 and 85 degC, ss 2.97 V 85 degC | 590 to 640 s of analysis (10,500 to 11,400 iterations) and about 45 s of reading the kit and the netlist | 1227 s in the CI run at 685bb77, two rounds | 10 min with the next line | measured; over its share |
| `no_break_before_make` | ff 3.63 V 0 and 85 degC | a rebuild, a re-extraction and two points of the bench, one after the other | 925 s for the faults stage with `bridge_short_lvs` and `ring_open` (CI run at 685bb77) | | measured; not caught (listed) |
| `linearity` rows `dnl`, `inl`, `subdac_step`, `trim_monotonic` | 18 | 23 to 32 s for the weights, pinned to one core at tt, ss and ff (walk, device run and solve), and 0.2 s for the SAR loop at the eight trim codes; `python -m crumbcap trim` on the extracted DAC at tt took 26 s in all at 097bd16 | about 4.5 min | 15 min with the next two lines | measured at tt; the bench is not built |
| `dnl_yield` | 40 samples at tt | about 0.65 s a sample on one core once the network is cached (`make mc N=200 JOBS=2` took 67 s at 097bd16), and 24 s to read the network | under 1 min | | measured in `make mc`; each of signoff's samples is a process of its own, so add its start |
| `dnl_fault_point`, `trim_monotonic_fault_point` with `msb_unit_removed`, `bridge_short_dnl`, `trim_bits_reversed` | 1 each | a re-extraction (25 to 62 s) and one point (about 25 s) | 3 faults, about 2.5 min | | projected from the extraction and the weight run |
| `bridge_short_lvs`, `ring_open` | | 17 s for both in `signoff run` (CI run at 79c82a2) | | in the DAC's 2 min | measured |
| `inverted_comparator` | | the SAR loop's test on fixture weights, on a clean copy and on the patched one: about 2 s each in the CI run at 0e43455 (8 s in a trial `signoff run --only faults` with this fault alone) | | in the DAC's faults | measured; caught |
| `majorcarry` | 18 | 18 carry states of both sides, each about as costly as a conversion run of the reset bench (about 230 accepted points and 1,100 iterations at trtol 0.5, 50 s) and 45 s of reading, so about 16 min | about 2.4 h | 11 min | projected from the reset bench; does not fit |
| `settling` | 1 | one MSB step, as the conversion run of one end code, about 2 min with the reading | 2 min | 4 min with `enob` and the fault | projected from the reset bench |
| `vcm_switch_narrow` | 1 | a rebuild, a re-extraction and one settling run, about 3.5 min | | | projected |
| `enob` | 18 | the loop on the weights, seconds once the weights exist | | | projected |

### What gives

- The reset bench takes 36 min of CI with its fault against the plan's 10 min (20.5 min for the rows, 15.4 min for the faults stage). Its truncation error, not its largest step, sets its cost: at trtol 1 it runs 20 % fewer iterations and misses the 20 ps step's excursion by 2.5 mV against the 2 mV allowed (`doc/simulation.md`). An iteration costs about 45 ms, most of it KLU factoring the 8,300-node matrix. The fault alone takes about 14 min and is not caught. The rows stay in CI, which then takes the time given above, and the overrun stands in `signoff/pending` (`crumbcap:ci:bbm_share`).
- `majorcarry` cannot run 18 transients of the extracted DAC in 11 min. A carry's state is a settled voltage, so it needs no truncation accuracy at its end. The plan for it is one run a point whose states are driven in one transient and held each only as long as the slowest carry takes to settle (11.7 ns at ss for the MSB step), at trtol 1 or looser where a comparison with trtol 0.5 at one point allows it, and the behavioural DNL cross-check at one carry. If it still does not fit, the row stays pending with its measured time.
- `settling` is one MSB step, about the cost of one conversion run, and fits its share.
- The linearity rows run on the network weights, one ngspice walk and one small device run a point, and fit their 15 min.

## Not yet measured

| item | budget |
|---|---|
| `linearity` as a command bench under signoff at 18 points and 40 samples | in the 15 min above |
| `majorcarry` (18 runs) | 11 min |
| `settling`, `enob` and the VCM-switch fault | 4 min |
