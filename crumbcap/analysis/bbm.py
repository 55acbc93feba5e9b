import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from crumbcap.analysis import spice

RULE_MARGIN = 0.1  # V below |VTH| at which a device still counts as conducting
SETTLED_BEFORE = 1e-9  # a state is read this long before the control edge that ends it
CURRENT_FRACTION = 0.1  # a switch conducts, by current, above this fraction of the bleed current at VCM

SWITCHES = ("s0", "s1", "s2")
LEVELS = {"s0": "vcm", "s1": "vrefp", "s2": "vrefn"}
REPLICA = re.compile(r"^@m\.xr(\w+?)_(s0n|s0p|s1|s2)\.\S*\[vth\]$")
FINGER = re.compile(r"^@m\.x(\w+?)\.x(s0n|s0p|s1|s2)\.xm\d+\.\S*\[id\]$")


class BbmError(RuntimeError):
    pass


# CONDUCTION RULE
def nmos_margin(gate, drain, source, vth):
    """Positive while an NMOS conducts: VG - min(VD, VS) > VTH - 100 mV."""
    return np.asarray(gate) - np.minimum(drain, source) - (np.abs(vth) - RULE_MARGIN)


def pmos_margin(gate, drain, source, vth):
    """Positive while a PMOS conducts: max(VD, VS) - VG > |VTH| - 100 mV."""
    return np.maximum(drain, source) - np.asarray(gate) - (np.abs(vth) - RULE_MARGIN)


def switch_margins(cell):
    """Conduction margin of s0 (transmission gate, either device), s1 (PMOS) and s2 (NMOS) of one cell."""
    bot = cell["bot"]
    s0 = np.maximum(
        nmos_margin(cell["s0"], bot, cell["vcm"], cell["vth_s0n"]),
        pmos_margin(cell["s0_b"], bot, cell["vcm"], cell["vth_s0p"]),
    )
    s1 = pmos_margin(cell["s1_b"], bot, cell["vrefp"], cell["vth_s1"])
    s2 = nmos_margin(cell["s2"], bot, cell["vrefn"], cell["vth_s2"])
    return {"s0": s0, "s1": s1, "s2": s2}


# EDGES
def crossings(time, signal, level, rising):
    """Times at which SIGNAL crosses LEVEL upward (rising) or downward, by linear interpolation."""
    above = np.asarray(signal) > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index] - level, signal[index + 1] - level
    return t0 + (t1 - t0) * y0 / (y0 - y1)


def _value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def gap(time, opening, closing, start, stop):
    """Break-before-make gap in s from the last stop of the opening switch to the first start of the closing
    one, both inside [start, stop]. Negative when they overlap. Each argument is a conduction margin."""
    if _value_at(time, opening, start) <= 0:
        raise BbmError(f"the opening switch does not conduct at {start * 1e9:.3f} ns, before the edge")
    if _value_at(time, closing, start) > 0:
        raise BbmError(f"the closing switch already conducts at {start * 1e9:.3f} ns, before the edge")
    if _value_at(time, opening, stop) > 0:
        raise BbmError(f"the opening switch still conducts at {stop * 1e9:.3f} ns")
    if _value_at(time, closing, stop) <= 0:
        raise BbmError(f"the closing switch does not conduct at {stop * 1e9:.3f} ns")
    inside = (time >= start) & (time <= stop)
    window = np.concatenate(([start], time[inside], [stop]))
    off = crossings(window, np.interp(window, time, opening), 0.0, rising=False)
    on = crossings(window, np.interp(window, time, closing), 0.0, rising=True)
    return float(on[0] - off[-1])


