import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from crumbcap import tech
from crumbcap.analysis import overlap

GDS_HEADER = b"\x00\x06\x00\x02"  # a HEADER record, the first of every GDS stream
CLOSED_LAYERS = ["tap", "met1"]


class RingError(RuntimeError):
    pass


@dataclass
class RingResult:
    path: str
    name: str  # parent cell/ring cell and the placement
    closed: bool
    reasons: list = field(default_factory=list)
    gap_um: float | None = None  # worst uncontacted length, when the tap and met1 are closed

    def line(self):
        notes = list(self.reasons)
        if self.gap_um is not None and self.gap_um <= tech.RING_CONTACT_GAP + 1e-9:
            notes.append(f"uncontacted {self.gap_um:g} um")
        text = f"{self.path}: {self.name}: {'closed' if self.closed else 'open'}"
        return f"{text}: {'; '.join(notes)}" if notes else text


# ----------------------------------------------------------------------------
# READING


def read_gds(path):
    """The layout of a GDS file and its one top cell. KLayout would read OASIS, DXF or CIF as well, so the stream's
    first record is checked first."""
    path = Path(path)
    if path.is_file():
        with path.open("rb") as stream:
            if stream.read(len(GDS_HEADER)) != GDS_HEADER:
                raise RingError(f"{path} is not a GDS file")
    try:
        return overlap.read_gds(path)
    except overlap.OverlapError as error:
        raise RingError(str(error)) from error


def placements(layout, top):
    """Every placement under the top cell as (parent, child, transformation), one per element of an array."""
    parents = [top] + [layout.cell(index) for index in sorted(top.called_cells())]
    for parent in parents:
        for instance in parent.each_inst():
            for trans in instance.cell_inst.each_cplx_trans():
                yield parent, instance.cell, trans


def placed_region(layout, cell, name, trans):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(db.RecursiveShapeIterator(layout, cell, index)).transformed(trans)


def placement_name(parent, child, trans, dbu):
    x, y = (round(value * dbu, 6) for value in (trans.disp.x, trans.disp.y))
    orientation = str(trans).split()[0]
    text = f"{parent.name}/{child.name} at ({x:g}, {y:g})"
    if orientation != "r0":
        text += f" {orientation}"
    if abs(trans.mag - 1) > 1e-12:
        text += f" *{trans.mag:g}"
    return text


# ----------------------------------------------------------------------------
# CLOSURE


def single_hole(region):
    """The polygon of a merged layer if it is one polygon with one hole, else None, and a note on what it is."""
    polygons = list(region.merged().each())
    if not polygons:
        return None, "missing"
    holes = sum(polygon.holes() for polygon in polygons)
    if len(polygons) == 1 and holes == 1:
        return polygons[0], None
    if len(polygons) == 1 and holes == 0:
        return None, "cut (1 polygon with 0 holes)"
    return None, f"in {count(len(polygons), 'polygon')} with {count(holes, 'hole')}"


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def rectangle(points):
    polygon = db.Polygon(list(points))
    return polygon.bbox() if polygon.is_box() else None


# ----------------------------------------------------------------------------
# CONTACTS


def counted_cuts(regions):
    """The licons and mcons that join the ring's tap to its met1 through the ring's li."""
    licons = regions["licon"].inside(regions["tap"]).inside(regions["li"])
    mcons = regions["mcon"].inside(regions["li"]).inside(regions["met1"])
    islands = regions["li"].merged().interacting(licons).interacting(mcons)
    return licons.interacting(islands), mcons.interacting(islands)


def loop_positions(cuts, centre):
    """Each cut's centre projected onto the centre line as (s, size along the loop), s counted anticlockwise from the
    lower left corner."""
    x0, y0, x1, y1 = centre
    width, height = x1 - x0, y1 - y0
    found = []
    for polygon in cuts.each():
        box = polygon.bbox()
        cx, cy = box.center().x, box.center().y
        x = min(max(cx, x0), x1)
        y = min(max(cy, y0), y1)
        side = min(range(4), key=lambda index: (abs(cy - y0), abs(cx - x1), abs(cy - y1), abs(cx - x0))[index])
        if side == 0:
            found.append((x - x0, box.width()))
        elif side == 1:
            found.append((width + y - y0, box.height()))
        elif side == 2:
            found.append((width + height + x1 - x, box.width()))
        else:
            found.append((2 * width + height + y1 - y, box.height()))
    return sorted(found)


