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
| d_8 to d_0 | in | which reference: 1 puts the p plate on VREFP and the n plate on VREFN |
| trim_2 to trim_0 | in | bridge trim code, trim_0 switching the 1 Ct node |
| smp | in | sampling: X and Y held at VCM and every plate returned to VCM, in two phases |
| smp_ok | out | every cell's s0 conducts, so the sampling switch may close |

The port table of the plan writes the buses as en[8:0], d[8:0] and trim[2:0]. The netlist names bit k of en `en_k`, as Hdl21 writes a bus.

## Reset

When `smp` rises the block returns every bottom plate to VCM in two phases, and it holds X and Y at VCM while the plates move (review N2). After a conversion X lies within an LSB of VCM, but Y can lie far from it: a conversion that ends on sub code 0001 or 1110 leaves Y near 0.34 V or near VDD - 0.34 V (case C1).

| step | from smp's rise | what happens | cell |
|---|---|---|---|
| 1 | one gate | the X holds (32 um gates) close; the weak Y resets (2 um) start to pull Y to VCM while every plate is still driven by its reference | `dac_xhold`, `dac_yreset` |
| 2 | timer delay | `late` rises; every `en` is forced low and each cell opens s1 or s2 through its own driver; `hold` rises and keeps every s0 open; the strong Y resets (32 um) close | `dac_timer`, `dac_engate`, `dac_release`, `dac_yreset` |
| 3 | release | each cell's `ref_dl` falls once its reference path is off; when all 18 are low, `hold` falls and every s0 starts to conduct on that one edge | `sw3`, `dac_release` |
| 4 | ready | `ok_b` falls once all 18 s0 nets and `late` are high, which opens the X holds; `smp_ok` rises three inverters later | `dac_ready` |

The timer is an even chain of four inverters in which the device that follows the rise of `smp` has L = 9 um and the other the least length, NANDed with `smp` itself. `late` therefore rises after the chain's slow delay but falls one gate after `smp` does, and the chain is clear again within a few gate delays of a conversion's start. When `smp` falls, the weak Y reset opens at once, `late` falls and opens the strong one and releases every `en`, and the cells leave VCM as `en` commands. The sampling switch of the next release must wait for `smp_ok`, and `en` and `d` must keep their last values until then.

We hold X and Y because two phases alone do not keep the plates near the rails. With X and Y floating, the currents of the first s0 switches to conduct move the top plates, and every plate that still sits on its reference follows them. Closing every s0 on one edge does not help, because the common mode of the top plates then jumps to the conductance-weighted mean offset of the plates, by the same amount however closely the switches close together. Y must therefore reach VCM while the plates are still driven, and slowly enough that each plate's driver holds it. A plate moves by about the step on Y times the ratio of its own time constant to Y's, which the 2 um gate keeps small. While the s0 switches close, X and Y must then be held firmly. A transmission gate is weakest with VCM at mid-rail on the ss corner at 2.97 V, so the holds are 32 um a device.

### Figures

`crumbcap/analysis/reset.py` runs the schematic from the end of a conversion and applies the project's conduction rule with replica thresholds, as the bbm bench does. Each run first converts from X at VCM to find the input that ends on the code, then samples that input, converts and resets. The end codes are 111111111 and 000000000 (uniform) and 101100001 and 101101110 (p-side sub code 0001 and 1110; the n side holds the inverse), at trim code 3. `tests/test_reset.py` holds every plate within 0.3 V of the rails and every cell's gap at 200 ps or more at the three points. `python -m crumbcap.analysis.reset --point P` on this change printed:

| point | plate_excursion_v | least gap | late | references off | release | first s0 | smp_ok |
|---|---|---|---|---|---|---|---|
| ff, 3.63 V, 0 degC | 0.183 V (n-side 1 Cu) | 1340 ps | 14.54 ns | 15.49 ns | 16.49 ns | 16.55 ns | 17.71 ns |
| ff, 3.63 V, 85 degC | 0.188 V (n-side 1 Cu) | 1598 ps | 20.22 ns | 21.35 ns | 22.58 ns | 22.68 ns | 24.08 ns |
| ss, 2.97 V, 85 degC | 0.210 V (p-side 1 Cu) | 2487 ps | 31.35 ns | 32.96 ns | 34.84 ns | 35.01 ns | 37.04 ns |

