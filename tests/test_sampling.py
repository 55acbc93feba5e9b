import itertools
import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from crumbcap.analysis import reset, sampling, spice
from crumbcap.analysis.reset import FALL, FLAT, GAP_LIMIT, HIERARCHICAL, RISE, SPAN, ResetError
from crumbcap.dac.dac import Dac3Level, Dac3LevelParams

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells/dac.spice"
END = RISE + SPAN
VDD = 3.63


class SmallDac:
    """Two bits a side (p1, p0, n1, n0), as the bench sees a DAC: its name, ports and bits."""

    params = SimpleNamespace(name="dac", trim_bits=1)

    def bits(self):
        return [(1, "m1", 1), (0, "s1", 1)]

    def ports(self):
        return ["xp", "xn", "vrefp", "vrefn", "vcm", "vdd", "vss", "en_1", "en_0", "d_1", "d_0", "trim_0", "smp",
                "smp_ok"]


SMALL = SmallDac()


# NETLIST TEXTS
def _hierarchical(dac=SMALL, cell_nets=("s0_b", "s1_b", "s2")):
    """As Hdl21 writes it: upper-case cards, the instance name alone and its nets on '+' lines."""
    lines = [".SUBCKT sw3cell", "+ en d bot vrefp vrefn vcm vdd vss s0 ref_dl hold", "* No parameters"]
    lines += [f"xm{index}\n+ {net} v vss vss\n+ mos_n" for index, net in enumerate(cell_nets)]
    lines += [".ENDS", "", f".SUBCKT {dac.params.name}", "+ " + " ".join(dac.ports())]
    for cell in reset.cells(dac):
        lines += [cell.instance, f"+ eng_{cell.bit} d_{cell.bit} bot{cell.side}_{cell.bit} vrefp vrefn vcm vdd vss "
                                 f"s0{cell.side}_{cell.bit} ref{cell.side}_{cell.bit} hold", "+ sw3cell"]
    lines += ["xready\n+ late hold ok_b yp yn vdd vss\n+ ready", ".ENDS"]
    return "\n".join(lines) + "\n"


def _flat(dac=SMALL, rename=None):
    """As an extraction writes it: one subckt, renumbered devices, inner nets joined to their instance's name."""
    rename = rename or {}
    number = itertools.count()
    lines = [f".subckt {dac.params.name} " + " ".join(dac.ports())]
    for cell in reset.cells(dac):
        bot, s0 = f"bot{cell.side}_{cell.bit}", f"s0{cell.side}_{cell.bit}"
        gates = {net: rename.get(f"{cell.instance}_{net}", f"{cell.instance}_{net}") for net in reset.INNER_NETS}
        lines += [f"x{next(number)} {bot} {s0} vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",
                  f"x{next(number)} {bot} {gates['s0_b']} vcm vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5",
                  f"x{next(number)} {bot} {gates['s1_b']} vrefp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5",
                  f"x{next(number)} {bot} {gates['s2']} vrefn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5"]
    lines += ["c0 late hold 1.2f", "c1 ok_b yp 0.4f", "c2 yn vss 3f", ".ends"]
    return "\n".join(lines) + "\n"


def _p1_vectors(naming):
    return reset.Cell("p", 1, 1).vectors(naming)


def test_hierarchical_names():
    assert reset.naming(_hierarchical(), SMALL) == (HIERARCHICAL, SMALL.ports())
    assert _p1_vectors(HIERARCHICAL)["s1_b"] == "v(xdac.xswp_1.s1_b)"


def test_flat_names():
    assert reset.naming(_flat(), SMALL) == (FLAT, SMALL.ports())
    assert _p1_vectors(FLAT)["s1_b"] == "v(xdac.xswp_1_s1_b)"
    assert _p1_vectors(FLAT)["bot"] == _p1_vectors(HIERARCHICAL)["bot"] == "v(xdac.botp_1)"


def test_schematic_is_hierarchical():
    dac = Dac3Level(Dac3LevelParams())
    assert reset.netlist_naming(NETLIST, dac) == (HIERARCHICAL, dac.ports())


