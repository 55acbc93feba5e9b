import math
from dataclasses import dataclass, field

import klayout.db as db

from crumbcap import tech
from crumbcap.dac.rows import BUS_WIDTH, TRACK_PITCH, TRACK_WIDTH, RowLayout
from crumbcap.dac.sw3 import CHANNEL_TRACKS, GATE_NETS
from crumbcap.prims.draw import VIA1_PAD, VIA2_PAD, Drawing, snap
from crumbcap.prims.guardring import GuardRing, GuardRingParams
from crumbcap.prims.mim import TRIM_RAIL_WIDTH
from crumbcap.prims.mimarray import BUS_WIDTH as ARRAY_BUS_WIDTH, RISER_WIDTH

# FLOORPLAN (um)
SPINE = 3.0  # rows end this far from the block's axis; the supply straps run between them
RING_SPACE = 1.0  # array to its psub ring
TRIM_GAP = 2.0  # ring to the trim capacitors' cell, room for the trim nodes' met2
CHANNEL_MARGIN = 0.9  # channel edge to the nearest track centre
NODE_CLEAR = 0.45  # the trim cell's edge to the first trim node's met2
NODE_PITCH = 0.5  # trim nodes' met2, centre to centre
CAPM_CLEAR = tech.CAPM_UNRELATED_MET3_SPACE + 0.2  # a trim capacitor to the nearest channel track

# WIRES
VERTICAL = tech.VIA3.size + 2 * tech.VIA3.enc_above  # met4 from a cell's track to a channel
DROP = 0.3  # met2 from a bottom-plate bus to its channel
TOP_WIDTH = RISER_WIDTH  # met4 of x and y outside the array, as wide as the array's risers
STRAP = 0.8  # spine straps
PIN_LENGTH = 5.0  # least track of a shared logic pin
VIA3_END = tech.VIA3.size / 2 + tech.VIA3.enc_below_end + 0.01  # via3 centre to the end of a met3 track
VIA3_PAD = tech.VIA3.size + 2 * tech.VIA3.enc_above

# SPINE STRAPS: net, layer, centre x
STRAPS = (("vss", "met2", -2.2), ("vdd", "met2", 2.2), ("vrefp", "met4", -2.2), ("vcm", "met4", 0.0),
          ("vrefn", "met4", 2.2))
UP, DOWN = math.inf, -math.inf
SHIFTS = tuple(round(0.35 * step, 2) for step in range(30))  # um, the shared halves from the spine
RELAX_PASSES = 3
STAGGERS = (0.0, 0.35, 0.7, 1.05, 1.4, 1.75, 2.1)  # um a row


class LayoutError(ValueError):
    pass


# ----------------------------------------------------------------------------
# OCCUPANCY


class Occupancy:
    """Boxes of one layer with their nets. Every box keeps its space from a new wire, of its own net too, since two
    pieces of one net that do not touch must keep the layer's space as well."""

    def __init__(self, space):
        self.space = space
        self.boxes = []

    def add(self, box, net):
        self.boxes.append((box, net))
        return len(self.boxes) - 1

    def remove(self, index):
        self.boxes[index] = ((0.0, 0.0, 0.0, 0.0), "")  # a point no wire keeps its space from

    def choose(self, low, high, y0, y1, width, net, target=None):
        """Centre x in [low, high] of a vertical of this width over y0 to y1 that keeps its space to every other
        net, nearest to target (the least free x without one), or None."""
        half = width / 2
        blocked = []
        for (bx0, by0, bx1, by1), other in self.boxes:
            if other == "":
                continue
            if by1 + self.space <= y0 or by0 - self.space >= y1:
                continue
            blocked.append((bx0 - self.space - half, bx1 + self.space + half))
        blocked.sort()
        free, start = [], low
        for left, right in blocked:
            if right <= start:
                continue
            if left > start:
                free.append((start, min(left, high)))
            start = max(start, right)
            if start > high:
                break
        if start <= high:
            free.append((start, high))
        best = None
        for left, right in free:
            left, right = _up(left), _down(right)
            if left > right + 1e-9:
                continue
            x = left if target is None else min(max(_near(target), left), right)
            if best is None or (target is not None and abs(x - target) < abs(best - target)):
                best = x
            if target is None:
                break
        return best


def _up(value):
    return snap(math.ceil(value / tech.GRID - 1e-6) * tech.GRID)


def _down(value):
    return snap(math.floor(value / tech.GRID + 1e-6) * tech.GRID)


def _near(value):
    return snap(round(value / tech.GRID) * tech.GRID)


# ----------------------------------------------------------------------------
# CHANNEL


@dataclass
class Pin:
    net: str
    x: float
    side: str  # "top" or "bottom": where the wire comes from


