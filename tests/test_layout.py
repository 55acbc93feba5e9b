from collections import Counter

import klayout.db as db
import pytest

from crumbcap import tech
from crumbcap.dac.dac import Dac3Level, Dac3LevelParams
from crumbcap.dac.layout import LayoutError
from crumbcap.netlist import spice_text
from test_dac import _subcircuits
from test_guardring import _labels

KIT = {"sky130_fd_pr__nfet_g5v0d10v5": "n", "sky130_fd_pr__pfet_g5v0d10v5": "p", "sky130_fd_pr__cap_mim_m3_1": "mim"}
SMALL = Dac3LevelParams(main_bits=3, sub_bits=2, trim_bits=2)


def _drawn(params):
    dac = Dac3Level(params)
    layout = db.Layout()
    layout.dbu = 0.001
    return dac, layout, dac.cell(layout)


@pytest.fixture(scope="module")
def drawn():
    return _drawn(Dac3LevelParams())


def _schematic_devices(dac):
    """(kind, w, l) of every kit device of the flattened schematic."""
    cells = _subcircuits(spice_text(dac.module(), "tests/test_layout.py"))
    found = Counter()

    def walk(name, count):
        for _, _, cell, parameters in cells[name][1]:
            if cell in KIT:
                found[(KIT[cell], round(float(parameters["w"]), 3), round(float(parameters["l"]), 3))] += count
            else:
                walk(cell, count)

    walk(dac.params.name, 1)
    return found


def _layout_devices(layout, top):
    """(kind, w, l) of every gate (poly over diffusion, p inside nwell) and every capm plate of the layout."""
    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()

    gates = region("poly") & region("diff")
    wells = region("nwell")
    found = Counter()
    for kind, pieces in (("p", gates.interacting(wells)), ("n", gates.not_interacting(wells))):
        for polygon in pieces.each():
            box = polygon.bbox()
            assert polygon.is_box(), f"a gate at {box} is not a rectangle"
            found[(kind, round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3))] += 1
    for polygon in region("capm").each():
        box = polygon.bbox()
        found[("mim", round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))] += 1
    return found


# ONE PARAMETER SET
@pytest.mark.parametrize("params", [Dac3LevelParams(), SMALL], ids=["default", "small"])
def test_layout_holds_the_schematic_devices(params, drawn):
    """Every transistor's kind, finger width and length, and every MIM's size, counted in the layout's own shapes,
    equals the flattened schematic: units per group, switch sizes and trim capacitors from one parameter set."""
    dac, layout, top = drawn if params == Dac3LevelParams() else _drawn(params)
    assert _layout_devices(layout, top) == _schematic_devices(dac)


def test_a_changed_switch_width_shows_in_both_views():
    params = Dac3LevelParams(main_bits=3, sub_bits=2, trim_bits=2, s0_width=1.5)
    dac, layout, top = _drawn(params)
    devices = _layout_devices(layout, top)
    assert devices == _schematic_devices(dac)
    assert devices != _layout_devices(*_drawn(SMALL)[1:])


# LABELS
def test_ports_plates_gate_nets_and_y_are_labelled_in_the_top_cell(drawn):
    dac, layout, top = drawn
    labels = _labels(layout, top)
    missing = set(dac.ports()) - labels
    assert not missing
    for side in ("p", "n"):
        assert f"y{side}" in labels
        for bit, _, _ in dac.bits():
            wanted = {f"bot{side}_{bit}", f"s0{side}_{bit}", *(f"xsw{side}_{bit}_{net}" for net in ("s0_b", "s1_b", "s2"))}
            assert not wanted - labels, f"{side} bit {bit} lacks {wanted - labels}"


def test_layout_is_mirrored_about_the_axis(drawn):
    _, layout, top = drawn
    box = top.dbbox()
    assert box.left == pytest.approx(-box.right)


# SIZES THE ROUTER DOES NOT YET SERVE
@pytest.mark.xfail(raises=LayoutError, strict=True,
                   reason="listed miss (signoff/pending crumbcap:case:layout_sizes): at 4 main, 3 sub and 3 trim bits "
                          "the shared logic finds no free place for a pin between the sides' wires")
def test_four_main_three_sub_bits_route():
    _drawn(Dac3LevelParams(main_bits=4, sub_bits=3, trim_bits=3))
