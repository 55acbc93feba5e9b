# Unit array

One side of the DAC is a 6 x 8 grid of `cap_mim_m3_1` units of 7.6 um inside one ring of dummies. The main array (m16 to m1) sits on top net x in the four middle rows, and the sub array (s8 to s1) on top net y in the rows above and below. The bridge is a MIM of its own size centred in a unit slot at the left end of the upper y row, with its top plate on x and its bottom plate on y. The DAC's groups, the unit side and the bridge side live in `crumbcap/dac/array.py`, and the primitive in `crumbcap/prims/mimarray.py` takes them as a parameter.

    FGIHGGHG      A m16  B m8  C m4  D m2  E m1  F bridge
    .CDCAAAA      G s8  H s4  I s2  J s1  . spare
    BBBBAAAA
    AAAABBBB
    AAAACDCE
    GHGGHIGJ

Every even group has its centroid on the array's centre. m1 and s1 have one unit each, and each stands point-symmetric to a slot that no switched group holds (the spare and the bridge). The spare of the x band lies under the bridge, so no switched bottom plate sits beside the bridge's plate from below. The slot to the right of the bridge couples to the bridge's plate and its link, so it goes to s8, where a fixed coupling weighs least per unit.

## Wiring

- Every unit and the bridge carry the same met4 band across the capm, 2 um wide at the slot's middle, with two rows of via3 beneath it and no pad. The band runs on as the row's strap over the spares and dummies at the row's end to a riser outside the dummy ring, on the left for x and on the right for y. No top net runs beside a unit of the other net.
- A met4 vss line runs in each row gap between the x band and the y band, tied to the left and right dummies. Dummies and spares keep a full pad over their capm, since both their plates are on vss.
- Switched bottom plates leave on met2 tracks to met1 buses below the array. The bridge's bottom plate goes up to met4 through a via3 in its own tab and joins the first y unit of its row, so it never enters the bus channel. The link runs down the column gap 0.4 um clear of the end of the x band.
- No via4 is drawn anywhere, so none stands on a via3 over a capm.

## Magic and the capm plate

Magic's sky130A tech puts `capm` on a plane of its own with no parasitic entry, so it counts met4 over a MIM as coupling to the MIM's met3 as if nothing lay between. In silicon the top plate lies between them at the met4 potential. Probe cells with and without `capm` and via3 extract the same values. The landed array had a met4 pad over each unit's whole plate and one via3 column on the bridge, so the extraction read every unit about 4 % heavy and the bridge almost at its model. A trim search on that extraction would choose a code well away from silicon's.

Every unit and the bridge now carry the same band, so Magic's excess is nearly one fraction f of each. `crumbcap/analysis/overlap.py` computes that excess from the layout with KLayout: for each capm, the area of its top net's met4 inside the capm outline at the tech's 84.03 aF/um2, and each met4 edge's fringe at 70.52 aF/um onto the plate beyond it inside the outline. Magic spreads a fringe coefficient over the distance d beyond the edge as (2/π) atan(k d), with k the pair's area coefficient over 50 aF/um. That form is not in the tech file. It was read off Magic's extraction of 2 um squares of met4 over met3 (margins 0.1 to 10 um, k = 1.680 /um) and of met2 over met1 (margins 0.5 to 2 um, k = 2.67 /um). `tests/test_overlap.py` reruns three of the met4 squares through Magic and holds the computed figure within 1 %.

The same calculation over the whole plate, the border outside the capm included, agrees with Magic's extraction of the probe cells `mim_unit` (2.3877 fF computed, 2.3876 fF extracted) and `mim_trim` (0.1107 against 0.1124 fF). The part inside the capm outline, C_ov, is 2.206 fF for the unit, within 10 % of the extracted figure as planned. For Ct it is 0.054 fF, half of the extracted 0.112 fF: the lead's crossing of the 0.14 um plate border and the plate edge under it make up the rest, and they lie outside the outline. That case stays in the tests as a listed miss. We count the border as real coupling, so it is not taken out of the trim shift.

## Extracted and model values

Before is the array at 423e6e3, `signoff sim signoff/prims.toml arrayratio --corner tt` (and ss, ff) on a clean clone at that commit. After is `signoff run signoff/prims.toml` on this change. The extracted unit is the mean of the switched groups' capacitance onto their own top net per unit, and the extracted bridge is all the capacitance between x and y. The model values are the kit's MIM simulated alone at that corner. C_ov comes from `python -m crumbcap.analysis.overlap` on each GDS.

| figure (fF) | before tt | after tt | after ss | after ff |
|---|---|---|---|---|
| unit, model | 120.125 | 120.125 | 137.243 | 104.306 |
| unit, extracted | 125.061 | 122.586 | 139.704 | 106.767 |
| unit, C_ov (mean of 46) | 4.556 | 2.226 | 2.226 | 2.226 |
| bridge, model | 114.005 | 114.005 | 130.335 | 98.927 |
| bridge, extracted with x-y wiring | 114.384 | 116.496 | 132.826 | 101.418 |
| bridge, C_ov | 0.268 | 2.158 | 2.158 | 2.158 |
| Ct, model | | 2.645 | 3.457 | 1.981 |
| Ct, C_ov | | 0.0536 | 0.0536 | 0.0536 |

The unit's excess falls from 4.11 % to 2.05 % at tt (`unit_excess_pct`), and f is now 1.85 % for the unit, 1.89 % for the bridge and 2.03 % for Ct. The units' C_ov runs from 2.206 to 2.320 fF, the highest being the s8 unit beside the bridge's link, whose met4 edge lies 0.4 um from that unit's capm.

