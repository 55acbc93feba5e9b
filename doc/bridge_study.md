# Bridge and trim

The sub array on Y reaches X through the bridge, so each sub capacitor's weight is scaled by the bridge against everything else on Y. We size the bridge so that a sub unit weighs exactly 1/16 of a main unit, and trim it over eight codes to cover the MIM corners, the wiring and mismatch. The generator is `crumbcap/dac/bridge.py`, and `python -m crumbcap.dac.bridge` prints every table below.

## Node equations

During conversion X and Y float, so the charge on each is conserved. For a step of 1 V on the bottom plate of bit k, the sum over each node's capacitors of C (v_node - v_other) is zero. `bridge.py` lists every capacitor of one side as a branch between X, Y, ground and the bottom plates:

- the main groups (16, 8, 4, 2, 1 Cu) from X to their plates, and the sub groups (8, 4, 2, 1 Cu) from Y to theirs;
- Cb0 and the X-Y coupling Cxy from X to Y;
- CpX from X and CpY from Y to ground (VCM, the references and idle plates are AC ground);
- each trim group (1, 2 and 4 Ct) from X to its node, with the node's own coupling to X. A node that is on joins Y and brings its load to ground with it. A node that is off sits at VCM.

The two equations are solved for X and Y, and bisection on Cb0 finds the bridge at which the least sub unit weighs 1/16 of the least main unit. Cb* is that Cb0 plus Cxy. Without parasitics it comes out at exactly Cu, and with CpY = Cu (the unit Cf of the split-array paper, section 2.1) at 16/15 Cu. `tests/test_bridge.py` holds both cases, and an ngspice run of the same network with ideal capacitors reads a sub unit at 1/16 of a main unit to 1e-5.

The split-array paper gives 16/15 Cu with Cf and "close to 1.0669 Cu" without it, without a derivation. Our DAC has no Cf, and the equations give Cu + CpY / 15, which with our CpY is 1.034 Cu at nominal. Neither of the paper's values is used as a pass mark.

The sub-DAC step error is the width of the code at which the main 1 Cu switches in and the whole sub array switches out, less one LSB, with one LSB the sum of the differential bit weights over 511. A bridge that is too heavy makes the sub weights heavy and the error negative, so the error falls as the trim code rises. The best code t* has the least |error|. The crossing is the code, as a real number, at which the error passes zero.

## Trim

The bridge is Cb = Cb0 + t Ct for t = 0 to 7. Ct is the least legal MIM (1 um, 2.645 fF nominal), and the 2 Ct and 4 Ct groups are two and four copies of it. Each group's bottom plate is a node that a pair of transmission gates ties to Y while its trim bit is high and to VCM while it is low, so no node floats. Trim bit k switches the 2^k Ct node on both sides.

Cb0 is a MIM of its own size in the bridge slot of the unit array. It is 7.35 um (112.50 fF), down from 7.4 um, which put the nominal crossing at about 3.5 while the switches loaded Y with 3.85 fF. The Y hold gate has since moved the crossing to 4.18, and the study now gives 114.22 fF for 3.5. We keep 7.35 um until the DAC is extracted (see the open points). The slot keeps the unit pitch, so nothing else in the array moves.

## Estimates

Until the DAC is laid out and extracted (the next issue), the parasitics come from the unit array's extraction and from the schematic.

| estimate | value | source |
|---|---|---|
| CpY of the array | 22.497 fF | `cp_y_ff` of the `arrayratio` bench at tt in `signoff run signoff/prims.toml` on this change |
| Cxy | 0.334 fF | `xy_coupling_ff` (2.476 fF) less `c_ov_bridge_ff` (2.142 fF), the met4 band over Cb0 that Magic counts and silicon does not |
| CpX | 25.57 fF | x to vss of the unit array (`doc/unit_array.md`); it scales every weight alike |
| each trim node to X | 0.114, 0.241, 0.490 fF | Magic's reading of x to t1, t2 and t4 in the cell `trimcaps`, counted whole |
| trim and reset switches on Y | 29.19 fF, and 2.14 fF more for each trim node that is on | fitted to the schematic's weights at tt (below) |
| Y on its way to the switches | 10 fF, swept from 0 to 30 fF | allowance; the route does not exist yet |

