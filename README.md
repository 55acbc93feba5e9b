# crumbcap

SKY130 layout primitives (MIM unit arrays and trim capacitors, 3.3 V devices, matched pairs, current mirrors and guard rings) and a trimmable 10-bit split-capacitor DAC built from them, the first block of a 3.3 V SAR ADC. The DAC, `Dac3Level`, is drawn whole and passes drc, lvs and extraction; its benches on the extracted netlist are being built. The plan is in the team's architecture note; the project's own review table is `doc/design_review.rst`.

## Getting started

    make signoff    # builds every view from source and signs it off
    make test       # the unit tests

Both create `.venv` on first use, with the pinned versions of `pyproject.toml` (Python 3.11).

## Tools the project needs

| tool | for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches and the specification rows |
| ngspice, Magic, Netgen, KLayout | called by `signoff` and by the project's own benches |
| the sky130A kit under `$PDK_ROOT` | models, rules and device layers |

`make signoff` runs `make rings` (the ring check, which stands in for the `ring_closed` row that signoff cannot run) and `make centroids` (the common-centroid check of the pair and the mirror), then `signoff run` on `signoff/prims.toml` (the primitives) and on `signoff/dac.toml` (the DAC against its locked limits in `signoff/dac.limits.toml`), then prints `signoff/pending`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which holds a row for every figure not yet met and every row, cell, view and fault not yet built. No release is cut while it holds a row.

## Commands

| command | result |
|---|---|
| `python -m crumbcap prim mimarray --rows 6 --cols 8 --dummies 1 --centroid --out build/gds/unitarray.gds` | one side of the DAC (groups of `crumbcap/dac/array.py`, bridge included) as a common-centroid array of `cap_mim_m3_1` units, with its SPICE netlist beside the GDS; prints unit size, group map and area |
| `python -m crumbcap prim guardring --around build/gds/unitarray.gds --kind psub` | a new top cell holding the old one inside a closed p+ tap ring on vss (`--kind nwell`: an n+ ring in its own n-well on vdd), joined to the contents' net of that name on met1, written to `build/gds/unitarray_psub.gds` with its netlist beside it unless `--out` names another path; prints the ring's outline and area |
| `python -m crumbcap prim pair --kind n [--w 8 --l 0.75 --fingers 16 --pattern ABBA/BAAB] [--out build/gds/matchedpair_n.gds]` | a matched pair of `nfet_g5v0d10v5` (`--kind p`: `pfet_g5v0d10v5`) on a common centroid, `--fingers` a side, in a psub ring on vss (p: an nwell ring on vdd), with its netlist beside the GDS; prints the pattern, the gate area, the offset sigma that the kit's mismatch gives and the area |
| `python -m crumbcap prim mirror --kind p --ratio 4 [--w 5 --l 5 --fingers 2] [--out build/gds/mirror_p.gds]` | a 1:ratio current mirror with `--fingers` reference fingers at the centre of one row and the output fingers on both sides, in a guard ring of its kind, with its netlist beside the GDS; prints the pattern and the area |
| `python -m crumbcap.checks.centroid build/gds/matchedpair_n.gds build/gds/mirror_p.gds` | the gate-area centroids of each pair's halves (gates on ga and gb) and of each mirror's reference and output (drains on ref and out), read from the GDS, then `centroid_offset_nm` and `centroid_ok`; `make centroids` runs it on the library's pair and mirror and fails when two centroids lie more than 5 nm apart |
| `python -m crumbcap.checks.rings build/gds/guardring_psub.gds [more.gds]` | every guard ring of the layouts, closed or open and why, then `rings_found`, `ring_closed` and `ring_gap_um`; `make rings` runs it on the library's ring cells, the pair, the mirror and the DAC, and fails unless every ring is closed |
| `python -m crumbcap dac --main 5 --sub 4 --trim 3 --corner ss --temp 85 --vdd 2.97` | `Dac3Level` from one parameter set at one point of the table (tt, ss or ff, 2.97 to 3.63 V, 0 to 85 degC): the sizing, the layout and its extraction by `signoff extract` into `build/extract/dac_tt.spice`, the bridge study, and the weights of the schematic and of the extracted DAC side by side, with the netlist and runs under `build/dac/ss_85C_2.97V/`. `--extract-only` stops after the extraction. The transient benches of the extracted DAC are not built yet |
| `make extract` | the layout and extraction step of `dac` alone, for the default DAC |
| `make mc N=200 [NETLIST=cells/dac.spice] [JOBS=4]` | the linearity of the extracted DAC (or NETLIST) at tt, 27 degC, 3.3 V over N mismatch samples, seeds 100001 and up: the MIMs drawn in numpy on the tt network, each sample searching its own trim code. Writes the yield against 0.5 LSB, the worst DNL and INL and the histogram of chosen codes to `build/mc/summary.md`, and every sample's figures to `build/mc/samples.csv`. N missing, 0 or not a number exits 2 |
| `python -m crumbcap trim build/extract/dac_tt.spice [--corner ss --temp 85 --vdd 2.97] [--plot]` | the weights of a DAC netlist (extracted, or `cells/dac.spice`) from its capacitor network, then the SAR loop by code density at every trim code: prints the step error, worst DNL and worst INL by code, the chosen code (least worst DNL, preferring codes that meet both the DNL and the step limits), DNL and INL untrimmed and trimmed, and the linearity figures at the chosen code (`doc/linearity.md`). `--plot` draws DNL and INL by code into `build/trim/`. A missing file exits 2 and names the `dac` command that makes it; a netlist that is not the DAC and a point outside the table exit 2 |
| `python -m crumbcap.dac.bridge` | the bridge study at the three MIM corners: Cb* from the node equations of X and Y, the step error at each trim code, the best code and its spread over 4 sigma of mismatch, and the series-bridge alternative (`doc/bridge_study.md`); exits 1 when a best code leaves 1 to 6 |
| `python -m crumbcap.analysis.weights [--netlist build/extract/dac_tt.spice] [--corner ss --temp 85 --vdd 2.97]` | each bit's weight on both sides of a DAC netlist (default `cells/dac.spice`) at every trim code, from its capacitor network: a dc walk through the states in one ngspice run reads which switches conduct, and numpy solves X and Y (`doc/simulation.md`). Prints the weights, the step error at every trim code, the best code and the X-Y MIM coupling at each code. `--method ac` runs the AC transfer of the same states instead, `--method both` runs the two and prints their agreement, `--seed N` is a mismatch sample (the MIMs of the tt network drawn in numpy), `--solver default` drops KLU for comparison runs. Under a signoff command bench it measures `$SIGNOFF_NETLIST`, and a sample when `$SIGNOFF_SEED` is set |
| `python -m crumbcap.analysis.msbstep --netlist build/extract/dac_tt.spice --out build/msbstep [--supplies merged] [--solver default]` | one MSB step of the DAC at a point (default ss, 85 degC, 2.97 V): X of both sides 18 ns after the edge, the time to 0.5 LSB and the time of the step's middle, with ngspice's own timing; the comparison runs of `doc/simulation.md` |
| `python -m crumbcap.analysis.reset --point ss_85C_2.97V [--netlist build/extract/dac_tt.spice --supplies merged]` | the DAC from four end-of-conversion codes at one of ff_0C_3.63V, ff_85C_3.63V and ss_85C_2.97V. Each code converts from sampling, then resets from the settled end of its conversion and samples the opposite full scale at `smp_ok` through the bench's own switch. Prints the furthest any bottom plate goes outside VSS to VDD, the least break-before-make gap of any cell in both directions, the time of each phase and `smp_ok` (`doc/dac.md`). It reads the schematic or an extracted netlist (`--supplies merged` joins the pieces of vdd and vss first). `--codes`, `--step`, `--trtol`, `--span`, `--solver sparse` and `--start conversion` (the first form, which converts again before each reset) are for comparison runs. `--signoff` measures `$SIGNOFF_NETLIST` as the `bbm` bench of `signoff/dac.toml`. Exits 1 when the run or its waveforms fail |
| `python -m crumbcap.analysis.sampling --point ff_0C_3.63V` | the bench's sampling switch against the parallel main s0 switches at VCM (0.7 of their resistance) |
| `python -m crumbcap cells --out build/cells` | the schematics that sign-off reads; `make cells` copies them to `cells/` |
| `python -m crumbcap.analysis.mimdraw` | the sigma of a unit MIM over 200 mismatch samples three ways: the kit's formula, the numpy draw that the weight samples use, and ngspice's own draw |
| `python -m crumbcap.dac.sizing` | the three lower bounds on the unit capacitor at the kit's nominal, cap-high and cap-low MIM parameters, with the chosen unit and the smallest trim increment |
| `python -m crumbcap.analysis.overlap build/gds/unitarray.gds` | every MIM of a layout with its nets, and the met4 coupling that Magic adds between its plates inside and around the capm |

