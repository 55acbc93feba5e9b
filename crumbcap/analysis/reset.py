import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crumbcap.analysis import bbm, sampling, spice

EXCURSION_LIMIT = 0.3  # V outside VSS to VDD
GAP_LIMIT = 200e-12  # s

# END-OF-CONVERSION CODES, d_8 to d_0
# The n array inverts d, so each mixed code puts sub code 0001 on one side and 1110 on the other.
CODES = ("111111111", "000000000", "101100001", "101101110")
TRIM = 3
POINTS = {"ff_0C_3.63V": ("ff", 0, 3.63), "ff_85C_3.63V": ("ff", 85, 3.63), "ss_85C_2.97V": ("ss", 85, 2.97)}

# SCHEDULE (s)
# Each end code takes two transients in one ngspice process. The conversion run starts in sampling with X at VCM
# and converts the whole code at once when smp falls; it measures every cell's break from VCM to its reference and
# reads where the code leaves X and Y. The reset run starts from the settled end of that conversion, an operating
# point with every plate on its reference, X at VCM as a SAR conversion leaves it and Y where the conversion left
# it, resets when smp rises and samples the full scale opposite to the code's input through the bench's own switch
# (crumbcap/analysis/sampling.py) once smp_ok rises. Waveforms join the two runs on one time axis, the reset run
# from the conversion run's end (CONVERT), so smp rises at RISE on it. RX only sets X's DC level, with a time
# constant of milliseconds.
EDGE = 100e-12
FALL = 0.5e-9
CONVERT = 20.5e-9  # the conversion run's length, as long after smp's fall as the first form's
RISE = CONVERT + 0.5e-9
SPAN = 50e-9  # smp rise to the end of the run on the schematic
# smp rise to the end of the run on the extracted DAC, by process; on signoff's supply-merged RC netlists smp_ok
# rose 32.2 and 42.4 ns after smp at ff 3.63 V 0 and 85 degC and 66.7 ns at ss 2.97 V 85 degC
SPANS = {"ff": 60e-9, "tt": 80e-9, "ss": 100e-9}
SETTLE = 5e-9  # least time from smp_ok to the end of the run; the sample's peak comes about 0.2 ns after smp_ok
RX = 1e9
SETTLED_TAIL = 1e-9  # X and Y stay this long within SETTLED_BAND of their last value in the conversion run
SETTLED_BAND = 1e-3  # V
# X and Y are held by a conductance from the reset run's operating point until RELEASE, as initial conditions
# would hold them: X at VCM and Y at its level from the conversion run. Without it the leakage of the switches on
# X set it 121 mV below VCM against RX. The conversion run holds both at VCM, where the X hold and the Y reset have
# them.
HOLD = 1e-2  # S
RELEASE = 1e-12
# The first form of the bench, kept for comparison runs (--start conversion): one run from sampling finds the input
# that ends the conversion at VCM, and a second samples it, converts, resets and samples again in one transient.
CONTINUOUS = {"fall": 1e-9, "change": 11e-9, "rise": 21e-9}
STARTS = ("settled", "conversion")
# Control nets of the reset and the edge of each that starts a phase, read at VDD/2. hold rises with late and
# falls to release every s0 (the release), so its first falling edge after smp's rise is the one that counts.
CONTROLS = {"late": ("v(xdac.late)", True), "release": ("v(xdac.hold)", False), "ok_b": ("v(xdac.ok_b)", False),
            "smp_ok": ("v(smp_ok)", True)}

# TIME STEP
# The truncation error sets the steps, and the largest step only bounds the quiet stretches. On the supply-merged
# RC netlist at ff 3.63 V 0 degC a 20 ps largest step read the plates' peak 2.5 to 4.1 mV above runs at 200 ps and
# 1 ns with trtol = 1, and within 1 mV of a run at 1 ns with trtol = 0.5. On an earlier deck trtol = 7 read the
# peak 36 to 82 mV below trtol = 1 (doc/simulation.md).
MAX_STEP = 1e-9
TRTOL = 0.5

