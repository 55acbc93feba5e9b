# Linearity and trim

The DAC's static linearity is read through a behavioural model of its own SAR loop, run on measured weights. The weights come from the capacitor network of a netlist (`crumbcap/analysis/weights.py`, `doc/simulation.md`), which gives each bit's transfer onto X on both sides at every trim code. The loop then converts a fine ramp at every trim code, the code widths give DNL and INL, and the trim search keeps one code. The same code serves the `trim` command, `make mc`, and later the `linearity` bench of `signoff/dac.toml`.

## The loop

`crumbcap/analysis/sar.py` models the converter as built: differential, merged-capacitor switching, 10 comparisons, no Cf, and an ideal comparator.

- X_p and X_n start at VCM plus and minus half the differential input, with every bottom plate at VCM.
- Comparison 1 decides bit 9 with no capacitor switched.
- After each decision but the last, capacitor k of the p side goes to VREFN and that of the n side to VREFP when X_p lies above X_n, or the reverse. X_p then moves by w_p(k) / 2 of VREF and X_n by w_n(k) / 2 the other way.
- The code is the ten decisions, bit 9 first.

The weights are plain numbers, bit 0 first, for each side. A weight that is NaN, infinite, negative or not a number fails with a message naming the side and bit, as do sides of unequal length.

## Figures

The ramp spans -VREF to +VREF differential with 256 points a code, each at the middle of its slice, so 262,144 points in all. The code widths are counted by code density.

| figure | definition |
|---|---|
| LSB | the mean width of codes 1 to 1022; where no ramp point falls in them (an inverted or flat transfer), 256 points (review N4) |
| DNL(c) | width(c) / LSB - 1 for codes 1 to 1022; a missing code reads -1 |
| INL | the running sum of DNL at the upper edge of each code. With the LSB as the mean width it starts and ends at zero, which is the end-point fit. Under the N4 fallback it is left uncorrected and reads -1022 at the top, so a dead transfer never shows a small INL |
| `subfs_err_lsb` | the mean DNL of the 32 codes whose low six bits read 011111 or 100000: the widths on either side of the decision that puts the main 1 Cu on a reference while the whole sub array goes the other way |
| `gain` | LSB over 256 points, the DAC's gain against the ideal 2 VREF / 1024 |
| `offset` | the middle of the first and last transitions against the ideal middle, in ideal LSB |

With the MSB carry's codes 511 and 512 both W8 - (W7 + ... + W0) wide, and one LSB equal to the sum of the weights over 511, the code density gives the same DNL as a hand calculation from the DAC levels. The tests hold that within 0.01 LSB at the carry of a 0.1 % heavy m16 (0.2572 against 0.2554 LSB), and at every code on the schematic's weights at its chosen trim code. The step error agrees with `bridge.step_error` on the same weights within 0.01 LSB.

## Trim search

`crumbcap/analysis/linearity.py` runs the loop at every trim code of a `Weights` and keeps the code of least worst |DNL|. Where some codes meet both the DNL limit (0.5 LSB) and the step limit (0.25 LSB), the search is restricted to them (review C3). Both limits are read from `signoff/dac.limits.toml`. A tie goes to the lower code. Every figure is then reported at that one code.

| printed | meaning |
|---|---|
| `dnl_lsb`, `dnl_pass` | worst \|DNL\| at the chosen code, and 1 where it is at most 0.5 LSB |
| `inl_lsb` | worst \|INL\| at the chosen code |
| `subfs_err_lsb` | the sub-DAC step error at the chosen code, signed |
| `trim_code`, `trim_monotonic` | the chosen code, and 1 when every increment of the trim code moves the step error by a half to twice the designed step, in its sense |
| `dnl_untrimmed_lsb` | worst \|DNL\| at trim code 0 |
| `gain`, `offset` | at the chosen code |