def test_ports_in_another_order_are_taken_in_that_order():
    text = _flat().replace(" smp smp_ok", " smp_ok smp")
    form, ports = reset.naming(text, SMALL)
    assert form == FLAT and ports[-2:] == ["smp_ok", "smp"]


@pytest.mark.parametrize("text, message", [
    (_flat(rename={"xswn_0_s1_b": "xswn_0_s1b"}), "xswn_0 in neither form"),
    (_hierarchical(cell_nets=("s0_b", "s2")), "xswp_1 in neither form"),
    (_flat().replace(".subckt dac ", ".subckt dac_flat "), "no .subckt dac"),
    (_flat().replace(" trim_0 smp", " smp"), "has ports"),
    (_flat().replace("c0 late hold", "c0 late_b hold"), "no net late"),
    (_hierarchical().replace("+ sw3cell\nxswn_1", "+ sw3cell\nxswn_1_flat"), "xswn_1 in neither form"),
    ("garbled\n.subckt dac xp xn\n+\n.ends\n", "has ports"),
])
def test_garbled_names_fail(text, message):
    with pytest.raises(ResetError, match=message):
        reset.naming(text, SMALL)


def test_mixed_names_fail():
    """Cell n0 drawn flat among hierarchical ones."""
    text = _hierarchical().replace("xswn_0\n", "xswn_0_gone\n")
    text = text.replace("xready\n", "xm9 botn_0 xswn_0_s0_b xswn_0_s1_b xswn_0_s2 mos\nxready\n")
    assert text.count("xm9") == 1
    with pytest.raises(ResetError, match="mixes the forms"):
        reset.naming(text, SMALL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ResetError, match="not found"):
        reset.netlist_naming(tmp_path / "dac.spice", SMALL)


# FLATTENED SCHEMATIC
def flatten(text, top):
    """The top subckt with every instance of a subckt of the text expanded and its inner nets joined to the
    instance's name by '_', devices renumbered, as extraction writes it."""
    subckts = reset._subckts(text)
    number = itertools.count()

    def expand(name, outer, prefix):
        ports, lines = subckts[name]
        result = []
        for words in lines:
            if not words[0].startswith("x"):
                raise ValueError(f"flatten takes subckt instances only, not {words[0]}")
            terminals = [word for word in words[1:] if "=" not in word]
            params = [word for word in words[1:] if "=" in word]
            nets = [outer.get(word, word if word == "0" else prefix + word) for word in terminals[:-1]]
            master = terminals[-1]
            if master in subckts:
                result += expand(master, dict(zip(subckts[master][0], nets)), f"{prefix}{words[0]}_")
            else:
                result.append(" ".join([f"x{next(number)}", *nets, master, *params]))
        return result

    ports = subckts[top][0]
    lines = expand(top, {port: port for port in ports}, "")
    return "\n".join([f".subckt {top} " + " ".join(ports), *lines, ".ends"]) + "\n"


@pytest.fixture(scope="module")
def flat_schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("flat") / "dac_flat.spice"
    path.write_text(flatten(NETLIST.read_text(), "dac"))
    return path


def test_flattened_schematic_is_flat(flat_schematic):
    text = flat_schematic.read_text()
    assert "xswp_8_s0_b" in text and "xswp_8.s0_b" not in text
    assert reset.netlist_naming(flat_schematic, Dac3Level(Dac3LevelParams()))[0] == FLAT


# CONVERSION AND RESET GAPS
EDGE = 1e-12  # gate ramps
S0_OFF = 0.3e-9  # after smp falls
REFERENCE_OFF = 1e-9  # after smp rises
CONTROL_EDGES = {"late": 0.5e-9, "release": 2e-9, "ok_b": 4e-9, "smp_ok": 4.5e-9}  # after smp rises


def _step(time, when, before, after):
    return np.interp(time, [when, when + EDGE], [before, after])


