import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crumbcap.analysis import bbm, spice

EXCURSION_LIMIT = 0.3  # V outside VSS to VDD
GAP_LIMIT = 200e-12  # s

# END-OF-CONVERSION CODES, d_8 to d_0
# The n array inverts d, so each mixed code puts sub code 0001 on one side and 1110 on the other.
CODES = ("111111111", "000000000", "101100001", "101101110")
TRIM = 3
POINTS = {"ff_0C_3.63V": ("ff", 0, 3.63), "ff_85C_3.63V": ("ff", 85, 3.63), "ss_85C_2.97V": ("ss", 85, 2.97)}

# SCHEDULE (s)
# Each run starts in sampling, converts the whole code at once when smp falls and resets when smp rises. A first
# run from X at VCM finds where the code leaves X, and the second samples the input that ends the conversion at
# VCM, as a SAR conversion does. X is held only by RX, whose time constant is milliseconds.
EDGE = 100e-12
FALL = 1e-9
RISE = 21e-9
SPAN = 45e-9  # smp rise to the end of the run
MAX_STEP = 200e-12  # at 100 ps the figures moved by 3.2 mV and 14 ps at most (doc/dac.md)
RX = 1e9
# Control nets of the reset and the edge of each that starts a phase, read at VDD/2. hold rises with late and
# falls to release every s0 (the release), so its first falling edge after smp's rise is the one that counts.
CONTROLS = {"late": ("v(xdac.late)", True), "release": ("v(xdac.hold)", False), "ok_b": ("v(xdac.ok_b)", False),
            "smp_ok": ("v(smp_ok)", True)}

MODEL = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}
SWITCHES = {"s0n": ("n", "vcm"), "s0p": ("p", "vcm"), "s1": ("p", "vrefp"), "s2": ("n", "vrefn")}
# One finger of each switch, gate on source, 50 mV across it, its source on the switch's lower terminal (NMOS)
# or higher terminal (PMOS), so @m[vth] is the switch's threshold at its own source-bulk bias (benches/bbm.sp).
REPLICAS = """\
.subckt replica_n top other vss w=1 l=0.5
bs s 0 v=min(v(top), v(other))
bd d 0 v=v(s) + 0.05
xm d s s vss sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l}
.ends
.subckt replica_p top other vdd w=1 l=0.5
bs s 0 v=max(v(top), v(other))
bd d 0 v=v(s) - 0.05
xm d s s vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
.ends
"""


class ResetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    side: str
    bit: int
    units: int

    @property
    def tag(self):
        return f"{self.side}{self.bit}"

    def vectors(self):
        switch = f"xdac.xsw{self.side}_{self.bit}"
        names = {"bot": f"v(xdac.bot{self.side}_{self.bit})", "s0": f"v(xdac.s0{self.side}_{self.bit})",
                 "s0_b": f"v({switch}.s0_b)", "s1_b": f"v({switch}.s1_b)", "s2": f"v({switch}.s2)"}
        for device, (kind, _) in SWITCHES.items():
            names[f"vth_{device}"] = f"@m.xr{self.tag}_{device}.xm.m{MODEL[kind]}[vth]"
        return names


def cells(dac):
    return [Cell(side, bit, units) for side in ("p", "n") for bit, _, units in dac.bits()]


# DECK
def replica_lines(dac):
    lines = []
    for cell in cells(dac):
        sw3 = dac.sw3(cell.units, cell.side)
        rows = {row[0]: row for row in sw3.devices()}
        for device, (kind, level) in SWITCHES.items():
            params = sw3.mos(rows[device][1], rows[device][6], rows[device][7]).params
            supply = "0" if kind == "n" else "vdd"
            lines.append(f"xr{cell.tag}_{device} xdac.bot{cell.side}_{cell.bit} {level} {supply} replica_{kind} "
                         f"w={params.w:g} l={params.l:g}")
    return lines


def vectors(dac):
    names = ["v(smp)", "v(vcm)", "v(xp)", "v(xn)", "v(xdac.yp)", "v(xdac.yn)"]
    names += [name for name, _ in CONTROLS.values()]
    for cell in cells(dac):
        names += list(cell.vectors().values())
    return names


