from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from crumbcap import tech
from crumbcap.prims.draw import Drawing, cut_centres, riser, snap
from crumbcap.prims.mos import Mos, MosParams

SUPPLY = {"n": "vss", "p": "vdd"}  # body, dummies and the guard ring's net
RING = {"n": "psub", "p": "nwell"}

# CHANNEL
TRACK_WIDTH = tech.VIA2.size + 2 * tech.VIA2.enc_above
TRACK_PITCH = 0.65
CHANNEL_MARGIN = 0.5  # row edge to the nearest track centre
GATE_OFFSET = 0.45  # gate riser, left of the unit's drain riser
JOIN_WIDTH = tech.VIA3.size + 2 * tech.VIA3.enc_above
JOIN_PITCH = 0.7  # met4 joins of the two channels, at the row ends
TRACK_END = tech.VIA3.size / 2 + tech.VIA3.enc_below_end  # track beyond its last via, which also covers via2

# SOURCE BAR
VIA1_PITCH = tech.VIA1.size + tech.VIA1.space
LOOP_WIDTH = 0.22  # met1 tying a dummy to its rail, outside its diffusion


@dataclass(frozen=True)
class Role:
    drain: str
    gate: str


class FingerRows:
    """Rows of identical two-finger Mos units (source, drain, source) with a one-finger dummy at each end, for a
    matched pair or a mirror. rows lists each row's roles as letters, bottom row first and left to right. Every
    active unit has its source on source; a dummy has every terminal on the kind's supply.

    Drains and gates rise on met2 into a channel of met3 tracks beside the row's gate rails, in the order given
    (nearest the row first). One row has its channel on top. Two rows stand tie to tie, so their sources share
    one met2 bar in the middle, with a channel below and a channel above. The upper row's units are turned round
    in x and its channel takes each net's partner in the same order, so a pattern whose upper row is the lower
    one turned by 180 degrees with the partners exchanged is drawn symmetric under that turn. The two channels
    meet on met4 at the row ends: the nets of the lower row's first role at the left, their partners at the
    mirror places on the right."""

    def __init__(self, name, kind, w, l, rows, roles, source, order, partner=None):
        self.name = name
        self.kind = kind
        self.supply = SUPPLY[kind]
        self.rows = list(rows)
        self.roles = roles
        self.source = source
        self.order = list(order)
        self.partner = partner or {}
        self.unit = Mos(MosParams(kind=kind, w=w, l=l, fingers=2))
        self.dummy = Mos(MosParams(kind=kind, w=w, l=l, fingers=1))
        self.placed = []  # (role letter or None for a dummy, row, transformation, Mos)

    # SCHEMATIC
    def module(self, ports):
        module = h.Module(name=self.name)
        for port in ports:
            module.add(h.Inout(name=port))
        unit = self.unit.module()
        dummy = self.dummy.module()
        supply = module.get(self.supply)
        index = 0
        for row, letters in enumerate(self.rows):
            for letter in ["-", *letters, "-"]:
                if letter == "-":
                    module.add(dummy(d=supply, g=supply, s=supply, b=supply), name=f"dummy{index}")
                else:
                    role = self.roles[letter]
                    module.add(unit(d=module.get(role.drain), g=module.get(role.gate), s=module.get(self.source),
                                    b=supply), name=f"unit{index}")
                index += 1
        return module

    # LAYOUT
    def cell(self, layout, labels):
        drawing = Drawing(layout, self.name)
        unit, dummy = self.unit, self.dummy
        self.placed = []
        height = unit.outline[3]
        channel = 2 * CHANNEL_MARGIN + (len(self.order) - 1) * TRACK_PITCH
        self.width = 2 * dummy.pitch + len(self.rows[0]) * unit.pitch

        # rows: (bottom, turned over in y, turned round in x)
        if len(self.rows) == 1:
            bases = [(0.0, False, False)]
            channels = [height]
        else:
            bases = [(channel, True, False), (channel + height, False, True)]
            channels = [channel, channel + 2 * height]
        self.height = channels[-1] + channel
        for row, (letters, (y, flip_y, flip_x)) in enumerate(zip(self.rows, bases)):
            x = 0.0
            elements = [None, *letters, None]
            for position, letter in enumerate(elements):
                mos = dummy if letter is None else unit
                mirror_x = flip_x if letter is not None else position == len(elements) - 1
                trans = self._frame(mos, x, y, mirror_x, flip_y)
                for layer, box in mos.shapes:
                    if layer != "prbndry":
                        drawing.box(layer, *_box(trans, box))
                self.placed.append((letter, row, trans, mos))
                x += mos.pitch

        # supply, sources
        self._draw_supply(drawing)
        bar = self._draw_source_bar(drawing)

        # channels
        tracks = {}
        for row, base in enumerate(channels):
            downward = len(self.rows) == 2 and row == 0
            order = self.order if row == 0 else [self.partner.get(net, net) for net in self.order]
            for index, net in enumerate(order):
                offset = CHANNEL_MARGIN + index * TRACK_PITCH
                tracks[(row, net)] = base - offset if downward else base + offset
        spans = self._draw_risers(drawing, tracks)
        if len(self.rows) == 2:
            self._draw_joins(drawing, tracks, spans)
        for (row, net), y in tracks.items():
            left, right = spans[(row, net)]
            drawing.box("met3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
            if row == 0 and net in labels:
                drawing.label("met3", (left + right) / 2, y, net)

        # labels, boundary
        drawing.label("met1", self.width / 2, (self.rail[1] + self.rail[3]) / 2, self.supply)
        if self.source in labels:
            drawing.label("met2", (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2, self.source)
        drawing.box("prbndry", 0, 0, self.width, self.height)
        return drawing.cell

    def _frame(self, mos, x, y, mirror_x, flip_y):
        """Transformation from the Mos cell's own frame to the cell, so that the unit's outline lands at (x, y)
        with its tie to the south, turned over in y and round in x as asked. The pfet is drawn with its tie
        north."""
        width, height = mos.outline[2], mos.outline[3]
        mirror_y = flip_y != (self.kind == "p")
        if mirror_x and mirror_y:
            return db.DCplxTrans(1, 180, False, x + width, y + height)
        if mirror_x:
            return db.DCplxTrans(1, 180, True, x + width, y)
        if mirror_y:
            return db.DCplxTrans(1, 0, True, x, y + height)
        return db.DCplxTrans(1, 0, False, x, y)

    def _pins(self, mos, trans, net):
        return [_box(trans, box) for box in mos.pins[net]]

    def _draw_supply(self, drawing):
        """The tie rails as one met1 rail across the rows (two rows: one wide rail in the middle), the dummies
        looped onto it on their outer side, and sources on the supply merged into it."""
        rails = [self._pins(mos, trans, "b")[0] for _, _, trans, mos in self.placed]
        self.rail = (0.0, min(box[1] for box in rails), self.width, max(box[3] for box in rails))
        drawing.box("met1", *self.rail)
        for letter, row, trans, mos in self.placed:
            if letter is None:
                self._draw_dummy_loop(drawing, mos, trans)
            elif self.source == self.supply:
                strap = self._pins(mos, trans, "s")[0]
                drawing.box("met1", strap[0], min(strap[1], self.rail[1]), strap[2], max(strap[3], self.rail[3]))

    def _draw_dummy_loop(self, drawing, mos, trans):
        """A met1 line just outside the dummy's source strip, from its tie rail to its gate rail, with stubs to the
        source strap, the drain strap and the gate rail."""
        straps = [self._pins(mos, trans, net)[0] for net in ("s", "d", "g")]
        rail = self._pins(mos, trans, "b")[0]
        strip = _box(trans, mos.pins["s"][1])
        diffusion = _box(trans, next(box for layer, box in mos.shapes if layer == "diff"))
        left = strip[0] + strip[2] < diffusion[0] + diffusion[2]
        if left:
            x1 = strip[0] - tech.MET1_SPACE
            x0 = x1 - LOOP_WIDTH
        else:
            x0 = strip[2] + tech.MET1_SPACE
            x1 = x0 + LOOP_WIDTH
        boxes = [*straps, rail]
        drawing.box("met1", x0, min(box[1] for box in boxes), x1, max(box[3] for box in boxes))
        for box in straps:
            if left:
                drawing.box("met1", x0, box[1], box[0], box[3])
            else:
                drawing.box("met1", box[2], box[1], x1, box[3])

    def _draw_source_bar(self, drawing):
        """A met2 bar over every active unit's source strap, with via1 along each strap. It reaches from the
        middle of the diffusion to the far side of the rail with one row, and from diffusion middle to diffusion
        middle across the shared rail with two."""
        straps, middles = [], []
        for letter, row, trans, mos in self.placed:
            if letter is None:
                continue
            strap = self._pins(mos, trans, "s")[0]
            y = (strap[1] + strap[3]) / 2
            for x in cut_centres(strap[0] + tech.VIA1.enc_below_end, strap[2] - tech.VIA1.enc_below_end,
                                 tech.VIA1.size, VIA1_PITCH):
                drawing.via("via1", x, y)
            straps.append(strap)
            diffusion = _box(trans, next(box for layer, box in mos.shapes if layer == "diff"))
            middles.append((diffusion[1] + diffusion[3]) / 2)
        if len(self.rows) == 1:
            low, high = self.rail[1], max(middles)
        else:
            low, high = min(middles), max(middles)
        bar = (min(box[0] for box in straps), low, max(box[2] for box in straps), high)
        drawing.box("met2", *bar)
        return bar

    def _draw_risers(self, drawing, tracks):
        """Each unit's drain and gate on met2 to their tracks; returns each track's x span."""
        spans = {}
        for letter, row, trans, mos in self.placed:
            if letter is None:
                continue
            role = self.roles[letter]
            drain = self._pins(mos, trans, "d")[0]
            gate = self._pins(mos, trans, "g")[0]
            centre = (drain[0] + drain[2]) / 2
            gate_x = centre + GATE_OFFSET if _x_turned(trans) else centre - GATE_OFFSET
            for net, x, pin in ((role.drain, centre, drain), (role.gate, gate_x, gate)):
                y = tracks[(row, net)]
                riser(drawing, x, pin, y)
                left, right = spans.get((row, net), (x, x))
                spans[(row, net)] = (min(left, x - TRACK_END), max(right, x + TRACK_END))
        return spans

    def _draw_joins(self, drawing, tracks, spans):
        """The nets of the lower row's first role meet their tracks in the upper channel on met4 at the left
        end, and their partners at the mirror places at the right end."""
        first = self.roles[self.rows[0][0]]
        left_nets = [net for net in self.order if net in (first.drain, first.gate)]
        for index, net in enumerate(left_nets):
            offset = self.dummy.pitch / 2 + index * JOIN_PITCH
            for name, x in ((net, offset), (self.partner.get(net, net), self.width - offset)):
                low, high = tracks[(0, name)], tracks[(1, name)]
                for row, y in ((0, low), (1, high)):
                    drawing.via("via3", x, y)
                    left, right = spans[(row, name)]
                    spans[(row, name)] = (min(left, x - TRACK_END), max(right, x + TRACK_END))
                drawing.box("met4", x - JOIN_WIDTH / 2, min(low, high) - JOIN_WIDTH / 2, x + JOIN_WIDTH / 2,
                            max(low, high) + JOIN_WIDTH / 2)


def _box(trans, box):
    result = trans * db.DBox(*box)
    return (snap(result.left), snap(result.bottom), snap(result.right), snap(result.top))


def _x_turned(trans):
    """True when the transformation turns x round (a mirror at the y axis or a 180 degree turn)."""
    point = trans * db.DPoint(1, 0) - trans * db.DPoint(0, 0)
    return point.x < 0


class Contents:
    """A pair's or a mirror's fingers without their ring, as GuardRing takes its contents."""

    def __init__(self, owner):
        self.owner = owner
        self.name = owner.core.name

    def module(self):
        return self.owner.core.module(self.owner.ports())

    def cell(self, layout):
        return self.owner.core.cell(layout, self.owner.ports())


def check_device(kind, w, l):
    """The kind, finger width and length that Mos accepts, with its own messages."""
    Mos(MosParams(kind=kind, w=w, l=l))