def _waves(conversion, resets, naming=HIERARCHICAL, dac=SMALL):
    """Every cell of the DAC on VREFN through s2, its plate at 0 V: s0 opens at FALL + S0_OFF and s2 closes the
    cell's conversion gap later; s2 opens at RISE + REFERENCE_OFF and s0 closes its reset gap later."""
    every = reset.cells(dac)
    edges = [FALL + S0_OFF, RISE + REFERENCE_OFF, *(RISE + delay for delay in CONTROL_EDGES.values())]
    edges += [FALL + S0_OFF + gap for gap in conversion.values()]
    edges += [RISE + REFERENCE_OFF + gap for gap in resets.values()]
    time = np.unique(np.concatenate([np.linspace(0, END, 4001), edges, [edge + EDGE for edge in edges]]))
    waves = {"time": time, "v(vcm)": np.full_like(time, VDD / 2)}
    for cell in every:
        names = cell.vectors(naming)
        s0_on = RISE + REFERENCE_OFF + resets[cell.tag]
        s0 = np.minimum(_step(time, FALL + S0_OFF, VDD, 0.0) + _step(time, s0_on, 0.0, VDD), VDD)
        s2_on = FALL + S0_OFF + conversion[cell.tag]
        s2 = np.maximum(_step(time, s2_on, 0.0, VDD) - _step(time, RISE + REFERENCE_OFF, 0.0, VDD), 0.0)
        waves.update({names["bot"]: np.zeros_like(time), names["s0"]: s0, names["s0_b"]: VDD - s0,
                      names["s1_b"]: np.full_like(time, VDD), names["s2"]: s2})
        for device in reset.SWITCHES:
            waves[names[f"vth_{device}"]] = np.full_like(time, 0.9)
    for key, (name, rising) in reset.CONTROLS.items():
        edge = RISE + CONTROL_EDGES[key]
        waves[name] = _step(time, edge, 0.0, VDD) if rising else _step(time, edge, VDD, 0.0)
    return waves


def _gaps(**special):
    """1 ns everywhere but where named, as conversion_p1=250e-12."""
    gaps = {"conversion": {}, "reset": {}}
    for direction in gaps:
        for cell in reset.cells(SMALL):
            gaps[direction][cell.tag] = special.get(f"{direction}_{cell.tag}", 1e-9)
    return gaps["conversion"], gaps["reset"]


@pytest.mark.parametrize("gap", [199e-12, 201e-12])
def test_conversion_gap_just_past_the_limit(gap):
    conversion, resets = _gaps(conversion_n0=gap)
    waves = _waves(conversion, resets)
    measured = reset.conversion_gap(waves, reset.Cell("n", 0, 1), VDD)
    assert measured == pytest.approx(gap, abs=2 * EDGE)
    assert (measured >= GAP_LIMIT) == (gap > GAP_LIMIT)
    result = reset.measure_code(waves, SMALL, VDD, "00")
    assert (result.gap, result.gap_cell, result.gap_direction) == (pytest.approx(measured), "n0", "conversion")


@pytest.mark.parametrize("gap", [199e-12, 201e-12])
def test_reset_gap_of_the_whole_dac_just_past_the_limit(gap):
    result = reset.measure_code(_waves(*_gaps(reset_p1=gap)), SMALL, VDD, "00")
    assert (result.gap_cell, result.gap_direction, result.gap_transition) == ("p1", "reset", "vrefn to vcm")
    assert result.gap == pytest.approx(gap, abs=2 * EDGE)
    assert (result.gap >= GAP_LIMIT) == (gap > GAP_LIMIT)


@pytest.mark.parametrize("special, least", [
    ({"conversion_p1": 250e-12, "conversion_n0": 300e-12}, ("p1", "conversion", 250e-12)),
    ({"conversion_p1": 300e-12, "conversion_n0": 250e-12}, ("n0", "conversion", 250e-12)),
    ({"conversion_p0": 260e-12, "reset_n1": 240e-12}, ("n1", "reset", 240e-12)),
    ({"conversion_p0": 240e-12, "reset_n1": 260e-12}, ("p0", "conversion", 240e-12)),
])
def test_least_gap_over_cells_and_directions_in_either_order(special, least):
    result = reset.measure_code(_waves(*_gaps(**special)), SMALL, VDD, "00")
    assert (result.gap_cell, result.gap_direction) == least[:2]
    assert result.gap == pytest.approx(least[2], abs=2 * EDGE)
    assert len(result.gaps) == 2 * len(reset.cells(SMALL))


