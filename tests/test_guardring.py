import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest
from conftest import write_cell

from crumbcap import tech
from crumbcap.cells import library
from crumbcap.checks import rings
from crumbcap.prims.draw import Drawing
from crumbcap.prims.guardring import LEAST_SPACE, GuardRing, GuardRingParams
from crumbcap.prims.mimarray import Group, MimArrayParams, MimUnitArray
from crumbcap.prims.mos import Mos, MosParams

MOS_P = Mos(MosParams(kind="p", w=2.0, l=0.5, fingers=4, name="mos_p"))


def _drawn(ring):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, ring.cell(layout)


def _region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))).merged()


def _labels(layout, cell):
    found = set()
    for name in ("met1", "met2", "met3", "met4"):
        for shape in cell.shapes(layout.layer(*tech.LAYERS[f"{name}_label"])).each():
            found.add(shape.text.string)
    return found


# VIEWS


@pytest.mark.parametrize("name, added", [("guardring_psub", []), ("guardring_nwell", ["vdd"])])
def test_ports_are_the_contents_and_the_ring_net(name, added):
    ring = dict(library())[name]
    inner = list(ring.params.contents.module().ports)
    assert list(ring.module().ports) == inner + added
    layout, top = _drawn(ring)
    assert _labels(layout, top) == set(inner + added)


@pytest.mark.parametrize("kind, implant, wells", [("psub", "psdm", []), ("nwell", "nsdm", ["nwell", "hvi"])])
def test_tap_implant_and_well_of_each_kind(kind, implant, wells):
    ring = GuardRing(GuardRingParams(kind, MOS_P, name=f"ring_{kind}"))
    layout, _ = _drawn(ring)
    own = layout.cell(f"ring_{kind}{tech.RING_CELL_SUFFIX}")
    tap = _region(layout, own, "tap")
    assert tap.count() == 1 and tap[0].holes() == 1
    assert (tap - _region(layout, own, implant).sized(-int(tech.IMPLANT_ENCLOSURE * 1000))).is_empty()
    other = "nsdm" if implant == "psdm" else "psdm"
    assert _region(layout, own, other).is_empty()
    for well in ("nwell", "hvi"):
        region = _region(layout, own, well)
        if well in wells:
            assert (tap - region.sized(-int(tech.HV_NWELL_ENCLOSURE * 1000))).is_empty()
        else:
            assert region.is_empty()

    # the tap's hole is the contents' box grown by the space, and the tap is the ring's width
    space = round(ring.space * 1000)
    hole = db.Polygon(list(tap[0].each_point_hole(0))).bbox()
    assert hole == layout.cell("mos_p").bbox().enlarged(space, space)
    assert tap[0].bbox() == hole.enlarged(410, 410)


@pytest.mark.parametrize(
    "params, message",
    [
        (dict(kind="pwell"), "kind must be one of"),
        (dict(contents=None), "contents must be a generator"),
        (dict(width=0.405), "below 0.41 um"),
        (dict(width=0.412), "off the 0.005 um grid"),
        (dict(space=LEAST_SPACE["psub"] - 0.005), "below the least 0.43 um"),
        (dict(kind="nwell", space=LEAST_SPACE["nwell"] - 0.005), "below the least 2.33 um"),
        (dict(name="9ring"), "not a legal cell name"),
    ],
)
def test_bad_ring_parameters_fail(params, message):
    values = dict(kind="psub", contents=MOS_P, name="ring")
    values.update(params)
    with pytest.raises(ValueError, match=message):
        GuardRing(GuardRingParams(**values))


@pytest.mark.parametrize("kind", ["psub", "nwell"])
def test_least_space_is_legal(kind):
    GuardRing(GuardRingParams(kind, MOS_P, space=LEAST_SPACE[kind], name="ring"))


# JOIN


class _Blocked:
    """A contents cell whose vss line is boxed in by met1 of another net on every side."""

    name = "blocked"

    def module(self):
        import hdl21 as h

        module = h.Module(name="blocked")
        module.add(h.Inout(name="a"))
        module.add(h.Inout(name="vss"))
        return module

    def cell(self, layout):
        drawing = Drawing(layout, "blocked")
        drawing.box("met1", 4, 4, 6, 6)
        drawing.label("met1", 5, 5, "vss")
        for box in ((0, 0, 10, 1), (0, 9, 10, 10), (0, 1, 1, 9), (9, 1, 10, 9)):
            drawing.box("met1", *box)
        drawing.label("met1", 0.5, 0.5, "a")
        return drawing.cell


class _Unlabelled(_Blocked):
    def cell(self, layout):
        drawing = Drawing(layout, "blocked")
        drawing.box("met1", 4, 4, 6, 6)
        return drawing.cell


def test_vss_boxed_in_by_another_net_fails():
    with pytest.raises(ValueError, match="no straight met1 way"):
        _drawn(GuardRing(GuardRingParams("psub", _Blocked(), name="ring")))


def test_vss_port_without_a_met1_label_fails():
    with pytest.raises(ValueError, match="no vss label on met1"):
        _drawn(GuardRing(GuardRingParams("psub", _Unlabelled(), name="ring")))


def test_join_takes_the_shortest_clear_way():
    ring = dict(library())["guardring_psub"]
    _drawn(ring)
    assert ring.join == "west"  # the array's vss label sits on its left met1 line


@pytest.mark.parametrize("name", ["guardring_psub", "guardring_nwell"])
def test_library_rings_pass_the_ring_check(tmp_path, name):
    [result] = rings.check(write_cell(tmp_path, name))
    assert result.closed, result.reasons
    assert result.name == f"{name}/{name}{tech.RING_CELL_SUFFIX} at (0, 0)"


# EXTRACTION (R18)


def _magic_nets(gds, cell, folder):
    """Net names of Magic's flat extraction, with labels that name unjoined pieces made unique."""
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    script = folder / "extract.tcl"
    script.write_text(
        f"gds read {gds.name}\nload {cell}\nflatten flat\nload flat\nselect top cell\nextract unique\n"
        "extract do local\nextract all\next2spice lvs\next2spice cthresh 0\next2spice -o flat.spice\nquit -noprompt\n"
    )
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=folder, capture_output=True, text=True)
    netlist = folder / "flat.spice"
    assert result.returncode == 0 and netlist.is_file(), result.stdout + result.stderr
    words = set()
    for line in netlist.read_text().splitlines():
        if line[:1] in ("X", "C"):
            words.update(word for word in line.split()[1:3])
    return words


def test_array_in_its_psub_ring_extracts_with_one_vss(tmp_path):
    gds = write_cell(tmp_path, "guardring_psub")
    vss = {name for name in _magic_nets(gds, "guardring_psub", tmp_path) if re.search(r"vss", name)}
    assert vss == {"vss"}


def test_unjoined_ring_extracts_with_two_vss(tmp_path, monkeypatch):
    """The probe above can see a split: without the join, the array's vss is a second net."""
    small = MimUnitArray(MimArrayParams(groups=(Group("a", 2, "x"),), unit_um=4.0, rows=1, cols=2, centroid=False, name="small"))
    monkeypatch.setattr(GuardRing, "_join", lambda *args: None)
    layout, _ = _drawn(GuardRing(GuardRingParams("psub", small, name="small_psub")))
    gds = tmp_path / "small_psub.gds"
    layout.write(str(gds))
    vss = {name for name in _magic_nets(gds, "small_psub", tmp_path) if re.search(r"vss", name)}
    assert len(vss) == 2
