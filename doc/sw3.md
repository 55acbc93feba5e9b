# sw3, the three-level bottom-plate switch

Every capacitor of the DAC has one `sw3` cell on each side. It ties the bottom plate (`bot`) to VCM through a transmission gate (s0), to VREFP through a PMOS (s1) or to VREFN through an NMOS (s2). A driver in the same `nfet_g5v0d10v5` and `pfet_g5v0d10v5` devices makes the four gate nets from `en` and `d`. The generator is `crumbcap/dac/sw3.py`, and one `Sw3Params` (units on the plate, polarity, name) gives both the schematic and the layout.

| en | d | p array (`pol = "p"`) | n array (`pol = "n"`) |
|---|---|---|---|
| 0 | x | VCM | VCM |
| 1 | 1 | VREFP | VREFN |
| 1 | 0 | VREFN | VREFP |

The n array's cell inverts `d` at its input, so both arrays take the same decision bit.

`d` must be set no later than `en` and held while `en` is high. The cell has no break-before-make between s1 and s2, so a change of `d` while `en` is high makes both conduct.

## Ports

| port | layer | use |
|---|---|---|
| en | met3 track | 0 selects VCM |
| d | met3 track | which reference |
| bot | met3 track | bottom plate |
| vrefp, vrefn, vcm | met3 buses, full width | references; the two VCM buses are joined by a met4 riser at the right edge |
| vdd, vss | met1 rails, full width | supply, and the body of every pfet and nfet |
| s0 | met3 track | out: the gate of s0's nfet, which the DAC's `smp_ok` tree reads |
| ref_dl | met3 track | out: the reference phase after its three delay stages, which the DAC's release tree reads |
| hold | met3 track | 1 keeps s0 open whatever `en` says; the stand-alone cells' benches tie it to vss |

The gate nets s0, s0_b, s1_b and s2 are labelled on their met3 tracks as well, so benches can probe them after extraction.

## Driver

A cross-coupled pair of NOR gates holds the phase. `v` (VCM) can rise only once the reference path has been low for three delay stages and `hold` is low, and `r` (reference) only once s0 has been low for two. Both feedback chains use inverters of L = 1 um. s0 and s0_b come from `v` through a two-inverter buffer, s1_b from a NAND of `r` and `d`, and s2 from a NOR of `r_b` and `d`. The stages that drive the switch gates are scaled so that each switch is at most four times the width of its driving pfet. The gap that this buys is measured by the bbm bench (below).

## Break-before-make

`benches/bbm.sp` takes both cells through VCM, VREFP, VCM, VREFN and back to VCM, 20 ns a level, each into its own capacitor. It writes the bottom plate, the four gate nets and the thresholds of eight replica devices to `bbm.data`, and `crumbcap/analysis/bbm.py` applies the conduction rule to them as signoff's post script.

- An NMOS conducts while VG - min(VD, VS) > VTH - 100 mV, a PMOS while max(VD, VS) - VG > |VTH| - 100 mV, and s0 while either of its devices does.
- Each replica is one finger of its switch (same W and L), with its gate on its source and 50 mV across the channel. A behavioural source holds its source on the switch's lower terminal (NMOS) or higher terminal (PMOS) at every time point, so the replica's VTH is taken at the switch's own source-bulk bias. Its VTH is read as `@m...[vth]` of the replica, since the extracted cell's devices are renumbered.
- A transition runs from 1 ns before an `en` edge to 1 ns before the next one. The gap is the time from the last stop of the opening switch to the first start of the closing switch, negative where they overlap.
- In every settled state (1 ns before each edge and at the end) the selected switch must conduct, or the run fails. Each off switch that reads conducting is counted in `off_conducting`, and `off_margin_mv` is the largest rule margin of any off switch, negative while all are off.

It prints one gap per cell and transition, `gap_ps` (the least of them) and the transition that gave it. The project row `bbm_gap` in `signoff/prims.toml` holds `gap_ps` at 200 ps or more at ff, 3.63 V, 0 and 85 degC on the extracted cells.

