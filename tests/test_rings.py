import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from crumbcap import tech
from crumbcap.checks import rings
from crumbcap.prims.draw import Drawing

ROOT = Path(__file__).parent.parent

TAP_WIDTH = 0.41  # met1 alike
LI_WIDTH = 0.17
CUT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
SIDE = 3.06  # centre line, so the loop of 12.24 um holds a whole number of both pitches
LONG_SIDE = 6.12  # for a stretch over 5 um on one side
GRID = tech.GRID


def loop_point(centre, s):
    """The point s um anticlockwise along the centre line from its lower left corner."""
    x0, y0, x1, y1 = centre
    width, height = x1 - x0, y1 - y0
    for corner, step, length in (((x0, y0), (1, 0), width), ((x1, y0), (0, 1), height), ((x1, y1), (-1, 0), width)):
        if s <= length:
            return corner[0] + step[0] * s, corner[1] + step[1] * s
        s -= length
    return x0, y1 - s


def positions(length, pitch, gap=None, start=0.5):
    """Cut positions on the pitch around the loop, with one stretch of gap um edge to edge left open after start."""
    found = [0.0]
    while found[-1] + pitch < length - 1e-9:
        following = found[-1] + pitch
        if gap is not None and found[-1] <= start < following:
            following = found[-1] + CUT + gap
        found.append(round(following, 6))
    if found[-1] > length - CUT - 1e-9:
        found.pop()
    return found


def band(drawing, layer, centre, width, cuts=()):
    """A rectangular band on the centre line, its lower side cut by one grid step at each s in cuts."""
    x0, y0, x1, y1 = centre
    half = width / 2
    ends = [x0 - half] + [end for s in sorted(cuts) for end in (x0 + s, x0 + s + GRID)] + [x1 + half]
    for left, right in zip(ends[::2], ends[1::2]):
        drawing.box(layer, left, y0 - half, right, y0 + half)
    drawing.box(layer, x0 - half, y1 - half, x1 + half, y1 + half)
    drawing.box(layer, x0 - half, y0 + half, x0 + half, y1 - half)
    drawing.box(layer, x1 - half, y0 + half, x1 + half, y1 - half)


