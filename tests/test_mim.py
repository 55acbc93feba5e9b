import math

import klayout.db as db
import pytest

from crumbcap import tech
from crumbcap.analysis.overlap import LayoutNets
from crumbcap.dac.array import BRIDGE_SIDE_UM, SIDE_GROUPS, side_array
from crumbcap.dac.sizing import UNIT_SIDE_UM
from crumbcap.prims.mim import (
    LEAD_WIDTH,
    STRAP_WIDTH,
    MimTrim,
    MimUnit,
    MimUnitParams,
    TrimParams,
    bridge_contacts,
    top_band,
    top_contacts,
)
from crumbcap.prims.mimarray import SPARE, ArrayDrawing, Group, MimArrayParams, MimUnitArray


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


class Connectivity(LayoutNets):
    """The drawn cell's nets, with every MIM's plates."""

    def __init__(self, cell, layout):
        super().__init__(layout, cell)

    def capms(self):
        """(box, top net, bottom net) of every MIM, the bottom net read where its met3 reaches below the capm."""
        met3 = self.layer("met3")
        found = []
        for polygon in self.layer("capm").each():
            box = polygon.bbox()
            tab = db.Box(box.left, box.bottom - 1, box.right, box.bottom)
            plates = met3.interacting(db.Region(tab))
            assert plates.count() == 1
            found.append((box, self.name_at("capm", box.center()), self.name_at("met3", plates.bbox().center())))
        return found


def _layout_counts(cell, layout):
    """Units per (top net, bottom net) in the drawn cell."""
    counts = {}
    for _, top, bottom in Connectivity(cell, layout).capms():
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


def _partner(array, slot):
    return (array.params.rows - 1 - slot[0], array.params.cols - 1 - slot[1])


GRIDS = [(6, 8), (7, 8), (8, 8), (4, 16), (5, 16), (6, 16)]


@pytest.mark.parametrize("rows, cols", GRIDS)
def test_side_groups_on_centre(rows, cols):
    array = MimUnitArray(side_array(rows=rows, cols=cols))
    for group in array.params.groups:
        if group.bottom:
            continue
        if group.units % 2 == 0:
            assert _centroid_offsets(array)[group.name] == pytest.approx((0.0, 0.0)), group.name
        # every unit but an odd group's last stands point-symmetric to one of its own; that last one stands opposite
        # a slot that no switched group holds (a spare or the bridge)
        slots = array.slots(group.name)
        lone = [slot for slot in slots if _partner(array, slot) not in slots]
        assert len(lone) == group.units % 2, group.name
        for slot in lone:
            name = array.grid[_partner(array, slot)[0]][_partner(array, slot)[1]]
            assert name == SPARE or array.group(name).bottom, group.name


def test_bridge_spare_and_s8_where_the_plan_puts_them():
    array = MimUnitArray(side_array())
    assert array.slots("bridge") == [(5, 0)]  # the lowest y row above the x band, left end
    assert array.slots(SPARE) == [(4, 0)]  # the x band's one spare, under the bridge
    assert {(5, 1), (0, 6)} <= set(array.slots("s8"))  # beside the bridge, and its partner
    assert array.group_map() == ["FGIHGGHG", ".CDCAAAA", "BBBBAAAA", "AAAABBBB", "AAAACDCE", "GHGGHIGJ"]


UNEQUAL = (Group("a", 6, "x"), Group("b", 2, "x"), Group("c", 4, "x"))


@pytest.mark.parametrize("groups", [UNEQUAL, tuple(reversed(UNEQUAL))])
def test_unequal_groups_on_centre_in_both_orders(groups):
    array = MimUnitArray(MimArrayParams(groups=groups, unit_um=UNIT_SIDE_UM, rows=3, cols=4, name="unequal"))
    for group in groups:
        assert _centroid_offsets(array)[group.name] == pytest.approx((0.0, 0.0)), group.name
    assert array.counts() == {"a": 6, "b": 2, "c": 4}


def test_without_centroid_groups_leave_centre():
    array = MimUnitArray(side_array(centroid=False))
    offsets = _centroid_offsets(array)
    assert any(math.hypot(*offset) > 1 for offset in offsets.values())


# BAD PARAMETERS


def _with(*groups):
    return MimArrayParams(groups=groups, unit_um=UNIT_SIDE_UM)


