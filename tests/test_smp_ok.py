from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from crumbcap.analysis import bbm, spice
from crumbcap.dac.dac import SIDES, Dac3Level, Dac3LevelParams
from crumbcap.dac.logic import LENGTH, mos
from crumbcap.netlist import spice_text

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells/dac.spice"
DAC = Dac3Level(Dac3LevelParams())
POINTS = {"ff": ("ff", 0, 3.63), "ss": ("ss", 85, 2.97)}  # corner, degC, VDD
CODE = "101100001"  # d_8 to d_0, so the sub array holds 0001 on the p side
TRIM = "101"  # trim_2 to trim_0
MODEL = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}

# SCHEDULE (s)
# The run starts in sampling and converts the whole code at once when smp falls, so X and Y carry the charge
# of a real conversion when smp rises again. X is held only by RX, whose time constant is milliseconds.
EDGE = 100e-12
FALL = 1e-9
RISE = 11e-9
END = RISE + 10e-9
MAX_STEP = 20e-12
RX = 1e9
LOW, HIGH = 0.1, 0.9  # logic levels as fractions of VDD
PLATE_TOLERANCE = 1e-3  # V


@dataclass(frozen=True)
class Cell:
    side: str
    bit: int
    units: int

    @property
    def tag(self):
        return f"{self.side}{self.bit}"

    @property
    def sub(self):
        return self.bit < DAC.params.sub_bits

    def nets(self):
        return {"bot": f"v(xdac.bot{self.side}_{self.bit})", "s0": f"v(xdac.s0{self.side}_{self.bit})",
                "s0_b": f"v(xdac.xsw{self.side}_{self.bit}.s0_b)"}


CELLS = [Cell(side, bit, units) for side in SIDES for bit, _, units in DAC.bits()]
DECISIONS = dict(zip([bit for bit, _, _ in DAC.bits()], CODE))  # bit to d


# THRESHOLDS
# VTH comes from replicas, as in benches/bbm.sp. Each replica is one finger of the device it stands for (same
# W and L), its gate on its source and 50 mV across it, and its source follows the lower terminal of the
# NMOS or the higher terminal of the PMOS. Its @m[vth] is therefore the threshold at the device's own
# source-bulk bias at every time point, with the plate at a reference or at VCM and Y anywhere.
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


def s0_fingers(cell):
    sw3 = DAC.sw3(cell.units, cell.side)
    rows = {row[0]: row for row in sw3.devices()}
    return {name: sw3.mos(rows[name][1], rows[name][6], rows[name][7]).params for name in ("s0n", "s0p")}


def reset_fingers():
    return {"rstn": mos("n", DAC.params.reset_width, LENGTH).params,
            "rstp": mos("p", DAC.params.reset_width, LENGTH).params}


def vth_vector(tag, device):
    kind = "n" if device.endswith("n") else "p"
    return f"@m.xr{tag}_{device}.xm.m{MODEL[kind]}[vth]"


def replica_lines():
    lines = []
    for cell in CELLS:
        for device, params in s0_fingers(cell).items():
            supply = "0" if device.endswith("n") else "vdd"
            lines.append(f"xr{cell.tag}_{device} xdac.bot{cell.side}_{cell.bit} vcm {supply} replica_{device[-1]} "
                         f"w={params.w:g} l={params.l:g}")
    for side in SIDES:
        for device, params in reset_fingers().items():
            supply = "0" if device.endswith("n") else "vdd"
            lines.append(f"xry{side}_{device} xdac.y{side} vcm {supply} replica_{device[-1]} "
                         f"w={params.w:g} l={params.l:g}")
    return lines


# DECK
def vectors():
    names = ["v(smp)", "v(smp_ok)", "v(xdac.smp_ok_b)", "v(vcm)"]
    for cell in CELLS:
        names += list(cell.nets().values())
        names += [vth_vector(cell.tag, device) for device in ("s0n", "s0p")]
    for side in SIDES:
        names += [f"v(xdac.y{side})"] + [vth_vector(f"y{side}", device) for device in ("rstn", "rstp")]
    return names


def dc_probes(state):
    lines = ["op"]
    for name in ["smp_ok", *(f"bot{cell.side}_{cell.bit}" for cell in CELLS)]:
        node = name if name == "smp_ok" else f"xdac.{name}"
        lines += [f"let {state}_{name} = v({node})", f'echo "dc {state}_{name} = $&{state}_{name}"']
    return lines