Times run from the start of the rising edge of `smp`. The excursion and the gap are the worst of the four end codes. The excursion comes from code 101101110 at every point. The least gap comes from 101101110 at ff, 85 degC and from 101100001 at ss (2487 ps against 2493 ps), and the two mixed codes agree within 1 ps at ff, 0 degC. The times are those of code 101101110 and spread by less than 0.1 ns over the four. "References off" is the last moment at which any cell's s1 or s2 conducts and "first s0" the first at which any s0 does, by the conduction rule. The uniform codes stay within 0.06 V of the rails. At ff the greatest excursion comes within 0.7 ns of `smp`, as the X hold and the weak Y reset close, and at ss as the s0 switches close.

The first design of this change had the two phases without the X and Y holds, with the Y reset closing on `smp_ok` as before (commit b54308f). `python -m crumbcap.analysis.reset --point P` at that commit printed:

| point | plate_excursion_v | least gap | smp_ok |
|---|---|---|---|
| ff, 3.63 V, 0 degC | 0.908 V (n-side 1 Cu, sub code 1110) | -515 ps | 2730 ps |
| ff, 3.63 V, 85 degC | 0.921 V | -613 ps | 3245 ps |
| ss, 2.97 V, 85 degC | 0.811 V | -891 ps | 4730 ps |

The plate driven past the rail turns its own reference switch on again, so the gap reads negative. Before this change, with one break-before-make sequence for each cell, `smp_ok` came 3259 ps after `smp` at ss, 2.97 V, 85 degC (`tests/test_smp_ok.py` at dc4e2a0).

The holds cost time and load. `smp_ok` now comes 37.0 ns after `smp` at ss, most of it the timer, which gives the weak Y reset its time. The Y hold's junctions and overlaps add about 25 fF to Y and move the bridge study's crossing from 3.59 to 4.18 at nominal (`doc/bridge_study.md`). We sized the Y hold by the ss point, where `python -m crumbcap.analysis.reset --point ss_85C_2.97V` on netlists with the Y hold at 16, 24 and 32 um read 0.343, 0.248 and 0.210 V. We kept 32 um for the margin that the extracted wiring will take.

The runs take 200 ps as their largest step. At 100 ps the excursion moved by no more than 3.2 mV and the gap by no more than 14 ps, at ff, 0 degC and at ss. `smp` rises 20 ns after the conversion starts. With 10 ns the reset figures at ss agreed within 0.1 mV and 1 ps, but the 1 Cu main plate was still 5.4 mV from its reference when `smp` rose, against the 5 mV that the test allows.

### What the extracted DAC must show

Once the DAC is laid out and extracted (issue 6), the bbm bench holds these transitions on every bit of both sides:

- each conversion transition of the bbm sequence, VCM to VREFP, VREFP to VCM, VCM to VREFN and VREFN to VCM, against the break_before_make row;
- the reset from the four end codes above, VREFP to VCM and VREFN to VCM in every cell at ff 3.63 V, 0 and 85 degC, and ss 2.97 V, 85 degC, against the same row, with `smp_ok` after the slowest s0;
- the sampling case, a reset followed at `smp_ok` by a full-scale sample through the bench's transistor switch, with `plate_excursion_v` over the reset and the sample against 0.3 V.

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

X leaves the array only by its riser. The riser runs on down through the ring onto the X hold's track, and up over the ring, across the top and down the trim capacitors' rail. Y's riser runs straight down onto the Y reset's track, whose met3 inside the cell also reaches the trim switches. Neither crosses a switch row, and no met5 is drawn. Both cross the bottom-plate channel, at right angles to its tracks. The plan placed the trim capacitors and their switches at the Y end. We kept the switches there but moved the capacitors to the spine side of the ring, so that X, which must reach them and the X hold at the outer end, runs over the ring rather than under the array beside the bottom-plate wires.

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
