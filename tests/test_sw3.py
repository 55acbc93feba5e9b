import re
from pathlib import Path

import pytest

from crumbcap.analysis import spice
from crumbcap.dac.sizing import kit_folder
from crumbcap.dac.sw3 import GATE_NETS, PORTS, Sw3, Sw3Params
from crumbcap.netlist import spice_text

VDD = 3.3
KIT_LIBRARY = kit_folder() / "sky130.lib.spice"

# en, d, hold -> conducting switch, for the p array; the n array swaps the references. hold keeps s0 open.
SELECTED = {(0, 0, 0): "s0", (0, 1, 0): "s0", (1, 1, 0): "s1", (1, 0, 0): "s2", (0, 0, 1): None, (1, 1, 1): "s1",
            (1, 0, 1): "s2"}
SWAPPED = {"s0": "s0", "s1": "s2", "s2": "s1", None: None}


def _truth_deck(pol):
    cell = Sw3(Sw3Params(units=1, pol=pol, name=f"sw3_{pol}"))
    lines = [
        f"sw3 truth table, {pol} array",
        f".lib {KIT_LIBRARY} tt",
        ".temp 27",
        spice_text(cell.module(), "tests/test_sw3.py"),
        f"vdd vdd 0 {VDD}",
        f"vrefp vrefp 0 {VDD}",
        "vrefn vrefn 0 0",
        f"vcm vcm 0 {VDD / 2}",
    ]
    for en, d, hold in SELECTED:
        tag = f"{en}{d}{hold}"
        lines.append(f"ven{tag} en{tag} 0 {en * VDD}")
        lines.append(f"vd{tag} d{tag} 0 {d * VDD}")
        lines.append(f"vh{tag} h{tag} 0 {hold * VDD}")
        lines.append(f"x{tag} en{tag} d{tag} bot{tag} vrefp vrefn vcm vdd 0 s0{tag} ref{tag} h{tag} sw3_{pol}")
        lines.append(f"rl{tag} bot{tag} vcm 1g")
    lines += [".control", "op"]
    for en, d, hold in SELECTED:
        tag = f"{en}{d}{hold}"
        lines.append(f'echo "truth ref_dl_{tag} = $&v(ref{tag})"')
        for net in (*GATE_NETS, "bot"):
            probe = f"v({net}{tag})" if net in ("bot", "s0") else f"v(x{tag}.{net})"
            lines.append(f'echo "truth {net}_{tag} = $&{probe}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _on(levels, switch):
    """Which switches conduct, read from the gate levels (a gate more than 80 % of the way to its on level)."""
    if switch == "s0":
        return levels["s0"] > 0.8 * VDD and levels["s0_b"] < 0.2 * VDD
    if switch == "s1":
        return levels["s1_b"] < 0.2 * VDD
    return levels["s2"] > 0.8 * VDD


def _off(levels, switch):
    if switch == "s0":
        return levels["s0"] < 0.2 * VDD and levels["s0_b"] > 0.8 * VDD
    if switch == "s1":
        return levels["s1_b"] > 0.8 * VDD
    return levels["s2"] < 0.2 * VDD


@pytest.mark.parametrize("pol", ["p", "n"])
def test_driver_truth_table(pol, tmp_path):
    output = spice.run(_truth_deck(pol), tmp_path, "truth")
    figures = spice.values(output, "truth ")
    targets = {"s0": VDD / 2, "s1": VDD, "s2": 0.0, None: VDD / 2}  # an open plate sits on its 1 G to VCM
    for (en, d, hold), selected in SELECTED.items():
        if pol == "n":
            selected = SWAPPED[selected]
        tag = f"{en}{d}{hold}"
        levels = {net: figures[f"{net}_{tag}"] for net in GATE_NETS}
        if selected:
            assert _on(levels, selected), (pol, en, d, hold, levels)
        for other in {"s0", "s1", "s2"} - {selected}:
            assert _off(levels, other), (pol, en, d, hold, other, levels)
        assert abs(figures[f"bot_{tag}"] - targets[selected]) < 0.01, (pol, en, d, hold, figures[f"bot_{tag}"])

        # ref_dl, which the DAC's release tree reads, is high exactly while a reference switch is selected
        assert (figures[f"ref_dl_{tag}"] > 0.8 * VDD) == (en == 1), (pol, en, d, hold)
        assert figures[f"ref_dl_{tag}"] > 0.8 * VDD or figures[f"ref_dl_{tag}"] < 0.2 * VDD


def test_ports_and_gate_nets_in_module():
    module = Sw3(Sw3Params(units=16)).module()
    assert [port for port in module.ports] == list(PORTS)
    for net in GATE_NETS:
        assert net in module.signals or net in module.ports


def test_switches_scale_with_units():
    small = Sw3(Sw3Params(units=1)).switch_widths()
    large = Sw3(Sw3Params(units=16)).switch_widths()
    for name in small:
        assert large[name] == pytest.approx(16 * small[name])


@pytest.mark.parametrize("params, message", [(Sw3Params(units=0), "at least 1"), (Sw3Params(pol="x"), "polarity")])
def test_bad_parameters(params, message):
    with pytest.raises(ValueError, match=message):
        Sw3(params)


# ON-RESISTANCE BENCH AGAINST THE DEVICES' OWN gds
DEVICE = {"n": "msky130_fd_pr__nfet_g5v0d10v5", "p": "msky130_fd_pr__pfet_g5v0d10v5"}
# The kit's subcircuits add rsh * nrd outside gds at drain and source, with rsh = swx_nrds (models_fet.spice)
# and nrd = nrs = 0.14 / w.
SHEET = {"n": lambda w: 89.1 / w + 443.5, "p": lambda w: 361 / w + 1489}
LSB_SWITCHES = {"r0": ("xl0", (("s0n", "n", 1.0), ("s0p", "p", 1.0))), "r1": ("xl1", (("s1", "p", 1.0),)),
                "r2": ("xl2", (("s2", "n", 0.5),))}
BENCH = Path(__file__).resolve().parents[1] / "benches/sw3_ron.sp"


def _ron_deck():
    lines = BENCH.read_text().splitlines()
    cells = [Sw3(Sw3Params(units=16, name="sw3_msb")), Sw3(Sw3Params(units=1, name="sw3_lsb"))]
    header = [f".param vdd={VDD}", f".lib {KIT_LIBRARY} tt", ".temp 27"]
    header += [spice_text(cell.module(), "tests/test_sw3.py") for cell in cells]
    probes = []
    for instance, devices in LSB_SWITCHES.values():
        for device, kind, _ in devices:
            probes.append(f"let g_{device} = @m.{instance}.x{device}.xm0.{DEVICE[kind]}[gds]")
            probes.append(f'echo "gds {device} = $&g_{device}"')
    end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    return "\n".join(lines[:1] + header + lines[1:end] + probes + lines[end:]) + "\n"


def test_ron_bench_matches_device_gds(tmp_path):
    """The bench forces 10 mV across each LSB switch. Each device's 1/gds at that point, plus its drain and
    source resistance, gives the same figure by a second route."""
    output = spice.run(_ron_deck(), tmp_path, "ron")
    resistances = {name: float(value) for name, value in re.findall(r"^(r[012]_(?:msb|lsb)) = (\S+)$", output, re.M)}
    assert len(resistances) == 6, resistances
    conductances = spice.values(output, "gds ")
    for name, (_, devices) in LSB_SWITCHES.items():
        paths = [1 / conductances[device] + SHEET[kind](width) * 2 * 0.14 / width for device, kind, width in devices]
        expected = 1 / sum(1 / path for path in paths)
        assert resistances[f"{name}_lsb"] == pytest.approx(expected, rel=0.03), name


@pytest.mark.parametrize("units", [1, 16])
def test_layout_labels_ports_and_gate_nets(units):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = Sw3(Sw3Params(units=units, name="sw3_test")).cell(layout)
    texts = set()
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                texts.add(shape.text.string)
    assert texts == set(PORTS) | set(GATE_NETS)
