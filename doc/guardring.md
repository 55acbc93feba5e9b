# Guard ring

`GuardRing` puts a closed tap ring around a cell and returns a new top cell that holds the old one and the ring. The ring is drawn as a child cell of its own, named after the new cell with `_ring` at the end, which is how the ring check finds it. Both views come from one `GuardRingParams` (kind, contents, space, width). The schematic holds the contents and no device, because a tap ring is a wire to the substrate or to its own well.

| kind | tap | net | well |
|---|---|---|---|
| `psub` | p+ tap in psdm | vss | none |
| `nwell` | n+ tap in nsdm | vdd | its own n-well, covered by hvi as an HV well |

Where the contents have a port of the ring's net, the ring joins it on met1. Otherwise the net becomes a new port of the cell, as vdd does for `guardring_nwell`.

## Drawing

The tap, met1 and the implant are rectangular frames around the contents' bounding box. li runs on the ring's centre line, as wide as a licon, and the licons and mcons sit on it at their least pitch (0.34 and 0.36 um). The lower and upper sides carry cuts from corner to corner, and the left and right sides fill in between, one cut space clear of them. Every rule value comes from `crumbcap/tech.py`.

| quantity | value | rule |
|---|---|---|
| tap and met1 width | 0.41 um | licon.7 on both sides of the licon, so a corner licon is enclosed as well |
| psdm or nsdm beyond the tap | 0.125 um | psd.5a, nsd.5a |
| n-well and hvi beyond the n+ tap | 0.33 um | difftap.19 |
| least space to the contents, psub | 0.43 um | difftap.20, which also keeps MV p+ diffusion in an edge well 0.76 um away |
| least space to the contents, nwell | 2.33 um | nwell.8 (2.0 um between HV wells on different nets) plus the well's 0.33 um |
| default space | 1.0 um psub, 2.5 um nwell | |

The nwell minimum assumes that the contents may carry an HV well of another net right at their edge, as `mos_p` does with its body b.

## Joining vss (review R18)

A MIM array does not tap the substrate, so a psub ring around it would carry a second vss. The ring finds the contents' met1 label of its net and runs a 0.5 um met1 strap from it straight out to the ring. Of the four ways, it takes the shortest one that stays a met1 space clear of every other met1 of the contents. Around the unit array that is the west way, from the left line of the array's met1 vss ring. A contents cell with a vss port but no vss label on met1, or with every way blocked, is refused.

Magic's plain extraction does not show a missing join, because it merges two pieces that carry the same label into one net. `tests/test_guardring.py` therefore extracts with `extract unique`. The unit array in its psub ring gives one vss net, while a small array whose join was taken out gives two.

## Ring check

`python -m crumbcap.checks.rings A.gds [B.gds ...]` judges every placed cell whose name ends in `_ring`, in its parent's coordinates. A ring passes when:

- its tap merges into one polygon with one hole, and so does its met1;
- every other cell placed in the parent that touches the ring's box lies inside both holes;
- no stretch of the ring goes more than 5 um without a contact. Only licons on the tap under li, and mcons on li under the ring's met1, count, and only where their li island holds both kinds. The distance is measured edge to edge along the centre line, for licons and mcons apart.

The check prints one line a ring, then `rings_found`, `ring_closed` (1 only when every ring passes) and `ring_gap_um`, the worst uncontacted length. A missing file, a file that is not GDS, a layout with no ring, and a closed ring that is not rectangular stop the check with exit status 1.

The check takes a ring's shapes from its own cell, so a gap that another cell happens to fill still counts as open. It does not look at shapes that the parent draws itself, such as the join strap. A ring drawn as the top cell is not found.

## Results

Run at 36cfd43 (`make rings` and `signoff run signoff/prims.toml`, both through `.ci/run` on a clean clone):

| cell | contents | area | worst uncontacted length | drc, lvs, pex |
|---|---|---|---|---|
| `guardring_psub` | `unitarray` | 95.25 x 84.96 um = 8092.4 um2 | 0.535 um | pass |
| `guardring_nwell` | `mos_p` | 113.78 um2 | 0.43 um | pass |

The worst stretch lies at a corner, between the last cut of a lower or upper side and the first cut of a left or right side.

## Sign-off of the ring row

The row `ring_closed` (min 1) is written in `signoff/prims.toml` with its command bench `rings`. signoff 1.6c runs a command bench only for a named cell and fails it when the command never reads that cell's extracted netlist, while the ring check reads the GDS alone. The row is therefore listed in `signoff/pending` with a reason that starts with `tool:`. `make rings` stands in for it: `make signoff` runs it first, and it fails unless `ring_closed = 1`. The fault `ring_open` cuts a 5 nm slit into the psub ring's tap and is caught through `make rings`, which signoff runs as the fault's own command.

The row and the fault move onto the DAC's two array rings when the DAC is laid out.