def largest_gap(positions, length):
    """Longest stretch of the loop between neighbouring cuts, edge to edge; the whole loop without a cut."""
    if not positions:
        return length
    gaps = []
    for (s, size), (s_next, size_next) in zip(positions, positions[1:] + [(positions[0][0] + length, positions[0][1])]):
        gaps.append(s_next - s - (size + size_next) / 2)
    return max(0.0, max(gaps))


# ----------------------------------------------------------------------------
# ONE RING


def judge(layout, parent, ring, trans, contents, path):
    dbu = layout.dbu
    name = placement_name(parent, ring, trans, dbu)
    regions = {layer: placed_region(layout, ring, layer, trans) for layer in ["tap", "licon", "li", "mcon", "met1"]}
    result = RingResult(str(path), name, False)

    holes = {}
    for layer in CLOSED_LAYERS:
        polygon, note = single_hole(regions[layer])
        if polygon is None:
            result.reasons.append(f"{layer} {note}")
        else:
            holes[layer] = polygon

    for layer, polygon in holes.items():
        hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        outside = [label for label, box in contents if not (db.Region(box) - hole).is_empty()]
        if outside:
            result.reasons.append(f"contents reach past the {layer} ({', '.join(outside)})")

    if len(holes) == len(CLOSED_LAYERS):
        tap = holes["tap"]
        outer = rectangle(tap.each_point_hull())
        inner = rectangle(tap.each_point_hole(0))
        if outer is None or inner is None:
            raise RingError(f"{path}: {name} is closed but its tap is not a rectangular ring, so it has no centre line")
        centre = (
            (outer.left + inner.left) / 2,
            (outer.bottom + inner.bottom) / 2,
            (outer.right + inner.right) / 2,
            (outer.top + inner.top) / 2,
        )
        length = 2 * (centre[2] - centre[0] + centre[3] - centre[1])
        gaps = [largest_gap(loop_positions(cuts, centre), length) for cuts in counted_cuts(regions)]
        result.gap_um = round(max(gaps) * dbu, 6)
        if result.gap_um > tech.RING_CONTACT_GAP + 1e-9:
            result.reasons.append(f"uncontacted {result.gap_um:g} um, over {tech.RING_CONTACT_GAP:g} um")

    result.closed = not result.reasons
    return result


def check(path):
    """Every guard ring of a GDS, judged in its parent's coordinates."""
    layout, top = read_gds(path)
    found = list(placements(layout, top))
    results = []
    for parent, ring, trans in found:
        if not ring.name.endswith(tech.RING_CELL_SUFFIX):
            continue
        outline = ring.bbox().transformed(trans)
        contents = []
        for other_parent, child, child_trans in found:
            if other_parent.cell_index() != parent.cell_index() or child.name.endswith(tech.RING_CELL_SUFFIX):
                continue
            box = child.bbox().transformed(child_trans)
            if not box.empty() and box.touches(outline):
                contents.append((placement_name(parent, child, child_trans, layout.dbu), box))
        results.append(judge(layout, parent, ring, trans, contents, path))
    if not results:
        raise RingError(f"{path} has no guard ring: no placed cell is named *{tech.RING_CELL_SUFFIX}")
    return results


# ----------------------------------------------------------------------------
# REPORT


def report(results):
    lines = [result.line() for result in results]
    lines.append(f"rings_found = {len(results)}")
    lines.append(f"ring_closed = {int(all(result.closed for result in results))}")
    gaps = [result.gap_um for result in results if result.gap_um is not None]
    if gaps:
        lines.append(f"ring_gap_um = {max(gaps):g}")
    else:
        lines.append("no ring has a closed tap and met1, so there is no uncontacted length to give")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m crumbcap.checks.rings A.gds [B.gds ...]", file=sys.stderr)
        return 2
    results = []
    try:
        for path in argv:
            results += check(path)
    except RingError as error:
        print(f"rings: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(results)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
