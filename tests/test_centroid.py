import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db
import pytest

from crumbcap import tech
from crumbcap.checks import centroid

ROOT = Path(__file__).parent.parent

# FINGER ROW, um
WIDTH = 1.0
LENGTH = 0.5
REGION = 0.5  # source or drain along the row
ISLAND_GAP = 0.6
CUT = 0.17
STRIPE = 0.25  # li from a source or drain down to its rail
RAIL = 0.3
RAIL_PITCH = 0.7
FINE = 0.0001  # database unit that puts 4.9 and 5.1 nm on the grid


@dataclass(frozen=True)
class Unit:
    """One diffusion island of fingers: the net of each gate and of each source or drain, left to right."""

    gates: tuple
    sides: tuple
    shift: float = 0.0  # um, off the island's place in the row
    width: float = WIDTH
    diff: bool = True  # False leaves the gates with no diffusion under them

    @property
    def length(self):
        return len(self.gates) * (REGION + LENGTH) + REGION


A = Unit(("ga",), ("s", "da"))
B = Unit(("gb",), ("s", "db"))
PAIR_DUMMY = Unit(("vss",), ("vss", "vss"))
REF = Unit(("ref", "ref"), ("vdd", "ref", "vdd"))
OUT = Unit(("ref", "ref"), ("vdd", "out", "vdd"))
MIRROR_DUMMY = Unit(("ref", "ref"), ("vdd", "vdd", "vdd"))
UNIT_PITCH = A.length + ISLAND_GAP


class Sketch:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def dbu(self, value):
        return int(round(value / self.layout.dbu))

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        shape = db.Box(self.dbu(x0), self.dbu(y0), self.dbu(x1), self.dbu(y1))
        self.cell.shapes(self.layout.layer(*tech.LAYERS[layer])).insert(shape)

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, point, text):
        index = self.layout.layer(*tech.LAYERS[f"{layer}_label"])
        self.cell.shapes(index).insert(db.Text(text, self.dbu(point.x), self.dbu(point.y)))


def unique(values):
    return list(dict.fromkeys(values))


def draw_row(sketch, units):
    """Islands side by side from x = 0, gate rails above the diffusion and source and drain rails below, each
    net on its own met1 rail. Every gate reaches its rail through licon, li and mcon, and every source or drain
    through a licon and an li stripe down to an mcon. A net with both a gate and a diffusion rail has the two
    joined by a met2 strap beyond the row's right end. Returns the (metal, point, net) of one label per net."""
    gate_nets = unique(net for unit in units for net in unit.gates)
    side_nets = unique(net for unit in units for net in unit.sides)
    gate_y = {net: WIDTH + 0.6 + index * RAIL_PITCH for index, net in enumerate(gate_nets)}
    side_y = {net: -0.6 - index * RAIL_PITCH for index, net in enumerate(side_nets)}

    # islands
    x = ISLAND_GAP / 2
    for unit in units:
        left = x + unit.shift
        if unit.diff:
            sketch.box("diff", left, 0, left + unit.length, unit.width)
        for index, net in enumerate(unit.sides):
            centre = left + index * (REGION + LENGTH) + REGION / 2
            sketch.square("licon", centre, unit.width / 2, CUT)
            sketch.box("li", centre - STRIPE / 2, unit.width / 2 + 0.15, centre + STRIPE / 2, side_y[net] - 0.15)
            sketch.square("mcon", centre, side_y[net], CUT)
        for index, net in enumerate(unit.gates):
            gate = left + REGION + index * (REGION + LENGTH)
            centre = gate + LENGTH / 2
            sketch.box("poly", gate, -0.15, gate + LENGTH, gate_y[net] + 0.2)
            for layer, side in (("licon", CUT), ("li", RAIL), ("mcon", CUT)):
                sketch.square(layer, centre, gate_y[net], side)
        x += unit.length + ISLAND_GAP

    # rails, straps and labels
    strapped = [net for net in gate_nets if net in side_nets]
    strap_x = {net: x + 0.5 + index * 0.6 for index, net in enumerate(strapped)}
    labels = []
    for net, y in [*gate_y.items(), *side_y.items()]:
        sketch.box("met1", 0, y - RAIL / 2, strap_x.get(net, x) + 0.25, y + RAIL / 2)
        if net not in strap_x:
            labels.append(("met1", db.DPoint(0.2, y), net))
    for net, strap in strap_x.items():
        sketch.box("met2", strap - 0.15, side_y[net] - 0.15, strap + 0.15, gate_y[net] + 0.15)
        for y in (side_y[net], gate_y[net]):
            sketch.square("via1", strap, y, 0.15)
        labels.append(("met2", db.DPoint(strap, (side_y[net] + gate_y[net]) / 2), net))
    return labels