# SOLVER
# KLU, with 1 Tohm from every node to ground. On the supply-merged RC netlist the operating point of the sampling
# state failed dynamic and true gmin stepping under KLU, and converged with the shunts in 12.7 s; Sparse 1.3 took
# about 71 min an end code (doc/simulation.md). A shunt moves X (4 pF) by its own voltage over 4 s, and the
# smallest node of the netlist by as much over milliseconds, against a run of 60 ns.
SOLVER = ".options klu rshunt=1e12 noopiter"
SPARSE = ".options sparse"

# NET NAMES
# Extraction flattens the DAC into one subckt. Its own nets keep their names (botp_8, hold), and a net inside a
# cell (xswp_8/s0_b) becomes the net xswp_8_s0_b, so only the switch cells' gate nets differ between the forms.
HIERARCHICAL = "hierarchical"
FLAT = "flat"
INNER_NETS = ("s0_b", "s1_b", "s2")
TOP_NETS = ("yp", "yn", "late", "hold", "ok_b")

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

    @property
    def instance(self):
        return f"xsw{self.side}_{self.bit}"

    def vectors(self, naming=HIERARCHICAL):
        if naming not in (HIERARCHICAL, FLAT):
            raise ResetError(f"net naming {naming!r} is neither {HIERARCHICAL} nor {FLAT}")
        joint = "." if naming == HIERARCHICAL else "_"
        names = {"bot": f"v(xdac.bot{self.side}_{self.bit})", "s0": f"v(xdac.s0{self.side}_{self.bit})"}
        names.update({net: f"v(xdac.{self.instance}{joint}{net})" for net in INNER_NETS})
        for device, (kind, _) in SWITCHES.items():
            names[f"vth_{device}"] = f"@m.xr{self.tag}_{device}.xm.m{MODEL[kind]}[vth]"
        return names


def cells(dac):
    return [Cell(side, bit, units) for side in ("p", "n") for bit, _, units in dac.bits()]


def _subckts(text):
    """{name: (ports, body lines as lists of words)} of a netlist, names and words in lower case."""
    found = {}
    body = None
    for line in spice.joined_lines(text):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and len(words) >= 2:
            body = []
            found[words[1]] = ([word for word in words[2:] if "=" not in word], body)
        elif words[0] == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    return found


def naming(text, dac, source="the netlist"):
    """(HIERARCHICAL or FLAT, the DAC's ports in the netlist's order). HIERARCHICAL when every switch cell of the
    DAC is an instance of a subckt of the netlist that holds the gate nets, FLAT when the DAC's own subckt holds
    every cell's gate nets as joined names. Anything else fails."""
    name = dac.params.name
    subckts = _subckts(text)
    if name not in subckts:
        raise ResetError(f"{source} has no .subckt {name}")
    ports, body = subckts[name]
    if sorted(ports) != sorted(dac.ports()):
        raise ResetError(f"{source}: .subckt {name} has ports {' '.join(ports)}, not {' '.join(dac.ports())}")
    nets = {word for words in body for word in words}
    instances = {words[0]: words for words in body}
    wanted = list(TOP_NETS)
    for cell in cells(dac):
        wanted += [f"bot{cell.side}_{cell.bit}", f"s0{cell.side}_{cell.bit}"]
    missing = [net for net in wanted if net not in nets]
    if missing:
        raise ResetError(f"{source}: .subckt {name} has no net {', '.join(missing[:4])}")

    hierarchical, flat = [], []
    for cell in cells(dac):
        words = instances.get(cell.instance, [])
        master = next((word for word in reversed(words[1:]) if "=" not in word), None)
        inside = {word for line in subckts.get(master, ((), []))[1] for word in line}
        if all(net in inside for net in INNER_NETS):
            hierarchical.append(cell.tag)
        if all(f"{cell.instance}_{net}" in nets for net in INNER_NETS):
            flat.append(cell.tag)
    every = [cell.tag for cell in cells(dac)]
    if hierarchical == every and not flat:
        return HIERARCHICAL, ports
    if flat == every and not hierarchical:
        return FLAT, ports
    neither = [cell for cell in cells(dac) if cell.tag not in hierarchical + flat]
    if neither:
        cell = neither[0]
        raise ResetError(f"{source} names the gate nets of {cell.instance} in neither form: no instance "
                         f"{cell.instance} of a subckt holding {', '.join(INNER_NETS)}, and no nets "
                         f"{', '.join(cell.instance + '_' + net for net in INNER_NETS)} in .subckt {name}")
    raise ResetError(f"{source} mixes the forms: cells {' '.join(hierarchical) or 'none'} are instances with the "
                     f"gate nets inside, cells {' '.join(flat) or 'none'} have them as joined nets")