def deck(corner, temp, vdd):
    bits = [bit for bit, _, _ in DAC.bits()]
    ports = " ".join("0" if port == "vss" else port for port in DAC.ports())
    smp = f"pwl(0 {vdd} {FALL:g} {vdd} {FALL + EDGE:g} 0 {RISE:g} 0 {RISE + EDGE:g} {vdd})"
    lines = [f"smp_ok order after the s0 switches, {corner} {temp} degC {vdd} V", spice.header(corner, temp, vdd),
             f".include {NETLIST}", REPLICAS]

    # supplies and controls
    lines += [f"vdd vdd 0 {vdd}", f"vrefp vrefp 0 {vdd}", "vrefn vrefn 0 0", f"vcm vcm 0 {vdd / 2}"]
    lines.append(f"vsmp smp 0 dc {vdd} {smp}")
    for bit, level in DECISIONS.items():
        lines += [f"ven{bit} en_{bit} 0 {vdd}", f"vd{bit} d_{bit} 0 {vdd if level == '1' else 0}"]
    for bit, level in zip(range(DAC.params.trim_bits - 1, -1, -1), TRIM):
        lines.append(f"vtrim{bit} trim_{bit} 0 {vdd if level == '1' else 0}")
    lines += [f"rxp xp vcm {RX:g}", f"rxn xn vcm {RX:g}"]
    lines.append(f"xdac {ports} dac")
    lines += replica_lines()

    # dc states, then the transient from sampling
    names = vectors()
    lines += [".control", "save " + " ".join(names)]
    lines += dc_probes("sampling")
    lines += ["alter vsmp dc = 0"]
    lines += dc_probes("holding")
    lines += [f"alter ven{bit} dc = 0" for bit in bits]
    lines += dc_probes("idle")
    lines += [f"alter ven{bit} dc = {vdd}" for bit in bits] + [f"alter vsmp dc = {vdd}"]
    lines += [f"tran 2p {END:g} 0 {MAX_STEP:g}", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "wrdata smp.data " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The dc states and the transient of each point, from one ngspice process a point. Most of a run is
    ngspice's subcircuit expansion (about 20 s), so the two points run side by side."""
    # The replicas are sized by the generator, so the committed netlist must be its output.
    committed = NETLIST.read_text().splitlines()[1:]
    if spice_text(DAC.module(), "").splitlines()[1:] != committed:
        pytest.fail(f"{NETLIST} differs from what Dac3Level writes; run python -m crumbcap cells")

    def run(point):
        folder = tmp_path_factory.mktemp(f"smp_{point}")
        output = spice.run(deck(*POINTS[point]), folder, "smp")
        return spice.values(output, "dc "), bbm.read(folder / "smp.data")

    with ThreadPoolExecutor(max_workers=len(POINTS)) as pool:
        return dict(zip(POINTS, pool.map(run, POINTS)))


# MEASUREMENT
def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def conduction_start(time, margin, name):
    """First time after smp rises at which MARGIN turns positive. It must be negative when smp rises and
    positive at the end."""
    assert value_at(time, margin, RISE) <= 0, f"{name} already conducts when smp rises"
    assert margin[-1] > 0, f"{name} does not conduct at the end of the run"
    starts = bbm.crossings(time, margin, 0.0, rising=True)
    starts = starts[starts >= RISE]
    assert len(starts), f"{name} never starts to conduct after smp rises"
    return float(starts[0])


def s0_starts(waves):
    time, vcm = waves["time"], waves["v(vcm)"]
    starts = {}
    for cell in CELLS:
        nets = {key: waves[vector] for key, vector in cell.nets().items()}
        margin = np.maximum(
            bbm.nmos_margin(nets["s0"], nets["bot"], vcm, waves[vth_vector(cell.tag, "s0n")]),
            bbm.pmos_margin(nets["s0_b"], nets["bot"], vcm, waves[vth_vector(cell.tag, "s0p")]),
        )
        starts[cell] = conduction_start(time, margin, f"s0 of {cell.tag}")
    return starts


def reset_starts(waves):
    time, vcm = waves["time"], waves["v(vcm)"]
    starts = {}
    for side in SIDES:
        y = waves[f"v(xdac.y{side})"]
        margin = np.maximum(
            bbm.nmos_margin(waves["v(smp_ok)"], y, vcm, waves[vth_vector(f"y{side}", "rstn")]),
            bbm.pmos_margin(waves["v(xdac.smp_ok_b)"], y, vcm, waves[vth_vector(f"y{side}", "rstp")]),
        )
        starts[side] = conduction_start(time, margin, f"Y reset of {side}")
    return starts


def smp_ok_rise(waves, vdd):
    time, smp_ok = waves["time"], waves["v(smp_ok)"]
    holding = smp_ok[(time >= FALL + 1e-9) & (time <= RISE)]
    assert holding.max() < LOW * vdd, f"smp_ok reaches {holding.max():.3f} V while smp is low"
    assert smp_ok[-1] > HIGH * vdd, f"smp_ok is {smp_ok[-1]:.3f} V at the end"
    rises = bbm.crossings(time, smp_ok, vdd / 2, rising=True)
    rises = rises[rises >= RISE]
    assert len(rises), "smp_ok never crosses VDD/2 after smp rises"
    return float(rises[0])


def ps(seconds):
    return f"{seconds * 1e12:.0f} ps"


# R7 ORDER
@pytest.mark.parametrize("point", POINTS)
def test_smp_ok_rises_after_the_slowest_s0(runs, point):
    _, waves = runs[point]
    vdd = POINTS[point][2]
    starts = s0_starts(waves)
    ready = smp_ok_rise(waves, vdd)
    slowest = max(starts, key=starts.get)
    fastest = min(starts, key=starts.get)
    margin = ready - starts[slowest]
    print(f"\n{point}: s0 starts from {ps(starts[fastest] - RISE)} ({fastest.tag}) to {ps(starts[slowest] - RISE)} "
          f"({slowest.tag}) after smp rises, smp_ok at {ps(ready - RISE)}, margin {ps(margin)}")
    assert margin > 0, f"smp_ok rises {ps(-margin)} before s0 of {slowest.tag} conducts"


@pytest.mark.parametrize("point", POINTS)
def test_y_reset_closes_after_the_sub_s0(runs, point):
    _, waves = runs[point]
    starts = s0_starts(waves)
    latest = max((cell for cell in starts if cell.sub), key=starts.get)
    resets = reset_starts(waves)
    after = ", ".join(f"{side} {ps(start - starts[latest])}" for side, start in resets.items())
    print(f"\n{point}: the Y resets conduct after s0 of {latest.tag}, the last sub cell, by {after}")
    for side, start in resets.items():
        assert start > starts[latest], \
            f"Y reset of {side} conducts {ps(starts[latest] - start)} before s0 of {latest.tag}"


# DC TRUTH
@pytest.mark.parametrize("point", POINTS)
def test_dc_truth(runs, point):
    figures, _ = runs[point]
    vdd = POINTS[point][2]
    assert figures["sampling_smp_ok"] > HIGH * vdd
    for cell in CELLS:
        plate = figures[f"sampling_bot{cell.side}_{cell.bit}"]
        assert abs(plate - vdd / 2) < PLATE_TOLERANCE, (cell.tag, plate)
    for state in ("holding", "idle"):
        assert figures[f"{state}_smp_ok"] < LOW * vdd, state

    # every plate on its reference while holding, and on VCM with every en low
    for cell in CELLS:
        reference = vdd if (DECISIONS[cell.bit] == "1") == (cell.side == "p") else 0.0
        assert abs(figures[f"holding_bot{cell.side}_{cell.bit}"] - reference) < PLATE_TOLERANCE, cell.tag
        assert abs(figures[f"idle_bot{cell.side}_{cell.bit}"] - vdd / 2) < PLATE_TOLERANCE, cell.tag


# PLATE EXCURSION
# When smp rises, each plate floats through its own break-before-make gap while cells whose s0 closes earlier
# move X and Y, so the plates leave the rails before any sampling switch closes. The 0.3 V bound is the project
# row that the bbm bench's sampling case will hold on the extracted DAC. Kept as a listed miss until the DAC is
# changed to meet it.
EXCURSION_LIMIT = 0.3  # V outside VSS to VDD


def excursion(waves, vdd):
    """(furthest excursion of any bottom plate outside 0 to VDD after smp rises, the cell)."""
    after = waves["time"] >= RISE
    worst = (0.0, None)
    for cell in CELLS:
        plate = waves[cell.nets()["bot"]][after]
        beyond = max(plate.max() - vdd, -plate.min())
        if beyond > worst[0]:
            worst = (beyond, cell.tag)
    return worst


@pytest.mark.xfail(strict=True, reason="plates reach about 0.78 V above VDD at ff and 0.62 V at ss when smp rises "
                                       "from a mixed code; listed in signoff/pending as crumbcap:case:plate_float_at_reset")
@pytest.mark.parametrize("point", POINTS)
def test_plates_stay_near_the_rails_when_smp_rises(runs, point):
    _, waves = runs[point]
    vdd = POINTS[point][2]
    beyond, tag = excursion(waves, vdd)
    print(f"\n{point}: a plate goes {beyond * 1e3:.0f} mV outside 0 to VDD after smp rises ({tag})")
    assert beyond <= EXCURSION_LIMIT