def draw_ring(sketch, box, margin=1.0, band=0.41):
    x0, y0, x1, y1 = box.left - margin, box.bottom - margin, box.right + margin, box.top + margin
    for layer in ("tap", "li", "met1"):
        sketch.box(layer, x0 - band, y0 - band, x1 + band, y0)
        sketch.box(layer, x0 - band, y1, x1 + band, y1 + band)
        sketch.box(layer, x0 - band, y0, x0, y1)
        sketch.box(layer, x1, y0, x1 + band, y1)
    for layer in ("licon", "mcon"):
        sketch.square(layer, x0 - band / 2, (y0 + y1) / 2, CUT)


def write(folder, units, name="probe", dbu=0.001, nwell=False):
    layout = db.Layout()
    layout.dbu = dbu
    top = Sketch(layout, name)
    for metal, point, net in draw_row(top, units):
        top.label(metal, point, net)
    if nwell:
        box = top.cell.dbbox()
        top.box("nwell", box.left - 0.5, -0.5, box.right + 0.5, WIDTH + 0.5)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def pair(offset_nm=0.0):
    """Dummy, ABBA, dummy, the right-hand A moved by twice the offset so half A's centroid moves by it."""
    return [PAIR_DUMMY, A, B, B, replace(A, shift=2 * offset_nm / 1000), PAIR_DUMMY]


def mirror(offset_nm=0.0):
    """A 1:4 mirror of two-finger islands, OOROO between dummies, the reference moved by the offset."""
    return [MIRROR_DUMMY, OUT, OUT, replace(REF, shift=offset_nm / 1000), OUT, OUT, MIRROR_DUMMY]


def run(capsys, *paths):
    status = centroid.main([str(path) for path in paths])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.splitlines()


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


# OFFSET LIMIT


@pytest.mark.parametrize("offset, ok", [(4.9, True), (5.1, False)])
def test_pair_offset_limit(tmp_path, capsys, offset, ok):
    path = write(tmp_path, pair(offset), dbu=FINE)
    status, out, err = run(capsys, path)
    assert status == (0 if ok else 1), err
    assert figures(out) == {"centroid_offset_nm": pytest.approx(offset, abs=1e-3), "centroid_ok": int(ok)}
    assert out[0].startswith(f"{path}: pair: ga 2 fingers 1 um2, gb 2 fingers 1 um2: centroids {offset:.3f} nm apart")
    assert out[0].endswith("nm apart" if ok else "over 5 nm")


@pytest.mark.parametrize("offset, ok", [(4.9, True), (5.1, False)])
def test_mirror_offset_limit(tmp_path, capsys, offset, ok):
    path = write(tmp_path, mirror(offset), dbu=FINE, nwell=True)
    status, out, err = run(capsys, path)
    assert status == (0 if ok else 1), err
    assert figures(out) == {"centroid_offset_nm": pytest.approx(offset, abs=1e-3), "centroid_ok": int(ok)}
    assert out[0].startswith(f"{path}: mirror 1:4: ref 2 fingers 1 um2, out 8 fingers 4 um2: centroids {offset:.3f} nm")


def test_offset_off_the_database_grid(tmp_path):
    # one A of two moved by 9 nm on a 1 nm grid puts the centroids 4.5 nm apart
    [result] = centroid.judge(write(tmp_path, pair(4.5)))
    assert result.offset_nm == pytest.approx(4.5, abs=1e-9)


