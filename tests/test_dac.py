import re
from collections import Counter

import pytest

from crumbcap.analysis import spice
from crumbcap.dac.dac import Dac3Level, Dac3LevelParams
from crumbcap.netlist import spice_text

PORTS = ["xp", "xn", "vrefp", "vrefn", "vcm", "vdd", "vss", *(f"en_{k}" for k in range(8, -1, -1)),
         *(f"d_{k}" for k in range(8, -1, -1)), "trim_2", "trim_1", "trim_0", "smp", "smp_ok"]


@pytest.fixture(scope="module")
def netlist():
    return _subcircuits(spice_text(Dac3Level(Dac3LevelParams()).module(), "tests/test_dac.py"))


def _subcircuits(text):
    """Each .subckt as (ports, [(instance, nodes, cell, parameters)])."""
    joined = [line for line in spice.joined_lines(text) if line.strip() and not line.startswith("*")]
    cells, name = {}, None
    for line in joined:
        words = line.split()
        if words[0].upper() == ".SUBCKT":
            name = words[1]
            cells[name] = (words[2:], [])
        elif words[0].upper() == ".ENDS":
            name = None
        elif name and words[0].lower().startswith("x"):
            parameters = dict(re.findall(r"(\w+)='([^']*)'", line))
            nodes = [word for word in words[1:] if "=" not in word]
            cells[name][1].append((words[0], nodes[:-1], nodes[-1], parameters))
    return cells


def test_ports_in_the_order_of_the_port_table(netlist):
    ports, _ = netlist["dac"]
    assert ports == PORTS
    assert Dac3Level(Dac3LevelParams()).ports() == PORTS


def test_eighteen_switch_cells_sized_by_their_capacitors(netlist):
    """One sw3 per bit and side, its switches scaled to the units on its plate, and the n cells of the n array."""
    _, instances = netlist["dac"]
    cells = {name: cell for name, _, cell, _ in instances if name.startswith("xsw")}
    assert len(cells) == 18
    units = {8: 16, 7: 8, 6: 4, 5: 2, 4: 1, 3: 8, 2: 4, 1: 2, 0: 1}
    for bit, count in units.items():
        assert cells[f"xswp_{bit}"] == f"dac_sw3p{count}"
        assert cells[f"xswn_{bit}"] == f"dac_sw3n{count}"


def test_each_bit_switches_its_own_plate(netlist):
    """Bit k's cell drives the plate of group m16 ... s1 in the array of its side, from the gated en of bit k."""
    _, instances = netlist["dac"]
    table = {name: nodes for name, nodes, _, _ in instances}
    array_ports, _ = netlist["dac_array"]
    groups = {8: "m16", 7: "m8", 6: "m4", 5: "m2", 4: "m1", 3: "s8", 2: "s4", 1: "s2", 0: "s1"}
    switch_ports, _ = netlist["dac_sw3p16"]
    for side in "pn":
        array = dict(zip(array_ports, table[f"xarray_{side}"]))
        assert array["x"] == f"x{side}" and array["y"] == f"y{side}"
        for bit, group in groups.items():
            cell = dict(zip(switch_ports, table[f"xsw{side}_{bit}"]))
            assert array[group] == cell["bot"] == f"bot{side}_{bit}"
            assert cell["en"] == f"eng_{bit}" and cell["d"] == f"d_{bit}"


def test_array_holds_the_groups_and_the_bridge(netlist):
    """31 main units on x, 15 sub units on y, one bridge of 7.35 um from x to y, and the rest tied to vss."""
    _, devices = netlist["dac_array"]
    nets = Counter((nodes[0], nodes[1] if nodes[1] in ("y", "vss") else "bottom") for _, nodes, _, _ in devices)
    assert nets[("x", "bottom")] == 31
    assert nets[("y", "bottom")] == 15
    bridge = [parameters for _, nodes, _, parameters in devices if nodes == ["x", "y"]]
    assert len(bridge) == 1 and bridge[0]["w"] == "7.35"


def test_trim_groups_of_one_two_and_four_ct(netlist):
    _, devices = netlist["dac_trimcaps"]
    copies = Counter(nodes[1] for _, nodes, _, _ in devices)
    assert copies == {"t1": 1, "t2": 2, "t4": 4}
    assert {parameters["w"] for _, _, _, parameters in devices} == {"1"}


def test_trim_nodes_switch_between_y_and_vcm(netlist):
    """Trim bit k drives the switch of the 2^k Ct node on each side; the node goes to y while the bit is high."""
    _, instances = netlist["dac"]
    table = {name: nodes for name, nodes, _, _ in instances}
    trim_ports, _ = netlist["dac_trimcaps"]
    switch_ports, devices = netlist["dac_trimsw"]
    for side in "pn":
        caps = dict(zip(trim_ports, table[f"xtrim_{side}"]))
        for bit in range(3):
            switch = dict(zip(switch_ports, table[f"xtrimsw{side}_{bit}"]))
            assert caps[f"t{2**bit}"] == switch["node"]
            assert switch["t"] == f"trim_{bit}" and switch["y"] == f"y{side}"
    gates = {name: nodes for name, nodes, _, _ in devices}
    assert gates["xon_n"][1] == "t" and gates["xon_n"][0] == "node" and gates["xon_n"][2] == "y"
    assert gates["xoff_n"][1] == "t_b" and gates["xoff_n"][2] == "vcm"


def _table(netlist, cell):
    ports, _ = netlist[f"dac_{cell}"]
    _, instances = netlist["dac"]
    return ports, {name: dict(zip(ports, nodes)) for name, nodes, _, _ in instances if len(nodes) == len(ports)}


