import math
import re
from dataclasses import dataclass
from pathlib import Path

import hdl21 as h
import klayout.db as db

from crumbcap import tech
from crumbcap.netlist import spice_text
from crumbcap.prims.draw import Drawing, cut_centres, snap

KINDS = {
    # tap implant, the ring's net, well and marker
    "psub": ("psdm", "vss", ()),
    "nwell": ("nsdm", "vdd", ("nwell", "hvi")),
}

# The least space from the contents' box to the tap. A p+ tap keeps difftap.20 from an HV nwell at the contents'
# edge, which also keeps MV p+ diffusion in that well 0.76 um away. An n+ ring's own HV nwell keeps nwell.8 from
# an HV nwell of another net at the contents' edge.
LEAST_SPACE = {
    "psub": max(tech.HV_NWELL_PTAP_SPACE, tech.PTAP_NWELL_SPACE, tech.MET1_SPACE),
    "nwell": tech.HV_NWELL_SPACE + tech.HV_NWELL_ENCLOSURE,
}
DEFAULT_SPACE = {"psub": 1.0, "nwell": 2.5}

LI_WIDTH = tech.LICON.size  # li on the centre line
JOIN_WIDTH = 0.5  # met1 from the ring to the contents' net of its name
JOIN_OVERLAP = 0.1  # of that strap over the ring's met1
LABELS = ["met1", "met2", "met3", "met4"]


@dataclass(frozen=True)
class GuardRingParams:
    kind: str = "psub"  # "psub" or "nwell"
    contents: object = None  # a generator with .cell(layout) and .module(), or GdsContents
    space: float | None = None  # um from the contents' box to the tap; None takes the kind's default
    width: float = tech.RING_TAP_WIDTH  # tap, li cuts and met1, um
    name: str = ""  # top cell and module; the contents' name and the kind when empty