def draw_ring(drawing, side=SIDE, gap=None, cuts=(), tap_bump=False, licons_below=False, leave_out=lambda layer, s: False):
    """A guard ring with its lower left corner at the origin and a hole from (TAP_WIDTH, TAP_WIDTH) to (side, side).
    Each (layer, s) of cuts opens that layer on the lower side, gap leaves one stretch without licons or mcons,
    licons_below moves the lower side's licons off the tap onto li below it, and leave_out drops single cuts."""
    half = TAP_WIDTH / 2
    centre = (half, half, side + half, side + half)
    for layer, width in (("tap", TAP_WIDTH), ("met1", TAP_WIDTH), ("li", LI_WIDTH)):
        band(drawing, layer, centre, width, [s for cut_layer, s in cuts if cut_layer == layer])
    if tap_bump:
        drawing.box("tap", 1.0, -0.5, 2.0, 0.0)
    length = 4 * side
    if licons_below:
        drawing.box("li", 0, -0.5, side + TAP_WIDTH, half)
    for layer, pitch in (("licon", LICON_PITCH), ("mcon", MCON_PITCH)):
        for s in positions(length, pitch, gap):
            if licons_below and layer == "licon" and s < side:
                x, y = loop_point(centre, s)
                drawing.box(layer, x - CUT / 2, -0.4 - CUT / 2, x + CUT / 2, -0.4 + CUT / 2)
            elif not leave_out(layer, s):
                x, y = loop_point(centre, s)
                drawing.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def write(tmp_path, *placed, name="probe"):
    """A GDS with each (ring cell name, drawing options) placed 10 um apart, each around its own core cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = Drawing(layout, "top")
    for index, (ring_name, options) in enumerate(placed):
        options = dict(options)
        core = Drawing(layout, f"core{index}")
        core.box("diff", 1.0, 1.0, options.pop("core_right", 2.0), 2.0)
        offset = db.Vector(top.dbu(10.0 * index), 0)
        if ring_name is not None:
            ring = Drawing(layout, ring_name)
            draw_ring(ring, **options)
            top.cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans(offset)))
        top.cell.insert(db.CellInstArray(core.cell.cell_index(), db.Trans(offset)))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run(capsys, *paths):
    status = rings.main([str(path) for path in paths])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err.splitlines()


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


# CLOSED AND OPEN


def test_closed_ring_passes(tmp_path, capsys):
    status, out, err = run(capsys, write(tmp_path, ("guard_ring", {})))
    assert status == 0, err
    assert figures(out) == {"rings_found": 1, "ring_closed": 1, "ring_gap_um": pytest.approx(MCON_PITCH - CUT, abs=1e-6)}
    assert out[0] == f"{tmp_path / 'probe.gds'}: top/guard_ring at (0, 0): closed: uncontacted 0.19 um"


def test_licons_on_li_without_mcons_do_not_count(tmp_path):
    # The li is cut at s = 2 and 4 um, its island between holds licons but no mcon, and no licon lies within 1 um
    # outside it. The licons at 0.68 and 5.10 um are the nearest that count, 4.25 um apart edge to edge. Were the
    # island's licons counted, the worst gap would be the 2.35 um of mcons missing from 1.80 to 4.32 um.
    def leave_out(layer, s):
        if layer == "mcon":
            return 2.0 - CUT / 2 < s < 4.005 + CUT / 2
        return 1.0 - CUT / 2 < s < 2.005 + CUT / 2 or 4.0 - CUT / 2 < s < 5.0 + CUT / 2

    cuts = [("li", 2.0), ("li", 4.0)]
    [result] = rings.check(write(tmp_path, ("guard_ring", {"side": LONG_SIDE, "cuts": cuts, "leave_out": leave_out})))
    assert result.closed
    assert result.gap_um == pytest.approx(5.10 - 0.68 - CUT, abs=1e-6)


def test_ring_without_mcons_has_the_whole_loop_as_its_gap(tmp_path):
    # licons alone do not count, since their li carries no mcon to the met1
    [result] = rings.check(write(tmp_path, ("guard_ring", {"leave_out": lambda layer, s: layer == "mcon"})))
    assert not result.closed
    assert result.gap_um == pytest.approx(4 * SIDE, abs=1e-6)


@pytest.mark.parametrize(
    "options, reasons",
    [
        ({"cuts": [("tap", SIDE / 2)]}, ["tap cut (1 polygon with 0 holes)"]),
        ({"cuts": [("met1", SIDE / 2)]}, ["met1 cut (1 polygon with 0 holes)"]),
        ({"core_right": SIDE + 0.1}, [f"contents reach past the {layer} (top/core0 at (0, 0))" for layer in ("tap", "met1")]),
    ],
    ids=["tap_gap_of_one_grid_step", "met1_cut", "contents_past_the_ring"],
)
def test_open_ring_fails(tmp_path, capsys, options, reasons):
    path = write(tmp_path, ("guard_ring", options))
    [result] = rings.check(path)
    assert (result.closed, result.reasons) == (False, reasons)
    status, out, _ = run(capsys, path)
    assert status == 0
    assert figures(out)["ring_closed"] == 0
    assert out[0].startswith(f"{path}: top/guard_ring at (0, 0): open: {reasons[0]}")
    assert ("ring_gap_um" in figures(out)) == ("core_right" in options)


@pytest.mark.parametrize("gap, closed", [(tech.RING_CONTACT_GAP + GRID, False), (tech.RING_CONTACT_GAP - GRID, True)])
def test_uncontacted_stretch(tmp_path, capsys, gap, closed):
    path = write(tmp_path, ("guard_ring", {"side": LONG_SIDE, "gap": gap}))
    [result] = rings.check(path)
    assert result.closed == closed
    assert result.gap_um == pytest.approx(gap, abs=1e-6)
    status, out, _ = run(capsys, path)
    assert status == 0
    assert figures(out) == {"rings_found": 1, "ring_closed": int(closed), "ring_gap_um": pytest.approx(gap, abs=1e-6)}
    assert f"uncontacted {gap:g} um" in out[0]


@pytest.mark.parametrize("open_first", [True, False])
def test_two_rings_one_open(tmp_path, capsys, open_first):
    placed = [("cut_ring", {"cuts": [("met1", SIDE / 2)]}), ("whole_ring", {})]
    if not open_first:
        placed.reverse()
    status, out, _ = run(capsys, write(tmp_path, *placed))
    assert status == 0
    assert figures(out) == {"rings_found": 2, "ring_closed": 0, "ring_gap_um": pytest.approx(MCON_PITCH - CUT, abs=1e-6)}
    [cut_line] = [line for line in out if "/cut_ring " in line]
    [whole_line] = [line for line in out if "/whole_ring " in line]
    assert ": open: met1 cut" in cut_line
    assert ": closed: " in whole_line


def test_rings_of_several_files_are_reported_together(tmp_path):
    closed = write(tmp_path, ("guard_ring", {}), name="closed")
    cut = write(tmp_path, ("guard_ring", {"cuts": [("tap", SIDE / 2)]}), name="cut")
    command = [sys.executable, "-m", "crumbcap.checks.rings", str(closed), str(cut)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert figures(lines) == {"rings_found": 2, "ring_closed": 0, "ring_gap_um": pytest.approx(MCON_PITCH - CUT, abs=1e-6)}
    assert lines[1].startswith(f"{cut}: top/guard_ring at (0, 0): open: tap cut")


@pytest.mark.parametrize("wide_first", [True, False])
def test_worst_gap_of_two_closed_rings(tmp_path, capsys, wide_first):
    placed = [("wide_ring", {"side": LONG_SIDE, "gap": 3.0}), ("tight_ring", {})]
    if not wide_first:
        placed.reverse()
    status, out, _ = run(capsys, write(tmp_path, *placed))
    assert status == 0
    assert figures(out) == {"rings_found": 2, "ring_closed": 1, "ring_gap_um": pytest.approx(3.0, abs=1e-6)}


def test_licons_beside_the_tap_do_not_count(tmp_path):
    # the lower side's licons stand 0.4 um below the tap, on li that joins the ring's li
    [result] = rings.check(write(tmp_path, ("guard_ring", {"side": LONG_SIDE, "licons_below": True})))
    assert not result.closed
    assert result.gap_um > tech.RING_CONTACT_GAP


# CANNOT RUN


def _not_gds(tmp_path):
    path = tmp_path / "notes.gds"
    path.write_text("guard_ring closed\n")
    return path


@pytest.mark.parametrize(
    "make, message",
    [
        (lambda tmp_path: tmp_path / "none.gds", "not found"),
        (_not_gds, "is not a GDS file"),
        (lambda tmp_path: write(tmp_path, (None, {})), "has no guard ring"),
    ],
    ids=["missing", "not_gds", "no_ring"],
)
def test_check_that_cannot_run_fails(tmp_path, capsys, make, message):
    status, out, err = run(capsys, make(tmp_path))
    assert status == 1
    assert out == []
    assert len(err) == 1 and err[0].startswith("rings: ") and message in err[0]


def test_closed_ring_that_is_not_rectangular_fails(tmp_path, capsys):
    status, out, err = run(capsys, write(tmp_path, ("guard_ring", {"tap_bump": True})))
    assert status == 1
    assert out == []
    assert len(err) == 1 and "is closed but its tap is not a rectangular ring" in err[0]