def netlist_naming(netlist, dac):
    path = Path(netlist)
    if not path.is_file():
        raise ResetError(f"netlist {netlist} not found")
    return naming(path.read_text(), dac, str(netlist))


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


def vectors(dac, naming=HIERARCHICAL):
    names = ["v(smp)", "v(vcm)", "v(xp)", "v(xn)", "v(inp)", "v(inn)", "v(sample_on)", "v(xdac.yp)", "v(xdac.yn)"]
    names += [name for name, _ in CONTROLS.values()]
    for cell in cells(dac):
        names += list(cell.vectors(naming).values())
    return names


def _sources(dac, vdd, trim):
    """Supplies, data and trim of the DAC; en_k stays high, so every bit converts when smp falls."""
    lines = [f"vdd vdd 0 {vdd}", f"vrefp vrefp 0 {vdd}", "vrefn vrefn 0 0", f"vcm vcm 0 {vdd / 2}"]
    for bit, _, _ in dac.bits():
        lines += [f"ven{bit} en_{bit} 0 {vdd}", f"vd{bit} d_{bit} 0 0"]
    for bit in range(dac.params.trim_bits):
        lines.append(f"vtrim{bit} trim_{bit} 0 {vdd if trim >> bit & 1 else 0}")
    return lines


def _dac_and_control(dac, ports, names, vdd, trtol):
    """The sampling gate's drive, the DAC, the replicas and the head of the control script."""
    lines = sampling.gate_sources(vdd) + [f"xdac {ports} {dac.params.name}"] + replica_lines(dac)
    return lines + [".control", "save " + " ".join(names), "set wr_singlescale", "set wr_vecnames",
                    "option numdgt=10", f"option trtol={trtol}"]