@pytest.mark.parametrize(
    "params, message",
    [
        (side_array(rows=2, cols=8), "too small"),
        (side_array(rows=3, cols=16), "too small for the groups on a common centroid"),
        (side_array(dummies=0), "dummies"),
        (side_array(dummies=-1), "dummies"),
        (_with(Group("a", 0, "x")), "no unit"),
        (_with(Group("vss", 1, "x")), "distinct"),
        (_with(Group("a", 8, "x"), Group("b", 8, "y"), Group("j", 2, "x", bottom="y", binary=False)), "one group of one unit"),
        (_with(Group("a", 8, "x"), Group("b", 8, "y"), Group("j", 1, "x", bottom="y")), "one group of one unit"),
        (_with(Group("a", 8, "x"), Group("b", 8, "y"), Group("j", 1, "x", bottom="x", binary=False)), "one group of one unit"),
        (_with(Group("a", 8, "x"), Group("b", 4, "y"), Group("j", 1, "y", bottom="x", binary=False)), "larger net"),
        (_with(Group("a", 8, "x"), Group("b", 8, "y"), Group("j", 1, "x", bottom="y", binary=False, side_um=7.305)), "centre"),
        (_with(Group("a", 8, "x"), Group("b", 8, "y"), Group("j", 1, "x", bottom="y", binary=False, side_um=7.8)), "centre"),
        (_with(Group("a", 8, "x"), Group("b", 8, "y"), Group("j", 1, "x", bottom="y", binary=False, side_um=0.5)), "least capm"),
    ],
)
def test_bad_array_parameters_fail(params, message):
    with pytest.raises(ValueError, match=message):
        MimUnitArray(params)


# NETLIST AND LAYOUT


@pytest.mark.parametrize("rows, cols", GRIDS)
def test_netlist_and_layout_hold_the_same_units_per_group(rows, cols):
    array = MimUnitArray(side_array(rows=rows, cols=cols))
    layout = _layout()
    cell = array.cell(layout)
    from_module = _module_counts(array.module())
    from_layout = _layout_counts(cell, layout)
    assert from_layout == from_module
    for group in SIDE_GROUPS:
        assert from_module[(group.top, group.bottom or group.name)] == group.units
    assert from_module[("x", "y")] == 1
    assert from_module[("vss", "vss")] == array.dummy_count() + array.counts()[SPARE]


def test_bridge_has_its_own_size_in_netlist_and_layout():
    array = MimUnitArray(side_array())
    bridge = [i for i in array.module().instances.values() if i.conns["n"].name == "y" and i.conns["p"].name == "x"]
    assert len(bridge) == 1 and bridge[0].of.params.w == BRIDGE_SIDE_UM == bridge[0].of.params.l
    layout = _layout()
    sides = {
        (top, bottom): box.width() / 1000 for box, top, bottom in Connectivity(array.cell(layout), layout).capms()
    }
    assert sides[("x", "y")] == pytest.approx(BRIDGE_SIDE_UM)
    assert sides[("x", "m16")] == pytest.approx(UNIT_SIDE_UM)


def test_every_port_labelled_on_metal_in_the_top_cell():
    array = MimUnitArray(side_array())
    layout = _layout()
    cell = array.cell(layout)
    texts = set()
    for name in ["met1_label", "met4_label"]:
        for shape in cell.shapes(layout.layer(*tech.LAYERS[name])).each():
            texts.add(shape.text.string)
    ports = {port for port in array.module().ports}
    assert ports == texts


def test_without_centroid_bands_need_no_symmetry():
    array = MimUnitArray(side_array(rows=3, cols=16, centroid=False))
    assert array.counts()["m16"] == 16


# PARASITICS BY GEOMETRY


@pytest.mark.parametrize("side", [UNIT_SIDE_UM, 2.0])
def test_tied_pad_stays_inside_its_capm(side):
    _, pad = top_contacts(0.0, 0.0, side)
    assert 0.0 < pad[0] and 0.0 < pad[1] and pad[2] < side and pad[3] < side


@pytest.mark.parametrize("side", [UNIT_SIDE_UM, BRIDGE_SIDE_UM, 2.0])
def test_band_spans_its_capm_with_contacts_inside(side):
    centres, band = top_band(0.0, 0.0, side)
    assert band == pytest.approx((0.0, side / 2 - STRAP_WIDTH / 2, side, side / 2 + STRAP_WIDTH / 2))
    half = tech.VIA3.size / 2
    for x, y in centres:
        assert tech.CAPM_VIA3_ENCLOSURE <= x - half + 1e-9 and x + half <= side - tech.CAPM_VIA3_ENCLOSURE + 1e-9
        assert band[1] + tech.VIA3.enc_above <= y - half + 1e-9 and y + half <= band[3] - tech.VIA3.enc_above + 1e-9


def test_bridge_band_is_the_units_band_across_its_own_capm():
    offset = (UNIT_SIDE_UM - BRIDGE_SIDE_UM) / 2
    _, band = bridge_contacts(0.0, 0.0, UNIT_SIDE_UM, BRIDGE_SIDE_UM)
    _, unit = top_band(0.0, 0.0, UNIT_SIDE_UM)
    assert (band[0], band[2]) == pytest.approx((offset, offset + BRIDGE_SIDE_UM))
    assert (band[1], band[3]) == pytest.approx((unit[1], unit[3]))  # on the row's strap