def test_smp_ok_waits_for_every_s0_and_late(netlist):
    """The ready tree takes the 18 s0 nets and late; ok_b ends the X holds and smp_ok follows it."""
    _, cells = _table(netlist, "ready")
    ready = cells["xready"]
    s0 = {value for key, value in ready.items() if key.startswith("s0_")}
    assert s0 == {f"s0{side}_{bit}" for side in "pn" for bit in range(9)}
    assert ready["late"] == "late" and ready["ok"] == "smp_ok"
    _, holds = _table(netlist, "xhold")
    for side in "pn":
        hold = holds[f"xxhold_{side}"]
        assert hold["ok_b"] == ready["ok_b"] and hold["smp"] == "smp" and hold["x"] == f"x{side}"


def test_y_reset_moves_on_smp_and_holds_on_late(netlist):
    _, resets = _table(netlist, "yreset")
    for side in "pn":
        reset = resets[f"xreset_{side}"]
        assert (reset["y"], reset["smp"], reset["late"], reset["vcm"]) == (f"y{side}", "smp", "late", "vcm")
    _, devices = netlist["dac_yreset"]
    gates = {name: nodes for name, nodes, _, _ in devices}
    assert gates["xweak_n"][1] == "smp" and gates["xstrong_n"][1] == "late_on"


def test_timer_delays_only_the_rise_of_smp(netlist):
    """An even chain of skewed inverters from smp, NANDed with smp itself, so late falls one gate after smp."""
    _, cells = _table(netlist, "timer")
    assert cells["xtimer"] == {"smp": "smp", "late": "late", "vdd": "vdd", "vss": "vss"}
    _, devices = netlist["dac_timer"]
    gates = {name: nodes for name, nodes, _, _ in devices}
    stages = [name for name in gates if re.fullmatch(r"xt\d+_[np]", name)]
    assert len(stages) == 2 * Dac3LevelParams().timer_stages
    assert gates["xnl_na"][1] == "smp" and gates["xnl_nb"][1] == f"t{Dac3LevelParams().timer_stages}"
    assert gates["xt1_n"][1] == "smp" and gates["xil_n"][0] == "late"


def test_release_and_engates_wait_for_late(netlist):
    _, gates = _table(netlist, "engate")
    assert all(gate["late"] == "late" for gate in gates.values()) and len(gates) == 9
    _, cells = _table(netlist, "release")
    assert cells["xrelease"]["late"] == "late"


def test_every_gate_of_the_ready_tree_is_driven(netlist):
    """Every net that a device of the tree reads is an input or the output of another device of the tree."""
    ports, devices = netlist["dac_ready"]
    driven = {nodes[0] for _, nodes, _, _ in devices} | set(ports)
    for _, nodes, _, _ in devices:
        assert nodes[1] in driven


def test_en_is_gated_by_late(netlist):
    _, devices = netlist["dac_engate"]
    gates = {nodes[1] for _, nodes, _, _ in devices}
    assert gates == {"en", "en_b", "late"}


@pytest.mark.parametrize("changes, message", [
    (dict(trim_bits=0), "trim bits"),
    (dict(main_bits=0), "main bits"),
    (dict(sub_bits=1.5), "sub bits"),
    (dict(trim_bits=5), "4 at most"),
    (dict(reset_width=0.2), "reset width"),
    (dict(yhold_width=0.2), "yhold width"),
    (dict(xhold_width=0.2), "xhold width"),
    (dict(timer_stages=3), "timer stages"),
    (dict(timer_stages=0), "timer stages"),
    (dict(timer_length=0.2), "timer length"),
])
def test_bad_parameters(changes, message):
    with pytest.raises(ValueError, match=message):
        Dac3Level(Dac3LevelParams(**changes))


def test_other_widths():
    """Five main and three sub bits: 31 main units and 7 sub units, eight cells a side."""
    dac = Dac3Level(Dac3LevelParams(main_bits=5, sub_bits=3, name="dac53"))
    assert [group for _, group, _ in dac.bits()] == ["m16", "m8", "m4", "m2", "m1", "s4", "s2", "s1"]
    assert dac.array.params.rows == 6
    cells = _subcircuits(spice_text(dac.module(), "tests/test_dac.py"))
    _, instances = cells["dac53"]
    assert sum(name.startswith("xsw") for name, _, _, _ in instances) == 16


def test_sub_array_larger_than_the_main_array_is_refused():
    with pytest.raises(ValueError, match="smaller band"):
        Dac3Level(Dac3LevelParams(main_bits=4, sub_bits=5))


def test_release_tree_holds_s0_while_any_reference_path_is_on(netlist):
    """The release cell reads every cell's ref_dl and drives the hold input of all 18 sw3 cells."""
    ports, devices = netlist["dac_release"]
    _, instances = netlist["dac"]
    table = {name: nodes for name, nodes, _, _ in instances}
    release = dict(zip(ports, table["xrelease"]))
    references = {value for key, value in release.items() if key.startswith("ref_dl_")}
    assert references == {f"ref{side}_{bit}" for side in "pn" for bit in range(9)}
    switch_ports, _ = netlist["dac_sw3p16"]
    for side in "pn":
        for bit in range(9):
            cell = dict(zip(switch_ports, table[f"xsw{side}_{bit}"]))
            assert cell["hold"] == release["hold"] and cell["ref_dl"] == f"ref{side}_{bit}"
    driven = {nodes[0] for _, nodes, _, _ in devices} | set(ports)
    for _, nodes, _, _ in devices:
        assert nodes[1] in driven
