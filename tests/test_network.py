import math
from pathlib import Path

import pytest

from crumbcap.analysis import network, spice, weights

CASES = Path(__file__).parent / "cases"
BRIDGE = CASES / "network_bridge.spice"
HIERARCHY = CASES / "network_hierarchy.spice"
FAULTS = CASES / "network_faults.spice"

# values of network_bridge.spice, F
MAIN = 32.4e-15
SUB = 15.7e-15
LINK = 2.13e-15
TRIM = 0.41e-15
WIRE = 3.9e-15


# BRIDGE AGAINST THE NODE EQUATIONS
def _hand(trim_on):
    """Transfers onto X and Y from the charge equations of both nodes, solved by Cramer's rule."""
    joined = LINK + TRIM * trim_on
    x_total = MAIN + LINK + TRIM
    y_total = SUB + joined + WIRE
    determinant = x_total * y_total - joined * joined
    return {
        ("x", "main"): MAIN * y_total / determinant,
        ("x", "sub"): SUB * joined / determinant,
        ("y", "main"): MAIN * joined / determinant,
        ("y", "sub"): SUB * x_total / determinant,
    }


def _transfers(path, trim_on):
    """Transfers from main and sub onto xp's component, with t joined to y or to vcm."""
    flat = network.flatten(path, cell="bridge", top="xdac")
    groups = network.wired(flat)
    groups.join("xdac.t", "xdac.y" if trim_on else "vcm")
    fixed = {groups.find(node) for node in ("main", "sub", "vcm", "0")}
    stamps = [stamp for a, b, value in flat.capacitors for stamp in network.two_terminal(a, b, value)]
    result = network.solve(groups, fixed, stamps)
    target = groups.find("xp")
    return {source: result.from_nodes([source], target) for source in ("main", "sub")}


def _exchanged(text):
    swap = {"xp": "y", "y": "xp"}
    lines = []
    for line in text.splitlines():
        if line.startswith((".", "*")):
            lines.append(line)
        else:
            lines.append(" ".join(swap.get(word, word) for word in line.split()))
    return "\n".join(lines) + "\n"


def test_bridge_case_reads_as_written():
    """The bridge case flattens to five capacitors and the one resistor that ties t to its stub."""
    flat = network.flatten(BRIDGE, cell="bridge")
    assert flat.ports == ["xp", "main", "sub", "vcm"]
    assert flat.capacitors == [
        ("xp", "main", pytest.approx(MAIN, rel=1e-12)),
        ("xdac.y", "sub", pytest.approx(SUB, rel=1e-12)),
        ("xp", "xdac.y", pytest.approx(LINK, rel=1e-12)),
        ("xp", "xdac.t", pytest.approx(TRIM, rel=1e-12)),
        ("xdac.y", "0", pytest.approx(WIRE, rel=1e-12)),
    ]
    assert flat.resistors == [("xdac.t", "xdac.t_stub", pytest.approx(0.02))]


@pytest.mark.parametrize("trim_on", [True, False], ids=["trim_on", "trim_off"])
def test_bridge_matches_node_equations(trim_on):
    """The solve's transfers from main and sub onto X equal the hand solution within 1e-9."""
    found = _transfers(BRIDGE, trim_on)
    expected = _hand(trim_on)
    assert found["main"] == pytest.approx(expected["x", "main"], rel=1e-9)
    assert found["sub"] == pytest.approx(expected["x", "sub"], rel=1e-9)


@pytest.mark.parametrize("trim_on", [True, False], ids=["trim_on", "trim_off"])
def test_exchanged_x_and_y_read_differently(tmp_path, trim_on):
    """The same netlist with xp and y exchanged gives other transfers onto xp."""
    path = tmp_path / "exchanged.spice"
    path.write_text(_exchanged(BRIDGE.read_text()))
    straight, exchanged = _transfers(BRIDGE, trim_on), _transfers(path, trim_on)
    for source in ("main", "sub"):
        assert not exchanged[source] == pytest.approx(straight[source], rel=1e-3), source
    if not trim_on:
        expected = _hand(False)
        assert exchanged["main"] == pytest.approx(expected["y", "main"], rel=1e-9)
        assert exchanged["sub"] == pytest.approx(expected["y", "sub"], rel=1e-9)


