# Simulating the extracted DAC

Signoff hands every bench of `dac` its own RC netlist from Magic. At 140a9e4 it holds 1,557 devices (1,383 MOSFETs and 174 MIMs), 24,382 resistors and 34,454 capacitors on about 8,300 nodes. Every resistor joins two pieces of one net, and 16,281 of them join pieces of vdd or vss, from 0.02 ohm to 4.1e12 ohm, through the tap and well diffusion. We keep that netlist as it is (`extracted =` stays unset in `signoff/dac.toml`), so every bench and every fault's copy simulates what signoff extracted. Three measures make it simulate in minutes:

- every deck of the DAC solves with KLU (`spice.SOLVER`, and `[spice] options = "klu"` in `signoff/dac.toml`);
- the weights come from the capacitor network of the netlist, solved in numpy, with ngspice used only for a dc walk of the devices and for the devices' capacitances;
- the transient benches may join the pieces of vdd and vss (`spice.merge_supplies`), which drops the 16,281 supply resistors and keeps every other element.

## Where the time goes

One core, ngspice 45, on the 8-core session machine while other runs shared it, so the times are upper figures. The pinned runs had a core of their own while six reset runs used others; where the machine ran about twice as many processes as cores, the table gives the process's own CPU time beside its wall time. The netlist is the one `make extract` wrote at 140a9e4 (`build/extract/dac_tt.spice`).

| run | netlist | analysis | whole run |
|---|---|---|---|
| operating point, controls as sources | RC, supplies merged, KLU | 12.7 s | 49 s |
| operating point, controls as functions of a state index | RC, supplies merged, KLU | did not converge in gmin stepping, stopped after about 4 min | |
| dc walk of 24 states with the netlist whole, controls as functions of a state index | RC, whole, KLU | | stopped after 22 min of CPU, unfinished |
| weights of one point: dc walk of 24 states, device run, solve, pinned to one core | devices alone for the walk, RC for the solve | 5.6 to 11.4 s for the walk | median 23.2 s at tt 3.3 V 27 degC (3 runs, 20.1 to 29.9 s), 27.2 s at ss 2.97 V 85 degC and 31.7 s at ff 3.63 V 85 degC (2 runs each), 1.06 GB |
| the same, four points side by side with twice as many processes as cores | | | 44 to 49 s of CPU, 92 to 96 s wall |
| the devices' capacitance run (42 device cases, 3 MIM sizes) | small deck | | 1.2 to 3.5 s |
| one mismatch sample, network read from the cache, pinned to one core | RC | | median 1.79 s (5 runs), 0.24 GB |
| AC transfer of 16 states, the cross-check | RC, whole, KLU | | 26.9 min wall, 7.3 GB |
| MSB step, 20 ns, 20 ps print step, ss 2.97 V 85 degC | RC, whole, KLU | 308 s | 363 s |
| the same | RC, supplies merged, KLU | 190 s | 228 s |
| MSB step, 20 ns, 20 ps print step, tt 3.3 V 27 degC | C only, KLU | 16.2 s | 53 s |
| the same | C only, default solver | 41.9 s | 67 s |

The MSB step is `python -m crumbcap.analysis.msbstep`, the weights `python -m crumbcap.analysis.weights --netlist build/extract/dac_tt.spice [--corner C --temp T --vdd V]`, and the AC cross-check the same with `--method both`. Reading the kit (subckt and parameter expansion of the 1,383 kit MOSFETs, about 35 s) is now most of a weight run, so a bench still does all the work of one point in one ngspice run.

## The solver

KLU is taken for every deck once one run shows that it reads the default solver's figures. On Magic's C-only extraction of the same layout (`parasitics = "c"`, 9,203 capacitors, no resistors):

| figure | KLU | default | difference |
|---|---|---|---|
| MSB step at tt, X of the p side 18 ns after the edge | 2.455014 V | 2.454994 V | 20 uV |
| time to 0.5 LSB | 5464.742 ps | 5464.742 ps | 0 |
| time of the step's middle | 4069.031 ps | 4069.031 ps | 0 |
| every weight and every transfer of the network solve at tt | | | 0 (equal to the last digit) |

Both are within the issue's bounds (1e-6 of the total, 1 ps and 0.1 mV).

## The supply merge