@dataclass
class Channel:
    """Horizontal met3 tracks between two rows of pins; each net takes one track from its leftmost to its
    rightmost pin, placed by the left-edge rule. Pins of different nets never share an x, so the verticals
    never cross."""

    pins: list = field(default_factory=list)

    def add(self, net, x, side):
        self.pins.append(Pin(net, x, side))

    def assign(self):
        spans = {}
        for pin in self.pins:
            low, high = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(low, pin.x), max(high, pin.x))
        ends, self.tracks, self.spans = [], {}, {}
        for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
            left, right = snap(low - VIA3_END), snap(high + VIA3_END)
            if right - left < 1.0:
                grow = (1.0 - (right - left)) / 2
                left, right = snap(left - grow), snap(right + grow)
            for index, end in enumerate(ends):
                if end + tech.MET3_SPACE <= left + 1e-9:
                    break
            else:
                index = len(ends)
                ends.append(-math.inf)
            ends[index] = right
            self.tracks[net] = index
            self.spans[net] = (left, right)
        self.count = len(ends)
        return self.count

    def height(self):
        return snap(2 * CHANNEL_MARGIN + max(0, self.count - 1) * TRACK_PITCH)

    def track_y(self, net, top):
        return snap(top - CHANNEL_MARGIN - self.tracks[net] * TRACK_PITCH)


# ----------------------------------------------------------------------------
# DRAWING WITH A MIRROR


class Canvas:
    """The top cell, drawn in a side's own coordinates: the n side is the p side mirrored about x = 0."""

    def __init__(self, drawing, mirror=False):
        self.drawing = drawing
        self.mirror = mirror

    def x(self, value):
        return -value if self.mirror else value

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, self.x(x0), y0, self.x(x1), y1)

    def via(self, layer, x, y):
        self.drawing.via(layer, self.x(x), y)

    def label(self, layer, x, y, text):
        self.drawing.label(layer, self.x(x), y, text)

    def place(self, cell, x, y, rotation=0):
        """Places cell with its origin at (x, y) of this side, turned by rotation degrees first."""
        dbu = self.drawing.layout.dbu
        turn = {0: db.Trans.R0, 90: db.Trans.R90, 270: db.Trans.R270}[rotation]
        trans = db.Trans(turn)
        if self.mirror:
            trans = db.Trans.M90 * trans
        trans = db.Trans(int(round(self.x(x) / dbu)), int(round(y / dbu))) * trans
        self.drawing.cell.insert(db.CellInstArray(cell.cell_index(), trans))


def vertical(canvas, layer, x, y0, y1, width):
    y0, y1 = sorted((y0, y1))
    canvas.box(layer, x - width / 2, y0, x + width / 2, y1)


# ----------------------------------------------------------------------------
# CELLS FROM LOGIC BUILDERS


def inline(builder, prefix, conns):
    """The device rows of one logic cell, with its ports on the block's nets and its inner nets named apart."""
    _, ports, rows = builder
    rename = {port: conns.get(port, port) for port in ports}

    def net(name):
        return rename.get(name, f"{prefix}_{name}")

    return [(f"{prefix}_{device}", kind, net(drain), net(gate), net(source), bulk, width, length)
            for device, kind, drain, gate, source, bulk, width, length in rows]


def nets_of(devices):
    found = set()
    for _, _, drain, gate, source, *_ in devices:
        found.update((drain, gate, source))
    return found - {"vdd", "vss", "vcm", "vrefp", "vrefn"}


def tree_sides(devices, sides):
    """Each device's side: the sides of every input of its gate (all devices of one name but the last part),
    following the gates before it, in order. A gate fed from both sides, or from neither, gets both."""
    gates = {}
    for device in devices:
        gates.setdefault(device[0].rsplit("_", 1)[0], []).append(device)
    reach = {net: set(marks) for net, marks in sides.items()}
    found = {}
    for gate, members in gates.items():
        outputs = {device[2] for device in members}
        inputs = {device[3] for device in members}
        mark = set().union(*(reach.get(net, set()) for net in inputs - outputs))
        for device in members:
            found[device[0]] = mark
        for net in outputs:
            reach.setdefault(net, set()).update(mark)
    return [found[device[0]] for device in devices]


# ----------------------------------------------------------------------------
# THE BLOCK