## Trim shift

The row `trim_shift` holds the shift of the best trim code that this excess causes, (Cu f_u - Cb0 f_b - t0 Ct f_t) / Ct, within 0.25 step at tt, ss and ff. t0 is the code that the model values choose for the bridge as drawn: Cb* = Cu + CpY / 15 against Cb0 plus the x-y wiring, the bridge's C_ov taken out. CpY is read from the same extraction (22.5 fF).

| | tt | ss | ff |
|---|---|---|---|
| t0 (unrounded) | 3 (2.76) | 2 (2.34) | 3 (3.31) |
| `trim_shift_steps` | -0.035 | -0.012 | -0.047 |

With today's Ct the landed array would have shifted the code by (4.556 - 0.268 - 3 x 0.054) / 2.645 = +1.56 steps at tt. The planted fault `bridge_full_pad` puts a pad back over the bridge beside its band. It reads -0.88 step at tt and -1.17 at ff and fails the row, and `xy_coupling` reads 5.02 fF.

## Trim capacitor

Ct is the smallest legal MIM, 1 um square, with a single via3 0.24 um inside its top edge under a met4 lead of 0.33 um, the least that encloses a via3. The lead runs up to a met4 rail 0.5 um above the plate, and the rail spans each copy's whole pitch of 2.5 um. 2 Ct and 4 Ct are two and four copies of the same drawing (`draw_trim_group`), with their via2 joined on a met2 node, so each copy sees the same met4. The cells `mim_trim` (Ct alone) and `trimcaps` (1, 2 and 4 Ct on x, nodes t1, t2 and t4) pass drc, lvs and pex in `signoff/prims.toml`. In `trimcaps` Magic reads 0.114, 0.241 and 0.490 fF between x and the three nodes, 1 : 2.11 : 4.29. The inner copies see their neighbours' plates as well.

## Couplings of the landed array

These figures are the change of issue 10, from the array at 4b6f400 to the one at 423e6e3, read with `signoff sim ... arrayratio --corner tt` and by summing the extracted netlist's capacitors between each pair of nets. The old array had a bridge port of its own, which the DAC would tie to y, so its bridge figures count as y.

| coupling (fF, tt) | 4b6f400 | 423e6e3 |
|---|---|---|
| x to y, wiring | 16.90 | 0.38 |
| x to the bridge's bottom plate (y in the DAC) | 6.18 | part of x to y |
| bridge bottom plate to s8 | 7.12 | 0 |
| bridge bottom plate to m1 | 5.86 | 0 |
| bridge bottom plate to m8 | 4.81 | 0 |
| bridge bottom plate to m16 | 4.54 | 0 |
| s8 onto x | 1.09 | 0.19 |
| s4 onto x | 0.46 | 0.10 |
| s2 onto x | 0.25 | 0.05 |
| m16 onto y | 0.70 | 0.07 |
| m8 onto y | 0.52 | 0.03 |
| y to vss | 22.20 | 21.21 |
| x to vss | 7.31 | 25.57 |

## Rows

The rows of `signoff/prims.toml` from `signoff run signoff/prims.toml` on this change:

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| `xy_coupling` | 4 fF | 2.491 | 2.491 | 2.491 |
| `cross_coupling` | 0.5 fF | 0.142 (s8 onto x) | 0.142 | 0.142 |
| `carry_err` | 0.1 LSB | 0.0166 (m8) | 0.0143 | 0.0191 |
| `ratio_err` | 0.05 % | 0.0317 (s1) | 0.0273 | 0.0357 |
| `trim_shift` | 0.25 step | -0.035 | -0.012 | -0.047 |

`xy_coupling` rises from 0.379 fF at 423e6e3, because Magic now counts the band over the bridge (2.158 fF) as x-y coupling. In silicon that part is the bridge's own top plate, so the wiring in parallel with the bridge is about 0.33 fF. The other three rows read lower than at 423e6e3 (`cross_coupling` 0.193, `carry_err` 0.0230 and `ratio_err` 0.0407 at their worst corner then).

## Bridge size

The bridge study (`doc/bridge_study.md`) sets Cb0 to 7.35 um, 112.50 fF at tt from the model, down from 7.4 um (114.0 fF). The slot keeps the unit pitch, so nothing else moved. `signoff run signoff/prims.toml` with the 7.35 um bridge gives these rows:

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| `xy_coupling` | 4 fF | 2.476 | 2.476 | 2.475 |
| `cross_coupling` | 0.5 fF | 0.142 (s8 onto x) | 0.142 | 0.142 |
| `carry_err` | 0.1 LSB | 0.0166 | 0.0143 | 0.0191 |
| `ratio_err` | 0.05 % | 0.0310 | 0.0268 | 0.0349 |
| `trim_shift` | 0.25 step | -0.029 | -0.022 | -0.066 |

The model code t0 of the `trim_shift` row is 3 (3.32) at tt, 3 (2.83) at cap high and 4 (3.97) at cap low. It counts only the array's own CpY, so it sits below the study's codes, which add the switches and the route of Y.

## Pitch and area

The pitch stays 9.1 x 9.4 um (capm to capm 1.5 um across a column gap and 1.8 um across a row gap), and the array is 92.18 x 81.89 um (7548.6 um2) on the 6 x 8 grid and 8415.1 um2 on the 7 x 8 grid, the same as at 423e6e3.