The DAC draws no DC current, so the supply mesh only loads the matrix. A merged netlist is trusted where one run shows that it reads the whole netlist's figures:

| run | whole netlist | supplies merged | difference | bound |
|---|---|---|---|---|
| MSB step at ss 2.97 V 85 degC: X of the p side at 19 ns | 2.166659 V | 2.166669 V | 10 uV | 1 mV |
| the same: time to 0.5 LSB | 11689.0 ps | 11578.3 ps | -0.95 % | 2 % |
| the same: time of the step's middle | 5946.3 ps | 5837.4 ps | -1.8 % | |
| reset bench at ff 3.63 V 0 degC, Sparse 1.3: least gap over the four end codes | not finished | 1261.6 ps (code 101100001) | open | 20 ps |
| the same: plate excursion | not finished | 0.2624 V (p-side bit 4 plate, code 101101110) | open | 10 mV |

The merged netlist is faster by the supply wiring's resistance in the drivers, which the merge removes: the step's middle comes 109 ps earlier. The time to 0.5 LSB, which the settling row reads, moves by less than 1 %.

The merge is taken for the MSB step and the benches like it, whose comparison held. For the reset bench the comparison is still open, so `python -m crumbcap.analysis.reset` keeps the whole netlist unless `--supplies merged` is given. Each end code ran in its own process (`--codes`), with the machine shared:

| reset run at ff 3.63 V 0 degC, one end code | time |
|---|---|
| merged, Sparse 1.3, 200 ps largest step | 71 to 72 min each, all four codes finished |
| whole, Sparse 1.3, 200 ps | codes 101101110 and 111111111 unfinished after 150 min of CPU each, when this note was written |
| merged, Sparse 1.3, 1 ns | stopped after 53 min of CPU, unfinished |
| merged, KLU, 200 ps | stopped after 33 min of CPU, unfinished |
| whole, KLU, 200 ps | stopped after 61 min of CPU, unfinished |
| schematic, KLU, 200 ps | 8.6 ns of the first 21 ns after 8 min, stopped |
| schematic, Sparse 1.3, 200 ps | 125 s |

Under KLU the reset deck is far slower than under Sparse 1.3 on the schematic, so it names `.options sparse` after the header, which overrides the `klu` that signoff's header carries. The merged netlist's figures stand beside those of Magic's C-only extraction (1240.1 ps and 0.2505 V in `doc/dac.md`): the resistance moves the gap by 22 ps and the excursion by 12 mV.

## Weights from the capacitor network

The weight of a bit is the transfer onto X from the bottom plates that the bit switches, with every other fixed net held. We read it from the netlist's capacitors in five steps.

1. `crumbcap/analysis/network.py` flattens the netlist to kit devices, resistors and capacitors, with nodes named as ngspice names them. Every resistor joins two pieces of one net, so each net is one node of the solve.
2. One ngspice run walks the DAC through 24 states in one dc sweep: the rest state of every trim code, each bit alone at trim code 3, and the seven states of the AC cross-check. The controls are piecewise-linear functions of a swept state index, so each state starts from the solution of the state before. The walk's deck holds the devices alone, one node a net, because at DC neither the wiring nor the capacitors carry current. On the RC netlist the operating point of such a deck did not converge: with the controls written as functions of the index, dynamic gmin stepping failed on the supply-merged netlist too, while the same deck with constant sources converged in 12.7 s. Every net that no source drives has 1 Gohm to VCM in the walk, so a floating net sits at VCM and Newton does not wander on it, Newton gets 400 iterations a state, and the junctions' gmin is 100 pS. None of these enters a device's channel conductance, which is what the walk reads.

| walk settings | tt 3.3 V 27 degC | ss 2.97 V 0 degC | ss 2.97 V 85 degC | ff 3.63 V 85 degC |
|---|---|---|---|---|
| first form (default iterations, no ties) | 4,229 iterations | 4,040 | | 32,826, seven states fell back to gmin stepping |
| 400 iterations a state | 7,168 | 19,673 | | 3,155 |
| ties | 544 | 748 | | 5,782, one state fell back |
| ties and 400 iterations | 544 | | 7,205 | 2,210 |
| ties, 400 iterations and gmin 100 pS (as built) | 595 | 1,037 | 1,116 | 1,267 |