| transition | sw3_msb, 0 degC | sw3_msb, 85 degC | sw3_lsb, 0 degC | sw3_lsb, 85 degC |
|---|---|---|---|---|
| VCM to VREFP | 1120 ps | 1321 ps | 1115 ps | 1309 ps |
| VREFP to VCM | 1473 ps | 1748 ps | 1326 ps | 1568 ps |
| VCM to VREFN | 1480 ps | 1740 ps | 1460 ps | 1714 ps |
| VREFN to VCM | 1212 ps | 1458 ps | 1300 ps | 1558 ps |

These are from `signoff run signoff/prims.toml` on the extracted cells at ff, 3.63 V. The least gap is 1115 ps (sw3_lsb, VCM to VREFP, 0 degC), against 200 ps. Every off switch stays at least 582 mV from conducting in the settled states.

The schematic gives much shorter gaps, 438 ps at 0 degC and 522 ps at 85 degC (`signoff sim signoff/prims.toml bbm --schematic --corner ff --at vdd=3.63`). The extraction adds 5 to 12 fF of wiring to each node of the delay chains (read from `build/signoff/prims/netlists/sw3_lsb.spice`), against about 4 fF of gate capacitance in the next L = 1 um inverter (1.42 um2 of thick oxide), so the chains are slower in the layout and the gap grows about 2.5 times. The same bench on the extracted cells at ss, 2.97 V, 85 degC gives gaps of 2.18 to 2.98 ns. The plate floats for that long at the start of every bit's step, before the driver's own input delay is counted, so the settling bench must include it. It is small against the 25 ns row but not against the 8.3 ns estimate below.

`benches/bbm_current.sp` measures the same gap a second way, on the schematic only. A bleed resistor from each plate to VDD/4 (plate time constant 12 ns) makes whichever switch holds the plate carry current, and a switch counts as conducting while the summed drain current of its fingers (`@m...[id]`) exceeds a tenth of the bleed current at VCM. At ff, 3.63 V, 0 degC it gives 446 ps at least against 438 ps by the rule, and each of the eight transitions agrees within 7 %. `tests/test_bbm.py` runs both benches there and holds every gap to the same sign and within 30 %. The test also runs the extracted bench at both row points and requires `off_conducting` to be 0.

The planted fault `no_break_before_make` (`tests/faults/no_break_before_make.patch`) removes the five delay stages from the generator, so both views lose them, and lets each NOR of the pair take the other phase straight from r and s0. `signoff run` catches it through `bbm_gap`, which then reads -91 ps at 0 degC and -142 ps at 85 degC (sw3_msb, VREFN to VCM). Without the chains the VCM-to-reference gaps stay between 470 and 885 ps, because `r` still waits for s0 to fall through the s0 buffer, but the reference-to-VCM gaps are 72 ps at most and three of the eight overlap.

## Switch sizes

| switch | width per unit | length |
|---|---|---|
| s0 (each device of the gate) | 1.0 um | 0.5 um |
| s1, PMOS | 1.0 um | 0.5 um |
| s2, NMOS | 0.5 um | 0.5 um |

Widths scale with the units on the plate, in fingers of at most 2 um, so `sw3_msb` (16 units) has eight fingers of s0 n, s0 p and s1 and four of s2. s2 is half as wide because at ss the nfet is about three times stronger per um than the pfet.

On-resistance, each switch forced 10 mV off the level it holds (`benches/sw3_ron.sp`), and the time constant with the plate's capacitance (16 or 1 times 120 fF):

| switch | sw3_msb, R | sw3_msb, τ | sw3_lsb, R | sw3_lsb, τ |
|---|---|---|---|---|
| s0 at VCM | 662 Ω | 1.27 ns | 11.1 kΩ | 1.33 ns |
| s1 at VREFP | 599 Ω | 1.15 ns | 9.93 kΩ | 1.19 ns |
| s2 at VREFN | 377 Ω | 0.72 ns | 6.38 kΩ | 0.77 ns |

These come from `signoff sim signoff/prims.toml sw3_ron --schematic --corner ss --at vdd=2.97` (ss, 2.97 V, 85 degC). The same bench on the extracted cells gives the same figures within 0.3 %, since the extraction has no wire resistance. At tt, 3.3 V, 27 degC the schematic gives 360, 449 and 273 Ω for `sw3_msb` and 5.90, 7.27 and 4.40 kΩ for `sw3_lsb`. `tests/test_sw3.py` compares the LSB figures at tt with each device's 1/gds plus the kit's drain and source resistance (rsh times 0.14/w on each side) and holds them within 3 %.

