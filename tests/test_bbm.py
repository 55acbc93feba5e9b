import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from crumbcap.analysis import bbm
from crumbcap.dac.sw3 import Sw3, Sw3Params

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 3.3
VTH = {"n": 0.8, "p": 0.9}
RAMP = 100e-12
STEP = 5e-12
LEVEL = {"s0": SUPPLY / 2, "s1": SUPPLY, "s2": 0.0}
# the deck's schedule: en edges and the state each one starts
EDGES = (10e-9, 30e-9, 50e-9, 70e-9)
STATES = ("s0", "s1", "s0", "s2", "s0")
END = 90e-9


def _gap_limit():
    config = tomllib.loads((ROOT / "signoff/prims.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "bbm_gap")
    return row["min"] * 1e-12


# HAND CALCULATION
# Gate nets ramp linearly over RAMP between the rails, and the plate keeps its old level until both ramps end,
# so each device crosses the rule's boundary where its gate passes one fixed voltage.
def _boundary(kind, plate, level):
    if kind == "n":
        return min(plate, level) + VTH["n"] - bbm.RULE_MARGIN
    return max(plate, level) - (VTH["p"] - bbm.RULE_MARGIN)


def _fraction(kind, plate, level, turning_on):
    """Fraction of the gate ramp at which the device crosses its boundary."""
    crossing = _boundary(kind, plate, level) / SUPPLY
    rising_gate = (kind == "n") == turning_on
    return crossing if rising_gate else 1 - crossing


def _devices(switch):
    return {"s0": ("n", "p"), "s1": ("p",), "s2": ("n",)}[switch]


def hand_gap(opening, closing, open_start, close_start):
    plate = LEVEL[opening]
    stop = open_start + RAMP * max(_fraction(kind, plate, LEVEL[opening], False) for kind in _devices(opening))
    start = close_start + RAMP * min(_fraction(kind, plate, LEVEL[closing], True) for kind in _devices(closing))
    return start - stop


def close_start_for(opening, closing, open_start, wanted):
    """When the closing ramp must begin for a gap of WANTED seconds."""
    return open_start + wanted - hand_gap(opening, closing, 0.0, 0.0)


# SYNTHETIC WAVEFORMS
def _ramp(time, start, high_before):
    """A gate net moving between the rails over RAMP from START."""
    rising = np.clip((time - start) / RAMP, 0, 1) * SUPPLY
    return SUPPLY - rising if high_before else rising


def synthetic_cell(tag, timing, time):
    """Vectors of one p-array cell with the deck's names. TIMING gives, for each edge, the start of the opening
    and of the closing gate ramp."""
    nets = {net: np.zeros_like(time) for net in ("s0", "s0_b", "s1_b", "s2")}
    gate = {"s0": ("s0", True), "s1": ("s1_b", False), "s2": ("s2", True)}  # net, and whether it is high when on

    def set_gate(switch, mask, values):
        nets[gate[switch][0]][mask] = values
        if switch == "s0":
            nets["s0_b"][mask] = SUPPLY - values

    def level(switch, on):
        return SUPPLY if gate[switch][1] == on else 0.0

    plate = np.full_like(time, LEVEL[STATES[0]])
    bounds = [0.0, *EDGES, END + STEP]
    for index, state in enumerate(STATES):
        mask = (time >= bounds[index]) & (time < bounds[index + 1])
        for switch in ("s0", "s1", "s2"):
            set_gate(switch, mask, level(switch, switch == state))
    for index, (open_start, close_start) in enumerate(timing):
        opening, closing = STATES[index], STATES[index + 1]
        mask = (time >= bounds[index + 1]) & (time < bounds[index + 2])
        set_gate(opening, mask, _ramp(time[mask], open_start, level(opening, True) > 0))
        set_gate(closing, mask, _ramp(time[mask], close_start, level(closing, False) > 0))
        plate[time >= max(open_start, close_start) + RAMP + 10e-12] = LEVEL[closing]

    vectors = {f"v(b{tag})": plate}
    vectors.update({f"v(x{tag}.{net})" if net != "s0" else f"v({tag}_s0)": values for net, values in nets.items()})
    for device, kind in (("s0n", "n"), ("s0p", "p"), ("s1", "p"), ("s2", "n")):
        vectors[f"@m.xr{tag}_{device}.xm.msky130_fd_pr__{kind}fet_g5v0d10v5[vth]"] = np.full_like(time, VTH[kind])
    return vectors


def synthetic(cells):
    """Whole waveform set. CELLS maps a tag to the gap in seconds at each of the four edges. Time points are
    5 ps apart for 1.5 ns after each edge and 0.5 ns apart elsewhere, where nothing moves."""
    time = np.unique(np.round(np.concatenate([np.arange(0.0, END + STEP, 0.5e-9)]
                                             + [edge + np.arange(0.0, 1.5e-9, STEP) for edge in EDGES]), 15))
    en = np.zeros_like(time)
    for index, edge in enumerate(EDGES):
        en[time >= edge] = SUPPLY if STATES[index + 1] != "s0" else 0.0
    d = np.where(time < 40e-9, SUPPLY, 0.0)
    waves = {"time": time, "v(en)": en, "v(d)": d, "v(vcm)": np.full_like(time, SUPPLY / 2),
             "v(vrefp)": np.full_like(time, SUPPLY), "v(vrefn)": np.zeros_like(time)}
    for tag, gaps in cells.items():
        timing = []
        for index, (edge, wanted) in enumerate(zip(EDGES, gaps)):
            open_start = edge + 200e-12
            timing.append((open_start, close_start_for(STATES[index], STATES[index + 1], open_start, wanted)))
        waves.update(synthetic_cell(tag, timing, time))
    return waves


def write(waves, path):
    names = list(waves)
    data = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


# CONDUCTION RULE
def test_off_pmos_of_review_r1_reads_off():
    """s1 off at ff, 3.63 V: gate and source at 3.63 V, drain on the plate at VCM."""
    assert bbm.pmos_margin(3.63, 1.815, 3.63, -0.9) < 0
    assert bbm.pmos_margin(3.63, 3.63, 1.815, 0.9) < 0
    assert bbm.pmos_margin(0.0, 1.815, 3.63, 0.9) > 0


@pytest.mark.parametrize("drain, source", [(1.0, 2.0), (2.0, 1.0)])
def test_rule_boundary_in_both_terminal_orders(drain, source):
    vth = 0.8
    nmos_edge = 1.0 + vth - bbm.RULE_MARGIN
    assert bbm.nmos_margin(nmos_edge + 1e-3, drain, source, vth) > 0
    assert bbm.nmos_margin(nmos_edge - 1e-3, drain, source, vth) < 0
    pmos_edge = 2.0 - (vth - bbm.RULE_MARGIN)
    assert bbm.pmos_margin(pmos_edge - 1e-3, drain, source, -vth) > 0
    assert bbm.pmos_margin(pmos_edge + 1e-3, drain, source, -vth) < 0


def test_transmission_gate_conducts_while_either_device_does():
    cell = {"bot": np.array([1.65]), "vcm": 1.65, "vrefp": 3.3, "vrefn": 0.0, "s1_b": np.array([3.3]),
            "s2": np.array([0.0]), "vth_s0n": 0.8, "vth_s0p": 0.9, "vth_s1": 0.9, "vth_s2": 0.8}
    for s0, s0_b, conducts in ((3.3, 3.3, True), (0.0, 0.0, True), (0.0, 3.3, False)):
        margins = bbm.switch_margins(dict(cell, s0=np.array([s0]), s0_b=np.array([s0_b])))
        assert (margins["s0"][0] > 0) == conducts, (s0, s0_b)


# GAP ON SYNTHETIC WAVEFORMS
TRANSITIONS = [(index, STATES[index], STATES[index + 1]) for index in range(len(EDGES))]


@pytest.mark.parametrize("index, opening, closing", TRANSITIONS)
@pytest.mark.parametrize("wanted", [199e-12, 201e-12])
def test_gap_just_either_side_of_the_row(index, opening, closing, wanted):
    gaps = [500e-12] * len(EDGES)
    gaps[index] = wanted
    result = bbm.measure(synthetic({"lsb": gaps}))
    worst = result.worst
    assert (worst.opening, worst.closing) == (opening, closing)
    assert worst.gap == pytest.approx(wanted, abs=0.05e-12)
    assert (worst.gap >= _gap_limit()) == (wanted > 200e-12)
    assert result.off_conducting == 0


@pytest.mark.parametrize("index, opening, closing", TRANSITIONS)
@pytest.mark.parametrize("wanted", [150e-12, -40e-12])
def test_separate_and_overlapping_edges(index, opening, closing, wanted):
    """Positive where the opening switch stops first, negative where the closing one starts first."""
    gaps = [500e-12] * len(EDGES)
    gaps[index] = wanted
    result = bbm.measure(synthetic({"lsb": gaps}))
    found = {(transition.opening, transition.closing, number): transition.gap
             for number, transition in enumerate(result.transitions)}
    assert found[(opening, closing, index)] == pytest.approx(wanted, abs=0.05e-12)
    assert result.worst.gap == pytest.approx(wanted, abs=0.05e-12)


def test_hand_gap_of_one_edge_pair():
    """s0 opens at 0 and s1 closes at 300 ps, both ramps 100 ps: s0's n device stops at 28.8 ps and s1
    starts at 24.2 ps into its ramp (2.5 V on its gate), so the gap is 295.5 ps."""
    assert hand_gap("s0", "s1", 0.0, 300e-12) == pytest.approx(300e-12 + 24.24e-12 - 28.79e-12, abs=0.01e-12)


@pytest.mark.parametrize("first, second", [("msb", "lsb"), ("lsb", "msb")])
def test_least_gap_over_cells_in_both_orders(first, second):
    waves = synthetic({first: [400e-12, 300e-12, 450e-12, 500e-12], second: [420e-12, 480e-12, 260e-12, 470e-12]})
    worst = bbm.measure(waves).worst
    assert worst.cell == second
    assert (worst.opening, worst.closing) == ("s0", "s2")
    assert worst.gap == pytest.approx(260e-12, abs=0.05e-12)
    assert "worst transition: " + second + ", vcm to vrefn" in bbm.report(bbm.measure(waves))


def test_off_switch_conducting_in_a_settled_state_is_counted():
    waves = synthetic({"lsb": [500e-12] * 4})
    gate = waves["v(xlsb.s2)"]
    gate[(waves["time"] > 5e-9) & (waves["time"] < 9.5e-9)] = 1.0  # VREFN NMOS off at 1.0 V, boundary 0.7 V
    result = bbm.measure(waves)
    assert result.off_conducting == 1
    assert result.off_margin == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("msb_gate, lsb_gate", [(1.0, 1.2), (1.2, 1.0)])
def test_greatest_off_margin_in_both_orders(msb_gate, lsb_gate):
    waves = synthetic({"msb": [500e-12] * 4, "lsb": [500e-12] * 4})
    settled = (waves["time"] > 5e-9) & (waves["time"] < 9.5e-9)
    waves["v(xmsb.s2)"][settled] = msb_gate
    waves["v(xlsb.s2)"][settled] = lsb_gate
    result = bbm.measure(waves)
    assert result.off_conducting == 2
    assert result.off_margin == pytest.approx(0.5, abs=1e-6)


# BAD INPUT
def test_file_round_trip(tmp_path):
    path = write(synthetic({"lsb": [300e-12] * 4}), tmp_path / "bbm.data")
    assert bbm.main([str(path)]) == 0


def test_missing_file_fails(tmp_path, capsys):
    assert bbm.main([str(tmp_path / "bbm.data")]) == 1
    assert "not found" in capsys.readouterr().err


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:1] + ["0.0 1.0 oops"] + lines[2:], "values for"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "1.0e-0x", 1)] + lines[6:], "not numeric"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[3], "nan", 1)] + lines[6:], "NaN"),
    (lambda lines: ["time " + lines[0]] + [line + " 0" for line in lines[1:]], "distinct"),
    (lambda lines: lines[:1], "fewer than two"),
    (lambda lines: [], "empty"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    path = write(synthetic({"lsb": [300e-12] * 4}), tmp_path / "bbm.data")
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(bbm.BbmError, match=message):
        bbm.measure(bbm.read(path))


@pytest.mark.parametrize("vector", ["v(xlsb.s1_b)", "v(blsb)", "@m.xrlsb_s0p.xm.msky130_fd_pr__pfet_g5v0d10v5[vth]",
                                    "v(en)", "time"])
def test_missing_vector_fails(vector):
    waves = synthetic({"lsb": [300e-12] * 4})
    del waves[vector]
    with pytest.raises(bbm.BbmError):
        bbm.measure(waves)


def test_selected_switch_that_never_closes_fails():
    waves = synthetic({"lsb": [300e-12] * 4})
    waves["v(xlsb.s1_b)"][:] = SUPPLY
    with pytest.raises(bbm.BbmError, match="does not conduct"):
        bbm.measure(waves)


def test_current_margins_threshold_is_a_tenth_of_the_bleed():
    time = np.array([0.0, 1e-9])
    waves = {"time": time, "i(vilsb)": np.array([-9e-6, -9e-6])}
    for device, current in (("s0n", 2e-6), ("s0p", 0.5e-6), ("s1", 0.85e-6), ("s2", 0.95e-6)):
        waves[f"@m.xlsb.x{device}.xm0.msky130_fd_pr__nfet_g5v0d10v5[id]"] = np.array([-current, current])
    margins = bbm.current_margins(waves)["lsb"]
    assert margins["s0"][0] == pytest.approx(2e-6 - 0.9e-6)
    assert margins["s1"][0] < 0 < margins["s2"][0]


# DECKS AGAINST THE GENERATOR
CELLS = {"msb": Sw3(Sw3Params(units=16, name="sw3_msb")), "lsb": Sw3(Sw3Params(units=1, name="sw3_lsb"))}


def _fingers(cell):
    rows = {name: (kind, width, length) for name, kind, _, _, _, _, width, length in cell.devices()}
    return {name: cell.mos(*rows[name]).params for name in ("s0n", "s0p", "s1", "s2")}


def test_replicas_have_the_switch_finger_sizes():
    deck = (ROOT / "benches/bbm.sp").read_text()
    replicas = dict(re.findall(r"^xr(\w+) .* w=(\S+)$", deck, re.M))
    for tag, cell in CELLS.items():
        for device, params in _fingers(cell).items():
            assert float(replicas[f"{tag}_{device}"]) == pytest.approx(params.w), (tag, device)
            assert params.l == 0.5
    assert "l=0.5" in deck


def test_current_deck_reads_every_finger():
    deck = (ROOT / "benches/bbm_current.sp").read_text()
    for tag, cell in CELLS.items():
        for device, params in _fingers(cell).items():
            found = set(re.findall(rf"^save @m\.x{tag}\.x{device}\.xm(\d+)\.", deck, re.M))
            assert found == {str(finger) for finger in range(params.fingers)}, (tag, device)


# SIMULATIONS THROUGH SIGNOFF
def _signoff_sim(benches, tmp_path, *options):
    """Figures that signoff sim prints, by bench and then by point."""
    result = subprocess.run(["signoff", "sim", "signoff/prims.toml", *benches, "--out", str(tmp_path / "sim"),
                             *options], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    runs = {bench: {} for bench in benches}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) (.+?): (\w+=.*)$", line)
        if match and match.group(1) in runs:
            figures = re.findall(r"(\w+)=([^,\s]+)", match.group(3))
            runs[match.group(1)][match.group(2)] = {name: float(value) for name, value in figures}
    assert all(runs.values()), result.stdout + result.stderr
    return runs


@pytest.fixture(scope="module")
def layouts():
    subprocess.run([sys.executable, "-m", "crumbcap", "cells", "--out", "build/cells", "--gds", "build/gds"],
                   cwd=ROOT, check=True, capture_output=True)


def test_schematic_gap_matches_device_currents(tmp_path):
    """The rule's gap against the gap read from the switches' drain currents, both on the schematic at ff,
    3.63 V, 0 degC."""
    runs = _signoff_sim(["bbm", "bbm_current"], tmp_path, "--schematic", "--corner", "ff", "--at", "vdd=3.63",
                        "--at", "temp=0")
    (rule,), (current,) = runs["bbm"].values(), runs["bbm_current"].values()
    names = [name for name in rule if name.startswith("gap_")]
    assert len(names) == 9
    for name in names:
        assert np.sign(rule[name]) == np.sign(current[name]), name
        assert rule[name] == pytest.approx(current[name], rel=0.3), name


def test_off_switches_read_off_in_settled_states_of_extracted_cells(layouts, tmp_path):
    runs = _signoff_sim(["bbm"], tmp_path)["bbm"]
    assert len(runs) == 2
    for where, figures in runs.items():
        assert figures["off_conducting"] == 0, where
        assert figures["off_margin_mv"] < 0, where