We take the designed step as the mean move a code over the range, (e(7) - e(0)) / 7, as the bridge study does, because the trim capacitors are binary and the range's ends fix that mean. The sizing's code 3 to 4 bound (review R17) is stricter. It holds Ct - c at half of Ct + c at cap low, where this definition asks only that c stays under about 0.41 Ct.

A trim bus wired in another order shows in the walk, not in the code order. With trim bits 0 and 2 exchanged, code 1 selects the 4 Ct node, the search lands on the same physical setting under another code, and `trim_monotonic` reads 0 (`tests/test_linearity.py`).

The split between main and sub bits is read from the netlist. The sub bits are those whose plates share a MIM with Y, and they must be the lowest bits and the same on both sides.

## Runs

`python -m crumbcap trim NETLIST --plot` at tt, 27 degC, 3.3 V, at 097bd16, each the first run on its netlist with the network cache empty and pinned to one core:

| netlist | chosen code | dnl_lsb | inl_lsb | subfs_err_lsb | dnl_untrimmed_lsb | gain | wall time, one core |
|---|---|---|---|---|---|---|---|
| `cells/dac.spice` | 4 | 0.1029 | 0.1928 | -0.0990 | 1.1145 | 0.992837 | 21 s |
| `build/extract/dac_tt.spice` | 5 | 0.0556 | 0.0844 | -0.0221 | 1.3321 | 0.976119 | 26 s |

The schematic's code is the one `doc/bridge_study.md` gives for its weights, and a test holds it there. On both netlists the step error falls with the trim code by 0.21 to 0.34 LSB a code. On the schematic the worst DNL at the chosen code is the step itself, at every carry of the main bits, since its main bits hold their binary ratios to 0.01 %. On the extracted DAC the step error at code 5 is smaller than the MSB carry's, -0.056 LSB at codes 511 and 512, where m16 reads 255.973 LSB against 256. The extracted DAC takes one code more than the schematic, because its wiring adds to Y's load and so to the bridge it needs. Its gain is lower because the wiring also loads X.

With `--plot` the command draws DNL and INL against code at the chosen code, with code 0 behind them, into `build/trim/`, and the plot is not committed. On the extracted DAC at code 0 it shows the step's +1.31 to +1.33 LSB at the 31 carries of the main bits, on the two codes of each, and the INL as a sawtooth of about 2.5 LSB. At code 5 the spikes shrink to -0.02 to -0.06 LSB and the INL stays within 0.09 LSB.

`make mc N=200 JOBS=2` on the extracted DAC at 097bd16, on two cores of their own, took 67 s with the tt network already in the cache from the trim run before it. Reading the network takes about 24 s more when it is not.

| figure | value |
|---|---|
| yield, dnl_lsb at most 0.5 LSB | 200 of 200 |
| worst dnl_lsb | 0.1556 LSB (seed 100076, code 5) |
| worst inl_lsb | 0.1906 LSB (seed 100138, code 5) |
| worst \|subfs_err_lsb\| | 0.0461 LSB (seed 100135, code 5) |
| trim_monotonic = 0 | 0 of 200 |
| chosen codes | 5 in every sample |

A sample costs about 0.65 s on one core with one BLAS thread, for the solve of the network at the eight trim codes and the loop at each. The samples' MIMs are drawn in numpy on the tt network, and the switches keep their tt values. The seeds start at 100001, apart from signoff's, which start at 1.

## The inverted-comparator fault

`tests/faults/inverted_comparator.patch` flips the comparison, so every input converts to code 0 or 1023. The fault's command runs the loop's own test on the schematic's weights, which then reads `dnl_lsb = 1.0000` through the N4 fallback and fails. A trial configuration with that fault alone took 8 s in `signoff run --only faults`.

## Still open

The `linearity` bench of `signoff/dac.toml`, with the rows dnl, inl, subdac_step and trim_monotonic at the 18 points and dnl_yield over 40 samples, comes next, with the faults msb_unit_removed, trim_bits_reversed and bridge_short_dnl (`signoff/pending`).