## MSB settling and the return path

During the MSB step bit 8's plate moves through its s1 (or s2 on the other side), while X floats and bits 7 to 0 hold their plates at VCM through their own s0. The return current of the step therefore flows through those s0 switches (review R5), and each of them is a branch of the same network as the MSB's own switch. When every branch has the same RC product, the floating top plate follows the step with that single time constant, the way a compensated divider does. A branch slower than the rest adds a slow tail that a single-pole estimate does not show.

With proportional sizing every s0 branch has τ0 = R0 Cu, 1.33 ns at the settling point, and the MSB's s1 branch is 1.15 ns. The differential step of the MSB is VREF/2, or 256 LSB, so 0.5 LSB is reached after ln(512), about 6.2 τ, which is 8.3 ns at 1.33 ns. The row allows 25 ns, which leaves room for the driver delay and for the parasitics that the settling bench will add. This is a hand estimate from the table above, not a simulation of the DAC.

We kept proportional sizing for three reasons.

- It gives every branch the same τ, so neither the MSB's switch nor the return path through bits 7 to 0 sets the settling alone, and no branch adds a tail.
- The LSB cell is already close to the smallest device that a 120 fF unit can use (1 um gate, 0.5 um NMOS), so the lower bits cannot shrink further, and widening only the MSB would leave the return branches at 1.33 ns.
- The estimate is a third of the limit, so none of the switches needs to grow, and growing them would add drain capacitance on the plates and load on the driver.

Review R5 expects the planned fault, bit 7's p-side s0 made narrow, to fail 25 ns once τ0 is above about 0.7 ns. τ0 here is 1.33 ns, so the fault should be caught by the settling bench, which is not built yet.

## Three levels at tt

`benches/sw3_levels.sp` drives both cells through VCM, VREFP, VCM, VREFN and back to VCM, 40 ns a level, each into its own capacitor (1.92 pF and 120 fF). `signoff sim signoff/prims.toml sw3_levels --schematic --corner tt` reads the plates 1 ns before each change:

| time | selected | sw3_msb | sw3_lsb |
|---|---|---|---|
| 19 ns | VCM | 1.650 V | 1.650 V |
| 59 ns | VREFP | 3.300 V | 3.300 V |
| 99 ns | VCM | 1.650 V | 1.650 V |
| 139 ns | VREFN | 20 nV | 43 nV |
| 179 ns | VCM | 1.650 V | 1.650 V |

The largest error is 43 nV. The project row `sw3_levels` in `signoff/prims.toml` holds this error at 1 mV at tt, ss and ff on the extracted cells, where `signoff run` found 0.16 uV at worst.

## Layout

The pfets stand in a row along the top edge with the vdd rail, and the nfets in a row along the bottom edge with the vss rail. Each device is drawn by `Mos` and placed in netlist order, so the p and n devices of a gate sit near each other. Gates, drains and the inner nodes of the NOR and NAND stacks rise on met2 into a channel between the rows, where each net has a met3 track. A device moves right until none of its met2 lines lies within 0.42 um of a line from the other row, so any track order is legal. The switch sources land on met3 buses along the far side of each row. The rails, the buses, hvi and the nwell run the full width of the cell, so cells placed side by side share them.

| cell | width | height | area | devices | wiring capacitance |
|---|---|---|---|---|---|
| sw3_msb | 52.32 um | 15.56 um | 814 um2 | 70 | 174 fF |
| sw3_lsb | 38.92 um | 15.56 um | 606 um2 | 38 | 129 fF |

Area, device count and wiring capacitance are from `signoff run signoff/prims.toml`, which passes drc, lvs and pex on both cells. Every size has the same height, because both rows are as tall as a 2 um finger and the channel always has ten tracks, so the rails and buses of neighbouring cells line up. A row of five cells (16, 1 and 8 units on the p side, 1 and 16 on the n side) placed edge to edge was run once through the signoff drc check outside CI and had no violation. That row is not a cell of the library, so CI does not repeat it.
