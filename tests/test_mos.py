import klayout.db as db
import pytest

from crumbcap import tech
from crumbcap.prims.mos import Mos, MosParams

SIZES = [(2.0, 0.5, 4), (0.42, 0.8, 1), (1.3, 1.0, 3)]


def _drawn(mos):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = mos.cell(layout)

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()

    return layout, cell, region


def _um(value):
    return float(value.number) * 10 ** value.prefix.value


def _gates(region):
    return region("poly") & region("diff")


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("w, l, fingers", SIZES)
def test_module_and_cell_agree(kind, w, l, fingers):
    mos = Mos(MosParams(kind=kind, w=w, l=l, fingers=fingers))

    # schematic: one kit device per finger
    instances = list(mos.module().instances.values())
    assert len(instances) == fingers
    model = f"sky130_fd_pr__{kind}fet_g5v0d10v5"
    for instance in instances:
        assert instance.of.module.name == model
        assert _um(instance.of.params.w) == pytest.approx(w)
        assert _um(instance.of.params.l) == pytest.approx(l)
        assert _um(instance.of.params.nf) == 1

    # layout: gate fingers run across the diffusion, length along x and width along y
    layout, _, region = _drawn(mos)
    gates = list(_gates(region).each())
    assert len(gates) == fingers
    for gate in gates:
        box = gate.bbox()
        assert gate.is_box()
        assert box.width() * layout.dbu == pytest.approx(l)
        assert box.height() * layout.dbu == pytest.approx(w)


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("w, l, fingers", SIZES)
def test_every_gate_inside_thick_oxide(kind, w, l, fingers):
    _, _, region = _drawn(Mos(MosParams(kind=kind, w=w, l=l, fingers=fingers)))
    gates = _gates(region)
    assert not gates.is_empty()
    assert (gates - region("hvi")).is_empty()
    assert (region("diff") - region("hvi")).is_empty()
    assert (region("tap") - region("hvi")).is_empty()


@pytest.mark.parametrize(
    "params, words",
    [
        (MosParams(w=0.4), ["0.4", "0.42"]),
        (MosParams(kind="p", w=0.3, fingers=2), ["0.3", "0.42"]),
        (MosParams(fingers=0), ["fingers", "0", "1"]),
        (MosParams(l=0.45), ["0.45", "0.5"]),
    ],
)
def test_illegal_sizes_fail_with_value_and_limit(params, words):
    with pytest.raises(ValueError) as error:
        Mos(params)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_pins_labelled_inside_outline(kind):
    mos = Mos(MosParams(kind=kind, w=2.0, l=0.5, fingers=4))
    layout, cell, region = _drawn(mos)
    assert set(mos.pins) == {"d", "g", "s", "b"}
    outline = db.DBox(*mos.outline).to_itype(layout.dbu)
    assert cell.bbox() == outline

    # every label sits on a pin box of its own net, and on no other net's box
    labels = layout.layer(*tech.LAYERS["met1_label"])
    found = {}
    for shape in cell.shapes(labels).each():
        point = shape.text.trans.disp.to_dtype(layout.dbu)
        found[shape.text.string] = point
    assert set(found) == set(mos.pins)
    for net, point in found.items():
        owners = {other for other, boxes in mos.pins.items() for box in boxes if db.DBox(*box).contains(point)}
        assert owners == {net}

    # pins are drawn met1
    met1 = region("met1")
    for boxes in mos.pins.values():
        for box in boxes:
            assert (db.Region(db.DBox(*box).to_itype(layout.dbu)) - met1).is_empty()

    # the tie is on the outline edge away from the gate rail
    tie, gate = mos.pins["b"][0], mos.pins["g"][0]
    assert (tie[1] < gate[1]) == (kind == "n")
