# Dac3Level

`Dac3Level` is the differential split-capacitor DAC of the split-array paper (section 2.1) with merged-capacitor switching, for a 10-bit conversion of 10 comparisons and 9 switchings. It is built from one frozen `Dac3LevelParams` in `crumbcap/dac/dac.py`, and `.module()` gives its Hdl21 schematic, committed as `cells/dac.spice`. The layout follows in the next issue.

Each side (p on `xp`, n on `xn`) holds:

- a `MimUnitArray` of 7.6 um units, the main array (16, 8, 4, 2, 1 Cu) on X, the sub array (8, 4, 2, 1 Cu) on Y, and the bridge Cb0 (7.35 um) from X to Y (`doc/unit_array.md`);
- one `sw3` cell for each bit, sized to its capacitor, with the n side's cells inverting `d` (`doc/sw3.md`);
- the trim capacitors (1, 2 and 4 Ct of 1 um) from X to three nodes, and a switch for each node that ties it to Y while its trim bit is high and to VCM while it is low;
- a transmission gate that resets Y to VCM.

## Ports

| port | direction | use |
|---|---|---|
| xp, xn | inout | main top plates |
| vrefp, vrefn, vcm | supply | references, VREFP = VDD |
| vdd, vss | supply | 3.3 V supply and ground |
| en_8 to en_0 | in | bit k to a reference (1) or to VCM (0); bit 8 drives 16 Cu |
| d_8 to d_0 | in | which reference: 1 puts the p plate on VREFP and the n plate on VREFN |
| trim_2 to trim_0 | in | bridge trim code, trim_0 switching the 1 Ct node |
| smp | in | sampling: every plate to VCM and Y reset |
| smp_ok | out | every cell's s0 conducts, so the sampling switch may close |

The port table of the plan writes the buses as en[8:0], d[8:0] and trim[2:0]. The netlist names bit k of en `en_k`, as Hdl21 writes a bus.

## Sampling

`smp` holds every cell's `en` low through a gate for each bit (`dac_engate`), so each cell returns to VCM through its own break-before-make sequence. `smp_ok` comes from an AND tree (`dac_ready`) of the 18 s0 nets and `smp`, in NAND3 and NOR3 levels with `smp` in the last NAND, so it rises only after the slowest cell's s0 has turned on and falls as soon as `smp` does. The same signal closes the Y resets, so Y is released to VCM only after every sub plate is held by its s0 (review R7, case C1). The sampling switch of the next release must wait for `smp_ok`.

`tests/test_smp_ok.py` runs the schematic from a conversion that ends on mixed codes (p-side sub code 0001) and applies the project's conduction rule with replica thresholds, as the bbm bench does. `pytest -s tests/test_smp_ok.py` on this change prints:

| point | s0 starts to conduct | smp_ok at VDD/2 | margin | Y reset after the last sub s0 |
|---|---|---|---|---|
| ff, 3.63 V, 0 degC | 1007 to 1333 ps | 1833 ps | 500 ps | 670 ps |
| ss, 2.97 V, 85 degC | 1826 to 2387 ps | 3259 ps | 872 ps | 1173 ps |

Times run from the start of the rising edge of `smp`. The same runs show a weakness that `smp_ok` does not address. Each plate floats through its own gap while cells whose s0 closes earlier move X and Y, so plates leave the rails before any sampling switch closes. The worst is the p-side 1 Cu plate, 778 mV above VDD at ff and 615 mV at ss. The test keeps this as a listed miss against the 0.3 V of the plate-excursion row, which the bbm bench's sampling case will hold on the extracted DAC.

## Sizes

| device | size |
|---|---|
| s0 (each device), s1, s2 | 1.0, 1.0 and 0.5 um per unit capacitor, L = 0.5 um |
| trim switches | 0.42 um each device, L = 0.5 um |
| Y reset | 2.0 um each device, L = 0.5 um |
| logic | 0.42 um nfet and 1.0 um pfet, series devices widened by their count |

The trim and reset switches load Y with 3.85 fF with every trim node off and 2.14 fF more for each node that is on, as fitted to the schematic's weights at tt (`doc/bridge_study.md`).

## Other widths

`Dac3LevelParams` takes other main, sub and trim widths. The array's grid keeps 8 columns and takes the fewest rows on which the groups fit on a common centroid. The sub array must not outnumber the main array, because the bridge is seated among the sub units, and at most 4 trim bits are taken. A 7.6 um unit carries the bottom-plate tracks of up to 9 rows, so a larger main array needs a larger unit.
