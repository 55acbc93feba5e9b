# Matched pair and mirror

`MatchedPair` and `Mirror` draw `nfet_g5v0d10v5` or `pfet_g5v0d10v5` fingers in rows of two-finger units (source, drain, source) with a one-finger dummy at each row end, inside a `GuardRing` of the matching kind (psub on vss around nfets, nwell on vdd around pfets). The units are `Mos` devices, so the fingers, their contacts and their body tie are the ones `sw3` uses. Each class takes one frozen parameter dataclass (`PairParams`, `MirrorParams`), and `.module()` and `.cell(layout)` read only that. Every finger is its own kit device in the schematic, as Magic extracts it, and no instance carries m=.

| cell | ports | default |
|---|---|---|
| `matchedpair_n` | da, db (drains), ga, gb (gates), s (common source), vss (body, dummies, ring) | 16 fingers a side of 8 / 0.75 um, ABBA over BAAB |
| `mirror_p` | ref (gate and reference drain), out (output drain), vdd (sources, body, dummies, ring) | 1:4, 2 reference and 8 output fingers of 5 / 5 um |

A dummy has its gate, source and drain tied to the supply by a met1 loop on its outer side. Drains and gates rise on met2 into a channel of met3 tracks beside the gate rails, and the sources of the pair land on one met2 bar.

## Sizing

The kit draws each device's threshold shift as `sw_mm_vth0 / sqrt(W L)` with W and L in um, and has no other mismatch term for these two devices. `models_global.spice` gives 8.2 mV um for `nfet_g5v0d10v5` and 12 mV um for `pfet_g5v0d10v5`. `crumbcap/analysis/pelgrom.py` reads both from the kit.

- The pair is sized as the input pair of the next release's comparator. At 10 uA a side it runs in moderate inversion (gm/Id about 14 /V, the tail at 0.57 V with the gates at VDD/2), so its offset is the threshold difference of the halves: sqrt(2) 8.2 / sqrt(16 x 8 x 0.75) = 1.18 mV, against the row's 2 mV. Its gate area of 96 um2 a side adds about 0.3 pF to each top plate of the DAC, which scales the signal but not the linearity.
- The mirror's ratio error is gm/Id times the threshold difference of reference and output. In strong inversion that product falls with L alone, so the mirror takes long fingers. At 5 uA a finger, gm/Id is 3.40 /V (ngspice, tt), which gives 3.40 x 12 / 5 x sqrt(1/2 + 1/8) = 0.65 %, against the row's 1 %. VSG is 1.80 V at 10 uA, which leaves 1.5 V for the output.

## Pattern

![matchedpair_n](matchedpair_n.png)

The pair's lower row is ABBAABBA and its upper row BAABBAAB (`python -m crumbcap prim pair --kind n` prints it, top row first, with D for a dummy). The two rows stand tie to tie, so the shared vss rail and the met2 source bar run along the middle, with s labelled at the bar's centre. The upper row is the lower row turned by 180 degrees with A and B exchanged, and the drawing follows that turn:

- every unit of the upper row is the lower row's unit turned round in x, so the gate riser sits on the other side of the drain riser;
- the lower channel holds ga, da, db, gb (nearest the row first) and the upper channel gb, db, da, ga;
- the channels meet on met4 at the row ends, ga and da at the left and gb and db at the mirror places on the right.

Each half therefore sees the same wiring, and the extracted offset comes only from the ring's vss strap, which carries no current, and from Magic's discretisation of the wires. One row of ABBA (`--pattern ABBA`) is allowed for small pairs. There the outer units' source path along the bar is longer than the inner units', and we have not extracted that case.

![mirror_p](mirror_p.png)

The mirror is one row, D O O R O O D, with the reference at the centre and half the output units on each side. Its sources merge into the vdd tie rail, under a met2 bar, and the ring joins vdd straight below the centre.

`crumbcap/checks/centroid.py` reads the GDS, follows each gate to its label through poly, li, met1 and the vias, and holds the gate-area centroids of ga and gb, and of the fingers with a drain on ref and on out, within 5 nm. `make centroids` runs it before `signoff run`, because the kit's mismatch has no term for a device's position (review N3). Both cells read 0.000 nm. The fault `pair_pattern_aabb` draws both rows AAAABBBB and reads 12,040 nm.

## Benches

`benches/pair.sp` holds ga at VDD/2 and sweeps gb about it from -15 to +15 mV in 100 uV steps, with both drains held at VDD/2 and a 20 uA tail. `crumbcap/analysis/matching.py` finds V(gb) - V(ga) where the drain currents are equal, by linear interpolation, and refuses a sweep whose curvature could move that point by more than 0.01 uV. A positive offset means that half A conducts more at equal gates. `benches/mirror.sp` sinks 10 uA from ref, holds out at the diode's voltage with a VCVS, and reads Iout / 4 Iref - 1. Both benches print the magnitude for the systematic row and the signed figure for the sigma row, and list both in `as_printed`.

| row | limit | figure | where |
|---|---|---|---|
| pair_offset | 50 uV | 0.0124, 0.0131 and 0.0124 uV at tt, ss and ff | extracted with RC |
| pair_offset_sigma | 2 mV | 1.148 mV, 40 samples | tt |
| mirror_ratio | 0.2 % | 0.00194, 0.00173 and 0.00208 % at tt, ss and ff | extracted with RC |
| mirror_ratio_sigma | 1 % | 0.676 %, 40 samples | tt |

These figures come from `.ci/run` on a clean clone at cc244ad under `taskset -c 0,1`, where the primitives' spec took 103 s and their faults 64 s. `signoff run signoff/prims.toml` on the same sources before that commit gave the same figures.

## Tests

`tests/test_pair_mirror.py` holds the cells to their schematics, their benches and the kit:

- finger count, width and length of every gate in the layout equal the flattened schematic's devices, for both classes at the default and at one other size (a one-row pfet pair, a 1:2 nfet mirror);
- the schematic pair reads 0.0004 uV, and the extracted pair stays within 5 uV of it at tt, ss and ff; the extracted mirror stays within 0.02 % of the schematic's;
- 40 copies of each schematic, with the test's own seeds (1007 and up), read 1.144 mV against 1.184 mV from the kit's coefficient for the pair, and 0.692 % against 0.646 % for the mirror (the tolerance is 30 %). The test does not read the rows' own figures, which come later in CI; those, 1.148 mV and 0.676 %, lie 3 % under and 5 % over the same estimates, as read from that run;
- a copy of the pair's layout in which each unit of half A reaches the source bar through about 190 ohm of li in place of its via1 row (about 24 ohm for the half) reads -314 uV against -0.012 uV as drawn;
- the drawn cells pass the centroid check and the same fingers drawn AAAABBBB fail it;
- both `prim` commands write the GDS and the netlist, and bad input (an odd finger count, the kind `nokind`, a width under 0.42 um, a ratio of 0) gives one line, exit 2 and no file.

`tests/test_matching.py` runs the pair bench on a stand-in cell with a 1 mV source in one gate, which reads +1 and -1 mV, and the mirror bench on a stand-in whose output has 17 fingers against 4, which reads 6.25 %. It also covers figures just past each limit and missing or garbled data. `tests/test_centroid.py` passes 4.9 nm and fails 5.1 nm for a pair and a mirror.
