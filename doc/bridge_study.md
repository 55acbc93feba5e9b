# Bridge and trim

The sub array on Y reaches X through the bridge, so each sub capacitor's weight is scaled by the bridge against everything else on Y. We size the bridge so that a sub unit weighs exactly 1/16 of a main unit, and trim it over eight codes to cover the MIM corners, the wiring and mismatch. The generator is `crumbcap/dac/bridge.py`, and `python -m crumbcap.dac.bridge` prints every table below.

## Node equations

During conversion X and Y float, so the charge on each is conserved. For a step of 1 V on the bottom plate of bit k, the sum over each node's capacitors of C (v_node - v_other) is zero. `bridge.py` lists every capacitor of one side as a branch between X, Y, ground and the bottom plates:

- the main groups (16, 8, 4, 2, 1 Cu) from X to their plates, and the sub groups (8, 4, 2, 1 Cu) from Y to theirs;
- Cb0 and the X-Y coupling Cxy from X to Y;
- CpX from X and CpY from Y to ground (VCM, the references and idle plates are AC ground);
- each trim group (1, 2 and 4 Ct) from X to its node, with the node's own coupling to X. A node that is on joins Y and brings its load to ground with it. A node that is off sits at VCM.

The two equations are solved for X and Y, and bisection on Cb0 finds the bridge at which the least sub unit weighs 1/16 of the least main unit. Cb* is that Cb0 plus Cxy. Without parasitics it comes out at exactly Cu, and with CpY = Cu (the unit Cf of the split-array paper, section 2.1) at 16/15 Cu. `tests/test_bridge.py` holds both cases, and an ngspice run of the same network with ideal capacitors reads a sub unit at 1/16 of a main unit to 1e-5.

The split-array paper gives 16/15 Cu with Cf and "close to 1.0669 Cu" without it, without a derivation. Our DAC has no Cf, and the equations give Cu + CpY / 15, which with our CpY is 1.020 Cu at nominal. Neither of the paper's values is used as a pass mark.

The sub-DAC step error is the width of the code at which the main 1 Cu switches in and the whole sub array switches out, less one LSB, with one LSB the sum of the differential bit weights over 511. A bridge that is too heavy makes the sub weights heavy and the error negative, so the error falls as the trim code rises. The best code t* has the least |error|. The crossing is the code, as a real number, at which the error passes zero.

## Trim

The bridge is Cb = Cb0 + t Ct for t = 0 to 7. Ct is the least legal MIM (1 um, 2.645 fF nominal), and the 2 Ct and 4 Ct groups are two and four copies of it. Each group's bottom plate is a node that a pair of transmission gates ties to Y while its trim bit is high and to VCM while it is low, so no node floats. Trim bit k switches the 2^k Ct node on both sides.

Cb0 is a MIM of its own size in the bridge slot of the unit array. The study puts the nominal crossing at about 3.5 and gives 112.53 fF, so Cb0 is now 7.35 um (112.50 fF), down from 7.4 um. The slot keeps the unit pitch, so nothing else in the array moves.

## Estimates

Until the DAC is laid out and extracted (the next issue), the parasitics come from the unit array's extraction and from the schematic.

| estimate | value | source |
|---|---|---|
| CpY of the array | 22.497 fF | `cp_y_ff` of the `arrayratio` bench at tt in `signoff run signoff/prims.toml` on this change |
| Cxy | 0.334 fF | `xy_coupling_ff` (2.476 fF) less `c_ov_bridge_ff` (2.142 fF), the met4 band over Cb0 that Magic counts and silicon does not |
| CpX | 25.57 fF | x to vss of the unit array (`doc/unit_array.md`); it scales every weight alike |
| each trim node to X | 0.114, 0.241, 0.490 fF | Magic's reading of x to t1, t2 and t4 in the cell `trimcaps`, counted whole |
| trim and reset switches on Y | 3.85 fF, and 2.14 fF more for each trim node that is on | fitted to the schematic's weights at tt (below) |
| Y on its way to the switches | 10 fF, swept from 0 to 30 fF | allowance; the route does not exist yet |

The switches' load was fitted with `bridge.switch_load`. It takes the ratio of the least sub bit to the least main bit, both one unit, from the schematic's weights at codes 0, 1, 2 and 4, and solves the node equations for the CpY that gives it. With that load the equations give the schematic's step error at all eight codes within 0.0003 LSB at tt, 0.004 LSB at ss and 0.0001 LSB at ff (`tests/test_weights.py` holds 0.01 LSB at tt). At ss and ff the fit gives 3.60 and 3.64 fF, and 2.10 to 2.15 fF a node. The trim switches are 0.42 um transmission gates, and the Y reset is 2 um a device.

## Results

`python -m crumbcap.dac.bridge` on this change, with the estimates above. The MIM corners are the kit's nominal, cap high (ss) and cap low (ff) sets, with edge growth 0.15, 0.245 and 0.055 um. The increments are the least and greatest move of the step error from one code to the next, over the mean step.