class DacLayout:
    def __init__(self, dac):
        self.dac = dac
        self.p = dac.params
        self.bits = dac.bits()

    # ROWS OF SWITCH CELLS
    def rows(self):
        """sw3 rows from the top: the bits of 1 Cu (main and sub), then of 2, 4 and 8 Cu, then 16 Cu."""
        by_units = {}
        for bit, _, units in self.bits:
            by_units.setdefault(units, []).append(bit)
        return [sorted(by_units[units]) for units in sorted(by_units)]

    def units_of(self, bit):
        return next(units for b, _, units in self.bits if b == bit)

    # SIDE LOGIC: the X hold under X's riser, the trim switches and the Y reset under Y's
    def side_devices(self, side):
        dac = self.dac
        hold = inline(dac.xhold(), f"xhold_{side}", {"x": f"x{side}"})
        # the hold gate first, so its x track starts at the cell's outer end, under the riser
        outer = [row for row in hold if "_hold_" in row[0]] + [row for row in hold if "_hold_" not in row[0]]
        inner = []
        for bit in range(self.p.trim_bits):
            inner += inline(dac.trimswitch(), f"trimsw{side}_{bit}",
                            {"t": f"trim_{bit}", "node": f"t{side}_{bit}", "y": f"y{side}"})
        inner += inline(dac.yreset(), f"reset_{side}", {"y": f"y{side}"})
        return outer, inner

    # SHARED LOGIC: timer, enable gates and the last levels of the ready and release trees, in two halves about
    # the axis; each side's first levels of the trees stand beside its 16 Cu cell
    def shared_devices(self):
        dac = self.dac
        engates = {bit: inline(dac.engate(), f"gate_{bit}", {"en": f"en_{bit}", "eng": f"eng_{bit}"})
                   for bit, _, _ in self.bits}
        timer = inline(dac.timer(), "timer", {})
        s0 = {f"s0_{index}": f"s0{side}_{bit}" for index, (side, bit) in enumerate(self.cell_order())}
        ref = {f"ref_dl_{index}": f"ref{side}_{bit}" for index, (side, bit) in enumerate(self.cell_order())}
        ready = inline(dac.ready(), "ready", {**s0, "ok": "smp_ok"})
        release = inline(dac.release(), "release", ref)
        marks = {f"s0{side}_{bit}": {side} for side, bit in self.cell_order()}
        marks.update({f"ref{side}_{bit}": {side} for side, bit in self.cell_order()})

        def split(devices):
            parts = {"p": [], "n": [], "both": []}
            for device, mark in zip(devices, tree_sides(devices, marks)):
                parts[next(iter(mark)) if len(mark) == 1 else "both"].append(device)
            return parts

        ready_parts, release_parts = split(ready), split(release)
        trees = {side: release_parts[side] + ready_parts[side] for side in ("p", "n")}
        order = [bit for bit, _, _ in self.bits]
        half = (len(order) + 1) // 2
        left = timer + [d for bit in order[:half] for d in engates[bit]]
        right = [d for bit in order[half:] for d in engates[bit]] + ready_parts["both"] + release_parts["both"]
        return left, right, trees

    def cell_order(self):
        return [(side, bit) for side in ("p", "n") for bit, _, _ in self.bits]

    # DRAW
    def cell(self, layout):
        return self.draw(layout)

    def draw(self, layout):
        top = Drawing(layout, self.p.name)
        self.top = top
        self.layout = layout
        self.labels = []  # (layer, x, y, text) in block coordinates
        self._cells(layout)
        self._plan_sides()
        self._plan_control()
        self._place_vertical()
        for side in ("p", "n"):
            self._draw_side(side)
        self._draw_spine()
        self._draw_control()
        for layer, x, y, text in self.labels:
            top.label(layer, x, y, text)
        top.raw_box("prbndry", top.cell.bbox())
        return top.cell

    def _cells(self, layout):
        p = self.p
        self.ring = GuardRing(GuardRingParams("psub", self.dac.array, space=RING_SPACE, name=f"{p.name}_array_psub"))
        self.ring_cell = self.ring.cell(layout)
        self.trim_cell = self.dac.trim.cell(layout)
        self.sw3 = {}
        for side in ("p", "n"):
            for bit, _, units in self.bits:
                key = (units, side)
                if key not in self.sw3:
                    plan = self.dac.sw3(units, side).row_layout()
                    self.sw3[key] = (plan, plan.draw(layout))

        left, right, trees = self.shared_devices()
        outside = set()
        for side in ("p", "n"):
            for devices in self.side_devices(side):
                outside |= nets_of(devices)
        outside |= {f"{kind}{side}_{bit}" for kind in ("s0", "ref") for side, bit in self.cell_order()}
        outside |= {f"eng_{bit}" for bit, _, _ in self.bits} | {"hold", "smp", "smp_ok", "late", "ok_b"}
        outside |= {f"en_{bit}" for bit, _, _ in self.bits}
        tree_nets = nets_of(trees["p"]) | nets_of(trees["n"])
        shared_nets = nets_of(left) | nets_of(right)

        def external(devices):
            return nets_of(devices) & (shared_nets | outside)

        # each side's release levels stand beside its 16 Cu cell, its ready levels in the side logic row
        self.trees = {}
        self.side_logic = {}
        for side in ("p", "n"):
            release = [row for row in trees[side] if row[0].startswith("release")]
            ready = [row for row in trees[side] if row[0].startswith("ready")]
            plan = RowLayout(f"{p.name}_release{side}", release, external(release), tracks=CHANNEL_TRACKS, riser=False,
                             pin_length=PIN_LENGTH)
            self.trees[side] = (plan, plan.draw(layout))
            outer, inner = self.side_devices(side)
            parts = [(outer, nets_of(outer), "outer"), (inner, nets_of(inner), "inner"), (ready, external(ready), "ready")]
            probes = [RowLayout("probe", devices, names, pin_length=PIN_LENGTH) for devices, names, _ in parts]
            for probe in probes:
                probe.draw(db.Layout())
            tracks = max(probe.tracks_used() for probe in probes)
            cells = []
            for devices, names, where in parts:
                plan = RowLayout(f"{p.name}_{where}{side}", devices, names, tracks=tracks, pin_length=PIN_LENGTH)
                cells.append((plan, plan.draw(layout)))
            self.side_logic[side] = cells

        halves = []
        for devices, other in ((left, right), (right, left)):
            halves.append((devices, (nets_of(devices) & (nets_of(other) | outside | tree_nets))))
        plans = [RowLayout("probe", devices, names, riser=False, pin_length=PIN_LENGTH) for devices, names in halves]
        for plan in plans:
            plan.draw(db.Layout())
        tracks = max(plan.tracks_used() for plan in plans)
        self.shared = []
        for (devices, names), name in zip(halves, ("left", "right")):
            plan = RowLayout(f"{p.name}_logic_{name}", devices, names, tracks=tracks, riser=False, pin_length=PIN_LENGTH)
            self.shared.append((plan, plan.draw(layout)))

    # PLAN: ONE SIDE, IN ITS OWN COORDINATES (x < 0, the side logic row's bottom at y = 0)
    def _plan_sides(self):
        """Rows of like cells would put their pins one above the other, so each row steps in from the spine by
        a multiple of a stagger; the first stagger on which both sides route is kept."""
        failure = None
        for stagger in STAGGERS:
            self.stagger = [snap(index * stagger) for index in range(len(self.rows()))]
            try:
                self.sides = {side: self._plan_side(side) for side in ("p", "n")}
                break
            except LayoutError as error:
                failure = error
        else:
            raise failure
        heights = [plan["bp"].assign() for plan in self.sides.values()]
        self.bp_tracks = max(heights)

    def _plan_side(self, side):
        plan = {"met4": Occupancy(tech.MET4_SPACE), "met2": Occupancy(tech.MET2_SPACE), "bp": Channel(),
                "control": [], "cells": [], "up": []}
        met4 = plan["met4"]

        # side logic row and the sw3 rows under it, against the spine
        (outer, outer_cell), (inner, inner_cell), (ready, ready_cell) = self.side_logic[side]
        inner_x = snap(-SPINE - inner.width)
        plan["inner"] = (inner, inner_cell, inner_x)
        self._riser(met4, inner, inner_x, 0.0)
        height = None
        self.row_bottoms = []
        y = 0.0
        rows = self.rows()
        for index, (row, stagger) in enumerate(zip(rows, self.stagger)):
            right = -SPINE - stagger
            entries = [self.sw3[(self.units_of(bit), side)] + (bit,) for bit in row]
            if index == len(rows) - 1:
                entries.insert(0, self.trees[side] + (None,))
            for sw3, cell, bit in reversed(entries):
                height = sw3.height
                x = snap(right - sw3.width)
                plan["cells"].append((cell, x, snap(y - height), sw3, bit))
                self._riser(met4, sw3, x, snap(y - height))
                right = x
            y = snap(y - height)
            self.row_bottoms.append(y)

        # y lands on the inner cell as far in as the trim capacitors beside the ring allow
        risers = self._array_risers()
        outline = self.ring.outline
        trim_box = self.trim_cell.dbbox()
        y_riser = risers["y"][0]
        # y's x to the trim cell's right edge, once turned: ring, gap, trim cell
        reach = (outline[2] - y_riser) + TRIM_GAP + (trim_box.top - trim_box.bottom)
        pins = inner.pins()
        left, right, track = pins[f"y{side}"]
        high = min(inner_x + right - VIA3_END, -SPINE - 0.5 - reach)
        y_x = met4.choose(inner_x + left + VIA3_END, high, track, UP, TOP_WIDTH, f"y{side}", target=high)
        if y_x is None:
            raise LayoutError(f"y{side} finds no place on the inner cell's y track clear of the spine")
        met4.add((y_x - TOP_WIDTH / 2, track, y_x + TOP_WIDTH / 2, UP), f"y{side}")
        plan["y_line"] = (y_x, track)
        ring_x = snap(y_x - y_riser)
        plan["ring_x"] = ring_x
        trim_x = snap(ring_x + outline[2] + TRIM_GAP - trim_box.bottom)
        plan["trim_x"] = trim_x
        plan["trim_rail"] = snap(trim_x + self._trim_rail())

        # x comes straight down its riser onto the outer cell's x track
        x_riser = snap(ring_x + risers["x"][0])
        left, right, track = outer.pins()[f"x{side}"]
        outer_x = snap(x_riser - left - VIA3_END - 0.2)
        if outer_x + outer.width > inner_x - 1.0:
            raise LayoutError("the outer and inner cells of the side logic overlap")
        plan["outer"] = (outer, outer_cell, outer_x)
        self._riser(met4, outer, outer_x, 0.0)
        ready_x = snap((outer_x + outer.width + inner_x - ready.width) / 2)
        if ready_x < outer_x + outer.width or ready_x + ready.width > inner_x:
            raise LayoutError("the ready levels do not fit between the outer and inner cells")
        plan["ready"] = (ready, ready_cell, ready_x)
        met4.add((x_riser - TOP_WIDTH / 2, track, x_riser + TOP_WIDTH / 2, UP), f"x{side}")
        plan["x_line"] = (x_riser, track)

        # trim nodes: met2 from each group's node, left of the trim cell, down to the channel
        requests = []
        nodes = self._trim_nodes()
        plan["trim_nodes"] = []
        for index, (node, box) in enumerate(sorted(nodes.items(), key=lambda item: -item[1][2])):
            column = snap(trim_x + trim_box.bottom - NODE_CLEAR - index * NODE_PITCH)
            bit = int(node[1:]).bit_length() - 1
            net = f"t{side}_{bit}"
            plan["trim_nodes"].append((net, column, box))
            plan["met2"].add((column - DROP / 2, DOWN, column + DROP / 2, UP), net)
            plan["bp"].add(net, column, "top")
            left, right, track = pins[net]
            requests.append((net, inner_x + left + VIA3_END, inner_x + right - VIA3_END, track, True, inner.name, column))

        # the other pins of the side logic go down to the control channel
        for cell_plan, x0, nets in ((inner, inner_x, [f"trim_{bit}" for bit in range(self.p.trim_bits)] + ["smp", "late"]),
                                    (outer, outer_x, ["smp", "ok_b"]), (ready, ready_x, list(ready.pins()))):
            cell_pins = cell_plan.pins()
            for net in nets:
                left, right, track = cell_pins[net]
                requests.append((net, x0 + left + VIA3_END, x0 + right - VIA3_END, track, False, cell_plan.name, None))

        # switch cells: bottom plate up, controls down. Taken by the right end of their range, each at the least
        # free x, which packs points with a least spacing into given ranges whenever that can be done
        for cell, x, y, sw3, bit in plan["cells"]:
            pins = sw3.pins()
            conns = {"bot": f"bot{side}_{bit}", "en": f"eng_{bit}", "d": f"d_{bit}", "s0": f"s0{side}_{bit}",
                     "ref_dl": f"ref{side}_{bit}", "hold": "hold"}
            if bit is None:
                conns = {net: net for net in pins}
            for port, net in conns.items():
                left, right, track = pins[port]
                requests.append((net, x + left + VIA3_END, x + right - VIA3_END, snap(y + track), port == "bot",
                                 sw3.name, None))
        placed = []
        for request in sorted(requests, key=lambda item: (item[2], item[1])):
            net, low, high, track, up, name, _ = request
            span = (track, UP) if up else (DOWN, track)
            found = met4.choose(low, high, *span, VERTICAL, net)
            if found is None:
                raise LayoutError(f"no room for {net} on {name}")
            index = met4.add((found - VERTICAL / 2, span[0], found + VERTICAL / 2, span[1]), net)
            placed.append([request, found, index])

        # the packing leaves the wires bunched at the left of their ranges; each moves towards its range's
        # middle, so the shared logic below finds gaps between them
        for _ in range(RELAX_PASSES):
            for entry in placed:
                (net, low, high, track, up, name, target), found, index = entry
                span = (track, UP) if up else (DOWN, track)
                met4.remove(index)
                middle = (low + high) / 2 if target is None else target
                found = met4.choose(low, high, *span, VERTICAL, net, target=middle)
                found = entry[1] if found is None else found  # its own place, which rounding can hide
                entry[1] = found
                entry[2] = met4.add((found - VERTICAL / 2, span[0], found + VERTICAL / 2, span[1]), net)
        for (net, low, high, track, up, name, _), found, _ in placed:
            if up:
                plan["bp"].add(net, found, "bottom")
                plan["up"].append((net, found, track))
            else:
                plan["control"].append((net, found, track))

        # bottom-plate buses leave the array on met2 in its column gaps
        self._array_obstacles(plan["met2"], ring_x)
        plan["drops"] = []
        targets = {net: x for net, x, _ in plan["up"]}
        for group, (bus_y, bus_left, bus_right) in self._array_buses().items():
            bit = next(b for b, g, _ in self.bits if g == group)
            net = f"bot{side}_{bit}"
            top = snap(bus_y + VIA1_PAD[1] / 2)
            x = plan["met2"].choose(ring_x + bus_left + 0.3, ring_x + bus_right - 0.3, DOWN, top, DROP, net,
                                    target=targets[net])
            if x is None:
                raise LayoutError(f"no room for the {group} bus to leave the array")
            plan["met2"].add((x - DROP / 2, DOWN, x + DROP / 2, top), net)
            plan["drops"].append((net, x, bus_y))
            plan["bp"].add(net, x, "top")
        return plan

    def _riser(self, met4, row, x, y):
        box = getattr(row, "riser_box", None)
        if box is not None:
            met4.add((x + box[0], y + box[1], x + box[2], y + box[3]), "vcm")

    # GEOMETRY READ FROM THE SUBCELLS
    def _shapes(self, cell, layer):
        index = self.layout.layer(*tech.LAYERS[layer])
        dbu = self.layout.dbu
        found = []
        for item in cell.begin_shapes_rec(index).each():
            box = item.shape().bbox().transformed(item.trans())
            found.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
        return found

    def _labels(self, cell, layer):
        index = self.layout.layer(*tech.LAYERS[f"{layer}_label"])
        dbu = self.layout.dbu
        return [(shape.text.string, shape.text.trans.disp.x * dbu, shape.text.trans.disp.y * dbu)
                for shape in cell.shapes(index).each() if shape.is_text()]

    def _array_cell(self):
        return self.layout.cell(self.dac.array.params.name)

    def _array_risers(self):
        """x and y risers of the array: (centre x, bottom, top) in the array's coordinates."""
        shapes = self._shapes(self._array_cell(), "met4")
        found = {}
        for net, x, y in self._labels(self._array_cell(), "met4"):
            for box in shapes:
                if abs(box[2] - box[0] - RISER_WIDTH) < 1e-6 and box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                    found[net] = (snap((box[0] + box[2]) / 2), box[1], box[3])
        if set(found) != {"x", "y"}:
            raise LayoutError("the array's x and y risers were not found")
        return found

    def _array_buses(self):
        """Group: (y, left, right) of its met1 bus, in the array's coordinates."""
        shapes = self._shapes(self._array_cell(), "met1")
        names = {group for _, group, _ in self.bits}
        found = {}
        for group, x, y in self._labels(self._array_cell(), "met1"):
            if group not in names:
                continue
            for box in shapes:
                if box[0] <= x <= box[2] and box[1] <= y <= box[3] and abs(box[3] - box[1] - ARRAY_BUS_WIDTH) < 1e-6:
                    found[group] = (snap(y), box[0], box[2])
        if len(found) != len(names):
            raise LayoutError("the array's bottom-plate buses were not all found")
        return found

    def _array_obstacles(self, met2, ring_x):
        for box in self._shapes(self._array_cell(), "met2"):
            # in the array's own y, as the drops are chosen
            met2.add((ring_x + box[0], box[1], ring_x + box[2], box[3]), None)

    def _trim_rail(self):
        """x of the rail's centre in the turned trim cell: its old y."""
        for box in self._shapes(self.trim_cell, "met4"):
            if abs(box[3] - box[1] - TRIM_RAIL_WIDTH) < 1e-6:
                return snap((box[1] + box[3]) / 2)
        raise LayoutError("the trim capacitors' rail was not found")

    def _trim_nodes(self):
        shapes = self._shapes(self.trim_cell, "met2")
        found = {}
        for node, x, y in self._labels(self.trim_cell, "met2"):
            for box in shapes:
                if box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                    found[node] = box
        return found

    # PLAN: CONTROL CHANNEL UNDER THE ROWS, SHARED BY BOTH SIDES
    def _plan_control(self):
        """The shared halves step away from the spine until their pins find room between the sides' wires."""
        for shift in SHIFTS:
            for other in SHIFTS:
                self.shared_x = (snap(-SPINE - shift - self.shared[0][0].width), snap(SPINE + other))
                try:
                    self._route_control()
                    return
                except LayoutError as error:
                    failure = error
        raise failure

    def _route_control(self):
        channel = Channel()
        met4 = Occupancy(tech.MET4_SPACE)
        for side, plan in self.sides.items():
            for net, x, _ in plan["control"]:
                x = -x if side == "n" else x
                channel.add(net, x, "top")
                met4.add((x - VERTICAL / 2, DOWN, x + VERTICAL / 2, UP), net)
        self.shared_pins = []
        requests = []
        users = {}
        for side, plan in self.sides.items():
            for net, _, _ in plan["control"]:
                users[net] = users.get(net, 0) + 1
        for plan, _ in self.shared:
            for net in plan.pins():
                users[net] = users.get(net, 0) + 1
        self.port_labels = []  # ports with no other pin keep their label on the shared logic's own track
        for index, (plan, _) in enumerate(self.shared):
            x0 = self.shared_x[index]
            for net, (left, right, track) in plan.pins().items():
                if users[net] == 1:
                    self.port_labels.append((net, x0 + (left + right) / 2, track))
                    continue
                requests.append((x0 + left + VIA3_END, x0 + right - VIA3_END, net, index, track))
        for low, high, net, index, track in sorted(requests, key=lambda item: (item[1], item[0])):
            x = met4.choose(low, high, DOWN, UP, VERTICAL, net)
            if x is None:
                raise LayoutError(f"no room for {net} above the shared logic")
            met4.add((x - VERTICAL / 2, DOWN, x + VERTICAL / 2, UP), net)
            self.shared_pins.append((index, net, x, track))
            channel.add(net, x, "bottom")
        channel.assign()
        self.control = channel

    # PLAN: HEIGHTS
    def _place_vertical(self):
        logic = self.side_logic["p"][1][0]
        self.logic_top = logic.height
        bp = Channel()
        bp.count = self.bp_tracks
        self.bp_bottom = logic.height
        self.bp_top = snap(logic.height + bp.height())
        outline = self.ring.outline
        self.ring_y = snap(self.bp_top + 1.0 - outline[1])
        box = self.trim_cell.dbbox()
        self.trim_y = snap(self.bp_top + CAPM_CLEAR + box.right)
        self.top_route = snap(self.ring_y + outline[3] + 0.6 + TOP_WIDTH / 2)
        self.control_top = min(self.row_bottoms)
        self.control_bottom = snap(self.control_top - self.control.height())
        self.shared_y = snap(self.control_bottom - self.shared[0][0].height)

    def bp_track_y(self, side, net):
        return self.sides[side]["bp"].track_y(net, self.bp_top)

    # DRAW: ONE SIDE
    def _draw_side(self, side):
        plan = self.sides[side]
        canvas = Canvas(self.top, mirror=side == "n")
        outline = self.ring.outline

        # cells
        for cell, x, y, *_ in plan["cells"]:
            canvas.place(cell, x, y)
        canvas.place(self.ring_cell, plan["ring_x"], self.ring_y)
        canvas.place(self.trim_cell, plan["trim_x"], self.trim_y, rotation=270)
        outer, outer_cell, outer_x = plan["outer"]
        inner, inner_cell, inner_x = plan["inner"]
        ready, ready_cell, ready_x = plan["ready"]
        canvas.place(outer_cell, outer_x, 0.0)
        canvas.place(inner_cell, inner_x, 0.0)
        canvas.place(ready_cell, ready_x, 0.0)
        self._fill(canvas, outer, outer_x + outer.width, ready_x, buses=False)
        self._fill(canvas, outer, ready_x + ready.width, inner_x, buses=False)
        # the ready levels use no bus, so the outer cell's buses run over them to the inner cell's
        self._buses(canvas, outer, outer_x + outer.width, inner_x)
        for cell, x, y, row, bit in plan["cells"]:
            if bit is None:
                continue
            for net, (left, right, track) in row.pins().items():
                if net in GATE_NETS and net != "s0":
                    canvas.label("met3", x + (left + right) / 2, y + track, f"xsw{side}_{bit}_{net}")

        # x: down its riser to the outer cell, and up over the ring and down to the trim capacitors' rail
        risers = self._array_risers()
        x_riser, x_track = plan["x_line"]
        rail = plan["trim_rail"]
        rail_top = snap(self.trim_y - self.trim_cell.dbbox().left)
        vertical(canvas, "met4", x_riser, x_track - VIA3_PAD / 2, self.top_route + TOP_WIDTH / 2, TOP_WIDTH)
        canvas.via("via3", x_riser, x_track)
        canvas.box("met4", x_riser - TOP_WIDTH / 2, self.top_route - TOP_WIDTH / 2, rail + TOP_WIDTH / 2,
                   self.top_route + TOP_WIDTH / 2)
        vertical(canvas, "met4", rail, rail_top - 1.0, self.top_route + TOP_WIDTH / 2, TOP_WIDTH)
        canvas.label("met4", (x_riser + rail) / 2, self.top_route, f"x{side}")

        # y: straight down from its riser
        y_x, y_track = plan["y_line"]
        vertical(canvas, "met4", y_x, y_track - VIA3_PAD / 2, self.ring_y + risers["y"][1] + 1.0, TOP_WIDTH)
        canvas.via("via3", y_x, y_track)
        canvas.label("met4", y_x, (y_track + self.bp_top) / 2, f"y{side}")

        # trim nodes: a met2 jog left of the trim cell, then down to the channel
        trim_x, trim_y = plan["trim_x"], self.trim_y
        for net, column, box in plan["trim_nodes"]:
            track = self.bp_track_y(side, net)
            middle = snap(trim_y - (box[0] + box[2]) / 2)
            canvas.box("met2", column - DROP / 2, middle - DROP / 2, trim_x + box[3], middle + DROP / 2)
            canvas.box("met2", column - DROP / 2, track - VIA2_PAD[1] / 2, column + DROP / 2, middle + DROP / 2)
            canvas.via("via2", column, track)

        # bottom-plate buses down to the channel
        for net, x, bus_y in plan["drops"]:
            top = snap(self.ring_y + bus_y)
            track = self.bp_track_y(side, net)
            canvas.via("via1", x, top)
            canvas.box("met2", x - DROP / 2, track - VIA2_PAD[1] / 2, x + DROP / 2, top + VIA1_PAD[1] / 2)
            canvas.via("via2", x, track)

        # channel to the cells below
        for net, x, track in plan["up"]:
            channel = self.bp_track_y(side, net)
            vertical(canvas, "met4", x, track - VIA3_PAD / 2, channel + VIA3_PAD / 2, VERTICAL)
            canvas.via("via3", x, track)
            canvas.via("via3", x, channel)

        # channel tracks
        bp = plan["bp"]
        for net, (left, right) in bp.spans.items():
            y = self.bp_track_y(side, net)
            canvas.box("met3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
            canvas.label("met3", (left + right) / 2, y, net)

        # the ring's met1 joins the vss strap
        ring_right = plan["ring_x"] + outline[2]
        strap = next(x for net, layer, x in STRAPS if net == "vss")
        y = snap(self.ring_y + outline[1] + 1.5)
        canvas.box("met1", ring_right - 0.3, y - 0.25, canvas.x(strap) + STRAP / 2, y + 0.25)
        self.ring_tie = y

    # DRAW: SUPPLY SPINE
    def _draw_spine(self):
        top = self.top
        rows = [(0.0, self.side_logic["p"][1][0], -SPINE, SPINE)]  # (y offset, row layout, gap across the axis)
        for bottom, row, stagger in zip(self.row_bottoms, self.rows(), self.stagger):
            rows.append((bottom, self.sw3[(self.units_of(row[0]), "p")][0], -SPINE - stagger, SPINE + stagger))
        rows.append((self.shared_y, self.shared[0][0], self.shared_x[0] + self.shared[0][0].width, self.shared_x[1]))
        levels = {}
        for y, row, start, end in rows:
            self._fill(Canvas(top), row, start, end, y)
            for net, (y0, y1) in row.rails.items():
                levels.setdefault(net, []).append(snap(y + (y0 + y1) / 2))
            for (kind, net), level in row.buses.items():
                levels.setdefault(net, []).append(snap(y + level))
        levels["vss"].append(self.ring_tie)
        for net, layer, x in STRAPS:
            low, high = min(levels[net]), max(levels[net])
            top.box(layer, x - STRAP / 2, low - 0.3, x + STRAP / 2, high + 0.3)
            via = "via1" if layer == "met2" else "via3"
            for level in levels[net]:
                for offset in (-0.2, 0.2):
                    top.via(via, x + offset, level)
            self.labels.append((layer, x, (low + high) / 2, net))

    # DRAW: CONTROL CHANNEL AND SHARED LOGIC
    def _draw_control(self):
        top = self.top
        channel = self.control
        for index, (plan, cell) in enumerate(self.shared):
            Canvas(top).place(cell, self.shared_x[index], self.shared_y)
        for side, plan in self.sides.items():
            canvas = Canvas(top, mirror=side == "n")
            for net, x, track in plan["control"]:
                y = channel.track_y(net, self.control_top)
                vertical(canvas, "met4", x, y - VIA3_PAD / 2, track + VIA3_PAD / 2, VERTICAL)
                canvas.via("via3", x, track)
                canvas.via("via3", x, y)
        for index, net, x, track in self.shared_pins:
            track = snap(self.shared_y + track)
            y = channel.track_y(net, self.control_top)
            vertical(Canvas(top), "met4", x, track - VIA3_PAD / 2, y + VIA3_PAD / 2, VERTICAL)
            top.via("via3", x, track)
            top.via("via3", x, y)
        for net, (left, right) in channel.spans.items():
            y = channel.track_y(net, self.control_top)
            top.box("met3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
            self.labels.append(("met3", (left + right) / 2, y, net))
        for net, x, track in self.port_labels:
            self.labels.append(("met3", x, self.shared_y + track, net))

    def _fill(self, canvas, row, x0, x1, y=0.0, buses=True):
        """Rails, buses, well and marker of a row of cells, with its bottom at y, across a gap from x0 to x1."""
        if x1 - x0 < 1e-6:
            return
        for net, (y0, y1) in row.rails.items():
            canvas.box("met1", x0 - 0.01, y + y0, x1 + 0.01, y + y1)
        if buses:
            self._buses(canvas, row, x0, x1, y)
        canvas.box("nwell", x0, y + row.p_bottom, x1, y + row.height)
        canvas.box("hvi", x0, y, x1, y + row.height)

    def _buses(self, canvas, row, x0, x1, y=0.0):
        for (kind, net), level in row.buses.items():
            canvas.box("met3", x0 - 0.01, y + level - BUS_WIDTH / 2, x1 + 0.01, y + level + BUS_WIDTH / 2)