The switches' load was fitted with `bridge.switch_load`. It takes the ratio of the least sub bit to the least main bit, both one unit, from the schematic's weights at codes 0, 1, 2 and 4, and solves the node equations for the CpY that gives it. With that load the equations give the schematic's step error at all eight codes within 0.0003 LSB at tt, 0.004 LSB at ss and 0.0001 LSB at ff (`tests/test_weights.py` holds 0.01 LSB at tt). At ss and ff the fit gives 29.6 and 28.4 fF, and 2.10 to 2.15 fF a node, from the line "CpY = ... (switches)" of `python -m crumbcap dac --corner ss --temp 85 --vdd 2.97` and `--corner ff --temp 0 --vdd 3.63` on this change.

The trim switches are 0.42 um transmission gates. The Y reset has two gates, a 2 um gate from smp and a 32 um gate that holds Y at VCM while the plates return. A 32 um gate ties X to VCM through the reset until `ok_b` falls. All widths are per device. With the 2 um gate alone the fit gave 3.85 fF at tt (this note at b54308f), so the hold gate adds about 25 fF of junction and overlap capacitance to Y while it is off.

## Results

`python -m crumbcap.dac.bridge` on this change, with the estimates above. The MIM corners are the kit's nominal, cap high (ss) and cap low (ff) sets, with edge growth 0.15, 0.245 and 0.055 um. The increments are the least and greatest move of the step error from one code to the next, over the mean step.

| cap | Cu (fF) | Ct (fF) | Cb* (fF) | Cb*/Cu | Cb0 (fF) | step (LSB) | increments | t* | crossing |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 120.12 | 2.645 | 124.24 | 1.0342 | 112.50 | 0.307 | 0.95 to 1.08 | 4 | 4.18 |
| high | 137.24 | 3.457 | 141.36 | 1.0300 | 128.64 | 0.350 | 0.96 to 1.06 | 4 | 3.52 |
| low | 104.31 | 1.981 | 108.42 | 1.0394 | 97.60 | 0.266 | 0.94 to 1.10 | 5 | 5.12 |

Step error by trim code, in LSB:

| cap | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| nominal | +1.304 | +1.002 | +0.684 | +0.386 | +0.054 | -0.242 | -0.554 | -0.846 |
| high | +1.244 | +0.897 | +0.537 | +0.194 | -0.178 | -0.517 | -0.870 | -1.206 |
| low | +1.374 | +1.115 | +0.838 | +0.581 | +0.287 | +0.033 | -0.240 | -0.491 |

The best code's error is 0.05, 0.18 and 0.03 LSB at the three corners, against the subdac_step limit of 0.25 LSB. The MIM corners move the crossing by -0.66 and +0.94 codes. Cap high grows Ct by 31 % but Cu by only 14 %, so the step is larger there and the crossing lower.

### Y route

The wiring from the array to the trim and reset switches adds to CpY and raises Cb*. Each 15 fF moves Cb* by 1 fF, about 0.38 code at nominal.

| Y route | crossing, nominal | high | low | codes |
|---|---|---|---|---|
| 0 fF | 3.93 | 3.34 | 4.79 | 4, 3, 5 |
| 10 fF | 4.18 | 3.52 | 5.12 | 4, 4, 5 |
| 30 fF | 4.69 | 3.88 | 5.75 | 5, 4, 6 |

### Mismatch

Each MIM group varies with the kit's sigma(dC/C) = 0.47 %um / sqrt(area), on the grown area and with sqrt(n) for a group of n units. `bridge.code_sigma` moves each group of both sides by its sigma and adds the crossing's shifts in quadrature. At nominal this gives 0.031 codes. The step error reacts mostly to Cb0 and the main 1 Cu, each about 0.06 % of its value, while a trim step is 2.3 % of the bridge. `tests/test_bridge.py` compares this sigma with 400 draws of both sides within 15 %.

Over 4 sigma the crossing stays between 3.25 (cap high, no route) and 5.89 (cap low, 30 fF of route), so the best code lies between 3 and 6 at every point of the study. The best code would fall to 0 below a crossing of 0.5 and reach 7 above 6.5, so the margins are 2.7 codes at the low end and 0.6 at the high end. The high end is the one to watch when Cb0 is re-centred. `python -m crumbcap.dac.bridge` exits 1 when any point leaves 1 to 6.

## Schematic weights

`crumbcap/analysis/weights.py` measures each bit's weight on both sides as the AC transfer at 1 MHz from its reference onto X, with every control static and every other plate at VCM. One ngspice run holds 16 states. The nine bits are measured one at a time at trim code 3. For each of the other seven codes one state puts the whole sub array on one reference and the main 1 Cu on the other, and each side's sub and main weights are scaled from code 3 by those two readings. The runs below are `python -m crumbcap.analysis.weights --corner C --temp T --vdd V` on `cells/dac.spice` of this change. The schematic holds the MIMs and the switches and no wiring, so its codes sit lower than those of the study above.

