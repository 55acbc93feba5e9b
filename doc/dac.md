# Dac3Level

`Dac3Level` is the differential split-capacitor DAC of the split-array paper (section 2.1) with merged-capacitor switching, for a 10-bit conversion of 10 comparisons and 9 switchings. It is built from one frozen `Dac3LevelParams` in `crumbcap/dac/dac.py`, `.module()` gives its Hdl21 schematic, committed as `cells/dac.spice`, and `.cell(layout)` its layout (`crumbcap/dac/layout.py`), both from that one parameter set.

Each side (p on `xp`, n on `xn`) holds:

- a `MimUnitArray` of 7.6 um units, the main array (16, 8, 4, 2, 1 Cu) on X, the sub array (8, 4, 2, 1 Cu) on Y, and the bridge Cb0 (7.35 um) from X to Y (`doc/unit_array.md`);
- one `sw3` cell for each bit, sized to its capacitor, with the n side's cells inverting `d` (`doc/sw3.md`);
- the trim capacitors (1, 2 and 4 Ct of 1 um) from X to three nodes, and a switch for each node that ties it to Y while its trim bit is high and to VCM while it is low;
- the Y reset, a weak and a strong transmission gate from Y to VCM, and the X hold, a transmission gate from X to VCM;
- the reset's timer and the trees that sequence it, shared by both sides.

## Ports

| port | direction | use |
|---|---|---|
| xp, xn | inout | main top plates |
| vrefp, vrefn, vcm | supply | references, VREFP = VDD |
| vdd, vss | supply | 3.3 V supply and ground |
| en_8 to en_0 | in | bit k to a reference (1) or to VCM (0); bit 8 drives 16 Cu |
| d_8 to d_0 | in | which reference: 1 puts the p plate on VREFP and the n plate on VREFN; set no later than en_k and held while en_k is high |
| trim_2 to trim_0 | in | bridge trim code, trim_0 switching the 1 Ct node |
| smp | in | sampling: Y held at VCM and every plate returned to VCM, in two phases |
| smp_ok | out | every cell's s0 conducts, so the sampling switch may close. X and the plates may still be moving |

The port table of the plan writes the buses as en[8:0], d[8:0] and trim[2:0]. The netlist names bit k of en `en_k`, as Hdl21 writes a bus.

## Reset

When `smp` rises the block returns every bottom plate to VCM in two phases, and it holds Y at VCM through the reset (review N2). X is tied to VCM before the plates move, but it follows their return and is not back at VCM when `smp_ok` rises, so the sampling switch must drive it from there. After a conversion X lies within an LSB of VCM, but Y can lie far from it: a conversion that ends on sub code 0001 or 1110 leaves Y near 0.34 V or near VDD - 0.34 V (case C1).

| step | from smp's rise | what happens | cell |
|---|---|---|---|
| 1 | one gate | the X holds (32 um gates) close; the weak Y resets (2 um) start to pull Y to VCM while every plate is still driven by its reference | `dac_xhold`, `dac_yreset` |
| 2 | timer delay | `late` rises; every `en` is forced low and each cell opens s1 or s2 through its own driver; `hold` rises and keeps every s0 open; the strong Y resets (32 um) close | `dac_timer`, `dac_engate`, `dac_release`, `dac_yreset` |
| 3 | release | each cell's `ref_dl` falls once its reference path is off; when all 18 are low, `hold` falls and every s0 starts to conduct on that one edge | `sw3`, `dac_release` |
| 4 | ready | `ok_b` falls once all 18 s0 nets and `late` are high, which opens the X holds; `smp_ok` rises three inverters later | `dac_ready` |

The timer is an even chain of four inverters in which the device that follows the rise of `smp` has L = 9 um and the other the least length, NANDed with `smp` itself. `late` therefore rises after the chain's slow delay but falls one gate after `smp` does, and the chain is clear again within a few gate delays of a conversion's start. When `smp` falls, the weak Y reset opens at once, `late` falls and opens the strong one and releases every `en`, and the cells leave VCM as `en` commands. The sampling switch of the next release must wait for `smp_ok`, and `en` and `d` must keep their last values until then.