class GuardRing:
    """A closed tap ring contacted to met1 around the contents, in a new top cell. The ring is a child cell of its
    own, named with tech.RING_CELL_SUFFIX, which the ring check looks for. Its net is vss for psub and vdd for
    nwell. Where the contents have a port of that name the ring joins it on met1, at the labelled line nearest the
    ring; otherwise the net becomes a new port."""

    def __init__(self, params: GuardRingParams):
        _check(params)
        self.params = params
        self.implant, self.net, self.wells = KINDS[params.kind]
        self.space = DEFAULT_SPACE[params.kind] if params.space is None else params.space
        self.name = params.name or f"{_contents_name(params.contents)}_{params.kind}"
        self.outline = None  # the tap's outer edge, set by cell()
        self.join = None  # the side of the contents that the join strap leaves from, set by cell()

    def ports(self):
        inner = _port_names(self.params.contents.module())
        return inner if self.net in inner else inner + [self.net]

    # SCHEMATIC
    def module(self):
        """The contents and no device: a tap ring is a wire to the substrate or its well."""
        inner = self.params.contents.module()
        module = h.Module(name=self.name)
        for port in self.ports():
            module.add(h.Inout(name=port))
        conns = {port: module.get(port) for port in _port_names(inner)}
        module.add(inner(**conns), name="contents")
        return module

    def spice(self, generator):
        """The netlist of the new cell, with the subcircuits of contents read from a file ahead of it."""
        text = spice_text(self.module(), generator)
        body = getattr(self.params.contents, "spice_body", None)
        if body is None:
            return text
        header, rest = text.split("\n", 1)
        return "\n".join([header, f"* contents, as read from {self.params.contents.netlist}", body().rstrip("\n"), "", rest])

    # LAYOUT
    def cell(self, layout):
        p = self.params
        inner = p.contents.cell(layout)
        if layout.cell(self.name) is not None:
            raise ValueError(f"the contents already hold a cell named {self.name}")
        box = inner.bbox()
        if box.empty():
            raise ValueError(f"the contents {inner.name} are empty")
        dbu = layout.dbu
        contents = (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
        hole = (_floor(contents[0] - self.space), _floor(contents[1] - self.space),
                _ceil(contents[2] + self.space), _ceil(contents[3] + self.space))
        width = p.width
        self.outline = (hole[0] - width, hole[1] - width, hole[2] + width, hole[3] + width)

        top = Drawing(layout, self.name)
        ring = Drawing(layout, self.name + tech.RING_CELL_SUFFIX)
        self._draw_ring(ring, hole)
        top.cell.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
        top.cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
        self._copy_labels(layout, inner, top)
        if self.net in _port_names(p.contents.module()):
            self.join = self._join(layout, inner, top, hole)
        x0, y0, x1, y1 = self.outline
        top.label("met1", x0 + width / 2, (y0 + y1) / 2, self.net)
        top.raw_box("prbndry", top.cell.bbox())
        return top.cell

    def _draw_ring(self, ring, hole):
        width = self.params.width
        for layer in ("tap", "met1"):
            _frame(ring, layer, self.outline, hole)
        _frame(ring, self.implant, _grow(self.outline, tech.IMPLANT_ENCLOSURE), _grow(hole, -tech.IMPLANT_ENCLOSURE))
        for layer in self.wells:
            _frame(ring, layer, _grow(self.outline, tech.HV_NWELL_ENCLOSURE), _grow(hole, -tech.HV_NWELL_ENCLOSURE))

        # li on the centre line, and cuts along it
        centre = _grow(self.outline, -width / 2)
        _frame(ring, "li", _grow(centre, LI_WIDTH / 2), _grow(centre, -LI_WIDTH / 2))
        for rule, layer, end in ((tech.LICON, "licon", tech.LICON.enc_above_end), (tech.MCON, "mcon", 0.0)):
            half = rule.size / 2
            for cx, cy in side_cuts(centre, rule, end):
                ring.box(layer, cx - half, cy - half, cx + half, cy + half)

    def _copy_labels(self, layout, inner, top):
        for name in LABELS:
            index = layout.layer(*tech.LAYERS[f"{name}_label"])
            for shape in inner.shapes(index).each():
                if shape.is_text():
                    top.cell.shapes(top.layer(f"{name}_label")).insert(shape.text)

    def _join(self, layout, inner, top, hole):
        """A met1 strap from the labelled line of the ring's net in the contents, straight out to the ring, on the
        shortest way that passes no other met1 of the contents."""
        met1 = db.Region(inner.begin_shapes_rec(layout.layer(*tech.LAYERS["met1"]))).merged()
        index = layout.layer(*tech.LAYERS["met1_label"])
        points = [shape.text.trans.disp for shape in inner.shapes(index).each()
                  if shape.is_text() and shape.text.string == self.net]
        if not points:
            raise ValueError(f"the contents have a {self.net} port but no {self.net} label on met1 to join")
        dbu = layout.dbu
        candidates = []
        for point in points:
            own = met1.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            others = met1 - own
            x, y = point.x * dbu, point.y * dbu
            half = JOIN_WIDTH / 2
            ways = {
                "west": (hole[0] - JOIN_OVERLAP, y - half, x, y + half),
                "east": (x, y - half, hole[2] + JOIN_OVERLAP, y + half),
                "south": (x - half, hole[1] - JOIN_OVERLAP, x + half, y),
                "north": (x - half, y, x + half, hole[3] + JOIN_OVERLAP),
            }
            for way, strap in ways.items():
                box = db.Box(*(top.dbu(snap(value)) for value in strap))
                clearance = top.dbu(tech.MET1_SPACE)
                if not others.interacting(db.Region(box.enlarged(clearance, clearance))).is_empty():
                    continue
                length = box.width() if way in ("west", "east") else box.height()
                candidates.append((length, way, strap))
        if not candidates:
            raise ValueError(f"no straight met1 way from the contents' {self.net} to the ring passes clear of other nets")
        _, way, strap = min(candidates)
        top.box("met1", *strap)
        return way


def side_cuts(centre, rule, end):
    """Cut centres along the ring's centre line. The lower and upper sides run corner to corner, their outer cuts
    end um inside the li's ends, and the left and right sides fill between them a cut space clear."""
    x0, y0, x1, y1 = centre
    half = rule.size / 2
    pitch = rule.size + rule.space
    cuts = []
    for y in (y0, y1):
        cuts += [(x, y) for x in cut_centres(x0 - LI_WIDTH / 2 + end, x1 + LI_WIDTH / 2 - end, rule.size, pitch)]
    low, high = y0 + half + rule.space, y1 - half - rule.space
    if high - low >= rule.size:
        for x in (x0, x1):
            cuts += [(x, y) for y in cut_centres(low, high, rule.size, pitch)]
    return cuts


# ----------------------------------------------------------------------------
# CONTENTS FROM A FILE


@dataclass(frozen=True)
class GdsContents:
    """A laid-out cell read from a GDS file, with its subcircuit from the SPICE netlist beside it."""

    gds: Path
    netlist: Path

    def top_name(self):
        layout = db.Layout()
        self._read(layout)
        return self._top(layout).name

    def cell(self, layout):
        if layout.cells():
            raise ValueError("the contents must be read into an empty layout")
        self._read(layout)
        return self._top(layout)

    def module(self):
        name, ports = self._subckt()
        return h.ExternalModule(name=name, port_list=[h.Inout(name=port) for port in ports])()

    def spice_body(self):
        return self.netlist.read_text()

    def _read(self, layout):
        path = Path(self.gds)
        if not path.is_file():
            raise ValueError(f"{path} not found")
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise ValueError(f"{path} does not read as a layout: {str(error).splitlines()[0]}") from error

    def _top(self, layout):
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise ValueError(f"{self.gds} has {len(tops)} top cells, not one")
        return tops[0]

    def _subckt(self):
        name = self.top_name()
        path = Path(self.netlist)
        try:
            lines = path.read_text().splitlines()
        except (OSError, UnicodeDecodeError) as error:
            raise ValueError(f"cannot read the netlist {path}: {getattr(error, 'strerror', None) or error}") from error
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
                ports = words[2:]
                for more in lines[index + 1:]:
                    if not more.startswith("+"):
                        break
                    ports += more[1:].split()
                ports = [port for port in ports if "=" not in port]
                if not ports:
                    raise ValueError(f"the subcircuit {name} in {path} has no ports")
                return name, ports
        raise ValueError(f"{path} holds no subcircuit {name}, the top cell of {self.gds}")


# ----------------------------------------------------------------------------
# HELPERS


def _port_names(module):
    """Ports of a module, or of an external module called with its parameters."""
    if isinstance(module, h.Module):
        return list(module.ports)
    return [port.name for port in module.module.port_list]


def _contents_name(contents):
    if isinstance(contents, GdsContents):
        return contents.top_name()
    return getattr(contents, "name", None) or contents.params.name


def _frame(drawing, layer, outer, hole):
    """A rectangular ring of four boxes: the lower and upper ones run the full width."""
    x0, y0, x1, y1 = outer
    u0, v0, u1, v1 = hole
    drawing.box(layer, x0, y0, x1, v0)
    drawing.box(layer, x0, v1, x1, y1)
    drawing.box(layer, x0, v0, u0, v1)
    drawing.box(layer, u1, v0, x1, v1)


def _grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def _floor(value):
    return snap(math.floor(value / tech.GRID + 1e-6) * tech.GRID)


def _ceil(value):
    return snap(math.ceil(value / tech.GRID - 1e-6) * tech.GRID)


def _check(params):
    if params.kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, not {params.kind!r}")
    if params.contents is None or not hasattr(params.contents, "cell") or not hasattr(params.contents, "module"):
        raise ValueError("the contents must be a generator with .cell(layout) and .module(), or GdsContents")
    if params.width < tech.RING_TAP_WIDTH - 1e-9:
        raise ValueError(f"ring width {params.width} um is below {tech.RING_TAP_WIDTH} um, a licon with licon.7 on both sides")
    space = DEFAULT_SPACE[params.kind] if params.space is None else params.space
    least = LEAST_SPACE[params.kind]
    if space < least - 1e-9:
        raise ValueError(f"space {space} um to the contents is below the least {least:.2f} um for a {params.kind} ring")
    for label, value in (("width", params.width), ("space", space)):
        if abs(snap(value) - value) > 1e-9:
            raise ValueError(f"{label} {value} um is off the {tech.GRID} um grid")
    if params.name and not re.fullmatch(r"[A-Za-z_]\w*", params.name):
        raise ValueError(f"{params.name} is not a legal cell name")
