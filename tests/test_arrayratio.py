import re
from pathlib import Path

import pytest

from crumbcap.analysis import arrayratio, spice
from crumbcap.dac.sizing import kit_folder, read_mim_corner
from crumbcap.prims.mim import DAC_SIDE_GROUPS, Group

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
KIT_LIBRARY = kit_folder() / "sky130.lib.spice"


def _header(folder):
    path = folder / "header.spice"
    path.write_text(f".lib {KIT_LIBRARY} tt\n.temp 27\n")
    return path


def _run(monkeypatch, capsys, folder, netlist):
    monkeypatch.setenv("SIGNOFF_HEADER", str(_header(folder)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = arrayratio.main(["unitarray"])
    captured = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.M))
    return status, {name: float(value) for name, value in figures.items()}, captured


def _by_hand(netlist):
    """Group capacitances read off an extracted netlist: MIM area with the kit's growth, and the wiring to the top net."""
    nominal = read_mim_corner("nom")
    tops = {group.name: group.top for group in DAC_SIDE_GROUPS}
    total = {name: 0.0 for name in tops}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        a, b = words[1], words[2]
        if words[0].startswith("X"):
            size = dict(word.split("=") for word in words[4:])
            value = nominal.density_ff_um2 * (float(size["w"]) + nominal.growth_um) * (float(size["l"]) + nominal.growth_um)
        else:
            value = float(words[3]) * 1e15
        for group, top in ((b, a), (a, b)):
            if tops.get(group) == top:
                total[group] += value
    return total


# AGAINST A HAND CALCULATION


def test_figure_matches_the_netlist_read_by_hand(monkeypatch, capsys, tmp_path):
    netlist = CASES / "arrayratio_wired.spice"
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, netlist)
    assert status == 0, captured.err

    expected = _by_hand(netlist)
    assert expected["m1"] == pytest.approx(2.0 * 7.75**2 + 3.0)
    assert expected["s1"] == pytest.approx(2.0 * 7.75**2)  # its wiring goes to x, not to its own top plate
    for name, value in expected.items():
        assert figures[f"c_{name}_ff"] == pytest.approx(value, rel=1e-4), name

    errors = arrayratio.ratio_errors(expected, DAC_SIDE_GROUPS)
    name, value = arrayratio.worst(errors)
    assert figures["ratio_err_pct"] == pytest.approx(abs(value), rel=1e-4)
    assert f"worst group {name}" in captured.out


def test_committed_schematic_has_no_ratio_error(monkeypatch, capsys, tmp_path):
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, ROOT / "cells" / "unitarray.spice")
    assert status == 0, captured.err
    assert figures["c_m16_ff"] == pytest.approx(16 * 2.0 * 7.75**2, rel=1e-4)
    assert figures["ratio_err_pct"] == pytest.approx(0.0, abs=1e-5)


# WORST GROUP


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_greatest_magnitude_in_both_orders(order):
    errors = {order[0]: 0.0499, order[1]: -0.0501}
    assert arrayratio.worst(errors) == (order[1], -0.0501)


def test_ratio_error_just_past_the_row():
    groups = (Group("a", 2, "x"), Group("b", 1, "x"))

    # b per unit against the mean unit is (2 b - 200) / (200 + b), 0.05 % at b = 100.07502 fF
    errors = arrayratio.ratio_errors({"a": 200.0, "b": 100.0752}, groups)
    assert errors["b"] == pytest.approx(100 * 0.1504 / 300.0752, rel=1e-6)
    assert errors["a"] == pytest.approx(-errors["b"] / 2, rel=1e-6)
    assert arrayratio.worst(errors)[1] > 0.05

    errors = arrayratio.ratio_errors({"a": 200.0, "b": 100.0748}, groups)
    assert arrayratio.worst(errors)[1] < 0.05


def test_non_binary_group_is_left_out():
    groups = (Group("a", 2, "x"), Group("b", 1, "x"), Group("bridge", 1, "x", binary=False))
    errors = arrayratio.ratio_errors({"a": 200.0, "b": 100.0, "bridge": 150.0}, groups)
    assert errors == {"a": 0.0, "b": 0.0}


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_unreadable_group_fails(value):
    with pytest.raises(ValueError):
        arrayratio.ratio_errors({"a": 200.0, "b": value}, (Group("a", 2, "x"), Group("b", 1, "x")))


# MISSING OR GARBLED INPUT


def test_missing_netlist_fails(monkeypatch, capsys, tmp_path):
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, tmp_path / "none.spice")
    assert status == 1
    assert "ratio_err_pct" not in figures
    assert "not found" in captured.err


def test_netlist_without_the_cell_fails(monkeypatch, capsys, tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other x y vss\n.ends\n")
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, netlist)
    assert status == 1 and "ratio_err_pct" not in figures


def test_cell_missing_a_port_fails(monkeypatch, capsys, tmp_path):
    text = (CASES / "arrayratio_wired.spice").read_text().replace(" s1 vss\n", " vss\n", 1)
    netlist = tmp_path / "unitarray.spice"
    netlist.write_text(text)
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, netlist)
    assert status == 1 and "no port s1" in captured.err


def test_simulation_error_fails(monkeypatch, capsys, tmp_path):
    text = (CASES / "arrayratio_wired.spice").read_text().replace("sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6", "nokit_cap l=7.6 w=7.6", 1)
    netlist = tmp_path / "unitarray.spice"
    netlist.write_text(text)
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, netlist)
    assert status == 1 and "ratio_err_pct" not in figures


def test_unset_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert arrayratio.main(["unitarray"]) == 2


@pytest.mark.parametrize(
    "output, message",
    [
        ("RESULT c_m1_ff = \n", "unparsed"),
        ("RESULT c_m1_ff = 1.0e-3x\n", "not a number"),
        ("RESULT c_m1_ff = nan\n", "nan"),
        ("RESULT c_m1_ff = 1\nRESULT c_m1_ff = 2\n", "twice"),
    ],
)
def test_garbled_result_line_fails(output, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.values(output, "RESULT")