We hold X and Y because two phases alone do not keep the plates near the rails. With X and Y floating, the currents of the first s0 switches to conduct move the top plates, and every plate that still sits on its reference follows them. Closing every s0 on one edge does not help, because the common mode of the top plates then jumps to the conductance-weighted mean offset of the plates, by the same amount however closely the switches close together. Y must therefore reach VCM while the plates are still driven, and slowly enough that each plate's driver holds it. A plate moves by about the step on Y times the ratio of its own time constant to Y's, which the 2 um gate keeps small. While the s0 switches close, X and Y must then be held firmly. The X hold does not hold X against the plates' return: every s0 closes on one edge, X follows the plates, and the hold opens before X is back. A transmission gate is weakest with VCM at mid-rail on the ss corner at 2.97 V, so the holds are 32 um a device.

### Figures

`crumbcap/analysis/reset.py` runs the DAC from the end of a conversion and applies the project's conduction rule with replica thresholds, as the bbm bench does. Each run first converts from X at VCM to find the input that ends on the code, then samples that input, converts, resets, and samples the opposite full scale through the bench's own switch once `smp_ok` rises. That switch is a transmission gate of kit devices (22 fingers of 2 um a device), 0.7 times the parallel resistance of one side's main s0 switches at VCM (case C2). The end codes are 111111111 and 000000000 (uniform) and 101100001 and 101101110 (p-side sub code 0001 and 1110; the n side holds the inverse), at trim code 3. The gap is the least of every cell in both directions, from VCM to a reference as the conversion starts and back as the reset runs. `tests/test_reset.py` holds every plate within 0.3 V of the rails through the reset and the sample, and every gap at 200 ps or more, at the three points. `python -m crumbcap.analysis.reset --point P` on the schematic at d0d5f04 printed:

| point | plate_excursion_v | least gap | smp_ok | time on one core |
|---|---|---|---|---|
| ff, 3.63 V, 0 degC | 0.182 V (n-side 1 Cu, code 101101110) | 472 ps (p0, VCM to VREFP) | 17.69 ns | 256 s |
| ff, 3.63 V, 85 degC | 0.186 V (n-side 1 Cu, code 101101110) | 560 ps (n0, VCM to VREFP) | 24.01 ns | 266 s |
| ss, 2.97 V, 85 degC | 0.226 V (p-side 1 Cu, code 101101110) | 917 ps (n0, VCM to VREFP) | 36.96 ns | 229 s |

Times run from the start of the rising edge of `smp`. The excursion and the gap are the worst of the four end codes. The greatest excursion comes before `smp_ok`, in the reset. The sample itself keeps every plate at least 0.26 V inside the rails at ff, and at ss the uniform codes go 15 to 20 mV outside them. The least gap is a conversion transition of the 1 Cu sub cell. The reset transitions alone leave at least 1341 ps at ff, 0 degC and 2465 ps at ss. Note that `smp_ok` rises once every s0 conducts, not once the plates have settled: at ff, 0 degC the p-side 16 Cu plate is still 0.49 V from VCM when it rises.

The runs take trtol = 1 with a largest step of 200 ps. Against runs at 50 ps the printed figures moved by at most 2.5 mV and 18 ps, and every cell's gap by at most 10 ps. The earlier runs of this note, with ngspice's default trtol, had not converged: the excursion at ss read 0.210 V against 0.226 V now.

The first design of this change had the two phases without the X and Y holds, with the Y reset closing on `smp_ok` as before (commit b54308f). `python -m crumbcap.analysis.reset --point P` at that commit printed:

| point | plate_excursion_v | least gap | smp_ok |
|---|---|---|---|
| ff, 3.63 V, 0 degC | 0.908 V (n-side 1 Cu, sub code 1110) | -515 ps | 2730 ps |
| ff, 3.63 V, 85 degC | 0.921 V | -613 ps | 3245 ps |
| ss, 2.97 V, 85 degC | 0.811 V | -891 ps | 4730 ps |

The plate driven past the rail turns its own reference switch on again, so the gap reads negative. Before this change, with one break-before-make sequence for each cell, `smp_ok` came 3259 ps after `smp` at ss, 2.97 V, 85 degC (`tests/test_smp_ok.py` at dc4e2a0).

The holds cost time and load. `smp_ok` now comes 37.0 ns after `smp` at ss, most of it the timer, which gives the weak Y reset its time. The Y hold's junctions and overlaps add about 25 fF to Y and move the bridge study's crossing from 3.59 to 4.18 at nominal (`doc/bridge_study.md`). We sized the Y hold by the ss point, where `python -m crumbcap.analysis.reset --point ss_85C_2.97V` on netlists with the Y hold at 16, 24 and 32 um read 0.343, 0.248 and 0.210 V, with ngspice's default trtol. We kept 32 um for the margin that the extracted wiring will take.