def test_conversion_overlap_reads_negative():
    waves = _waves(*_gaps(conversion_p0=-300e-12))
    assert reset.conversion_gap(waves, reset.Cell("p", 0, 1), VDD) == pytest.approx(-300e-12, abs=2 * EDGE)


def test_transition_names_follow_the_code():
    """d = 1 puts the p plate on VREFP and the n plate on VREFN."""
    result = reset.measure_code(_waves(*_gaps(conversion_p1=250e-12)), SMALL, VDD, "10")
    assert result.gap_transition == "vcm to vrefp"
    result = reset.measure_code(_waves(*_gaps(conversion_n1=250e-12)), SMALL, VDD, "10")
    assert result.gap_transition == "vcm to vrefn"


def test_flat_waveforms_measure_alike():
    conversion, resets = _gaps(conversion_n1=230e-12)
    hierarchical = reset.measure_code(_waves(conversion, resets), SMALL, VDD, "00")
    flat = reset.measure_code(_waves(conversion, resets, FLAT), SMALL, VDD, "00", FLAT)
    assert flat.gaps == hierarchical.gaps


# MISSING INPUT
def test_missing_vector_fails():
    waves = _waves(*_gaps(), naming=FLAT)
    del waves["v(xdac.xswn_0_s2)"]
    with pytest.raises(ResetError, match="xswn_0_s2.* missing"):
        reset.measure_code(waves, SMALL, VDD, "00", FLAT)


def test_vector_missing_from_the_run_fails(tmp_path):
    """ngspice writes the other columns and only reports the missing one, so the report must fail the run."""
    deck = "\n".join(["missing vector", "r1 a 0 1k", "v1 a 0 1", ".control", "save v(a) v(xdac.xswp_8_s2)",
                      "tran 1n 10n", "wrdata reset_1.data v(a) v(xdac.xswp_8_s2)", ".endc", ".end", ""])
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.run(deck, tmp_path, "reset")


def test_waveforms_of_the_other_form_fail():
    with pytest.raises(ResetError, match="missing"):
        reset.measure_code(_waves(*_gaps()), SMALL, VDD, "00", FLAT)


def test_missing_control_fails():
    waves = _waves(*_gaps())
    del waves["v(xdac.ok_b)"]
    with pytest.raises(ResetError, match="v\\(xdac.ok_b\\) is missing"):
        reset.measure_code(waves, SMALL, VDD, "00")


def test_run_that_ends_too_soon_after_smp_ok_fails():
    waves = _waves(*_gaps())
    late = RISE + SPAN - reset.SETTLE / 2
    waves["v(smp_ok)"] = _step(waves["time"], late, 0.0, VDD)
    with pytest.raises(ResetError, match="leaves .* for the sample"):
        reset.measure_code(waves, SMALL, VDD, "00")


# SIGNOFF MODE
def _signoff_environment(monkeypatch, folder, netlist, header=None):
    if header is None:
        header = folder / "header.spice"
        header.write_text("* no models\n")
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder, "SIGNOFF_VDD": "3.63",
              "SIGNOFF_TEMP": "0", "SIGNOFF_CORNER": "ff"}
    for name, value in values.items():
        monkeypatch.setenv(name, str(value))


@pytest.mark.parametrize("unset", reset.SIGNOFF_VARIABLES)
def test_signoff_mode_needs_every_variable(monkeypatch, tmp_path, capsys, unset):
    _signoff_environment(monkeypatch, tmp_path, NETLIST)
    monkeypatch.delenv(unset)
    assert reset.main(["--signoff"]) == 2
    assert unset in capsys.readouterr().err