Every form read the same weights and best code at each point.
3. In every state a MOSFET whose channel conductance is above 1 uS joins its source and drain, and one below 0.1 uS leaves them apart. A device between the bounds that would join a floating net fails the run. On the extracted DAC the least conducting device read 5.7e-6 S (ss 2.97 V 0 degC) and the most open one 2.2e-9 S (ff 3.63 V 85 degC). The first bound for an open device was 1 nS, which 76 open devices passed at ff 3.63 V 85 degC, so that run failed. Nets tied through conducting devices to a source are fixed, and the rest (X, Y and every node joined to them) float. The plates of a bit are the nets that join VREFP or VREFN when that bit alone is switched, and a trim node joins Y or VCM as its switches conduct. Nothing is assumed from a net's name, apart from the ports.
4. A small deck, in the same kind of run, measures the capacitance matrix of every distinct device that touches a floating net, at its bias, from the AC current into each terminal with 1 V on one terminal at a time, and the capacitance of each MIM size at the point's model values. The devices see VCM on a floating net, where the reset leaves X and Y. Before the walk had its ties, a floating net's level was set by gmin and leakage (X read VCM at the first state and VCM/2 after it).
5. numpy solves the charge equations of the floating nets at each trim code, with the wiring capacitors, the MIMs and the device matrices as stamps, and sums the transfer from each bit's plates. A plate's coupling onto the other side's X is taken off its weight, so each side's weights give its X exactly.

A bit or code state must leave the MIMs' floating nets as its trim code's rest state has them, or the run fails. The AC transfer of `--method ac` stays as the second simulation. It reads the same states as `deck()` always did: each bit alone at code 3 and the sub array against the main 1 Cu at every other code.

| comparison | largest difference, of the total | where |
|---|---|---|
| schematic at tt, network against AC (`tests/test_weights.py`, every code) | 1.8e-6 | bit 8, VREFP onto X of the p side |
| extracted DAC at tt, network against AC, once (`--method both`) | 4.7e-6 | bit 8, VREFP onto X of the p side |

The AC run prints six digits, which is most of the schematic's figure. Before the floating nets were biased at VCM the schematic read 1.9e-5 at code 7, because the devices on Y saw 0.8 V from the walk.

The walk also reads the X-Y coupling of the MIMs at each trim code. With trim bits 0 and 2 exchanged at the switches (a test copy of the schematic), code 1 joins 10.58 fF (4 Ct) to Y on both sides, against 2.645 fF as drawn, and the step error at code 1 moves by three trim steps.

On the extracted DAC at tt 3.3 V 27 degC the weights give these step errors by trim code, and best code 5:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| step error (LSB) | 1.314 | 1.093 | 0.793 | 0.521 | 0.188 | -0.022 | -0.358 | -0.623 |

## Mismatch samples

A sample redraws every MIM of the tt network in numpy (`crumbcap/analysis/mimdraw.py`), each as C (1 + sigma z) with sigma = `sw_mm_cmim` / sqrt((w + dw)(l + dw)) from the kit's model files and z from PCG64 with the run's seed (`--seed`, or `$SIGNOFF_SEED` under signoff). The tt network, that is the walk and the device matrices, is read once a netlist and kept in `build/weights/cache` under a lock, keyed by the hash of the netlist and the header, so 40 samples cost one walk and 40 solves of about 2 s each. The switches' mismatch is left out: their capacitance on X and Y is a few fF against 4 pF, and a sample keeps the tt devices.

The draw was compared once with ngspice's own (`python -m crumbcap.analysis.mimdraw`, 200 units of 7.6 um, seed 1 for both, `.option seed=1` in ngspice):

| source | sigma(dC/C) |
|---|---|
| the kit's formula, 0.0047 / (7.6 + 0.15) | 0.0606 % |
| numpy draw | 0.0562 % |
| ngspice's draw | 0.0625 % |

The two draws are 11.1 % apart against the 10 % asked, which is about 1.5 standard deviations of two 200-sample estimates. The seeds were chosen before the first run and were not changed. The test stays in `tests/test_mimdraw.py` as a listed miss (`crumbcap:case:mim_draw_sigma`). A run of 5,000 units in ngspice read 0.0614 % with a mean of 120.125 fF, against the formula's 0.0606 % and 120.125 fF, so both draws follow the kit's model.