`smp` rises 20 ns after the conversion starts. In a trial with 10 ns (default trtol) the reset figures at ss agreed within 0.1 mV and 1 ps, but the 1 Cu main plate was still 5.4 mV from its reference when `smp` rose, against the 5 mV that the test allows.

### On the extracted DAC

The same bench reads the extracted DAC, whose nets inside a cell are flat (`xswp_8_s0_b` for `s0_b` of `xswp_8`). In `signoff/dac.toml` it is the command bench `bbm` on signoff's RC netlist of each point, with the pieces of vdd and vss merged (`doc/simulation.md` gives the solver, the step and the start from the settled conversion). The CI run of `.ci/run` at 685bb77 (`doc/ci_budget.md`) read:

| point | plate_excursion_v | least gap | smp_ok | analysis |
|---|---|---|---|---|
| ff, 3.63 V, 0 degC | 0.2644 V (p-side 1 Cu main, code 101101110) | 1263.8 ps (p8, VCM to VREFP, code 111111111) | 32.24 ns | 645 s |
| ff, 3.63 V, 85 degC | 0.2572 V (p-side 1 Cu main, code 101101110) | 1475.2 ps (p8, VCM to VREFP, code 101100001) | 42.39 ns | 616 s |
| ss, 2.97 V, 85 degC | 0.2585 V (p-side 1 Cu main, code 101101110) | 2441.0 ps (p8, VCM to VREFP, code 101101110) | 66.70 ns | 570 s |

The analysis times are ngspice's, two points side by side on 2 cores at ff and one alone at ss. The p8 cell's gap is the same to 0.1 ps at three of the four codes, so which of them the table names depends on digits below its own. Every point meets the 0.3 V and 200 ps limits. The mixed codes take the plates furthest (234 and 265 mV at ff 0 degC against 61 and 65 mV for the uniform codes, in the run at 189ebb7), and the sample after `smp_ok` keeps every plate at least 0.3 V inside the rails. At each point the least gap is a conversion transition of the MSB cell, and the reset's transitions leave more.

Against Magic's C-only extraction below, the wiring's resistance adds 23.7 ps to the least gap and 13.9 mV to the excursion at ff 3.63 V 0 degC. Both are far inside the 300 ps and 50 mV past which the control wires' delay could not explain a difference. The merged netlist reads the gap 31 ps shorter and the excursion 2.9 mV lower than the whole netlist there (1296.5 ps and 0.2675 V whole, `doc/simulation.md`).

The fault `no_break_before_make` (the sw3 driver without its delay stages) is not caught on the DAC: its copy reads a least gap of 581.2 ps at ff 3.63 V 0 degC and 636.8 ps at 85 degC in the CI run at 685bb77. Without the delay stages the cross-coupled pair still waits for the s0 buffer, and the DAC's wiring adds the rest. On `sw3` alone with a lumped plate the same patch fails `bbm_gap` in `signoff/prims.toml`.

We ran the bench on Magic's extraction of the same layout with capacitance alone (`signoff extract` with `parasitics = "c"`, 9,203 capacitors and no resistors), from the layout at 2a26a13 with the bench at d0d5f04:

| point | plate_excursion_v | least gap | smp_ok | time on one core |
|---|---|---|---|---|
| ff, 3.63 V, 0 degC | 0.2505 V (p-side 1 Cu main, code 101101110) | 1240 ps (p8, VCM to VREFP) | 31.67 ns | 383 s |
| ff, 3.63 V, 85 degC | 0.2478 V (p-side 1 Cu main, code 101101110) | 1446 ps (p8, VCM to VREFP) | 41.83 ns | 541 s |
| ss, 2.97 V, 85 degC | 0.2577 V (p-side 1 Cu main, code 101101110) | 2408 ps (p8, VCM to VREFP) | 65.88 ns | 614 s |

Every point meets the 0.3 V and 200 ps limits, with less margin on the excursion than the schematic leaves. The wiring's capacitance slows the reset's logic by about 1.8 times, most of it in the timer (`late` 22.7 ns after `smp` at ff, 0 degC against 14.5 ns), so `smp_ok` comes 66 ns after `smp` at ss and the run needs `--span 100` there. The sampling phase of the next release must last that long.

## Layout