# FINGER ORDER


@pytest.mark.parametrize(
    "units, offset_nm",
    [
        ([PAIR_DUMMY, A, B, B, A, PAIR_DUMMY], 0.0),
        ([PAIR_DUMMY, A, A, B, B, PAIR_DUMMY], 2000 * UNIT_PITCH),
    ],
    ids=["abba", "aabb"],
)
def test_pair_order(tmp_path, capsys, units, offset_nm):
    status, out, _ = run(capsys, write(tmp_path, units))
    assert status == (0 if offset_nm == 0 else 1)
    assert figures(out) == {"centroid_offset_nm": pytest.approx(offset_nm, abs=1e-3), "centroid_ok": int(offset_nm == 0)}


def test_mirror_with_its_reference_at_one_end_fails(tmp_path, capsys):
    status, out, _ = run(capsys, write(tmp_path, [MIRROR_DUMMY, REF, OUT, OUT, OUT, OUT, MIRROR_DUMMY]))
    assert status == 1
    offset_nm = 2500 * (REF.length + ISLAND_GAP)  # reference one island in, output 3.5
    assert figures(out) == {"centroid_offset_nm": pytest.approx(offset_nm, abs=1e-3), "centroid_ok": 0}


def test_two_rows_of_mirrored_placements(tmp_path, capsys):
    # ABBA over BAAB, each row two placements of one child cell, the left one mirrored about the y axis and the
    # upper row mirrored about the x axis, all inside a guard ring
    layout = db.Layout()
    layout.dbu = 0.001
    top = Sketch(layout, "pair_rows")
    for halves, y, upper in ((["B", "A"], 0.0, False), (["A", "B"], 7.0, True)):
        child = Sketch(layout, f"row_{''.join(halves).lower()}")
        labels = draw_row(child, [{"A": A, "B": B}[half] for half in halves] + [PAIR_DUMMY])
        for code in ((db.DTrans.M0, db.DTrans.R180) if upper else (db.DTrans.R0, db.DTrans.M90)):
            trans = db.DTrans(code, db.DVector(0, y))
            top.cell.insert(db.DCellInstArray(child.cell.cell_index(), trans))
            for metal, point, net in labels:
                top.label(metal, trans * point, net)
    ring = Sketch(layout, "pair_ring")
    draw_ring(ring, top.cell.dbbox())
    top.cell.insert(db.DCellInstArray(ring.cell.cell_index(), db.DTrans()))
    path = tmp_path / "pair_rows.gds"
    layout.write(str(path))

    status, out, err = run(capsys, path)
    assert status == 0, err
    assert out[0] == f"{path}: pair: ga 4 fingers 2 um2, gb 4 fingers 2 um2: centroids 0.000 nm apart"
    assert figures(out) == {"centroid_offset_nm": 0.0, "centroid_ok": 1}


