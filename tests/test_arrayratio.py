import re
import subprocess
import tomllib
from pathlib import Path

import pytest
from conftest import femto, write_cell

from crumbcap.analysis import arrayratio, spice
from crumbcap.dac.array import BRIDGE_SIDE_UM, SIDE_GROUPS
from crumbcap.dac.sizing import kit_folder, read_mim_corner
from crumbcap.prims.mimarray import Group

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
KIT_LIBRARY = kit_folder() / "sky130.lib.spice"
ROWS = {spec["name"]: spec for spec in tomllib.loads((ROOT / "signoff/prims.toml").read_text())["spec"]}


def _header(folder):
    path = folder / "header.spice"
    path.write_text(f".lib {KIT_LIBRARY} tt\n.temp 27\n")
    return path


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    """The unit array and the trim capacitor as the cells command draws them."""
    folder = tmp_path_factory.mktemp("layouts")
    for name in ("unitarray", "mim_trim"):
        write_cell(folder, name)
    return folder


def _run(monkeypatch, capsys, folder, netlist, layouts):
    monkeypatch.setenv("SIGNOFF_HEADER", str(_header(folder)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = arrayratio.main(["unitarray", "--gds", str(layouts / "unitarray.gds"), "--trim", str(layouts / "mim_trim.gds")])
    captured = capsys.readouterr()
    return status, _figures(captured.out), captured


def _figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def _ohms(word):
    scale = {"m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}
    return float(word[:-1]) * scale[word[-1].lower()] if word[-1].lower() in scale else float(word)


def _by_hand(netlist, groups=SIDE_GROUPS):
    """Every figure read off an extracted netlist by summing its elements: MIM area with the kit's nominal growth,
    and each wiring capacitor between the two nets it joins."""
    nominal = read_mim_corner("nom")
    pair = {}
    inside = False
    grounded = {"0"}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "unitarray"
            grounded.update(words[2:])
            continue
        if not inside or words[0].startswith("."):
            continue
        if words[0][0] in "Rr":
            # signoff's tie of the untied substrate to ground (1 mOhm) grounds it; its 1e15 Ohm partner does not
            if "0" in words[1:3] and _ohms(words[3]) < 1.0:
                grounded.update(words[1:3])
            continue
        a, b = words[1], words[2]
        if words[0].startswith("X"):
            size = dict(word.split("=") for word in words[4:])
            value = nominal.density_ff_um2 * (float(size["w"]) + nominal.growth_um) * (float(size["l"]) + nominal.growth_um)
            kind = "mim"
        elif words[0][0] in "Cc":
            value = femto(words[3])
            kind = "wire"
        else:
            raise ValueError(f"no reading for {line}")
        key = (frozenset((a, b)), kind)
        pair[key] = pair.get(key, 0.0) + value

    def between(a, b, kinds=("mim", "wire")):
        return sum(pair.get((frozenset((a, b)), kind), 0.0) for kind in kinds)

    switched = [g for g in groups if not g.bottom]
    figures = {f"c_{g.name}_ff": between(g.name, g.top) for g in switched}
    for g in switched:
        other = "y" if g.top == "x" else "x"
        figures[f"cross_{g.name}_ff"] = between(g.name, other)
    figures["cross_coupling_ff"] = max(figures[f"cross_{g.name}_ff"] for g in switched)
    figures["xy_coupling_ff"] = between("x", "y", kinds=("wire",))
    for g in switched:
        others = [h for h in switched if h.top == g.top and h is not g]
        mean = sum(figures[f"c_{h.name}_ff"] for h in others) / sum(h.units for h in others)
        figures[f"carry_{g.name}_lsb"] = (figures[f"c_{g.name}_ff"] / g.units / mean - 1) * g.units * g.weight
    figures["carry_err_lsb"] = max(abs(figures[f"carry_{g.name}_lsb"]) for g in switched)

    # all that y sees but its own groups and x, to a grounded net (a port, or a node tied to ground)
    besides = grounded - {"x", "y"} - {g.name for g in switched if g.top == "y"}
    figures["cp_y_ff"] = 0.0
    for (nets, _), value in pair.items():
        if "y" in nets and len(nets) == 2 and set(nets) - {"y"} <= besides:
            figures["cp_y_ff"] += value
    model = nominal.capacitance_ff(7.6)
    figures["unit_excess_pct"] = (sum(figures[f"c_{g.name}_ff"] for g in switched) / 46 / model - 1) * 100
    return figures


def _met(row, value):
    return value <= ROWS[row]["max"]


# AGAINST A HAND CALCULATION


def test_figures_match_the_netlist_read_by_hand(monkeypatch, capsys, tmp_path, layouts):
    netlist = CASES / "arrayratio_wired.spice"
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, netlist, layouts)
    assert status == 0, captured.err

    expected = _by_hand(netlist)
    assert expected["c_m1_ff"] == pytest.approx(2.0 * 7.75**2 + 3.0)
    assert expected["c_s1_ff"] == pytest.approx(2.0 * 7.75**2)  # its wiring goes to x, not to its own top plate
    assert expected["cross_s1_ff"] == pytest.approx(0.3)
    assert expected["cross_m8_ff"] == pytest.approx(0.21)
    assert expected["xy_coupling_ff"] == pytest.approx(1.65)
    assert expected["cp_y_ff"] == pytest.approx(0.21)  # to m8; the untied substrate floats in this case
    for name, value in expected.items():
        # a carry multiplies a per-unit ratio by up to 256 LSB, so it carries the model's last digits that far
        tolerance = 2e-3 if name.startswith("carry") else 1e-5
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=tolerance), name
    assert "worst cross group s1 onto x" in captured.out

    errors = arrayratio.ratio_errors({g.name: expected[f"c_{g.name}_ff"] for g in SIDE_GROUPS if not g.bottom}, SIDE_GROUPS)
    name, value = arrayratio.worst(errors)
    assert figures["ratio_err_pct"] == pytest.approx(abs(value), rel=1e-4)
    assert f"worst group {name}" in captured.out


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The extracted unitarray and the figures that arrayratio printed on it, from one signoff sim at tt."""
    folder = tmp_path_factory.mktemp("arrayratio")
    subprocess.run(["make", "views"], cwd=ROOT, check=True, capture_output=True)
    result = subprocess.run(
        ["signoff", "sim", "signoff/prims.toml", "arrayratio", "--corner", "tt", "--out", str(folder)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    run = folder / "spec" / "arrayratio" / "tt"
    return run / "cells.spice", _figures((run / "command.log").read_text())


def test_extracted_array_matches_its_netlist_read_by_hand(extracted):
    netlist, figures = extracted
    expected = _by_hand(netlist)
    for name in ["c_m16_ff", "c_m1_ff", "c_s8_ff", "c_s1_ff", "cross_s8_ff", "cross_m16_ff", "cross_coupling_ff", "cp_y_ff"]:
        assert figures[name] == pytest.approx(expected[name], rel=1e-3, abs=2e-4), name
    assert figures["unit_excess_pct"] == pytest.approx(expected["unit_excess_pct"], abs=2e-3)  # a factor of 2 is 1 %
    assert figures["xy_coupling_ff"] == pytest.approx(expected["xy_coupling_ff"], rel=1e-3, abs=2e-4)
    assert figures["carry_err_lsb"] == pytest.approx(expected["carry_err_lsb"], abs=2e-3)  # a factor of 2 is 0.01 LSB


def test_committed_schematic_has_no_error_and_no_coupling(monkeypatch, capsys, tmp_path, layouts):
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, ROOT / "cells" / "unitarray.spice", layouts)
    assert status == 0, captured.err
    assert figures["c_y_y_ff"] == pytest.approx(15 * 2.0 * 7.75**2 + 2.0 * (BRIDGE_SIDE_UM + 0.15) ** 2, rel=1e-4)
    assert figures["cp_y_ff"] == pytest.approx(0.0, abs=1e-3)
    assert figures["unit_excess_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["c_ref_unit_ff"] == pytest.approx(2.0 * 7.75**2, rel=1e-4)
    assert figures["c_ref_trim_ff"] == pytest.approx(2.0 * 1.15**2, rel=1e-4)
    assert figures["c_m16_ff"] == pytest.approx(16 * 2.0 * 7.75**2, rel=1e-4)
    assert figures["c_ref_bridge_ff"] == pytest.approx(2.0 * (BRIDGE_SIDE_UM + 0.15) ** 2, rel=1e-4)
    assert figures["ratio_err_pct"] == pytest.approx(0.0, abs=1e-5)
    assert figures["carry_err_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["xy_coupling_ff"] == pytest.approx(0.0, abs=1e-4)
    assert figures["cross_coupling_ff"] == pytest.approx(0.0, abs=1e-6)


def test_one_femtofarad_from_s1_onto_x_fails_cross_coupling(monkeypatch, capsys, tmp_path, layouts):
    text = (CASES / "arrayratio_wired.spice").read_text().replace(".ends", "Cfault s1 x 1e-15\n.ends")
    netlist = tmp_path / "unitarray.spice"
    netlist.write_text(text)
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, netlist, layouts)
    assert status == 0, captured.err
    assert figures["cross_s1_ff"] == pytest.approx(1.3, rel=1e-4)
    assert not _met("cross_coupling", figures["cross_coupling_ff"])


# JUST PAST EACH LIMIT


def _capacitances(xy=0.0, crosses=None, own=None):
    """A synthetic reading: every unit 100 fF, a 90 fF bridge, and the given departures."""
    values = {}
    for g in SIDE_GROUPS:
        if g.bottom:
            continue
        values[f"c_{g.name}_{g.top}"] = 100.0 * g.units + (own or {}).get(g.name, 0.0)
        values[f"c_{g.name}_{'y' if g.top == 'x' else 'x'}"] = (crosses or {}).get(g.name, 0.0)
    values["c_ref_bridge"] = 90.0
    values["c_x_y"] = 90.0 + xy
    return values


@pytest.mark.parametrize("xy, met", [(3.999, True), (4.001, False)])
def test_xy_coupling_just_past_the_row(xy, met):
    value = arrayratio.xy_coupling(_capacitances(xy=xy), SIDE_GROUPS)
    assert value == pytest.approx(xy)
    assert _met("xy_coupling", value) is met


@pytest.mark.parametrize("group", ["s1", "m16"])
@pytest.mark.parametrize("cross, met", [(0.4999, True), (0.5001, False)])
def test_cross_coupling_just_past_the_row(group, cross, met):
    name, value = arrayratio.greatest(arrayratio.cross_couplings(_capacitances(crosses={group: cross}), SIDE_GROUPS))
    assert name == group
    assert _met("cross_coupling", value) is met


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("lsb, met", [(0.0999, True), (0.1001, False)])
def test_carry_error_just_past_the_row(sign, lsb, met):
    # m16 is 16 units of 16 LSB against a mean unit of 100 fF, so lsb * 6.25 fF on it moves it by lsb; the others
    # read it through their mean at most 128 / 2300 as much (m8)
    heavy = sign * lsb * 6.25
    own = arrayratio.own(_capacitances(own={"m16": heavy}), SIDE_GROUPS)
    errors = arrayratio.carry_errors(own, SIDE_GROUPS)
    name, value = arrayratio.worst(errors)
    assert name == "m16" and value == pytest.approx(sign * lsb, rel=1e-9)
    assert errors["m8"] == pytest.approx(-heavy / (2300 + heavy) * 128, rel=1e-9)
    assert _met("carry_err", abs(value)) is met


def test_light_lsb_reads_at_both_ends():
    # m1 light by 1 LSB (6.25 fF): its own carry reads -1 LSB, and the carry into m16 reads +256 * 6.25 / 1493.75
    # (the mean unit of the other 15 is 6.25 / 15 fF short), the 16/15 by which a mean unit overstates the lower groups
    own = arrayratio.own(_capacitances(own={"m1": -6.25}), SIDE_GROUPS)
    errors = arrayratio.carry_errors(own, SIDE_GROUPS)
    assert errors["m1"] == pytest.approx(-1.0, rel=1e-9)
    assert errors["m16"] == pytest.approx(256 * 6.25 / 1493.75, rel=1e-9)
    assert arrayratio.worst(errors)[0] == "m16"


def test_heavy_msb_reads_its_full_error():
    # m16 0.09 % heavy is 0.2304 LSB at the carry into it; against a mean that holds m16 itself it would read half
    own = arrayratio.own(_capacitances(own={"m16": 0.0009 * 1600.0}), SIDE_GROUPS)
    errors = arrayratio.carry_errors(own, SIDE_GROUPS)
    assert errors["m16"] == pytest.approx(0.2304, rel=1e-9)
    assert errors["m1"] == pytest.approx(-16 * 1.44 / 3001.44, rel=1e-9)  # the others' mean holds the heavy m16
    assert arrayratio.ratio_errors(own, SIDE_GROUPS)["m16"] == pytest.approx(0.0435, rel=1e-2)


# WORST AND GREATEST


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_greatest_magnitude_in_both_orders(order):
    errors = {order[0]: 0.0499, order[1]: -0.0501}
    assert arrayratio.worst(errors) == (order[1], -0.0501)


@pytest.mark.parametrize("order", [("s8", "m16"), ("m16", "s8")])
def test_greatest_cross_in_both_orders(order):
    crosses = {order[0]: 0.31, order[1]: 0.32}
    assert arrayratio.greatest(crosses) == (order[1], 0.32)


@pytest.mark.parametrize("order", [("m16", "s8"), ("s8", "m16")])
def test_carry_error_picks_the_greatest_in_both_orders(order):
    # m16 is 16 units of 16 LSB, s8 8 units of 1 LSB: 0.3125 fF on m16 is 0.05 LSB, 6 fF on s8 0.06 LSB
    departures = {"m16": 0.3125, "s8": 6.0}
    own = arrayratio.own(_capacitances(own={name: departures[name] for name in order}), SIDE_GROUPS)
    errors = arrayratio.carry_errors(own, SIDE_GROUPS)
    assert errors["m16"] == pytest.approx(0.05, rel=1e-9)
    assert errors["s8"] == pytest.approx(0.06, rel=1e-9)
    assert arrayratio.worst(errors) == ("s8", pytest.approx(0.06))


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
    assert arrayratio.carry_errors({"a": 200.0, "b": 100.0, "bridge": 150.0}, groups) == {"a": 0.0, "b": 0.0}


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_unreadable_group_fails(value):
    groups = (Group("a", 2, "x"), Group("b", 1, "x"))
    with pytest.raises(ValueError):
        arrayratio.ratio_errors({"a": 200.0, "b": value}, groups)
    with pytest.raises(ValueError):
        arrayratio.carry_errors({"a": 200.0, "b": value}, groups)


def test_carry_needs_two_groups_on_a_net():
    with pytest.raises(ValueError, match="one binary group"):
        arrayratio.carry_errors({"a": 200.0}, (Group("a", 2, "x"),))


# MISSING OR GARBLED INPUT


def test_missing_netlist_fails(monkeypatch, capsys, tmp_path, layouts):
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, tmp_path / "none.spice", layouts)
    assert status == 1
    assert not figures
    assert "not found" in captured.err


def test_netlist_without_the_cell_fails(monkeypatch, capsys, tmp_path, layouts):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other x y vss\n.ends\n")
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, netlist, layouts)
    assert status == 1 and not figures


@pytest.mark.parametrize("port", ["s1", "y"])
def test_cell_missing_a_net_fails(monkeypatch, capsys, tmp_path, port, layouts):
    lines = (CASES / "arrayratio_wired.spice").read_text().splitlines()
    lines[1] = " ".join(word for word in lines[1].split() if word != port)
    netlist = tmp_path / "unitarray.spice"
    netlist.write_text("\n".join(lines) + "\n")
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, netlist, layouts)
    assert status == 1 and not figures
    assert f"no port {port}" in captured.err


@pytest.mark.parametrize("garbled", ["Cw4 s1 x", "Cw4 s1 x 0.3e-15x", "Cw4 s1 x nan"])
def test_garbled_capacitor_line_fails(monkeypatch, capsys, tmp_path, garbled, layouts):
    text = (CASES / "arrayratio_wired.spice").read_text().replace("Cw4 s1 x 0.3e-15", garbled)
    netlist = tmp_path / "unitarray.spice"
    netlist.write_text(text)
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, netlist, layouts)
    assert status == 1 and not figures
    assert "ngspice" in captured.err


def test_simulation_error_fails(monkeypatch, capsys, tmp_path, layouts):
    text = (CASES / "arrayratio_wired.spice").read_text().replace("sky130_fd_pr__cap_mim_m3_1 l=7.6 w=7.6", "nokit_cap l=7.6 w=7.6", 1)
    netlist = tmp_path / "unitarray.spice"
    netlist.write_text(text)
    status, figures, captured = _run(monkeypatch, capsys, tmp_path, netlist, layouts)
    assert status == 1 and not figures


def test_unset_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert arrayratio.main(["unitarray"]) == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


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