Bad input gives one line on stderr and exit status 2, and leaves existing files as they were.

## From Python

Each generator takes one frozen parameter dataclass; `.module()` gives the Hdl21 module and `.cell(layout)` the `klayout.db` cell, and both read only that dataclass.

| class | parameters | file |
|---|---|---|
| `MimUnitArray` | `MimArrayParams` (rows, cols, dummies, centroid, unit side, groups) | `crumbcap/prims/mimarray.py` |
| `MatchedPair` | `PairParams` (kind, w, l, fingers a side, pattern) | `crumbcap/prims/pair.py` |
| `Mirror` | `MirrorParams` (kind, w, l, ratio, reference fingers) | `crumbcap/prims/mirror.py` |
| `GuardRing` | `GuardRingParams` (kind, contents, space, width) | `crumbcap/prims/guardring.py` |
| `Mos` | `MosParams` (kind, w, l, fingers, tie) | `crumbcap/prims/mos.py` |
| `Dac3Level` | `Dac3LevelParams` (main, sub and trim bits, unit, bridge and switch sizes) | `crumbcap/dac/dac.py` |

    import klayout.db as db
    from crumbcap.prims.pair import MatchedPair, PairParams

    pair = MatchedPair(PairParams(kind="n", w=8.0, l=0.75, fingers=16, pattern="ABBA/BAAB"))
    layout = db.Layout()
    layout.dbu = 0.001
    pair.cell(layout)            # matchedpair_n in its psub ring
    module = pair.module()       # the same fingers as an Hdl21 module

## Layout of the repository

| folder | holds |
|---|---|
| `crumbcap/` | the generators (`prims/`, `dac/`), the measurements (`analysis/`), the layout checks (`checks/`) and the command line |
| `cells/` | committed schematics, generated by `python -m crumbcap cells` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `benches/` | ngspice decks that sign-off runs on the extracted cells; `crumbcap/analysis/bbm.py` reads the waveforms of the break-before-make decks |
| `tests/` | unit tests, with inputs we wrote in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design review table, CI budget and design notes (`simulation.md`, `sw3.md`, `unit_array.md`, `guardring.md`, `pair_mirror.md`, `bridge_study.md`, `dac.md`); `make pictures` renders the layout pictures of `pair_mirror.md` with `doc/pictures.py` |
