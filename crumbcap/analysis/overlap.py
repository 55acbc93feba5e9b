import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from crumbcap import kit, tech

DEFAULT_VARIANT = "()"  # the extraction style that signoff's Magic runs

# Magic spreads a side-overlap coefficient over the distance d beyond an edge as (2/pi) atan(k d), with k the area
# coefficient of the same pair over 50 aF/um. The form and the constant were read off Magic's extraction of square
# probes, met4 over met3 and met2 over met1, at margins of 0.1 to 10 um (doc/unit_array.md); the tech file does not
# hold them.
FRINGE_SCALE_AF_UM = 50.0

STATEMENTS = {
    "area_af_um2": "defaultoverlap allm4 metal4 allm3 metal3",
    "edge_af_um": "defaultsideoverlap allm4 metal4 allm3 metal3",
    "lower_edge_af_um": "defaultsideoverlap allm3 metal3 allm4 metal4",
    "halo_um": "sidehalo",
}

LAYERS = ["met1", "via1", "met2", "via2", "met3", "via3", "met4", "capm"]
LABELS = ["met1", "met2", "met3", "met4"]


class OverlapError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# MAGIC'S COEFFICIENTS


@dataclass(frozen=True)
class Coefficients:
    area_af_um2: float  # met4 over met3
    edge_af_um: float  # a met4 edge, to the met3 beyond it
    lower_edge_af_um: float  # a met3 edge, to the met4 beyond it
    halo_um: float

    def fraction(self, distance_um):
        """Share of a side-overlap coefficient that Magic gives to the lower layer from the edge out to distance_um."""
        distance = min(max(distance_um, 0.0), self.halo_um)
        return 2 / math.pi * math.atan(distance * self.area_af_um2 / FRINGE_SCALE_AF_UM)


def read_coefficients(path=None):
    """The met4 over met3 terms of the default variant of the ngspice extraction style."""
    path = Path(path or kit.magic_tech())
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise OverlapError(f"cannot read {path}: {error.strerror or error}") from error
    found = {name: [] for name in STATEMENTS}
    section = style = None
    variants = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) == 1 and words[0] in ("extract", "end"):
            section = words[0]
            style = None
            continue
        if section != "extract":
            continue
        if words[0] == "style":
            style = words[1] if len(words) > 1 else None
            variants = None
            continue
        if style != "ngspice":
            continue
        if words[0] == "variants":
            variants = None if words[1:] == ["*"] else set(" ".join(words[1:]).replace(" ", "").split(","))
            continue
        if variants is not None and DEFAULT_VARIANT not in variants:
            continue
        for name, statement in STATEMENTS.items():
            if words[:-1] == statement.split():
                found[name].append(words[-1])
    values = {}
    for name, texts in found.items():
        if len(texts) != 1:
            raise OverlapError(f"{path} has {len(texts)} '{STATEMENTS[name]}' lines in its ngspice style, not one")
        try:
            values[name] = float(texts[0])
        except ValueError as error:
            raise OverlapError(f"{path}: {name} reads {texts[0]}") from error
        if not 0 < values[name] < 1000:
            raise OverlapError(f"{path}: {name} of {values[name]} is implausible")
    return Coefficients(**values)


# ----------------------------------------------------------------------------
# LAYOUT NETS