def write_placed_fingers(folder, units):
    """Every finger one placement of a single finger cell, every other one mirrored about its own axis, with
    met2 risers from the cell's met1 pads to the top cell's rails. The halves differ only in the top cell's
    wiring."""
    layout = db.Layout()
    layout.dbu = 0.001
    finger = Sketch(layout, "finger")
    pad_y = {"gate": WIDTH + 0.6, "side": -0.6}
    gate_x = REGION + LENGTH / 2
    finger.box("diff", 0, 0, A.length, WIDTH)
    finger.box("poly", REGION, -0.15, REGION + LENGTH, pad_y["gate"] + 0.2)
    side_x = [REGION / 2, A.length - REGION / 2]
    for x in side_x:
        finger.square("licon", x, WIDTH / 2, CUT)
        finger.box("li", x - STRIPE / 2, WIDTH / 2 + 0.15, x + STRIPE / 2, pad_y["side"] - 0.15)
    for x, y in [(gate_x, pad_y["gate"])] + [(x, pad_y["side"]) for x in side_x]:
        for layer, side in (("licon", CUT), ("li", RAIL), ("mcon", CUT), ("met1", RAIL)):
            if (layer, y) != ("licon", pad_y["side"]):
                finger.square(layer, x, y, side)

    top = Sketch(layout, "placed")
    gate_y = {net: WIDTH + 1.3 + index * RAIL_PITCH for index, net in enumerate(unique(u.gates[0] for u in units))}
    side_y = {net: -1.3 - index * RAIL_PITCH for index, net in enumerate(unique(n for u in units for n in u.sides))}
    for index, unit in enumerate(units):
        left = ISLAND_GAP / 2 + index * UNIT_PITCH
        mirrored = index % 2 == 1
        trans = db.DTrans(db.DTrans.M90, db.DVector(left + A.length, 0)) if mirrored else db.DTrans(db.DVector(left, 0))
        top.cell.insert(db.DCellInstArray(finger.cell.cell_index(), trans))
        risers = [(trans * db.DPoint(gate_x, pad_y["gate"]), gate_y[unit.gates[0]])]
        risers += [(trans * db.DPoint(x, pad_y["side"]), side_y[net]) for x, net in zip(side_x, unit.sides)]
        for pad, rail in risers:
            top.box("met2", pad.x - 0.15, pad.y, pad.x + 0.15, rail)
            top.square("via1", pad.x, pad.y, 0.15)
            top.square("via1", pad.x, rail, 0.15)
    end = ISLAND_GAP / 2 + len(units) * UNIT_PITCH
    for net, y in [*gate_y.items(), *side_y.items()]:
        top.box("met1", 0, y - RAIL / 2, end, y + RAIL / 2)
        top.label("met1", db.DPoint(0.2, y), net)
    path = folder / "placed.gds"
    layout.write(str(path))
    return path


def write_labelled_copies(folder, units):
    """Every finger a copy of one cell that holds its own rails, every other copy mirrored, the copies' nets
    named by labels in the top cell alone. Probed in the hierarchy, every copy's gate is the cell's one gate net,
    so the check must flatten first to tell ga from gb."""
    layout = db.Layout()
    layout.dbu = 0.001
    finger = Sketch(layout, "finger")
    labels = draw_row(finger, [Unit(("g",), ("s", "d"))])
    outline = finger.cell.dbbox()
    pitch = outline.width() + 0.5
    top = Sketch(layout, "copies")
    for index, unit in enumerate(units):
        names = dict(zip(("g", "s", "d"), unit.gates + unit.sides))
        if index % 2:
            trans = db.DTrans(db.DTrans.M90, db.DVector(index * pitch + outline.left + outline.right, 0))
        else:
            trans = db.DTrans(db.DVector(index * pitch, 0))
        top.cell.insert(db.DCellInstArray(finger.cell.cell_index(), trans))
        for metal, point, net in labels:
            top.label(metal, trans * point, names[net])
    path = folder / "copies.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("write_cells", [write_placed_fingers, write_labelled_copies], ids=["wired", "labelled"])
@pytest.mark.parametrize("order", ["ABBA", "AABB"])
def test_fingers_of_one_placed_cell(tmp_path, capsys, write_cells, order):
    path = write_cells(tmp_path, [PAIR_DUMMY] + [{"A": A, "B": B}[half] for half in order] + [PAIR_DUMMY])
    [result] = centroid.judge(path)
    assert [(half.name, half.fingers) for half in result.halves] == [("ga", 2), ("gb", 2)]
    status, out, err = run(capsys, path)
    assert status == (0 if order == "ABBA" else 1), err
    assert figures(out)["centroid_ok"] == int(order == "ABBA")
    assert (result.offset_nm == pytest.approx(0, abs=1e-9)) == (order == "ABBA")


# SEVERAL FILES


