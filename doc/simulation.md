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
| reset bench at ff 3.63 V 0 degC: least gap over the four end codes | 1296.5 ps (code 101100001) | 1265.4 ps (code 101100001) | -31.1 ps | 20 ps |
| the same: plate excursion | 0.2675 V (p-side 1 Cu main plate, code 101101110) | 0.2646 V (the same plate and code) | -2.9 mV | 10 mV |

The merged netlist is faster by the supply wiring's resistance in the drivers, which the merge removes: the step's middle comes 109 ps earlier. The time to 0.5 LSB, which the settling row reads, moves by less than 1 %.

The reset runs are the bench as it is at 189ebb7 (trtol 0.5, 1 ns largest step) on `build/extract/dac_tt.spice`, `python -m crumbcap.analysis.reset --netlist build/extract/dac_tt.spice [--supplies merged]`. The whole netlist took its two end codes a process in 570 s of analysis each, the merged one all four in 861 s, with the machine shared. Every code's least gap is a conversion transition of the p-side MSB cell (or the n-side bit 3 cell at code 000000000), and the whole netlist reads each 31 to 35 ps longer.

The gap is therefore outside the plan's 20 ps, and on the safe side: the merge shortens the drivers' supply path, so the merged netlist reads the smaller gap. The excursion is within its bound. The reset bench runs on the merged netlist in `signoff/dac.toml`, because the whole netlist takes twice as long an iteration (82 ms against 43 ms of KLU factoring, `rusage`) and a point would take about 20 min. The open comparison stands in `signoff/pending` (`crumbcap:sim:supply_merge_reset`).

## The reset bench

The bench (`crumbcap/analysis/reset.py`) runs each end code as two transients in one ngspice process. The conversion run starts in sampling with X at VCM and converts the whole code when `smp` falls, which gives every cell's break from VCM to its reference and where the code leaves Y. The reset run starts from an operating point of the converted state: every plate on its reference, X held at VCM as a SAR conversion leaves it, and Y held at the conversion run's last value, both released 1 ps into the run. It resets when `smp` rises and samples the opposite full scale once `smp_ok` rises. The first form of the bench (`--start conversion`) converted twice for each code, once to find the input that ends the conversion at VCM and once more before the reset.

At ff 3.63 V 0 degC on the supply-merged netlist, KLU, 200 ps largest step and trtol 1, the two forms read:

| end code | first form | settled start |
|---|---|---|
| 111111111 | 64.5 mV, 1265.0 ps | 64.8 mV, 1265.7 ps |
| 000000000 | 60.4 mV, 1291.1 ps | 60.2 mV, 1293.1 ps |
| 101100001 | 232.4 mV, 1261.8 ps | 231.6 mV, 1264.2 ps |
| 101101110 | 262.5 mV, 1262.9 ps | 261.4 mV, 1263.5 ps |

Each entry is the plate excursion and the least gap of that code. The settled start is within 1.1 mV and 2.4 ps of the first form at every code. Its deck then still stepped the inputs 0.2 ns into the reset run, which the bench has since dropped (the input is set before the run, with the sampling switch open).

The first trial of the settled start left X at the leakage of its switches against RX, 121 mV below VCM, and read the uniform codes' excursion as 116 mV. The reset run's operating point now holds X as well as Y.

### Solver

Under KLU the operating point of the sampling state failed dynamic and true gmin stepping and went on to source stepping, also with gmin at 1e-10. With 1 Tohm from every node to ground (`rshunt`) it converged in 203 iterations, and with `noopiter`, which goes straight to gmin stepping, in about 85. A shunt discharges X through 4 pF over seconds, against runs of 21 to 121 ns. On the first 6 ns of one conversion run, the same deck and time points:

| solver | analysis | factoring | iterations |
|---|---|---|---|
| Sparse 1.3 | 1112 s | 936 s, 1.31 s an iteration | 716 |
| KLU with shunts | 46.7 s | 28.1 s, 40 ms an iteration | 703 |

The reset deck now names `.options klu rshunt=1e12 noopiter` after the header. The first form under KLU and the shunts read within 0.5 mV and 0.5 ps of its runs under Sparse 1.3 at every code (64.5 against 65.0 mV and 1265.0 against 1264.9 ps at code 111111111, for example).

### Time step

The truncation error sets the steps, so the largest step only bounds the quiet stretches, such as the timer's 22.7 ns after `smp` rises. Against the bench at a 20 ps largest step and trtol 0.5, at ff 3.63 V 0 degC on the merged netlist, four end codes:

| setting | plate_excursion_v | gap_ps | iterations, four codes |
|---|---|---|---|
| 20 ps, trtol 0.5 | 0.2655 V | 1265.8 ps | 52,344 (one process a code) |
| 1 ns, trtol 0.5 (as built) | 0.2646 V (-0.9 mV) | 1265.4 ps (-0.4 ps) | 11,369 |
| 200 ps, trtol 1 | 0.2614 V (-4.1 mV) | 1263.5 ps (-2.3 ps) | 10,752 |
| 1 ns, trtol 1 | 0.2630 V (-2.5 mV) | 1263.5 ps (-2.3 ps) | 9,036 |
| 1 ns, trtol 2 | 0.2618 V (-3.7 mV) | 1262.0 ps (-3.8 ps) | 7,274 |

The 20 ps run and the built setting are the bench at 189ebb7; the others are the same deck before it dropped the input step. Only trtol 0.5 reads the excursion within 2 mV of the 20 ps step. The peak lies on the p-side 1 Cu main plate (bit 4) 0.35 ns after the first s0 starts to conduct, and a coarser truncation error places it 40 to 80 ps late and up to 4 mV low. In a trial on an earlier deck (X not yet held, an 8 ns conversion run) ngspice's default trtol of 7 read the excursion 36 to 82 mV below trtol 1.

A run takes about 2,800 iterations an end code (85 a operating point, the rest in about 230 accepted points of the conversion run and 315 of the reset run, with a quarter as many rejected), and an iteration costs about 45 ms, most of it KLU factoring. A larger print step, a release of 100 ps, a chgtol of 1e-13 (which lost the peak) and method gear (about 40 % more accepted points) did not help. Taking the conversion run at trtol 1 saves 9 % and moves the gap by 4 ps, so both runs keep 0.5.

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
4. A small deck, in the same kind of run, measures the capacitance matrix of every distinct device that touches a floating net, at its bias, from the AC current into each terminal with 1 V on one terminal at a time, and the capacitance of each MIM size at the point's model values. The devices see VCM on a floating net, near where a conversion leaves X and the reset leaves Y. Before the walk had its ties, a floating net's level was set by gmin and leakage (X read VCM at the first state and VCM/2 after it).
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