| cap | Cu (fF) | Ct (fF) | Cb* (fF) | Cb*/Cu | Cb0 (fF) | step (LSB) | increments | t* | crossing |
|---|---|---|---|---|---|---|---|---|---|
| nominal | 120.12 | 2.645 | 122.55 | 1.0202 | 112.50 | 0.311 | 0.95 to 1.08 | 4 | 3.59 |
| high | 137.24 | 3.457 | 139.67 | 1.0177 | 128.64 | 0.353 | 0.96 to 1.06 | 3 | 3.07 |
| low | 104.31 | 1.981 | 106.73 | 1.0232 | 97.60 | 0.270 | 0.94 to 1.11 | 4 | 4.27 |

Step error by trim code, in LSB:

| cap | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| nominal | +1.125 | +0.819 | +0.498 | +0.196 | -0.139 | -0.438 | -0.753 | -1.049 |
| high | +1.087 | +0.736 | +0.372 | +0.026 | -0.350 | -0.692 | -1.049 | -1.387 |
| low | +1.169 | +0.907 | +0.626 | +0.367 | +0.069 | -0.188 | -0.465 | -0.719 |

The best code's error is 0.14, 0.03 and 0.07 LSB at the three corners, against the subdac_step limit of 0.25 LSB. The MIM corners move the crossing by -0.52 and +0.68 codes. Cap high grows Ct by 31 % but Cu by only 14 %, so the step is larger there and the crossing lower.

### Y route

The wiring from the array to the trim and reset switches adds to CpY and raises Cb*. Each 15 fF moves Cb* by 1 fF, about 0.35 code at nominal.

| Y route | crossing, nominal | high | low | codes |
|---|---|---|---|---|
| 0 fF | 3.36 | 2.88 | 3.93 | 3, 3, 4 |
| 10 fF | 3.59 | 3.07 | 4.27 | 4, 3, 4 |
| 30 fF | 4.05 | 3.43 | 4.95 | 4, 3, 5 |

### Mismatch

Each MIM group varies with the kit's sigma(dC/C) = 0.47 %um / sqrt(area), on the grown area and with sqrt(n) for a group of n units. `bridge.code_sigma` moves each group of both sides by its sigma and adds the crossing's shifts in quadrature. At nominal this gives 0.027 codes. The step error reacts mostly to Cb0 and the main 1 Cu, each about 0.06 % of its value, while a trim step is 2.3 % of the bridge. `tests/test_bridge.py` compares this sigma with 400 draws of both sides within 15 %.

Over 4 sigma the crossing stays between 2.78 (cap high, no route) and 5.09 (cap low, 30 fF of route), so the best code lies between 3 and 5 at every point of the study. The best code would fall to 0 below a crossing of 0.5 and reach 7 above 6.5, so the margins are 2.3 codes at the low end and 1.4 at the high end. `python -m crumbcap.dac.bridge` exits 1 when any point leaves 1 to 6.

## Schematic weights

`crumbcap/analysis/weights.py` measures each bit's weight on both sides as the AC transfer at 1 MHz from its reference onto X, with every control static and every other plate at VCM. One ngspice run holds 16 states. The nine bits are measured one at a time at trim code 3. For each of the other seven codes one state puts the whole sub array on one reference and the main 1 Cu on the other, and each side's sub and main weights are scaled from code 3 by those two readings. The runs below are `python -m crumbcap.analysis.weights --corner C --temp T --vdd V` on `cells/dac.spice` of this change. The schematic holds the MIMs and the switches and no wiring, so its codes sit lower than those of the study above.

| | tt, 27 degC, 3.3 V | ss, 85 degC, 2.97 V | ff, 0 degC, 3.63 V |
|---|---|---|---|
| bit 8 (m16), LSB | 256.014 | 255.937 | 256.087 |
| bit 4 (m1), LSB | 16.001 | 15.996 | 16.005 |
| bit 3 (s8), LSB | 7.986 | 8.064 | 7.911 |
| bit 0 (s1), LSB | 0.998 | 1.008 | 0.989 |
| step error at code 0 | +0.928 | +0.916 | +0.942 |
| step error at code 7 | -1.181 | -1.506 | -0.868 |
| best code | 3 | 3 | 4 |
| its step error | +0.027 | -0.124 | -0.113 |
| trim step | 0.301 | 0.346 | 0.259 |
| gain | 0.99712 | 0.99675 | 0.99811 |

The main weights hold their binary ratios to 0.01 %. At tt without mismatch every weight lies within 0.5 % of the node equations on the netlist's own MIMs, which `tests/test_weights.py` holds. The same test leaves the switches out of its model, so at code 3 it reads the step error 0.06 LSB from the schematic's, and that case is kept as a listed miss.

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
- The weights above are the schematic's. The linearity bench will run the same measurement on the extracted DAC at the 18 points, with mismatch.
