import math
import sys
from dataclasses import dataclass

import klayout.db as db

from crumbcap import tech
from crumbcap.checks import rings

LIMIT_NM = 5.0  # largest distance between the gate-area centroids of two matched halves
AREA_TOLERANCE = 0.01  # of the larger total, between halves that must match by area
FLOAT_SLACK_NM = 1e-6

METALS = ["li", "met1", "met2", "met3", "met4"]
CONNECTIONS = [
    ("poly", "licon"),
    ("sd", "licon"),
    ("tap", "licon"),
    ("licon", "li"),
    ("li", "mcon"),
    ("mcon", "met1"),
    ("met1", "via1"),
    ("via1", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
    ("met3", "via3"),
    ("via3", "met4"),
]

# kind: the labels that must both be present, and the names of its two halves
KINDS = {
    "pair": ("ga", "gb"),
    "mirror": ("ref", "out"),
}


class CentroidError(RuntimeError):
    pass


@dataclass
class Half:
    name: str
    fingers: int = 0
    area2: int = 0  # twice the gate area, dbu2
    moment_x: int = 0  # sum over gates of (x_i + x_i+1) times the shoelace cross term, dbu3
    moment_y: int = 0

    def add(self, area2, moment_x, moment_y):
        self.fingers += 1
        self.area2 += area2
        self.moment_x += moment_x
        self.moment_y += moment_y

    def area_um2(self, dbu):
        return self.area2 / 2 * dbu * dbu

    def centroid_nm(self, dbu):
        scale = dbu * 1000 / (3 * self.area2)
        return self.moment_x * scale, self.moment_y * scale


@dataclass
class Result:
    path: str
    kind: str
    halves: tuple
    offset_nm: float
    dbu: float
    ratio: int | None = None

    @property
    def ok(self):
        return self.offset_nm <= LIMIT_NM + FLOAT_SLACK_NM

    def line(self):
        dbu = self.dbu
        kind = self.kind if self.ratio is None else f"{self.kind} 1:{self.ratio}"
        halves = ", ".join(
            f"{half.name} {half.fingers} {'finger' if half.fingers == 1 else 'fingers'} {half.area_um2(dbu):.6g} um2"
            for half in self.halves
        )
        verdict = "" if self.ok else f", over {LIMIT_NM:g} nm"
        return f"{self.path}: {kind}: {halves}: centroids {self.offset_nm:.3f} nm apart{verdict}"


# ----------------------------------------------------------------------------
# READING


def read_gds(path):
    try:
        return rings.read_gds(path)
    except rings.RingError as error:
        raise CentroidError(str(error)) from error


def top_labels(layout, top):
    """(text, metal, position) of every label in the top cell itself. Labels of child cells name the child's
    own pins, not the cell's ports."""
    found = []
    for metal in METALS:
        index = layout.find_layer(*tech.LAYERS[f"{metal}_label"])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, metal, shape.text_pos))
    return found


def flat_region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))


