# Unit array

One side of the DAC is a 6 x 8 grid of `cap_mim_m3_1` units of 7.6 um inside one ring of dummies. The main array (m16 to m1) sits on top net x in the four middle rows, and the sub array (s8 to s1) on top net y in the rows above and below. The bridge is a MIM of its own size centred in a unit slot at the left end of the upper y row, with its top plate on x and its bottom plate on y. The DAC's groups, the unit side and the bridge side live in `crumbcap/dac/array.py`, and the primitive in `crumbcap/prims/mim.py` takes them as a parameter.

    FGIHGGHG      A m16  B m8  C m4  D m2  E m1  F bridge
    .CDCAAAA      G s8  H s4  I s2  J s1  . spare
    BBBBAAAA
    AAAABBBB
    AAAACDCE
    GHGGHIGJ

Every even group has its centroid on the array's centre. m1 and s1 have one unit each, and each stands point-symmetric to a slot that no switched group holds (the spare and the bridge). The spare of the x band lies under the bridge, so no switched bottom plate sits beside the bridge's plate from below. The slot to the right of the bridge couples to the bridge's plate and its link, so it goes to s8, where a fixed coupling weighs least per unit.

## Wiring

- Top plates are met4 pads inside the capm, no larger than the via3 enclosure needs. Straps join the pads of a row at mid-height and continue over the spares and dummies at the row's end to a riser outside the dummy ring, on the left for x and on the right for y. No top net runs beside a unit of the other net.
- A met4 vss line runs in each row gap between the x band and the y band, tied to the left and right dummies.
- Switched bottom plates leave on met2 tracks to met1 buses below the array. The bridge's bottom plate goes up to met4 through a via3 in its own tab and joins the first y unit of its row, so it never enters the bus channel.
- The bridge's top plate is reached by one column of via3 at its left edge under the x strap. In a trial layout of this change with a full pad over the bridge, `arrayratio` read 4.68 fF of x-y coupling, because Magic counts the pad against the bridge's own bottom plate (see below).

## Couplings

Before is the array at 4b6f400, whose `crumbcap/prims/mim.py` is the same as at 42da9a8: `signoff sim signoff/prims.toml arrayratio --corner tt` on a clone at that commit, read by summing the capacitors of its extracted netlist between each pair of nets. That array had a bridge port of its own, which the DAC would tie to y, so its bridge figures count as y. After is `signoff run signoff/prims.toml` on this change (the figures printed by `arrayratio` at tt, and the same netlist summed by pair).

| coupling (fF, tt) | before | after |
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

The x-y wiring in parallel with the bridge falls from about 23 fF to 0.38 fF, a seventh of a trim step. The bridge's plate no longer reaches any main bottom plate, which before put 15.2 fF of main-array coupling on y. The 7.12 fF from the bridge's plate onto s8 would have added 0.7 % to s8 once the DAC ties that plate to y, and the array's own `ratio_err` could not see it while the bridge had a port of its own. x gains 18 fF to vss from the shields, which only scales the main array's full scale and does not enter the bridge equation.

The rows of `signoff/prims.toml` from the same run:

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| `xy_coupling` | 4 fF | 0.379 | 0.379 | 0.379 |
| `cross_coupling` | 0.5 fF | 0.193 (s8 onto x) | 0.193 | 0.193 |
| `carry_err` | 0.1 LSB | 0.0197 (m8) | 0.0179 | 0.0230 |
| `ratio_err` | 0.05 % | 0.0355 (s1) | 0.0310 | 0.0407 |

`ratio_err` was 0.0201 % at tt before. Both figures come mostly from Magic's wiring capacitance between each unit's top net and its own bottom plate, 4.88 to 4.96 fF a unit after and 6.07 to 6.18 fF before. s1 at the corner reads the least of it, 0.06 fF under the mean of its net, and is the worst group. The row is still met with 0.009 % to spare at ff.

## Magic and the capm plate

Magic's extraction gives each unit about 4.9 fF from its met4 pad to its met3 bottom plate beside the MIM itself, although the pad lies over the capm, which stands between the two. We have not separated the part that is real fringe at the capm edge from the part that the capm would shield in silicon. Because the figure is nearly the same for every unit, it moves the ratio by hundredths of a percent only. It does matter for the bridge: an extracted unit reads 125.07 fF against 120.10 fF for the MIM model, while the bridge, with its narrow contact column, reads almost exactly its model value.

## Bridge size

The bridge is 7.4 um, 114.0 fF at tt from the model, and reads 114.38 fF with the x-y wiring. The slot keeps the unit pitch, so the bridge study of the next issue can change the side without moving anything else. With CpY from this extraction (21.21 fF to vss, 6.74 fF to the tied substrate and 0.14 fF from the main bottom plates, 28.1 fF in all), Cb* = Cu + CpY / 15 is 126.9 fF if the extracted unit of 125.07 fF is taken as Cu, and 122.0 fF if the model's 120.10 fF is. Those put the best trim code near 4.7 and 2.9 in steps of 2.65 fF, so 7.4 um sits between the two readings. The study will settle Cb0 at both MIM corners and over mismatch.

## Pitch and area

The pitch stays 9.1 x 9.4 um (capm to capm 1.5 um across a column gap and 1.8 um across a row gap). The array shrinks from 93.38 x 84.49 um (7889.7 um2) to 92.18 x 81.89 um (7548.6 um2) on the 6 x 8 grid, and from 8767.4 um2 to 8415.1 um2 on the 7 x 8 grid (area rows of the same `signoff run`). Before, the risers widened the column gaps on both sides of the active grid, and the met4 bands that took a run past units of the other net widened their row gaps. Now no gap is widened, and the risers stand just outside the dummy ring, so the array shrinks.