# HIERARCHY
def test_nested_subckts_take_instance_paths():
    """Nodes two levels down are named by the instance path, ports pass through and gnd becomes 0."""
    flat = network.flatten(HIERARCHY, cell="dac", top="xdac")
    assert flat.ports == ["a", "b"]
    assert flat.capacitors == [("xdac.xa.n", "b", pytest.approx(2.2e-15)), ("a", "0", pytest.approx(3.1e-15))]
    assert flat.resistors == [("xdac.xa.xb.mid", "xdac.xa.n", pytest.approx(12.5))]
    (mim,) = flat.mims
    assert (mim.path, mim.nodes) == ("xdac.xa.xb.xc0", ("a", "xdac.xa.xb.mid"))
    assert mim.size("w") == pytest.approx(7.6)
    (switch,) = flat.mos
    assert (switch.path, switch.nodes) == ("xdac.xa.xm", ("b", "a", "xdac.xa.n", "0"))
    assert flat.nodes() == {"a", "b", "0", "xdac.xa.n", "xdac.xa.xb.mid"}


def test_cell_name_in_capitals_is_found():
    """A cell written in capitals is found under the name as written, as ngspice and subckt_ports find it."""
    path = CASES / "network_capitals.spice"
    assert spice.subckt_ports(path, "DacTop") == ["XP", "Y"]
    flat = network.flatten(path, cell="DacTop")
    assert flat.capacitors == [("xp", "y", pytest.approx(1e-15))]


# FAULTS
@pytest.mark.parametrize("cell, message", [
    ("no_value", r"line 3: garbled element: c1 a b$"),
    ("dotted_value", r"line 6: value 1\.0\.3f of c1 is not a number"),
    ("lettered_value", r"value 1\.0x of c1 is not a number"),
    ("resistor_no_value", r"garbled element: r1 a b$"),
    ("negative", r"c1 has the value -2f"),
    ("mim_letters", r"MIM xdac\.xc1 has a garbled w$"),
    ("mim_zero", r"MIM xdac\.xc1 has w = 0"),
    ("stranger", r"x1 is an instance of opamp, which is neither"),
    ("inductor", r"element l1 is of a kind the solve does not read"),
    ("source", r"element v1 is of a kind the solve does not read"),
])
def test_faulty_cell_fails_with_one_line(cell, message):
    """Every fault of the reader is a NetworkError of one line that says what is wrong."""
    with pytest.raises(network.NetworkError, match=message) as caught:
        network.flatten(FAULTS, cell=cell)
    assert isinstance(caught.value, spice.SpiceError)
    assert "\n" not in str(caught.value)


def test_missing_file_fails(tmp_path):
    """A netlist that does not exist fails with one line."""
    with pytest.raises(network.NetworkError, match=r"^netlist .*none\.spice not found$"):
        network.flatten(tmp_path / "none.spice")


def test_missing_subckt_fails():
    """A cell that the netlist does not define fails with one line naming it."""
    with pytest.raises(network.NetworkError, match=r"has no \.subckt nothing$"):
        network.flatten(FAULTS, cell="nothing")


# CONTROL PORTS
def test_cell_without_xp_is_named(monkeypatch, capsys, tmp_path):
    """A DAC cell without xp is refused by controls and by the command, which runs nothing."""
    case = CASES / "network_no_xp.spice"
    flat = network.flatten(case)
    with pytest.raises(spice.SpiceError, match=r"^cell dac has no port xp$"):
        weights.controls(flat.ports, "dac")

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    folder = tmp_path / "run"
    status = weights.main(["--netlist", str(case), "--folder", str(folder)])
    captured = capsys.readouterr()
    assert status == 1 and not captured.out
    assert captured.err == "weights: cell dac has no port xp\n"
    assert not folder.exists()


# AGREEMENT
TOTAL = 0.98
KEYS = [("bit8", "vrefp", "xp"), ("bit8", "vrefn", "xn"), ("bit4", "vrefp", "xp"), ("code0", "vrefn", "xp")]