def test_only_the_band_lies_over_each_unit_and_the_bridge():
    # review R14 and R16: no pad, so Magic's count over the capm is one band of STRAP_WIDTH on every device
    array = MimUnitArray(side_array())
    layout = _layout()
    connectivity = Connectivity(array.cell(layout), layout)
    met4 = connectivity.layer("met4")
    active = [(box, top, bottom) for box, top, bottom in connectivity.capms() if top != "vss"]
    assert len(active) == 47
    for box, top, bottom in active:
        over = (met4 & db.Region(box)).merged()
        assert over.count() == 1, (top, bottom)
        band = over.bbox()
        assert (band.width(), band.height()) == (box.width(), round(STRAP_WIDTH * 1000)), (top, bottom)


def test_trim_capacitor_has_one_via3_under_a_least_lead():
    layout = _layout()
    trim = MimTrim(TrimParams())
    cell = trim.cell(layout)
    capm = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["capm"])))
    via3 = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["via3"])))
    met4 = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["met4"])))
    assert capm.bbox().width() == capm.bbox().height() == round(tech.CAPM_MIN_WIDTH * 1000)
    assert via3.count() == 1 and (via3 & capm).count() == 1
    lead = (met4 & capm).merged()
    assert lead.count() == 1 and lead.bbox().width() == round(LEAD_WIDTH * 1000)
    assert LEAD_WIDTH == pytest.approx(tech.VIA3.size + 2 * tech.VIA3.enc_above)


def test_trim_copies_agree_between_netlist_and_layout():
    trim = MimTrim(TrimParams(copies=(1, 2, 4), nodes=("t1", "t2", "t4"), top="x", name="trimcaps"))
    layout = _layout()
    connectivity = Connectivity(trim.cell(layout), layout)
    from_layout = {}
    for box, top, bottom in connectivity.capms():
        assert box.width() == box.height() == round(tech.CAPM_MIN_WIDTH * 1000)
        from_layout[(top, bottom)] = from_layout.get((top, bottom), 0) + 1
    assert from_layout == _module_counts(trim.module()) == {("x", "t1"): 1, ("x", "t2"): 2, ("x", "t4"): 4}


@pytest.mark.parametrize(
    "params, message",
    [
        (TrimParams(copies=(1, 2), nodes=("t1",)), "one node name"),
        (TrimParams(copies=(0,), nodes=("t1",)), "one copy or more"),
        (TrimParams(copies=(1, 1), nodes=("t1", "t1")), "distinct"),
        (TrimParams(side_um=0.5), "least capm"),
    ],
)
def test_bad_trim_parameters_fail(params, message):
    with pytest.raises(ValueError, match=message):
        MimTrim(params)


@pytest.fixture(scope="module")
def drawn():
    array = MimUnitArray(side_array())
    layout = _layout()
    drawing = ArrayDrawing(array, layout)
    cell = drawing.draw()
    return array, drawing, Connectivity(cell, layout)


def test_vss_line_in_every_gap_between_the_bands(drawn):
    array, drawing, connectivity = drawn
    p = array.params
    vss = connectivity.shapes_named("vss", "met4")
    band_of = {row: net for net, rows in array.bands.items() for row in rows}
    gaps = [row for row in range(p.rows - 1) if band_of.get(row) != band_of.get(row + 1)]
    assert gaps == [0, 4]
    for row in gaps:
        strip = db.Box(
            round(drawing.slot_x(0) * 1000),
            round((drawing.slot_y(row) + UNIT_SIDE_UM) * 1000),
            round((drawing.slot_x(p.cols - 1) + UNIT_SIDE_UM) * 1000),
            round(drawing.slot_y(row + 1) * 1000),
        )
        across = (vss & db.Region(strip)).merged()
        assert any(polygon.bbox().width() == strip.width() for polygon in across.each()), row


def test_each_top_net_keeps_off_the_other_nets_units(drawn):
    # met4 of x within 1 um of a y capm couples x to y outside the bridge, and the reverse; the bridge's own capm is
    # left out, since y reaches its bottom plate on met4 beside it
    _, _, connectivity = drawn
    capms = connectivity.capms()
    for net, other in [("x", "y"), ("y", "x")]:
        theirs = db.Region([box for box, top, bottom in capms if top == other and bottom != net])
        assert theirs.count() > 0
        near = connectivity.shapes_named(net, "met4").sized(1000) & theirs
        assert near.is_empty(), (net, near.bbox())


def test_top_nets_have_no_bottom_plate_routing(drawn):
    # x holds no met3 at all; y holds the bridge's bottom plate and no track or bus below it
    _, _, connectivity = drawn
    for name in ["met1", "met2", "met3"]:
        assert connectivity.shapes_named("x", name).is_empty(), name
    for name in ["met1", "met2"]:
        assert connectivity.shapes_named("y", name).is_empty(), name
    assert connectivity.shapes_named("y", "met3").count() == 1