def test_signoff_mode_refuses_a_point(monkeypatch, tmp_path, capsys):
    _signoff_environment(monkeypatch, tmp_path, NETLIST)
    assert reset.main(["--signoff", "--point", "ff_0C_3.63V"]) == 2
    assert "--point" in capsys.readouterr().err


def test_point_mode_refuses_to_run_under_signoff(monkeypatch, tmp_path, capsys):
    _signoff_environment(monkeypatch, tmp_path, NETLIST)
    assert reset.main(["--point", "ff_0C_3.63V", "--out", str(tmp_path)]) == 2
    assert "--signoff" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["3.6x", "nan", "-3.3"])
def test_signoff_supply_must_be_a_positive_number(monkeypatch, tmp_path, capsys, value):
    _signoff_environment(monkeypatch, tmp_path, NETLIST)
    monkeypatch.setenv("SIGNOFF_VDD", value)
    assert reset.main(["--signoff"]) == 2
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_signoff_netlist_in_neither_form_fails(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "dac.spice"
    netlist.write_text(NETLIST.read_text().replace("xswn_3", "xswn_three"))
    _signoff_environment(monkeypatch, tmp_path, netlist)
    assert reset.main(["--signoff"]) == 1
    assert "xswn_3 in neither form" in capsys.readouterr().err
    assert not (tmp_path / "reset.sp").exists()


def test_failed_simulation_fails(monkeypatch, tmp_path, capsys):
    """A header without the kit's models: ngspice finds no model for any device."""
    _signoff_environment(monkeypatch, tmp_path, NETLIST)
    assert reset.main(["--signoff"]) == 1
    assert "ngspice" in capsys.readouterr().err
    assert (tmp_path / "reset.sp").is_file()


def test_signoff_header_and_temperature_reach_the_deck(monkeypatch, tmp_path):
    _signoff_environment(monkeypatch, tmp_path, NETLIST)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    netlist, header, vdd, title, folder = reset.signoff_point(dict(os.environ))
    assert header.splitlines() == [f".include {(tmp_path / 'header.spice').resolve()}", ".temp 85"]
    assert (netlist, vdd, title, folder) == (str(NETLIST), 3.63, "ff 85 degC 3.63 V", tmp_path)


# SAMPLING SWITCH
@pytest.mark.parametrize("point", ["ff_0C_3.63V", "ss_85C_2.97V"])
def test_sampling_switch_is_near_its_share_of_the_main_s0_resistance(tmp_path, point):
    corner, temp, vdd = reset.POINTS[point]
    main, sample = sampling.resistances(Dac3Level(Dac3LevelParams()), NETLIST, spice.header(corner, temp, vdd), vdd,
                                        tmp_path)
    assert sample / main == pytest.approx(sampling.RATIO, abs=0.02)


def test_sampling_switch_is_in_the_deck():
    text = reset.deck(Dac3Level(Dac3LevelParams()), NETLIST, "* header", VDD, "test")
    assert f".subckt {sampling.NAME} in out on on_b vdd vss" in text
    assert f"xsamplep inp xp sample_on sample_on_b vdd 0 {sampling.NAME}" in text
    assert text.count("sky130_fd_pr__nfet_g5v0d10v5") >= sampling.FINGERS
    assert "bsample_on sample_on 0 v=1.815 * (1 + tanh((min(v(smp), v(smp_ok)) - 1.815) / 0.1))" in text


def test_sampling_gate_text_is_built_once_under_threads():
    """The reset fixture builds three decks side by side; Hdl21 fails with a circular dependency when two threads
    elaborate the cached device module at once."""
    from concurrent.futures import ThreadPoolExecutor

    sampling._subckts.cache_clear()
    with ThreadPoolExecutor(max_workers=8) as pool:
        texts = list(pool.map(lambda _: sampling.subckts(), range(16)))
    assert len(set(texts)) == 1
    assert f".subckt {sampling.NAME} in out on on_b vdd vss" in texts[0]