def _tables(differences):
    """Two tables whose entries differ by the given fractions of TOTAL, key by key in sorted order."""
    reference = {key: 0.5 / (index + 1) for index, key in enumerate(KEYS)}
    moved = {key: reference[key] + fraction * TOTAL for key, fraction in zip(sorted(KEYS), differences)}
    return moved, reference


@pytest.mark.parametrize("worst, ok", [(2.1e-5, False), (1.9e-5, True)])
def test_agreement_limit(worst, ok):
    """A largest difference of 2.1e-5 of the total fails and one of 1.9e-5 passes, as a fraction of 0.98."""
    moved, reference = _tables([0.3e-5, worst, -1.2e-5, 0.7e-5])
    passed, difference, key = weights.agrees(moved, reference, TOTAL)
    assert passed is ok
    assert difference == pytest.approx(worst, rel=1e-6)
    assert key == sorted(KEYS)[1]


@pytest.mark.parametrize("place", [0, -1], ids=["first", "last"])
def test_agreement_picks_the_largest(place):
    """The largest of unequal differences is reported with its key wherever it sits in the table."""
    fractions = [0.4e-5, -0.9e-5, 1.3e-5]
    fractions.insert(len(fractions) if place == -1 else 0, -1.7e-5)
    moved, reference = _tables(fractions)
    difference, key = weights.agreement(moved, reference, TOTAL)
    assert difference == pytest.approx(1.7e-5, rel=1e-6)
    assert key == sorted(KEYS)[place]


def test_agreement_refuses_bad_tables():
    """Differing keys, a NaN and a total that is not positive each raise."""
    moved, reference = _tables([0.0] * len(KEYS))
    with pytest.raises(spice.SpiceError, match="the tables differ in"):
        weights.agreement({**moved, ("bit0", "vrefp", "xp"): 0.01}, reference, TOTAL)
    with pytest.raises(spice.SpiceError, match="is not finite"):
        weights.agreement({**moved, KEYS[2]: math.nan}, reference, TOTAL)
    for total in (0.0, -0.98, math.nan):
        with pytest.raises(spice.SpiceError, match="is not positive"):
            weights.agreement(moved, reference, total)


# NUMBERS
@pytest.mark.parametrize("text, value", [
    ("2.3e-15", 2.3e-15), ("0.45f", 0.45e-15), ("10meg", 1e7), ("1k", 1e3), ("'7.6'", 7.6), ("4.1e12", 4.1e12),
    ("1pF", 1e-12), ("-2f", -2e-15), ("3M", 3e-3),
])
def test_number_reads_spice_values(text, value):
    """SPICE numbers with exponents, scale suffixes, units and quotes read as ngspice reads them."""
    assert network.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.0.3", "", "''", "1e400"])
def test_garbled_number_fails(text):
    """A value that is not a number raises ValueError."""
    with pytest.raises(ValueError):
        network.number(text)


def test_number_reads_mil():
    """The mil suffix is 25.4e-6, as ngspice reads it."""
    assert network.number("1mil") == pytest.approx(25.4e-6, rel=1e-12)


# SOLVE
def test_uncoupled_component_is_dropped():
    """A floating node with no capacitance is left out, and the other one divides between its inputs."""
    groups = network.Groups(["x", "lone", "a", "b"])
    stamps = network.two_terminal("x", "a", 1e-15) + network.two_terminal("x", "b", 3e-15)
    result = network.solve(groups, {"a", "b"}, stamps)
    assert result.floating == ["x"]
    assert result.fixed == ["a", "b"]
    assert result.from_nodes(["a"], "x") == pytest.approx(0.25, rel=1e-12)
    assert result.from_nodes(["b"], "x") == pytest.approx(0.75, rel=1e-12)


def test_singular_floating_set_fails():
    """Two floating nodes coupled only to each other make a singular matrix, which raises."""
    groups = network.Groups(["p", "q", "0"])
    with pytest.raises(network.NetworkError, match="singular"):
        network.solve(groups, {"0"}, network.two_terminal("p", "q", 1e-15))
