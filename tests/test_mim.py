import math

import klayout.db as db
import pytest

from crumbcap import tech
from crumbcap.prims.mim import (
    DAC_SIDE_GROUPS,
    SPARE,
    Group,
    MimArrayParams,
    MimUnit,
    MimUnitArray,
    MimUnitParams,
)


def _layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def _module_counts(module):
    """Units per (top net, bottom net) in the Hdl21 module."""
    counts = {}
    for instance in module.instances.values():
        top = instance.conns["p"].name
        bottom = instance.conns["n"].name
        counts[(top, bottom)] = counts.get((top, bottom), 0) + 1
    return counts


def _layout_counts(cell, layout):
    """Units per (top net, bottom net) in the drawn cell, from the metal connectivity and the port labels."""
    iterator = db.RecursiveShapeIterator(layout, cell, [])
    l2n = db.LayoutToNetlist(iterator)
    names = ["met1", "via1", "met2", "via2", "met3", "via3", "met4", "capm"]
    regions = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in names}
    labels = {name: l2n.make_text_layer(layout.layer(*tech.LAYERS[f"{name}_label"]), f"{name}_label") for name in ["met1", "met4"]}
    # a via3 on a capm contacts the top plate; one off it ties met4 to the met3 below (dummies and spares)
    regions["via3_top"] = regions["via3"] & regions["capm"]
    regions["via3_tie"] = regions["via3"] - regions["capm"]
    l2n.register(regions["via3_top"], "via3_top")
    l2n.register(regions["via3_tie"], "via3_tie")
    stacks = [["met1", "via1", "met2", "via2", "met3", "via3_tie", "met4"], ["capm", "via3_top", "met4"]]
    for stack in stacks:
        for name in stack:
            l2n.connect(regions[name])
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(regions[lower], regions[upper])
    l2n.connect(regions["met1"], labels["met1"])
    l2n.connect(regions["met4"], labels["met4"])
    l2n.extract_netlist()

    def net_of(region_name, box):
        probe = db.Point(box.center().x, box.center().y)
        net = l2n.probe_net(regions[region_name], probe)
        return net.expanded_name() if net else None

    counts = {}
    capm = db.Region(db.RecursiveShapeIterator(layout, cell, layout.layer(*tech.LAYERS["capm"])))
    met3 = db.Region(db.RecursiveShapeIterator(layout, cell, layout.layer(*tech.LAYERS["met3"])))
    for polygon in capm.each():
        box = polygon.bbox()
        top = net_of("capm", box)
        tab = db.Box(box.left, box.bottom - 1, box.right, box.bottom)
        plates = met3.interacting(db.Region(tab))
        assert plates.count() == 1
        bottom = net_of("met3", plates.bbox())
        counts[(top, bottom)] = counts.get((top, bottom), 0) + 1
    return counts


# UNIT


def test_unit_module_and_cell_agree():
    unit = MimUnit(MimUnitParams(side_um=5.0))
    instance = next(iter(unit.module().instances.values()))
    assert instance.of.params.w == 5.0 and instance.of.params.l == 5.0
    layout = _layout()
    cell = unit.cell(layout)
    capm = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["capm"])))
    assert capm.count() == 1
    assert capm.bbox().width() == capm.bbox().height() == 5000


@pytest.mark.parametrize("side", [0.995, 7.601])
def test_unit_side_off_rule_or_grid_fails(side):
    with pytest.raises(ValueError):
        MimUnit(MimUnitParams(side_um=side))


# CENTROID


def _centroid_offsets(array):
    centre = array.centre()
    return {g.name: (array.centroid(g.name)[0] - centre[0], array.centroid(g.name)[1] - centre[1]) for g in array.params.groups}


GRIDS = [(6, 8), (7, 8), (8, 8), (5, 16), (6, 16)]


@pytest.mark.parametrize("rows, cols", GRIDS)
def test_default_groups_on_centre(rows, cols):
    array = MimUnitArray(MimArrayParams(rows=rows, cols=cols))
    centre = array.centre()
    for group in array.params.groups:
        row, col = _centroid_offsets(array)[group.name]
        if group.units % 2 == 0:
            assert (row, col) == pytest.approx((0.0, 0.0)), group.name
            continue

        # An odd group keeps one unit off its pairs. It takes one of the slots of its band nearest the centre, one
        # such slot for each odd group on the band.
        band = {slot for g in array.params.groups if g.top == group.top for slot in array.slots(g.name)}
        odd = sum(1 for g in array.params.groups if g.top == group.top and g.units % 2)
        distances = sorted(math.hypot(r - centre[0], c - centre[1]) for r, c in band)
        assert math.hypot(row, col) * group.units <= distances[odd - 1] + 1e-9, group.name


UNEQUAL = (Group("a", 6, "x"), Group("b", 2, "x"), Group("c", 4, "x"))


@pytest.mark.parametrize("groups", [UNEQUAL, tuple(reversed(UNEQUAL))])
def test_unequal_groups_on_centre_in_both_orders(groups):
    array = MimUnitArray(MimArrayParams(rows=3, cols=4, groups=groups, name="unequal"))
    for group in groups:
        assert _centroid_offsets(array)[group.name] == pytest.approx((0.0, 0.0)), group.name
    assert array.counts() == {"a": 6, "b": 2, "c": 4}


def test_without_centroid_groups_leave_centre():
    array = MimUnitArray(MimArrayParams(centroid=False))
    offsets = _centroid_offsets(array)
    assert any(math.hypot(*offset) > 1 for offset in offsets.values())


# BAD PARAMETERS


@pytest.mark.parametrize(
    "params, message",
    [
        (MimArrayParams(rows=2, cols=8), "too small"),
        (MimArrayParams(rows=3, cols=16), "too small for the groups on a common centroid"),
        (MimArrayParams(dummies=-1), "dummies"),
        (MimArrayParams(groups=(Group("a", 0, "x"),)), "no unit"),
        (MimArrayParams(groups=(Group("vss", 1, "x"),)), "distinct"),
    ],
)
def test_bad_array_parameters_fail(params, message):
    with pytest.raises(ValueError, match=message):
        MimUnitArray(params)


# NETLIST AND LAYOUT


@pytest.mark.parametrize("rows, cols", GRIDS)
def test_netlist_and_layout_hold_the_same_units_per_group(rows, cols):
    array = MimUnitArray(MimArrayParams(rows=rows, cols=cols))
    layout = _layout()
    cell = array.cell(layout)
    from_module = _module_counts(array.module())
    from_layout = _layout_counts(cell, layout)
    assert from_layout == from_module
    for group in DAC_SIDE_GROUPS:
        assert from_module[(group.top, group.name)] == group.units
    assert from_module[("vss", "vss")] == array.dummy_count() + array.counts()[SPARE]


def test_every_port_labelled_on_metal_in_the_top_cell():
    array = MimUnitArray(MimArrayParams())
    layout = _layout()
    cell = array.cell(layout)
    texts = set()
    for name in ["met1_label", "met4_label"]:
        for shape in cell.shapes(layout.layer(*tech.LAYERS[name])).each():
            texts.add(shape.text.string)
    ports = {port for port in array.module().ports}
    assert ports == texts


def test_without_centroid_bands_need_no_symmetry():
    array = MimUnitArray(MimArrayParams(rows=3, cols=16, centroid=False))
    assert array.counts()["m16"] == 16