def inner_point(polygon, dbu):
    """A point strictly inside the polygon, in um: the vertex mean of its first trapezoid."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.DPoint(sum(p.x for p in points) * dbu / len(points), sum(p.y for p in points) * dbu / len(points))


def shoelace(points):
    area2 = moment_x = moment_y = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        area2 += cross
        moment_x += (x0 + x1) * cross
        moment_y += (y0 + y1) * cross
    return area2, moment_x, moment_y


def gate_moments(polygon):
    """Twice the area and the first moments of a polygon, exact in integer dbu, holes taken out."""
    contours = [[(p.x, p.y) for p in polygon.each_point_hull()]]
    contours += [[(p.x, p.y) for p in polygon.each_point_hole(hole)] for hole in range(polygon.holes())]
    total = [0, 0, 0]
    for index, points in enumerate(contours):
        values = shoelace(points)
        sign = (1 if values[0] > 0 else -1) * (1 if index == 0 else -1)
        total = [t + sign * v for t, v in zip(total, values)]
    return tuple(total)


# ----------------------------------------------------------------------------
# CONNECTIVITY


class Nets:
    """The flattened cell's nets, from KLayout's netlist extraction. The layout is flattened first, so every net
    found by probing belongs to the top circuit and two placements of one child cell never share a net."""

    def __init__(self, layout, top):
        top.flatten(-1, True)
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        drawn = ["diff", "tap", "poly", "licon", "mcon", "via1", "via2", "via3"] + METALS
        self.layers = {name: self.l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in drawn}
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.l2n.register(self.layers["sd"], "sd")
        for name in set(name for pair in CONNECTIONS for name in pair):
            self.l2n.connect(self.layers[name])
        for lower, upper in CONNECTIONS:
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

    def at(self, layer, point):
        """The net id under a point (um) on a layer, or None where the layer has no shape."""
        net = self.l2n.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id

    def of(self, layer, polygon):
        return self.at(layer, inner_point(polygon, self.dbu))


# ----------------------------------------------------------------------------
# GATES


def where(point, dbu):
    return f"({round(point.x * dbu, 4):g}, {round(point.y * dbu, 4):g})"


def label_nets(labels, nets, names, path):
    found = {name: set() for name in names}
    for text, metal, position in labels:
        if text in found:
            net = nets.at(metal, db.DPoint(position.x * nets.dbu, position.y * nets.dbu))
            if net is None:
                raise CentroidError(f"{path}: label {text} at {where(position, nets.dbu)} lies on no {metal}")
            found[text].add(net)
    return found


def sides(gate, sd):
    """The source and drain polygons that share an edge with the gate."""
    edges = db.Region(gate).edges()
    touching = sd.interacting(db.Region(gate)).each()
    return [piece for piece in touching if not (edges & db.Region(piece).edges()).is_empty()]


def judge(path):
    layout, top = read_gds(path)
    labels = top_labels(layout, top)
    names = {text for text, _, _ in labels}
    kinds = [kind for kind, pair in KINDS.items() if set(pair) <= names]
    if not kinds:
        raise CentroidError(f"{path} has no pair (labels ga and gb) and no mirror (labels ref and out)")

    dbu = layout.dbu
    nets = Nets(layout, top)
    ports = label_nets(labels, nets, [name for kind in kinds for name in KINDS[kind]], path)
    gates = (flat_region(layout, top, "poly") & flat_region(layout, top, "diff")).merged()
    sd = flat_region(layout, top, "diff") - flat_region(layout, top, "poly")
    halves = {name: Half(name) for kind in kinds for name in KINDS[kind]}

    # classify every gate
    for gate in gates.each():
        roles = []
        if "pair" in kinds:
            net = nets.of("poly", gate)
            roles += [name for name in KINDS["pair"] if net in ports[name]]
        if "mirror" in kinds:
            side_nets = {nets.of("sd", piece) for piece in sides(gate, sd)}
            roles += [name for name in KINDS["mirror"] if side_nets & ports[name]]
        if len(roles) > 1:
            place = where(gate.bbox().center(), dbu)
            raise CentroidError(f"{path}: the gate at {place} is on both {' and '.join(roles)}, so its half cannot be told")
        if roles:
            halves[roles[0]].add(*gate_moments(gate))

    return [compare(path, kind, [halves[name] for name in KINDS[kind]], dbu) for kind in kinds]


def compare(path, kind, halves, dbu):
    for half in halves:
        if not half.fingers:
            raise CentroidError(f"{path}: the {kind} has no gate on {half.name}")

    # Equal halves for the pair, a whole multiple for the mirror. Anything else is a different cell.
    first, second = halves
    ratio = 1 if kind == "pair" else round(second.area2 / first.area2)
    expected = first.area2 * ratio
    if ratio < 1 or abs(second.area2 - expected) > AREA_TOLERANCE * max(second.area2, expected):
        areas = f"{first.name} {first.area_um2(dbu):.6g} um2, {second.name} {second.area_um2(dbu):.6g} um2"
        wanted = "equal" if kind == "pair" else "a whole multiple"
        raise CentroidError(f"{path}: the {kind}'s gate areas are not {wanted} within {AREA_TOLERANCE:.0%} ({areas})")

    (x0, y0), (x1, y1) = (half.centroid_nm(dbu) for half in halves)
    return Result(str(path), kind, tuple(halves), math.hypot(x1 - x0, y1 - y0), dbu, None if kind == "pair" else ratio)


# ----------------------------------------------------------------------------
# REPORT


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python -m crumbcap.checks.centroid A.gds [B.gds ...]", file=sys.stderr)
        return 2
    lines = []
    worst = 0.0
    ok = True
    try:
        for path in argv:
            for result in judge(path):
                lines.append(result.line())
                worst = max(worst, result.offset_nm)
                ok = ok and result.ok
    except CentroidError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 2
    lines.append(f"centroid_offset_nm = {worst:.3f}")
    lines.append(f"centroid_ok = {int(ok)}")
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