# WAVEFORMS
def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        names, data = spice.read_wrdata(path, "waveform file")
    except spice.SpiceError as error:
        raise BbmError(str(error)) from error
    if names[0] != "time":
        raise BbmError(f"waveform file {path} has no header of distinct vector names")
    if len(data) < 2:
        raise BbmError(f"waveform file {path} holds fewer than two time points")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BbmError(f"waveform file {path} has a time column that does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


def rule_margins(waves):
    """Conduction margins (V) of each cell's switches by the rule, from the bottom plate, the gate nets, the
    levels and the replica thresholds that the deck wrote."""
    found = {}
    for name in waves:
        match = REPLICA.match(name)
        if match:
            found.setdefault(match.group(1), {})[f"vth_{match.group(2)}"] = waves[name]
    if not found:
        raise BbmError("no replica threshold vectors (@m.xr<cell>_<switch>...[vth]) in the waveforms")
    for tag, cell in found.items():
        wanted = {"bot": f"v(b{tag})", "s0": f"v({tag}_s0)", "s0_b": f"v(x{tag}.s0_b)",
                  "s1_b": f"v(x{tag}.s1_b)", "s2": f"v(x{tag}.s2)"}
        wanted.update({level: f"v({level})" for level in LEVELS.values()})
        for key, vector in wanted.items():
            if vector not in waves:
                raise BbmError(f"cell {tag}: vector {vector} is missing from the waveforms")
            cell[key] = waves[vector]
        missing = {"vth_s0n", "vth_s0p", "vth_s1", "vth_s2"} - set(cell)
        if missing:
            raise BbmError(f"cell {tag}: no replica threshold for {', '.join(sorted(missing))}")
    return {tag: switch_margins(cell) for tag, cell in found.items()}


def current_margins(waves):
    """Conduction margins (A) of each cell's switches by drain current: the summed magnitude of each device's
    finger currents less a tenth of the cell's bleed current at the start, where VCM holds the plate."""
    found = {}
    for name in waves:
        match = FINGER.match(name)
        if match:
            devices = found.setdefault(match.group(1), {})
            devices[match.group(2)] = devices.get(match.group(2), 0) + np.abs(waves[name])
    if not found:
        raise BbmError("no finger current vectors (@m.x<cell>.x<switch>.xm<n>...[id]) in the waveforms")
    result = {}
    for tag, devices in found.items():
        missing = {"s0n", "s0p", "s1", "s2"} - set(devices)
        if missing:
            raise BbmError(f"cell {tag}: no finger currents for {', '.join(sorted(missing))}")
        bleed = f"i(vi{tag})"
        if bleed not in waves:
            raise BbmError(f"cell {tag}: vector {bleed} is missing from the waveforms")
        threshold = CURRENT_FRACTION * abs(waves[bleed][0])
        if threshold <= 0:
            raise BbmError(f"cell {tag}: the bleed current is zero at the start")
        result[tag] = {"s0": np.maximum(devices["s0n"], devices["s0p"]) - threshold,
                       "s1": devices["s1"] - threshold, "s2": devices["s2"] - threshold}
    return result


def selected(en, d, supply):
    """The switch that the controls select in the p array's cell."""
    if en < supply / 2:
        return "s0"
    return "s1" if d > supply / 2 else "s2"


# MEASUREMENT
@dataclass
class Transition:
    cell: str
    opening: str
    closing: str
    gap: float  # s


@dataclass
class Result:
    transitions: list
    off_margin: float  # the greatest margin of a switch that should be off in a settled state
    off_conducting: int  # switch states that read conducting where the switch should be off

    @property
    def worst(self):
        return min(self.transitions, key=lambda transition: transition.gap)


def measure(waves, margins_of=rule_margins):
    if any(name not in waves for name in ("time", "v(en)", "v(d)", "v(vrefp)")):
        raise BbmError("vectors time, v(en), v(d) and v(vrefp) are needed to find the states")
    time = waves["time"]
    supply = float(np.median(waves["v(vrefp)"]))
    edges = np.sort(np.concatenate([crossings(time, waves["v(en)"], supply / 2, rising)
                                    for rising in (True, False)]))
    if len(edges) == 0:
        raise BbmError("en never changes, so there is no transition to measure")
    reads = [edge - SETTLED_BEFORE for edge in edges] + [time[-1]]
    if reads[0] < time[0] or np.any(np.diff(reads) <= 0):
        raise BbmError("states are shorter than the settling time before each edge")
    states = [selected(_value_at(time, waves["v(en)"], when), _value_at(time, waves["v(d)"], when), supply)
              for when in reads]

    transitions = []
    off_margin = -math.inf
    off_conducting = 0
    for tag, margins in sorted(margins_of(waves).items()):
        for when, state in zip(reads, states):
            for switch in SWITCHES:
                margin = _value_at(time, margins[switch], when)
                if switch == state:
                    if margin <= 0:
                        raise BbmError(f"cell {tag}: selected switch {switch} does not conduct at "
                                       f"{when * 1e9:.3f} ns")
                    continue
                off_margin = max(off_margin, margin)
                off_conducting += margin > 0
        for index in range(len(edges)):
            opening, closing = states[index], states[index + 1]
            if opening == closing:
                continue
            value = gap(time, margins[opening], margins[closing], reads[index], reads[index + 1])
            transitions.append(Transition(tag, opening, closing, value))
    if not transitions:
        raise BbmError("no control edge changes the selected switch")
    return Result(transitions, off_margin, off_conducting)


def report(result, off_name="off_margin_mv", off_scale=1e3):
    lines = []
    for transition in result.transitions:
        name = f"gap_{transition.cell}_{LEVELS[transition.opening]}_{LEVELS[transition.closing]}_ps"
        lines.append(f"{name} = {transition.gap * 1e12:.1f}")
    worst = result.worst
    lines.append(f"worst transition: {worst.cell}, {LEVELS[worst.opening]} to {LEVELS[worst.closing]}")
    lines.append(f"gap_ps = {worst.gap * 1e12:.1f}")
    lines.append(f"{off_name} = {result.off_margin * off_scale:.4g}")
    lines.append(f"off_conducting = {result.off_conducting}")
    return "\n".join(lines)


# data file, margins, and the name and scale of the off-switch margin, for each deck
MODES = {
    "rule": ("bbm.data", rule_margins, "off_margin_mv", 1e3),
    "current": ("bbm_current.data", current_margins, "off_margin_ua", 1e6),
}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    mode = "rule"
    if argv and argv[0] == "--currents":
        mode = "current"
        argv.pop(0)
    data_file, margins_of, off_name, off_scale = MODES[mode]
    if argv:
        path = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / data_file
    else:
        print("bbm: give the waveform file, or run as signoff's post script with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        print(report(measure(read(path), margins_of), off_name, off_scale))
    except BbmError as error:
        print(f"bbm: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