class LayoutNets:
    """Nets of a drawn cell from its metal, via and capm shapes and its labels. A via3 on a capm contacts the top
    plate; a via3 off it joins met4 to the met3 below."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        regions = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in LAYERS}
        labels = {name: l2n.make_text_layer(layout.layer(*tech.LAYERS[f"{name}_label"]), f"{name}_label") for name in LABELS}
        regions["via3_top"] = regions["via3"] & regions["capm"]
        regions["via3_tie"] = regions["via3"] - regions["capm"]
        l2n.register(regions["via3_top"], "via3_top")
        l2n.register(regions["via3_tie"], "via3_tie")
        for stack in (["met1", "via1", "met2", "via2", "met3", "via3_tie", "met4"], ["capm", "via3_top", "met4"]):
            for name in stack:
                l2n.connect(regions[name])
            for lower, upper in zip(stack, stack[1:]):
                l2n.connect(regions[lower], regions[upper])
        for name in LABELS:
            l2n.connect(regions[name], labels[name])
        l2n.extract_netlist()
        self.l2n, self.regions = l2n, regions

    def net_at(self, name, point):
        return self.l2n.probe_net(self.regions[name], point)

    def name_at(self, name, point):
        net = self.net_at(name, point)
        return net.expanded_name() if net else None

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.regions[name], True).merged()

    def shapes_named(self, net_name, name):
        """The shapes of one named net on one layer, as a region."""
        net = next(net for net in self.l2n.netlist().top_circuit().each_net() if net.expanded_name() == net_name)
        return self.shapes(net, name)

    def layer(self, name):
        return db.Region(db.RecursiveShapeIterator(self.layout, self.cell, self.layout.layer(*tech.LAYERS[name])))


def read_gds(path):
    """The layout of a GDS file and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise OverlapError(f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise OverlapError(f"{path} does not read as a layout: {str(error).splitlines()[0]}") from error
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise OverlapError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


# ----------------------------------------------------------------------------
# OVERLAP


@dataclass(frozen=True)
class Mim:
    box: tuple  # capm outline in um
    top: str
    bottom: str
    inside_ff: float  # what Magic counts between the top net's met4 and the plate inside the capm outline
    around_ff: float  # the same beyond the outline, over the rest of the plate

    @property
    def side_um(self):
        return round(self.box[2] - self.box[0], 6)


def _outward(edge):
    """The rotation that takes the edge's outside, left of its direction, to +y."""
    dx, dy = edge.d().x, edge.d().y
    if dx and dy:
        raise OverlapError(f"edge {edge} is not Manhattan")
    normal = (-dy, dx)
    if normal[1] > 0:
        return db.Trans.R0
    if normal[1] < 0:
        return db.Trans.R180
    return db.Trans.R90 if normal[0] > 0 else db.Trans.R270


def fringe_um(edges, target, halo_um, dbu, fraction):
    """Sum over the edges of the integral of Magic's fringe share over the parts of target beyond each edge, in
    coefficient units (um of full fringe)."""
    total = 0.0
    halo = int(round(halo_um / dbu))
    near = edges & db.Region(target.bbox().enlarged(halo, halo))
    for edge in near.each():
        rotation = _outward(edge)
        turned = edge.transformed(rotation)
        x0, x1 = sorted((turned.p1.x, turned.p2.x))
        y = turned.p1.y
        strip = db.Region(db.Box(x0, y, x1, y + halo))
        pieces = (target.transformed(rotation) & strip).decompose_trapezoids_to_region(0)
        for piece in pieces.each():
            box = piece.bbox()
            total += box.width() * dbu * (fraction((box.top - y) * dbu) - fraction((box.bottom - y) * dbu))
    return total


def plate_coupling(top_metal, plate, coefficients, dbu, outline=None):
    """What Magic's tech counts between met4 and a met3 plate, in fF: area, met4 edges over the plate beyond them, and
    plate edges under met4 beyond them. With an outline, only the plate inside it and no plate edge (the capm lies
    inside its plate)."""
    target = plate & outline if outline is not None else plate
    area = (top_metal & target).area() * dbu**2 * coefficients.area_af_um2
    edge = fringe_um(top_metal.edges(), target - top_metal, coefficients.halo_um, dbu, coefficients.fraction)
    total = area + edge * coefficients.edge_af_um
    if outline is None:
        lower = fringe_um(plate.edges(), top_metal - plate, coefficients.halo_um, dbu, coefficients.fraction)
        total += lower * coefficients.lower_edge_af_um
    return total * 1e-3


def mims(path, coefficients=None):
    """Every MIM of a GDS, with its nets and the met4 coupling that Magic adds between its plates."""
    coefficients = coefficients or read_coefficients()
    layout, cell = read_gds(path)
    nets = LayoutNets(layout, cell)
    capms = nets.layer("capm").merged()
    if capms.is_empty():
        raise OverlapError(f"{path} has no capm: there is no MIM to measure")
    dbu = layout.dbu
    found = []
    met3 = nets.layer("met3").merged()
    for polygon in capms.each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise OverlapError(f"capm at {box} is not a rectangle")
        centre = box.center()
        top_net = nets.net_at("capm", centre)
        bottom_net = nets.net_at("met3", centre)
        if top_net is None or bottom_net is None:
            raise OverlapError(f"capm at {box} has no plate on met3 or no top contact")
        top_metal = nets.shapes(top_net, "met4")
        plate = met3.interacting(db.Region(box))
        outline = db.Region(box)
        inside = plate_coupling(top_metal, plate, coefficients, dbu, outline)
        whole = plate_coupling(top_metal, plate, coefficients, dbu)
        um = tuple(round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top))
        found.append(Mim(um, top_net.expanded_name(), bottom_net.expanded_name(), inside, whole - inside))
    return found


def of_kind(found, test, what):
    """The MIMs that test picks; none is an error."""
    chosen = [mim for mim in found if test(mim)]
    if not chosen:
        raise OverlapError(f"no {what} in the layout")
    return chosen


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m crumbcap.analysis.overlap CELL.gds", file=sys.stderr)
        return 2
    try:
        found = mims(argv[0])
    except OverlapError as error:
        print(f"overlap: {error}", file=sys.stderr)
        return 1
    print(f"{'capm (um)':<36}{'top':>8}{'bottom':>10}{'inside fF':>11}{'around fF':>11}")
    for mim in found:
        box = ", ".join(f"{value:g}" for value in mim.box)
        print(f"{box:<36}{mim.top:>8}{mim.bottom:>10}{mim.inside_ff:>11.4f}{mim.around_ff:>11.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