| | tt, 27 degC, 3.3 V | ss, 85 degC, 2.97 V | ff, 0 degC, 3.63 V |
|---|---|---|---|
| bit 8 (m16), LSB | 256.111 | 256.025 | 256.194 |
| bit 4 (m1), LSB | 16.007 | 16.002 | 16.012 |
| bit 3 (s8), LSB | 7.885 | 7.973 | 7.799 |
| bit 0 (s1), LSB | 0.986 | 0.997 | 0.975 |
| step error at code 0 | +1.113 | +1.081 | +1.149 |
| step error at code 7 | -0.973 | -1.315 | -0.639 |
| best code | 4 | 3 | 4 |
| its step error | -0.100 | +0.053 | +0.108 |
| trim step | 0.298 | 0.342 | 0.255 |
| gain | 0.99090 | 0.99054 | 0.99030 |

The main weights hold their binary ratios to 0.01 %. `tests/test_weights.py` compares the run at tt with the node equations on the netlist's own MIMs, without mismatch and without the switches:

- Each bit's weight over the largest bit of its own band (the MSB for the main bits, s8 for the sub bits) lies within 0.5 % of the equations, and within 0.005 % in this run. The loads on X and Y do not move these ratios.
- The MSB reads 0.4963 against 0.4996 from the MIMs alone, 0.66 % low. That is about 25 fF on X, as much as the same 32 um gate adds to Y, so we read it as the X hold's load, which scales every weight alike. The test holds the MSB below the MIM-only figure by less than 1 %.
- Without the 29 fF of switch load on Y the model's step error lies 0.21 LSB below the schematic's at code 0 and 0.26 LSB at code 3. Both cases are kept as listed misses. With the fitted load the equations meet the schematic within 0.01 LSB at every code (see the estimates).
- The reported best code is checked against the run's own eight step errors. The MIM-only model would pick 3 at tt, where the schematic picks 4.
- The earlier checks against the MIMs alone, every weight within 0.5 % and the same best code, stay in the test as listed misses.

## Series bridge

A series bridge puts a small capacitor Cs from X in series with a larger Cl to Y and trims Cl. A trim capacitor then counts in the bridge scaled by (Cs / (Cs + Cl + Cm))^2, where Cm is all that loads the middle node. That finer step would let the unit fall from the trim bound to the mismatch bound. At cap high, with Ct + 0.49 fF of coupling and 1 fF on the middle node, `bridge.series_case` gives:

| Cu (fF) | Cl/Cs | Cs (fF) | Cl (fF) | bridge MIM (Cu) | step (fF) | step error per fF on the middle node | 0.142 fF from s8 onto X |
|---|---|---|---|---|---|---|---|
| 14.07 (mismatch bound) | 1.95 | 21.62 | 42.17 | 4.53 | 0.440 | 0.217 LSB | 0.161 LSB |
| 30.00 | 1.05 | 59.06 | 62.01 | 4.04 | 0.924 | 0.115 LSB | 0.076 LSB |
| 137.24 (parallel trim, today) | | | | | 3.457 | | 0.017 LSB |

We keep the parallel trim with 7.6 um units:

- The middle node is a third floating node on each side. It needs its own reset switch to VCM, and its load (two top plates, the link and that switch's junction) follows neither the MIM corners nor the trim. At the mismatch bound each fF of it moves the step by 0.22 LSB, most of the subdac_step limit.
- Every coupling that the layout fixes in fF weighs more as Cu falls. The 0.142 fF from the s8 plate onto X, now 0.017 LSB, would cost 0.16 LSB at the mismatch bound, and the rows of the unit array (xy_coupling at 4 fF, cross_coupling at 0.5 fF) would have to tighten by the same factor.
- The area limit is met with the present unit (about 33,000 of 50,000 um2 in the plan), so the smaller array buys nothing that the specification asks for.

## Open points

- The trim nodes' coupling to X and the Y route are estimates until the DAC is extracted. `sizing.py` keeps its 0.5 fF per node for the code 3 to 4 bound (review R17), and the DAC's extraction will replace both.
- Cb0 stays at 7.35 um (112.50 fF) and is re-centred once the extracted DAC gives the real Y route and switch loads. On this change the study gives 114.22 fF for a crossing at 3.5 at nominal.
- The weights above are the schematic's. The linearity bench will run the same measurement on the extracted DAC at the 18 points, with mismatch.