@pytest.mark.parametrize("large_first", [True, False])
@pytest.mark.parametrize("large, ok", [(7.0, False), (3.0, True)])
def test_worst_of_several_files(tmp_path, large_first, large, ok):
    files = [write(tmp_path, pair(1.5), name="pair", dbu=FINE), write(tmp_path, mirror(large), name="mirror", dbu=FINE)]
    if large_first:
        files.reverse()
    command = [sys.executable, "-m", "crumbcap.checks.centroid", *map(str, files)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == (0 if ok else 1), result.stderr
    lines = result.stdout.splitlines()
    assert figures(lines) == {"centroid_offset_nm": pytest.approx(large, abs=1e-3), "centroid_ok": int(ok)}
    assert [line.split(": ")[0] for line in lines[:2]] == list(map(str, files))


# CANNOT BE JUDGED


def _not_gds(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("ga gb\n")
    return path


def _two_tops(tmp_path):
    layout = db.Layout()
    layout.read(str(write(tmp_path, pair(), name="first")))
    Sketch(layout, "second").box("diff", 0, 0, 1, 1)
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    return path


def _empty(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    return path


@pytest.mark.parametrize(
    "make, message",
    [
        (lambda tmp_path: tmp_path / "none.gds", "not found"),
        (_not_gds, "is not a GDS file"),
        (_empty, "has 0 top cells, not one"),
        (_two_tops, "has 2 top cells, not one"),
    ],
    ids=["missing", "not_gds", "no_top_cell", "two_top_cells"],
)
def test_file_that_cannot_be_read_fails(tmp_path, capsys, make, message):
    status, out, err = run(capsys, make(tmp_path))
    assert status == 2
    assert out == []
    assert len(err) == 1 and err[0].startswith("centroid: ") and message in err[0]


WIDE_B = replace(B, width=1.02)
UNJUDGED = {
    "no_pair_and_no_mirror": ([Unit(("g",), ("s", "d"))] * 2, "has no pair (labels ga and gb) and no mirror"),
    "pair_half_without_gate": ([A, A, replace(B, diff=False)], "the pair has no gate on gb"),
    "mirror_half_without_gate": ([OUT, OUT, MIRROR_DUMMY, replace(REF, diff=False)], "the mirror has no gate on ref"),
    "pair_halves_unequal": ([A, WIDE_B, WIDE_B, A], "gate areas are not equal within 1%"),
    "mirror_ratio_not_whole": ([OUT, REF, Unit(("ref",), ("vdd", "out"))], "gate areas are not a whole multiple"),
    "gate_on_ga_and_ref": ([A, B, Unit(("ga",), ("ref", "vss")), Unit(("bias",), ("out", "vss"))], "on both ga and ref"),
    "finger_on_ref_and_out": ([OUT, Unit(("ref",), ("ref", "out")), REF], "is on both ref and out"),
}


@pytest.mark.parametrize("units, message", UNJUDGED.values(), ids=UNJUDGED.keys())
def test_layout_that_cannot_be_judged_fails(tmp_path, capsys, units, message):
    status, out, err = run(capsys, write(tmp_path, units))
    assert status == 2
    assert out == []
    assert len(err) == 1 and err[0].startswith("centroid: ") and message in err[0]


def test_shorted_gates_cannot_be_told(tmp_path, capsys):
    # a met1 bar across the ga and gb rails at the row's left end, the dummies' vss rail below them left alone
    path = write(tmp_path, pair())
    ga, gb = (WIDTH + 0.6 + index * RAIL_PITCH for index in (1, 2))
    layout = db.Layout()
    layout.read(str(path))
    sketch = Sketch(layout, "bar")
    sketch.box("met1", 0, ga, 0.1, gb)
    layout.top_cells()[0].insert(db.DCellInstArray(sketch.cell.cell_index(), db.DTrans()))
    layout.write(str(path))
    status, out, err = run(capsys, path)
    assert status == 2
    assert len(err) == 1 and "is on both ga and gb, so its half cannot be told" in err[0]


def test_unequal_halves_within_one_percent_pass(tmp_path):
    wide = replace(B, width=1.005)
    [result] = centroid.judge(write(tmp_path, [PAIR_DUMMY, A, wide, wide, A, PAIR_DUMMY]))
    assert result.ok
    assert result.halves[1].area_um2(result.dbu) == pytest.approx(1.005)