The block is 217.05 by 221.73 um (48,126 um2 against the area row's 50,000), as `signoff run signoff/dac.toml` reported at 9e50ffa. It passes drc in the kit's KLayout deck and in Magic's full rules, lvs with pins and sizes, and pex, which extracts 1,557 devices and about 59,000 resistors and capacitors. The p side lies left of the block's axis and the n side is its mirror image, so each side's geometry below is given for the p side.

From the top down, each side holds:

| rows | contents |
|---|---|
| over the ring | X's return, a met4 strap from the top of X's riser over the ring to the trim capacitors |
| array | the 6 x 8 array in its dummy ring, inside a psub guard ring 1 um away; the trim capacitors (1, 2, 4 Ct) turned upright between the ring and the spine, their met4 rail on X |
| bottom-plate channel | met3 tracks joining each bottom-plate bus (met2 from the array's met1 buses, through the ring) and each trim node to the met4 wires that go down to their cells |
| side logic | the X hold under X's riser at the outer end, the ready tree's first two levels in the middle, the trim switches and the Y reset under Y's riser at the spine |
| five sw3 rows | 1 Cu (main and sub), 2 Cu, 4 Cu, 8 Cu, then the 16 Cu cell with the release tree's first two levels beside it, each row against the spine |
| control channel | met3 tracks shared by both sides, joining every control net of the rows to the shared logic |
| shared logic | the timer, the enable gates and the trees' last levels, in two cells either side of the spine |

X leaves the array only by its riser. The riser runs on down through the ring onto the X hold's track, and up over the ring, across the top and down the trim capacitors' rail. Y's riser runs straight down onto the Y reset's track, whose met3 inside the cell also reaches the trim switches. Neither crosses a switch row, and no met5 is drawn. Both cross the bottom-plate channel, at right angles to its tracks. The trim capacitors and their switches stand at the Y end, so the trim nodes and Y stay short. X must reach both the trim capacitors there and the X hold at the outer end, so it runs over the ring rather than under the array beside the bottom-plate wires. X and Y thus leave their own units on met4 by these risers, as the array's own risers already do. No met4 of X or Y lies over a switch row; besides the bottom-plate channel they cross only the psub ring and the side logic cells they land on. The plan's rule that X and Y run on met4 only over their own units is therefore not met outside the arrays, and `signoff/pending` lists it.

Wires between a cell and a channel run on met4 straight over the cells in between and land with a via3 on the cell's own met3 track. Each cell's port tracks are at least 4 um long to leave room for these landings. The ranges are packed by their right ends first, each at the least free place, and then every wire moves towards the middle of its range so that the shared logic's wires find gaps. The channels are routed by the left-edge rule with one track a net, because no two wires share a column.

The supplies run as the cells' own rails (met1) and buses (met3) along each row into a spine of straps on the block's axis: vss and vdd on met2, VREFP, VCM and VREFN on met4. Every port is labelled in the top cell, as are every bottom plate, the Y nodes, every `sw3` cell's gate nets (`xswp_8_s0_b` is `s0_b` of cell `xswp_8`) and every control net of the channel. `make rings` checks the array's ring in `build/gds/dac.gds` beside the primitive rings.

## Sizes

| device | size |
|---|---|
| s0 (each device), s1, s2 | 1.0, 1.0 and 0.5 um per unit capacitor, L = 0.5 um |
| trim switches | 0.42 um each device, L = 0.5 um |
| Y reset | 2.0 um (weak) and 32 um (strong) each device, L = 0.5 um |
| X hold | 32 um each device, L = 0.5 um |
| timer | 0.42 um nfet and 1.0 um pfet, the slow device of each stage L = 9 um |
| logic | 0.42 um nfet and 1.0 um pfet, series devices widened by their count |

The trim and reset switches load Y with 29.19 fF with every trim node off and 2.14 fF more for each node that is on, as fitted to the schematic's weights at tt (`doc/bridge_study.md`). Most of it is the strong Y reset. The X hold loads X alike and lowers every weight by about 0.7 %.

## Other widths

`Dac3LevelParams` takes other main, sub and trim widths. The array's grid keeps 8 columns and takes the fewest rows on which the groups fit on a common centroid. The sub array must not outnumber the main array, because the bridge is seated among the sub units, and at most 4 trim bits are taken. A 7.6 um unit carries the bottom-plate tracks of up to 9 rows, so a larger main array needs a larger unit.

The layout is drawn for any of these sizes from the same code, and `tests/test_layout.py` draws 3 main, 2 sub and 2 trim bits beside the default. At 4 main, 3 sub and 3 trim bits the router finds no free place for one of the shared logic's wires between the sides' wires and stops with a `LayoutError`. That size is a listed miss in `signoff/pending`.