def deck(dac, netlist, header, vdd, title, naming=HIERARCHICAL, ports=None, codes=CODES, trim=TRIM, span=SPAN,
         solver=SOLVER, step=MAX_STEP, trtol=TRTOL, start="settled"):
    """The bench's deck: each code's conversion run, then its reset run from the settled end of the conversion
    (start "settled"), or the first form of the bench (start "conversion", continuous_deck)."""
    if start == "conversion":
        return continuous_deck(dac, netlist, header, vdd, title, naming, ports, codes, trim, span, solver, step,
                               trtol)
    if start != "settled":
        raise ResetError(f"start {start} is neither {' nor '.join(STARTS)}")
    bits = [bit for bit, _, _ in dac.bits()]
    ports = " ".join("0" if port == "vss" else port for port in ports or dac.ports())
    vcm = vdd / 2
    rise = RISE - CONVERT  # smp's rise in the reset run's own time
    lines = [f"reset and sampling of {dac.params.name} from the settled end of a conversion, {title}", header,
             solver, f".include {Path(netlist).resolve()}", REPLICAS, sampling.subckts()]
    lines += _sources(dac, vdd, trim)

    # smp is the conversion run's form (sampling, then converting from FALL) while vform_c is 1, and the reset
    # run's (converted, then resetting from its RISE) while vform_r is 1
    lines += [f"vsmp_c smp_c 0 pwl(0 {vdd} {FALL:g} {vdd} {FALL + EDGE:g} 0)",
              f"vsmp_r smp_r 0 pwl(0 0 {rise:g} 0 {rise + EDGE:g} {vdd})",
              "vform_c form_c 0 1", "vform_r form_r 0 0",
              "bsmp smp 0 v=v(smp_c) * v(form_c) + v(smp_r) * v(form_r)"]

    # inputs: VCM in the conversion run and the next sample in the reset run, where the sampling switch is open
    # until smp_ok and X is held at VCM in the operating point
    lines.append(f"vrelease release 0 pwl(0 1 {RELEASE:g} 0)")
    for side in ("p", "n"):
        lines += [f"vin{side} in{side} 0 {vcm}", f"rx{side} x{side} in{side} {RX:g}",
                  f"xsample{side} in{side} x{side} sample_on sample_on_b vdd 0 {sampling.NAME}",
                  f"bx{side} x{side} 0 i={HOLD:g} * v(release) * (v(x{side}) - v(vcm))",
                  f"vy{side} y{side}_start 0 {vcm}",
                  f"by{side} xdac.y{side} 0 i={HOLD:g} * v(release) * (v(xdac.y{side}) - v(y{side}_start))"]
    names = vectors(dac, naming)
    lines += _dac_and_control(dac, ports, names, vdd, trtol)
    for code in codes:
        lines += [f"alter vd{bit} dc = {vdd if level == '1' else 0}" for bit, level in zip(bits, code)]
        lines += ["alter vform_c dc = 1", "alter vform_r dc = 0"]
        lines += [f"alter vin{side} dc = {vcm}" for side in ("p", "n")]
        lines += [f"alter vy{side} dc = {vcm}" for side in ("p", "n")]
        lines += [f"tran 2p {CONVERT:g} 0 {step:g}", f"wrdata convert_{code}.data " + " ".join(names),
                  "let last = length(v(xp)) - 1",
                  f"let input_p = {vdd:g} - v(xp)[last]", f"let input_n = {vdd:g} - v(xn)[last]",
                  "let y_p = v(xdac.yp)[last]", "let y_n = v(xdac.yn)[last]",
                  f'echo "input code{code}_p = $&input_p"', f'echo "input code{code}_n = $&input_n"',
                  f'echo "y_end code{code}_p = $&y_p"', f'echo "y_end code{code}_n = $&y_n"',
                  "if input_p > input_n", "let sample_p = 0", f"let sample_n = {vdd:g}", "else",
                  f"let sample_p = {vdd:g}", "let sample_n = 0", "end",
                  f'echo "sample code{code}_p = $&sample_p"', f'echo "sample code{code}_n = $&sample_n"',
                  "alter vform_c dc = 0", "alter vform_r dc = 1",
                  "alter vinp dc = $&sample_p", "alter vinn dc = $&sample_n",
                  "alter vyp dc = $&y_p", "alter vyn dc = $&y_n", "destroy all"]
        lines += [f"tran 2p {rise + span:g} 0 {step:g}", f"wrdata reset_{code}.data " + " ".join(names),
                  "destroy all"]
    lines += ["rusage everything", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def continuous_deck(dac, netlist, header, vdd, title, naming=HIERARCHICAL, ports=None, codes=CODES, trim=TRIM, span=SPAN,
                    solver=SOLVER, step=MAX_STEP, trtol=TRTOL):
    bits = [bit for bit, _, _ in dac.bits()]
    ports = " ".join("0" if port == "vss" else port for port in ports or dac.ports())
    fall, change, rise = CONTINUOUS["fall"], CONTINUOUS["change"], CONTINUOUS["rise"]
    end = rise + span
    vcm = vdd / 2
    smp = f"pwl(0 {vdd} {fall:g} {vdd} {fall + EDGE:g} 0 {rise:g} 0 {rise + EDGE:g} {vdd})"
    lines = [f"reset and sampling of {dac.params.name} from the end of a conversion, {title}", header, solver,
             f".include {Path(netlist).resolve()}", REPLICAS, sampling.subckts()]

    # supplies and controls
    lines += _sources(dac, vdd, trim)
    lines.append(f"vsmp smp 0 dc {vdd} {smp}")

    # inputs, each stepping from the sample before the conversion to the next one
    lines.append(f"vchange change 0 pwl(0 0 {change:g} 0 {change + EDGE:g} 1)")
    for side in ("p", "n"):
        lines += [f"vin{side}_old in{side}_old 0 {vcm}", f"vin{side}_new in{side}_new 0 {vcm}",
                  f"bin{side} in{side} 0 v=v(in{side}_old) + (v(in{side}_new) - v(in{side}_old)) * v(change)",
                  f"rx{side} x{side} in{side} {RX:g}",
                  f"xsample{side} in{side} x{side} sample_on sample_on_b vdd 0 {sampling.NAME}"]
    # per code: the run that finds the input, then the run that is measured
    names = vectors(dac, naming)
    lines += _dac_and_control(dac, ports, names, vdd, trtol)
    for code in codes:
        lines += [f"alter vd{bit} dc = {vdd if level == '1' else 0}" for bit, level in zip(bits, code)]
        lines += [f"alter vin{side}_{age} dc = {vcm}" for side in ("p", "n") for age in ("old", "new")]
        lines += [f"tran 2p {rise:g} 0 {step:g}", "let last = length(v(xp)) - 1",
                  f"let input_p = {vdd:g} - v(xp)[last]", f"let input_n = {vdd:g} - v(xn)[last]",
                  f'echo "input code{code}_p = $&input_p"', f'echo "input code{code}_n = $&input_n"',
                  "if input_p > input_n", "let sample_p = 0", f"let sample_n = {vdd:g}", "else",
                  f"let sample_p = {vdd:g}", "let sample_n = 0", "end",
                  f'echo "sample code{code}_p = $&sample_p"', f'echo "sample code{code}_n = $&sample_n"',
                  "alter vinp_old dc = $&input_p", "alter vinn_old dc = $&input_n",
                  "alter vinp_new dc = $&sample_p", "alter vinn_new dc = $&sample_n", "destroy all"]
        lines += [f"tran 2p {end:g} 0 {step:g}", f"wrdata reset_{code}.data " + " ".join(names), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT
def window(waves, start, end):
    """The samples from start to end, which the waveforms must span."""
    if "time" not in waves:
        raise ResetError("the waveforms have no time vector")
    time = waves["time"]
    if time[0] > start or time[-1] < end * (1 - 1e-6):
        raise ResetError(f"the waveforms cover {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                         f"not the span from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    return (time >= start) & (time <= end)


def excursion(waves, plates, vdd, start, end):
    """(furthest any plate goes outside 0 to VDD from start to end in V, negative while all stay inside; its
    vector)."""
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


def cell_margins(waves, cell, vdd, naming=HIERARCHICAL):
    found = {}
    for key, name in cell.vectors(naming).items():
        if name not in waves:
            raise ResetError(f"cell {cell.tag}: vector {name} is missing from the waveforms")
        found[key] = waves[name]
    if "v(vcm)" not in waves:
        raise ResetError("vector v(vcm) is missing from the waveforms")
    found.update({"vcm": waves["v(vcm)"], "vrefp": np.full_like(waves["time"], vdd),
                  "vrefn": np.zeros_like(waves["time"])})
    return bbm.switch_margins(found)


def _cell_gap(waves, cell, vdd, start, end, naming, to_reference):
    window(waves, start, end)
    margins = cell_margins(waves, cell, vdd, naming)
    reference = np.maximum(margins["s1"], margins["s2"])
    opening, closing = (margins["s0"], reference) if to_reference else (reference, margins["s0"])
    try:
        return bbm.gap(waves["time"], opening, closing, start, end)
    except bbm.BbmError as error:
        raise ResetError(f"cell {cell.tag}: {error}") from error


def conversion_gap(waves, cell, vdd, start=FALL, end=RISE, naming=HIERARCHICAL):
    """Gap in s from the last stop of s0 to the first start of either reference switch, by the conduction rule."""
    return _cell_gap(waves, cell, vdd, start, end, naming, to_reference=True)


def reset_gap(waves, cell, vdd, start, end, naming=HIERARCHICAL):
    """Gap in s from the last stop of either reference switch to the first start of s0, by the conduction rule."""
    return _cell_gap(waves, cell, vdd, start, end, naming, to_reference=False)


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


def phases(waves, every, vdd, start, end, naming=HIERARCHICAL):
    """Times in s from smp's rise: the first edge of each control net at VDD/2, the last stop of any cell's
    reference switches and the first start of any cell's s0, by the conduction rule."""
    window(waves, start, end)
    time = waves["time"]
    found = {key: _first_edge(waves, key, name, rising, vdd, start) for key, (name, rising) in CONTROLS.items()}
    stops, starts = [], []
    for cell in every:
        margins = cell_margins(waves, cell, vdd, naming)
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


def reference_of(cell, code):
    """The reference that the code puts the cell's plate on."""
    decision = code[len(code) - 1 - cell.bit]
    return "vrefp" if (decision == "1") == (cell.side == "p") else "vrefn"


@dataclass
class CodeResult:
    code: str
    excursion: float  # V, from smp's rise to the end of the run, the sample included
    plate: str
    reset_excursion: float  # V, from smp's rise to smp_ok
    reset_plate: str
    sample_excursion: float  # V, from smp_ok to the end of the run
    gap: float  # s, the least over every cell and both directions
    gap_cell: str
    gap_direction: str  # "conversion" (s0 to a reference) or "reset"
    gap_transition: str  # "vcm to vrefp" and the like
    gaps: dict  # s, by (cell tag, direction)
    phases: dict  # s from smp's rise, smp_ok among them


def measure_code(waves, dac, vdd, code, naming=HIERARCHICAL, span=SPAN, fall=FALL, rise=RISE):
    """Every figure of one end code: the conversion from fall to rise, the reset and the sample from rise to the
    end of the span."""
    end = rise + span
    every = cells(dac)
    found = phases(waves, every, vdd, rise, end, naming)
    ready = rise + found["smp_ok"]
    if end - ready < SETTLE:
        raise ResetError(f"code {code}: smp_ok rises {found['smp_ok'] * 1e9:.2f} ns after smp, which leaves "
                         f"{(end - ready) * 1e9:.2f} ns of the run for the sample, less than {SETTLE * 1e9:g} ns")
    plates = [cell.vectors(naming)["bot"] for cell in every]
    beyond, plate = excursion(waves, plates, vdd, rise, end)
    reset_beyond, reset_plate = excursion(waves, plates, vdd, rise, ready)
    sample_beyond, _ = excursion(waves, plates, vdd, ready, end)
    gaps, transitions = {}, {}
    for cell in every:
        reference = reference_of(cell, code)
        gaps[cell.tag, "conversion"] = conversion_gap(waves, cell, vdd, fall, rise, naming)
        gaps[cell.tag, "reset"] = reset_gap(waves, cell, vdd, rise, end, naming)
        transitions[cell.tag, "conversion"] = f"vcm to {reference}"
        transitions[cell.tag, "reset"] = f"{reference} to vcm"
    least = min(gaps, key=gaps.get)
    return CodeResult(code, beyond, plate, reset_beyond, reset_plate, sample_beyond, gaps[least], *least,
                      transitions[least], gaps, found)


def settled(conversion):
    """Fails unless X and Y of the conversion run stay within SETTLED_BAND of their last values for the last
    SETTLED_TAIL of the run, where the reset run takes its start. A plate's last millivolts on its reference move Y
    by a sixteenth of that or less."""
    time = conversion["time"]
    names = ["v(xp)", "v(xn)", "v(xdac.yp)", "v(xdac.yn)"]
    tail = time >= time[-1] - SETTLED_TAIL
    for name in names:
        if name not in conversion:
            raise ResetError(f"vector {name} is missing from the conversion run")
        moved = float(np.max(np.abs(conversion[name][tail] - conversion[name][-1])))
        if moved > SETTLED_BAND:
            raise ResetError(f"{name} moves {moved * 1e3:.1f} mV in the last {SETTLED_TAIL * 1e9:g} ns of the "
                             f"conversion run, which has not settled by {time[-1] * 1e9:g} ns")


def joined(conversion, reset):
    """One set of waveforms from a conversion run and the reset run that starts from its end: the reset run's
    time is moved on by CONVERT and its first point, the operating point that stands for the conversion's end,
    is dropped."""
    if set(conversion) != set(reset):
        raise ResetError("the conversion and reset runs wrote different vectors")
    if abs(conversion["time"][-1] - CONVERT) > 1e-6 * CONVERT:
        raise ResetError(f"the conversion run ends at {conversion['time'][-1] * 1e9:.3f} ns, not at "
                         f"{CONVERT * 1e9:g} ns")
    return {name: np.concatenate((conversion[name], reset[name][1:] + (CONVERT if name == "time" else 0)))
            for name in conversion}


def simulate(dac, netlist, header, vdd, title, folder, codes=CODES, span=SPAN, supplies="whole", solver=SOLVER,
             step=MAX_STEP, trtol=TRTOL, start="settled"):
    """Runs one point in one ngspice process and measures every code. With supplies "merged" the pieces of vdd
    and vss of an extracted netlist are joined first (spice.merge_supplies)."""
    folder = Path(folder)
    if start not in STARTS:
        raise ResetError(f"start {start} is neither {' nor '.join(STARTS)}")
    form, ports = netlist_naming(netlist, dac)
    if supplies == "merged":
        netlist = spice.merged_netlist(netlist, folder)
    elif supplies != "whole":
        raise ResetError(f"supplies {supplies} is neither whole nor merged")
    output = spice.run(deck(dac, netlist, header, vdd, title, form, ports, codes, span=span, solver=solver,
                            step=step, trtol=trtol, start=start), folder, "reset")
    inputs = spice.values(output, "input ")
    samples = spice.values(output, "sample ")
    results = []
    for code in codes:
        for side in ("p", "n"):
            if f"code{code}_{side}" not in inputs or f"code{code}_{side}" not in samples:
                raise ResetError(f"the run printed no input or no sample for code {code}")
        waves = bbm.read(folder / f"reset_{code}.data")
        if start == "settled":
            conversion = bbm.read(folder / f"convert_{code}.data")
            settled(conversion)
            waves = joined(conversion, waves)
            results.append(measure_code(waves, dac, vdd, code, form, span))
        else:
            results.append(measure_code(waves, dac, vdd, code, form, span, CONTINUOUS["fall"], CONTINUOUS["rise"]))
    return results


def run(dac, netlist, point, folder, codes=CODES):
    """One point of POINTS on a netlist, with the project's own kit header."""
    corner, temp, vdd = POINTS[point]
    return simulate(dac, netlist, spice.header(corner, temp, vdd), vdd, f"{corner} {temp} degC {vdd} V", folder,
                    codes)


def report(results):
    lines = []
    for result in results:
        lines.append(f"code {result.code}: excursion {result.excursion * 1e3:.0f} mV ({result.plate}), "
                     f"{result.reset_excursion * 1e3:.0f} mV before smp_ok ({result.reset_plate}) and "
                     f"{result.sample_excursion * 1e3:.0f} mV after it, "
                     f"gap {result.gap * 1e12:.0f} ps ({result.gap_cell}, {result.gap_transition}), "
                     f"smp_ok {result.phases['smp_ok'] * 1e12:.0f} ps")
        lines.append("  from smp's rise (ns): " + ", ".join(f"{key} {value * 1e9:.2f}"
                                                          for key, value in result.phases.items()))
    worst = max(results, key=lambda result: result.excursion)
    least = min(results, key=lambda result: result.gap)
    lines.append(f"worst excursion: {worst.plate}, code {worst.code}")
    lines.append(f"worst transition: {least.gap_cell}, {least.gap_transition}, code {least.code}")
    lines += [f"plate_excursion_v = {worst.excursion:.4f}", f"gap_ps = {least.gap * 1e12:.1f}",
              f"smp_ok_ps = {max(result.phases['smp_ok'] for result in results) * 1e12:.1f}"]
    return "\n".join(lines)


# SIGNOFF COMMAND BENCH
SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                     "SIGNOFF_CORNER")


def signoff_point(environment):
    """(netlist, header text, VDD, title, folder) of the point that signoff hands over."""
    missing = [name for name in SIGNOFF_VARIABLES if not environment.get(name)]
    if missing:
        raise ResetError(f"{', '.join(missing)} not set")
    numbers = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            numbers[name] = float(environment[name])
        except ValueError:
            raise ResetError(f"{name} {environment[name]} is not a number") from None
        if not np.isfinite(numbers[name]):
            raise ResetError(f"{name} {environment[name]} is not a finite number")
    vdd, temp = numbers["SIGNOFF_VDD"], numbers["SIGNOFF_TEMP"]
    if vdd <= 0:
        raise ResetError(f"SIGNOFF_VDD {vdd:g} is not positive")
    header = Path(environment["SIGNOFF_HEADER"])
    if not header.is_file():
        raise ResetError(f"header {header} not found")
    # The last .temp of a deck wins, so this one holds whatever the header sets.
    text = f".include {header.resolve()}\n.temp {temp:g}\n"
    title = f"{environment['SIGNOFF_CORNER']} {temp:g} degC {vdd:g} V"
    return environment["SIGNOFF_NETLIST"], text, vdd, title, Path(environment["SIGNOFF_DIR"])


def extracted_span(process):
    """The run's span after smp rises on an extracted netlist at a process corner."""
    if process not in SPANS:
        raise ResetError(f"process {process} has no span; give --span")
    return SPANS[process]


def main(argv=None):
    from crumbcap.dac.dac import Dac3Level, Dac3LevelParams

    parser = argparse.ArgumentParser(prog="python -m crumbcap.analysis.reset",
                                     description="plate excursion through Dac3Level's reset and the sample after "
                                                 "it, and the break-before-make gap of every cell")
    parser.add_argument("--netlist", help="default cells/dac.spice")
    parser.add_argument("--point", choices=POINTS, help="default ff_0C_3.63V")
    parser.add_argument("--out", help="run folder, default build/reset/POINT")
    parser.add_argument("--span", type=float,
                        help=f"ns from smp's rise to the end of each run, default {SPAN * 1e9:g} on the schematic and "
                             f"by process under --signoff ({', '.join(f'{key} {value * 1e9:g}' for key, value in SPANS.items())})")
    parser.add_argument("--supplies", choices=("whole", "merged"), default="whole",
                        help="merged: join the pieces of vdd and vss of an extracted netlist before simulating")
    parser.add_argument("--codes", help="end codes, d_8 to d_0, separated by commas (default all four)")
    parser.add_argument("--step", type=float, default=MAX_STEP * 1e12, help="largest time step in ps")
    parser.add_argument("--trtol", type=float, default=TRTOL, help="ngspice's trtol")
    parser.add_argument("--solver", choices=("klu", "sparse"), default="klu",
                        help="sparse: Sparse 1.3 in place of KLU with its shunts, for comparison runs")
    parser.add_argument("--start", choices=STARTS, default="settled",
                        help="conversion: the first form of the bench, which converts again before each reset")
    parser.add_argument("--signoff", action="store_true",
                        help="measure $SIGNOFF_NETLIST at signoff's point, with its header, in $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    if args.signoff:
        given = [option for option, value in (("--netlist", args.netlist), ("--point", args.point),
                                              ("--out", args.out)) if value]
        if given:
            print(f"reset: --signoff takes the netlist, point and folder from signoff, not {' '.join(given)}",
                  file=sys.stderr)
            return 2
        try:
            netlist, header, vdd, title, folder = signoff_point(os.environ)
        except ResetError as error:
            print(f"reset: {error}", file=sys.stderr)
            return 2
        process = os.environ.get("SIGNOFF_PROCESS") or os.environ["SIGNOFF_CORNER"]
    else:
        # Under signoff the handed netlist must be measured, never the schematic in its place.
        if os.environ.get("SIGNOFF_NETLIST"):
            print("reset: SIGNOFF_NETLIST is set; give --signoff to measure it", file=sys.stderr)
            return 2
        point = args.point or "ff_0C_3.63V"
        corner, temp, vdd = POINTS[point]
        netlist = args.netlist or "cells/dac.spice"
        header, title = None, f"{corner} {temp} degC {vdd} V"
        folder = Path(args.out or f"build/reset/{point}")
        process = corner

    try:
        header = header or spice.header(corner, temp, vdd)
        if args.span is None:
            form = netlist_naming(netlist, Dac3Level(Dac3LevelParams()))[0]
            span = SPAN if form == HIERARCHICAL else extracted_span(process)
        elif args.span > 0:
            span = args.span * 1e-9
        else:
            raise ResetError(f"--span {args.span:g} ns is not positive")
        if not args.step > 0:
            raise ResetError(f"--step {args.step:g} ps is not positive")
        if not args.trtol > 0:
            raise ResetError(f"--trtol {args.trtol:g} is not positive")
        codes = tuple(args.codes.split(",")) if args.codes else CODES
        if any(len(code) != 9 or set(code) - set("01") for code in codes):
            raise ResetError(f"--codes {args.codes} is not a list of nine-bit codes")
        print(report(simulate(Dac3Level(Dac3LevelParams()), netlist, header, vdd, title, folder, codes,
                              span=span, supplies=args.supplies,
                              solver=SOLVER if args.solver == "klu" else SPARSE, step=args.step * 1e-12,
                              trtol=args.trtol, start=args.start)))
    except (ResetError, bbm.BbmError, spice.SpiceError, OSError) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