def deck(dac, netlist, corner, temp, vdd, codes=CODES, trim=TRIM):
    bits = [bit for bit, _, _ in dac.bits()]
    ports = " ".join("0" if port == "vss" else port for port in dac.ports())
    end = RISE + SPAN
    smp = f"pwl(0 {vdd} {FALL:g} {vdd} {FALL + EDGE:g} 0 {RISE:g} 0 {RISE + EDGE:g} {vdd})"
    lines = [f"reset of {dac.params.name} from the end of a conversion, {corner} {temp} degC {vdd} V",
             spice.header(corner, temp, vdd), f".include {Path(netlist).resolve()}", REPLICAS]

    # supplies and controls
    lines += [f"vdd vdd 0 {vdd}", f"vrefp vrefp 0 {vdd}", "vrefn vrefn 0 0", f"vcm vcm 0 {vdd / 2}"]
    lines.append(f"vsmp smp 0 dc {vdd} {smp}")
    for bit in bits:
        lines += [f"ven{bit} en_{bit} 0 {vdd}", f"vd{bit} d_{bit} 0 0"]
    for bit in range(dac.params.trim_bits):
        lines.append(f"vtrim{bit} trim_{bit} 0 {vdd if trim >> bit & 1 else 0}")
    lines += [f"vinp inp 0 {vdd / 2}", f"vinn inn 0 {vdd / 2}", f"rxp xp inp {RX:g}", f"rxn xn inn {RX:g}"]
    lines.append(f"xdac {ports} {dac.params.name}")
    lines += replica_lines(dac)

    # per code: the run that finds the input, then the run that is measured
    names = vectors(dac)
    lines += [".control", "save " + " ".join(names), "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for code in codes:
        lines += [f"alter vd{bit} dc = {vdd if level == '1' else 0}" for bit, level in zip(bits, code)]
        lines += [f"alter vinp dc = {vdd / 2}", f"alter vinn dc = {vdd / 2}", f"tran 2p {RISE:g} 0 {MAX_STEP:g}",
                  "let last = length(v(xp)) - 1", f"let input_p = {vdd:g} - v(xp)[last]",
                  f"let input_n = {vdd:g} - v(xn)[last]", f'echo "input code{code}_p = $&input_p"',
                  f'echo "input code{code}_n = $&input_n"', "alter vinp dc = $&input_p", "alter vinn dc = $&input_n",
                  "destroy all"]
        lines += [f"tran 2p {end:g} 0 {MAX_STEP:g}", f"wrdata reset_{code}.data " + " ".join(names), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT
def window(waves, start, end):
    """The waveforms must span the reset, from smp's rise to the end of the run."""
    if "time" not in waves:
        raise ResetError("the waveforms have no time vector")
    time = waves["time"]
    if time[0] > start or time[-1] < end * (1 - 1e-6):
        raise ResetError(f"the waveforms cover {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                         f"not the reset from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    return time >= start


def excursion(waves, plates, vdd, start, end):
    """(furthest any plate goes outside 0 to VDD from start on in V, negative while all stay inside; its vector)."""
    inside = window(waves, start, end)
    worst = (-np.inf, None)
    for name in plates:
        if name not in waves:
            raise ResetError(f"vector {name} is missing from the waveforms")
        plate = waves[name][inside]
        beyond = max(plate.max() - vdd, -plate.min())
        if beyond > worst[0]:
            worst = (float(beyond), name)
    if worst[1] is None:
        raise ResetError("no bottom plate to measure")
    return worst


def cell_margins(waves, cell, vdd):
    found = {}
    for key, name in cell.vectors().items():
        if name not in waves:
            raise ResetError(f"cell {cell.tag}: vector {name} is missing from the waveforms")
        found[key] = waves[name]
    found.update({"vcm": waves["v(vcm)"], "vrefp": np.full_like(waves["time"], vdd),
                  "vrefn": np.zeros_like(waves["time"])})
    return bbm.switch_margins(found)


def reset_gap(waves, cell, vdd, start, end):
    """Gap in s from the last stop of either reference switch to the first start of s0, by the conduction rule."""
    window(waves, start, end)
    margins = cell_margins(waves, cell, vdd)
    reference = np.maximum(margins["s1"], margins["s2"])
    try:
        return bbm.gap(waves["time"], reference, margins["s0"], start, end)
    except bbm.BbmError as error:
        raise ResetError(f"cell {cell.tag}: {error}") from error


def _first_edge(waves, key, name, rising, vdd, start):
    """Time in s from start to the first crossing of VDD/2 in the given sense."""
    if name not in waves:
        raise ResetError(f"vector {name} is missing from the waveforms")
    edges = bbm.crossings(waves["time"], waves[name], vdd / 2, rising)
    edges = edges[edges >= start]
    if not len(edges):
        raise ResetError(f"{key} has no {'rising' if rising else 'falling'} edge after smp rises")
    return float(edges[0] - start)


def smp_ok_delay(waves, vdd, start, end):
    """Time from smp's rise to smp_ok at VDD/2."""
    window(waves, start, end)
    name, rising = CONTROLS["smp_ok"]
    return _first_edge(waves, "smp_ok", name, rising, vdd, start)


def phases(waves, every, vdd, start, end):
    """Times in s from smp's rise: the first edge of each control net at VDD/2, the last stop of any cell's
    reference switches and the first start of any cell's s0, by the conduction rule."""
    window(waves, start, end)
    time = waves["time"]
    found = {key: _first_edge(waves, key, name, rising, vdd, start) for key, (name, rising) in CONTROLS.items()}
    stops, starts = [], []
    for cell in every:
        margins = cell_margins(waves, cell, vdd)
        reference = np.maximum(margins["s1"], margins["s2"])
        off = bbm.crossings(time, reference, 0.0, rising=False)
        on = bbm.crossings(time, margins["s0"], 0.0, rising=True)
        off, on = off[off >= start], on[on >= start]
        if not len(off) or not len(on):
            raise ResetError(f"cell {cell.tag}: no reference stop or s0 start after smp rises")
        stops.append(off[-1])
        starts.append(on[0])
    found["references_off"] = float(max(stops) - start)
    found["first_s0"] = float(min(starts) - start)
    return found


@dataclass
class CodeResult:
    code: str
    excursion: float  # V
    plate: str
    gap: float  # s
    gap_cell: str
    phases: dict  # s from smp's rise, smp_ok among them


def measure_code(waves, dac, vdd, code):
    end = RISE + SPAN
    every = cells(dac)
    beyond, plate = excursion(waves, [cell.vectors()["bot"] for cell in every], vdd, RISE, end)
    gaps = {cell.tag: reset_gap(waves, cell, vdd, RISE, end) for cell in every}
    least = min(gaps, key=gaps.get)
    return CodeResult(code, beyond, plate, gaps[least], least, phases(waves, every, vdd, RISE, end))


def run(dac, netlist, point, folder, codes=CODES):
    """Runs one point in one ngspice process and measures every code."""
    corner, temp, vdd = POINTS[point]
    folder = Path(folder)
    output = spice.run(deck(dac, netlist, corner, temp, vdd, codes), folder, "reset")
    inputs = spice.values(output, "input ")
    results = []
    for code in codes:
        if f"code{code}_p" not in inputs or f"code{code}_n" not in inputs:
            raise ResetError(f"the run printed no input for code {code}")
        results.append(measure_code(bbm.read(folder / f"reset_{code}.data"), dac, vdd, code))
    return results


def report(results):
    lines = []
    for result in results:
        lines.append(f"code {result.code}: excursion {result.excursion * 1e3:.0f} mV ({result.plate}), "
                     f"gap {result.gap * 1e12:.0f} ps ({result.gap_cell}), "
                     f"smp_ok {result.phases['smp_ok'] * 1e12:.0f} ps")
        lines.append("  from smp's rise (ns): " + ", ".join(f"{key} {value * 1e9:.2f}"
                                                          for key, value in result.phases.items()))
    worst = max(results, key=lambda result: result.excursion)
    least = min(results, key=lambda result: result.gap)
    lines += [f"plate_excursion_v = {worst.excursion:.4f}", f"gap_ps = {least.gap * 1e12:.1f}",
              f"smp_ok_ps = {max(result.phases['smp_ok'] for result in results) * 1e12:.1f}"]
    return "\n".join(lines)


def main(argv=None):
    from crumbcap.dac.dac import Dac3Level, Dac3LevelParams

    parser = argparse.ArgumentParser(prog="python -m crumbcap.analysis.reset",
                                     description="plate excursion and break-before-make gap of Dac3Level's reset")
    parser.add_argument("--netlist", default="cells/dac.spice")
    parser.add_argument("--point", choices=POINTS, default="ff_0C_3.63V")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.out or f"build/reset/{args.point}")
    try:
        print(report(run(Dac3Level(Dac3LevelParams()), args.netlist, args.point, folder)))
    except (ResetError, bbm.BbmError, spice.SpiceError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
