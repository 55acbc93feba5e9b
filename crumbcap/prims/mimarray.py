import math
from dataclasses import dataclass

import hdl21 as h

from crumbcap import tech
from crumbcap.prims.draw import Drawing, snap
from crumbcap.prims.mim import (
    PITCH_X_EXTRA,
    PLATE_SIDE,
    STRAP_WIDTH,
    STUB_X,
    TAB_VIA_Y,
    MimUnit,
    MimUnitParams,
    check_side,
    draw_bridge,
    draw_tied,
    draw_unit,
    mim_device,
)

# SLOT PITCH
PITCH_Y_EXTRA = 1.8  # capm to capm across a row gap, tab included

# TOP-PLATE ROUTING (met4)
RISER_WIDTH = 0.8  # the risers outside the dummy ring, and the bridge link down a column gap
CROSS_WIDTH = 0.5  # the vss shield in a row gap between the two bands
RISER_CLEAR = 0.4  # outer riser beyond the dummy column's met3

# BOTTOM-PLATE ROUTING
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.6
BUS_WIDTH = 0.4
BUS_PITCH = 0.8
BUS_CLEARANCE = 0.66  # from the ring's lower edge to the first bus
RING_WIDTH = 0.5


@dataclass(frozen=True)
class Group:
    name: str
    units: int
    top: str  # top-plate net
    bottom: str = ""  # set when the bottom plate joins the other top net (a bridge); empty for a switched group
    binary: bool = True  # held to a binary ratio with the other groups on its top net
    side_um: float = 0.0  # MIM side of its own, centred in its slot; 0 takes the array's unit
    weight: float = 1.0  # weight of one unit, for the carry figure

    @property
    def band(self):
        """The top net whose rows hold the group: a bridge sits among the units of its bottom net."""
        return self.bottom or self.top


SPARE = "spare"


# ----------------------------------------------------------------------------
# ARRAY


@dataclass(frozen=True)
class MimArrayParams:
    groups: tuple
    unit_um: float
    rows: int = 6
    cols: int = 8
    dummies: int = 1
    centroid: bool = True
    name: str = "unitarray"


class MimUnitArray:
    def __init__(self, params: MimArrayParams):
        self.params = params
        self.unit = MimUnit(MimUnitParams(params.unit_um))
        _check(params)
        self.bands, self.grid = place(params)

    # PLACEMENT VIEWS
    def group_map(self):
        """Rows of the active grid, top row first, one symbol a slot."""
        symbols = self.symbols()
        return ["".join(symbols[name] for name in row) for row in reversed(self.grid)]

    def symbols(self):
        letters = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"
        table = {group.name: letters[index] for index, group in enumerate(self.params.groups)}
        table[SPARE] = "."
        return table

    def slots(self, name):
        return [(row, col) for row, line in enumerate(self.grid) for col, entry in enumerate(line) if entry == name]

    def centroid(self, name):
        slots = self.slots(name)
        return (sum(r for r, _ in slots) / len(slots), sum(c for _, c in slots) / len(slots))

    def centre(self):
        return ((self.params.rows - 1) / 2, (self.params.cols - 1) / 2)

    def group(self, name):
        return next(group for group in self.params.groups if group.name == name)

    def nets(self):
        """Bottom-plate ports, one for each switched group."""
        return [group.name for group in self.params.groups if not group.bottom]

    def top_nets(self):
        seen = []
        for group in self.params.groups:
            if group.top not in seen:
                seen.append(group.top)
        return seen

    def joined(self):
        return next((group for group in self.params.groups if group.bottom), None)

    # SCHEMATIC
    def module(self):
        params = self.params
        module = h.Module(name=params.name)
        for net in self.top_nets() + self.nets() + ["vss"]:
            module.add(h.Inout(name=net))
        device = self.unit.device()
        for row, line in enumerate(self.grid):
            for col, name in enumerate(line):
                if name == SPARE:
                    module.add(device(p=module.vss, n=module.vss), name=f"c_{row}_{col}")
                    continue
                group = self.group(name)
                own = mim_device(group.side_um) if group.side_um else device
                top, bottom = module.get(group.top), module.get(group.bottom or group.name)
                module.add(own(p=top, n=bottom), name=f"c_{row}_{col}")
        for index in range(self.dummy_count()):
            module.add(device(p=module.vss, n=module.vss), name=f"d_{index}")
        return module

    def dummy_count(self):
        p = self.params
        return (p.rows + 2 * p.dummies) * (p.cols + 2 * p.dummies) - p.rows * p.cols

    # LAYOUT
    def cell(self, layout):
        return ArrayDrawing(self, layout).draw()

    def counts(self):
        table = {}
        for line in self.grid:
            for name in line:
                table[name] = table.get(name, 0) + 1
        return table


def _check(params):
    if params.rows < 1 or params.cols < 1:
        raise ValueError(f"grid {params.rows} x {params.cols} has no slot")
    if params.dummies < 1:
        raise ValueError(f"dummies must be 1 or more, not {params.dummies}: the vss shields and ties run in the ring")
    names = [group.name for group in params.groups]
    if len(set(names)) != len(names) or SPARE in names or "vss" in names:
        raise ValueError("group names must be distinct and not 'spare' or 'vss'")
    for group in params.groups:
        if group.units < 1:
            raise ValueError(f"group {group.name} has no unit")
    tops = {group.top for group in params.groups}
    if len(tops) > 2 or tops & set(names):
        raise ValueError("the array takes one or two top-plate nets, named apart from the groups")
    joined = [group for group in params.groups if group.bottom]
    if joined:
        group = joined[0]
        if len(joined) > 1 or group.units != 1 or group.binary or group.bottom not in tops or group.bottom == group.top:
            raise ValueError("one group of one unit, outside the binary ratio, may join its bottom plate to the other top net")
    for group in params.groups:
        if group.side_um:
            check_side(group.side_um, f"side of {group.name}")
            margin = params.unit_um - group.side_um
            if margin < 0 or abs(snap(margin / 2) - margin / 2) > 1e-9:
                raise ValueError(f"group {group.name} of {group.side_um} um does not centre on the grid in a {params.unit_um} um slot")
    needed = 2.2 + (params.rows - 1) * TRACK_PITCH + TRACK_WIDTH
    if params.unit_um < needed:
        raise ValueError(f"a {params.unit_um} um unit cannot carry {params.rows} bottom-plate tracks (needs {needed:.2f} um)")


def place(params):
    """Assigns every active slot to a group or to a spare. Returns the rows of each top net's band and the grid."""
    rows, cols = params.rows, params.cols
    units = {}
    for group in params.groups:
        units[group.band] = units.get(group.band, 0) + group.units
    nets = sorted(units, key=lambda net: -units[net])
    needed = {net: math.ceil(units[net] / cols) for net in nets}
    if sum(needed.values()) > rows:
        raise ValueError(
            f"grid {rows} x {cols} is too small for the groups: they need {sum(needed.values())} rows of {cols}"
        )

    # the largest net takes the middle rows, the other net the rows around them, spare rows outside both
    middle = needed[nets[0]]
    outer = needed[nets[1]] if len(nets) == 2 else 0
    centre = 0
    if params.centroid:
        # Every band must be symmetric about the array's middle row line. The outer band is split in two halves,
        # and an odd spare row goes to the centre of the middle band, or fills out an odd middle band.
        outer += outer % 2
        if (rows - middle - outer) % 2:
            if middle % 2:
                middle += 1
            else:
                centre = 1
        if middle + outer + centre > rows:
            raise ValueError(
                f"grid {rows} x {cols} is too small for the groups on a common centroid: they need "
                f"{middle + outer + centre} rows of {cols}"
            )
    spare_rows = rows - middle - outer - centre
    halves = (middle // 2, middle - middle // 2) if centre else (middle, 0)
    order = [None] * (spare_rows // 2)
    if outer:
        order += [nets[1]] * (outer // 2)
    order += [nets[0]] * halves[0] + [None] * centre + [nets[0]] * halves[1]
    if outer:
        order += [nets[1]] * (outer - outer // 2)
    order += [None] * (spare_rows - spare_rows // 2)
    bands = {net: [row for row, entry in enumerate(order) if entry == net] for net in nets}

    grid = [[SPARE] * cols for _ in range(rows)]
    reserved = set()
    top_inner = max(bands[nets[0]])
    bridge_row = None
    for group in params.groups:
        if group.bottom:
            if group.top != nets[0]:
                raise ValueError(f"group {group.name} must have its top plate on the larger net, {nets[0]}")
            above = [r for r in bands[group.band] if r > top_inner]
            if not above:
                raise ValueError(f"group {group.name} needs a row of {group.band} above the {nets[0]} band")
            bridge_row = min(above)
            grid[bridge_row][0] = group.name
            reserved.add((bridge_row, 0))

    for index, net in enumerate(nets):
        slots = [(row, col) for row in bands[net] for col in range(cols) if (row, col) not in reserved]
        groups = [group for group in params.groups if group.band == net and not group.bottom]
        count = len(slots) - sum(group.units for group in groups)
        spares = _inner_spares(slots, count) if index == 0 else _outer_spares(slots, count, top_inner, rows, cols)
        slots = [slot for slot in slots if slot not in spares]
        if params.centroid:
            assignment = _assign_centroid(slots, groups, rows, cols, beside=(bridge_row, 1) if index else None)
        else:
            assignment = _assign_in_order(slots, groups)
        for (row, col), name in assignment.items():
            grid[row][col] = name
    return bands, grid


def _inner_spares(slots, count):
    """Spares of the middle band go to the left end of its top row, so the slot under the bridge holds no switched
    bottom plate. That row's strap passes over them to the riser."""
    return set(sorted(slots, key=lambda slot: (-slot[0], slot[1]))[:count])


def _outer_spares(slots, count, top_inner, rows, cols):
    """Spares of the outer band go in point-symmetric pairs, from the left end of its lowest row below the middle
    band, so every row below keeps one run to its right end and the row above carries the rest on its band."""
    inside = set(slots)
    spares = []
    for slot in sorted(slots, key=lambda s: (s[0] > top_inner, s[0], s[1])):
        if len(spares) >= count:
            break
        if slot in spares:
            continue
        spares.append(slot)
        partner = (rows - 1 - slot[0], cols - 1 - slot[1])
        if len(spares) < count and partner in inside and partner not in spares:
            spares.append(partner)
    return set(spares)


def _assign_in_order(slots, groups):
    names = [group.name for group in groups for _ in range(group.units)]
    return dict(zip(slots, names))


def _assign_centroid(slots, groups, rows, cols, beside=None):
    """beside: a slot next to the bridge, whose bottom plate couples to the bridge's. Its pair goes to the band's
    largest group, where the coupling weighs least per unit."""
    centre = ((rows - 1) / 2, (cols - 1) / 2)
    inside = set(slots)

    def partner(slot):
        return (rows - 1 - slot[0], cols - 1 - slot[1])

    def distance(slot):
        return math.hypot(slot[0] - centre[0], (slot[1] - centre[1]))

    pairs, singles, seen = [], [], set()
    for slot in sorted(slots, key=lambda s: (distance(s), s)):
        if slot in seen:
            continue
        other = partner(slot)
        seen.add(slot)
        if other in inside and other != slot:
            seen.add(other)
            pairs.append(tuple(sorted((slot, other))))
        else:
            singles.append(slot)

    assignment = {}

    # odd groups take one slot each, as near the centre as the band allows
    for group in [g for g in groups if g.units % 2]:
        if not singles:
            if not pairs:
                raise ValueError(f"no slot left for group {group.name}")
            singles.extend(pairs.pop(0))
        assignment[singles.pop(0)] = group.name

    # even remainders share the pairs in proportion, nearest pairs first
    wanted = {g.name: g.units // 2 for g in groups}
    held = [pair for pair in pairs if beside in pair]
    if held and max(wanted.values()) > 0:
        largest = max(wanted, key=lambda n: wanted[n])
        pairs.remove(held[0])
        wanted[largest] -= 1
        for slot in held[0]:
            assignment[slot] = largest
    total = sum(wanted.values())
    if total > len(pairs):
        raise ValueError("the band has too few symmetric pairs for the groups")
    given = {name: 0 for name in wanted}
    for step, pair in enumerate(pairs[:total]):
        name = max(wanted, key=lambda n: (wanted[n] * (step + 1) / total - given[n], wanted[n]))
        given[name] += 1
        for slot in pair:
            assignment[slot] = name
    return assignment


# ----------------------------------------------------------------------------
# ARRAY LAYOUT


class ArrayDrawing:
    """Top plates on met4, each net over its own units only: every row's strap runs over the spares and dummies at
    its end to a riser outside the dummy ring, left for the middle net (x), right for the outer net (y). A met4 vss
    line runs in every row gap between the two bands. Bottom plates of switched groups leave on met2 tracks to met1
    buses below the array; the bridge's bottom plate goes up to met4 in its own slot."""

    def __init__(self, array, layout):
        self.array = array
        self.params = array.params
        self.drawing = Drawing(layout, self.params.name)
        self.side = self.params.unit_um
        self.pitch_x = snap(self.side + PITCH_X_EXTRA)
        self.pitch_y = snap(self.side + PITCH_Y_EXTRA)
        self.groups = {group.name: group for group in self.params.groups}
        nets = list(array.bands)  # largest first
        self.inner = nets[0]
        self.outer = nets[1] if len(nets) > 1 else None
        self.bridge = array.joined()
        self.bridge_row = array.slots(self.bridge.name)[0][0] if self.bridge else None
        self.met4 = {}  # slot: its met4, band, band or tie
        self.bands = {}  # active slot: its top-plate band

    # SLOTS
    def slot_x(self, col):
        return (col + self.params.dummies) * self.pitch_x

    def slot_y(self, row):
        return (row + self.params.dummies) * self.pitch_y

    def top_net(self, row, col):
        name = self.array.grid[row][col]
        return None if name == SPARE else self.groups[name].top

    def run(self, row, net):
        return [col for col in range(self.params.cols) if self.top_net(row, col) == net]

    def _plan(self):
        """Each row's run of top plates, and the spares and dummies that its strap passes over to the riser: the
        middle net leaves on the left, the outer net on the right."""
        p = self.params
        self.runs = {}
        self.crossed = set()
        for net, rows in self.array.bands.items():
            for row in rows:
                cols = self.run(row, net)
                if not cols or cols != list(range(cols[0], cols[0] + len(cols))):
                    raise ValueError(f"row {row} of the {net} band is not one run")
                before = [col for col in range(cols[0]) if self.array.grid[row][col] != SPARE]
                if before and not (row == self.bridge_row and before == [0] and cols[0] == 1):
                    raise ValueError(f"row {row} of the {net} band has units ahead of its run")
                self.runs[row] = cols
                if net == self.inner:
                    self.crossed |= {(row, col) for col in range(-p.dummies, cols[0])}
                else:
                    self.crossed |= {(row, col) for col in range(cols[-1] + 1, p.cols + p.dummies)}
        if self.bridge:
            self.crossed |= {(self.bridge_row, col) for col in range(-p.dummies, 0)}

    def draw(self):
        p = self.params
        d = p.dummies
        self._plan()
        self.ring = self._ring_box()
        for row in range(-d, p.rows + d):
            for col in range(-d, p.cols + d):
                x, y = self.slot_x(col), self.slot_y(row)
                active = 0 <= row < p.rows and 0 <= col < p.cols
                name = self.array.grid[row][col] if active else SPARE
                if name == SPARE:
                    self.met4[(row, col)] = draw_tied(self.drawing, x, y, self.side, (row, col) in self.crossed)
                    if active:
                        self._spare_to_ring(x, y, row)
                    else:
                        self._stub(x, y)
                elif self.groups[name].bottom:
                    band, self.landing = draw_bridge(self.drawing, x, y, self.side, self.groups[name].side_um)
                    self.bands[(row, col)] = self.met4[(row, col)] = band
                else:
                    band = draw_unit(self.drawing, x, y, self.side, via2_x=self._track_x(row))
                    self.bands[(row, col)] = self.met4[(row, col)] = band

        self._vss_ring()
        self._top_plates()
        if self.outer:
            self._shields()
        self._bottom_plates()
        self._boundary()
        return self.drawing.cell

    def row_top(self, row):
        return max(self.met4[(row, col)][3] for col in range(-self.params.dummies, self.params.cols + self.params.dummies))

    def row_bottom(self, row):
        return min(self.met4[(row, col)][1] for col in range(-self.params.dummies, self.params.cols + self.params.dummies))

    # TOP PLATES
    def _top_plates(self):
        """Straps at band height join each run and carry on over the crossed slots to a riser outside the dummy
        ring. The unit at the far end of a run gets a stub, so every unit has a strap on both sides."""
        p = self.params
        d = p.dummies
        left_riser = self.slot_x(-d) - PLATE_SIDE - RISER_CLEAR
        right_riser = self.slot_x(p.cols + d - 1) + self.side + PLATE_SIDE + RISER_CLEAR
        spans = {net: [] for net in self.array.bands}
        for row, cols in self.runs.items():
            net = self.top_net(row, cols[0])
            for a, b in zip(cols, cols[1:]):
                self._strap(self.bands[(row, a)], self.bands[(row, b)])
            first, last = self.bands[(row, cols[0])], self.bands[(row, cols[-1])]
            mid = (first[1] + first[3]) / 2
            if net == self.inner:
                self._hline(left_riser - RISER_WIDTH, first[0] + 0.1, mid)
                self._hline(last[2] - 0.1, self.met4[(row, cols[-1] + 1)][0] - tech.MET4_WIDE_SPACE, mid)
            else:
                self._hline(last[2] - 0.1, right_riser + RISER_WIDTH, mid)
                if row != self.bridge_row:
                    self._hline(self.met4[(row, cols[0] - 1)][2] + tech.MET4_WIDE_SPACE, first[0] + 0.1, mid)
            spans[net].append(mid)
        if self.bridge:
            band = self.bands[(self.bridge_row, 0)]
            mid = (band[1] + band[3]) / 2
            self._hline(left_riser - RISER_WIDTH, band[2], mid)
            spans[self.inner].append(mid)
            self._bridge_link()

        for net, mids in spans.items():
            x0 = left_riser - RISER_WIDTH if net == self.inner else right_riser
            low, high = min(mids) - STRAP_WIDTH / 2, max(mids) + STRAP_WIDTH / 2
            self.drawing.box("met4", x0, low, x0 + RISER_WIDTH, high)
            self.drawing.label("met4", x0 + RISER_WIDTH / 2, (low + high) / 2, net)

    def _bridge_link(self):
        """From the via3 in the bridge's tab, down the next column gap, to a strap into the first unit of the row."""
        row = self.bridge_row
        band = self.bands[(row, 1)]
        x0 = self.bands[(row, 0)][2] + tech.MET4_WIDE_SPACE  # clear of the x band, which ends at the bridge's capm edge
        mid = (band[1] + band[3]) / 2
        landing = self.landing
        self.drawing.box("met4", landing[0], landing[1], x0 + RISER_WIDTH, landing[3])
        self.drawing.box("met4", x0, mid - STRAP_WIDTH / 2, x0 + RISER_WIDTH, landing[3])
        self._hline(x0, band[0] + 0.1, mid)

    def _hline(self, x0, x1, mid):
        if x1 - x0 < tech.MET4_WIDTH:
            raise ValueError(f"no room for a strap at y = {mid:.3f} um between x = {x0:.3f} and {x1:.3f} um")
        self.drawing.box("met4", x0, mid - STRAP_WIDTH / 2, x1, mid + STRAP_WIDTH / 2)

    # VSS SHIELDS
    def _shields(self):
        p = self.params
        d = p.dummies
        band_of = {row: net for net, rows in self.array.bands.items() for row in rows}
        for row in range(p.rows - 1):
            if {band_of.get(row), band_of.get(row + 1)} != {self.inner, self.outer}:
                continue
            y0, y1 = self._crossing(self.row_top(row), self.row_bottom(row + 1), f"the shield above row {row}")
            left, right = self.met4[(row + 1, -d)], self.met4[(row + 1, p.cols + d - 1)]
            self.drawing.box("met4", left[0], y0, right[2], y1)
            for box in (left, right):
                self.drawing.box("met4", box[0], y0, box[2], box[1] + 0.1)

    # HELPERS
    def _strap(self, a, b):
        """Horizontal met4 strap between the bands a and b of one row."""
        mid = (b[1] + b[3]) / 2
        x0, x1 = sorted((a[2], b[0]) if a[2] <= b[0] else (b[2], a[0]))
        self.drawing.box("met4", x0 - 0.1, mid - STRAP_WIDTH / 2, x1 + 0.1, mid + STRAP_WIDTH / 2)

    def _crossing(self, lower, upper, what):
        """A met4 line of CROSS_WIDTH centred between met4 edges at lower and upper, with wide spacing to both."""
        self._fits(upper - lower, CROSS_WIDTH, what)
        y0 = snap((lower + upper) / 2 - CROSS_WIDTH / 2)
        return y0, y0 + CROSS_WIDTH

    @staticmethod
    def _fits(room, width, what):
        if room < width + 2 * tech.MET4_WIDE_SPACE - 1e-9:
            raise ValueError(f"{what} needs {width + 2 * tech.MET4_WIDE_SPACE:.2f} um of met4 room, and the unit leaves {room:.2f} um")

    # BOTTOM PLATES
    def _track_x(self, row):
        return snap(self.side / 2 + (row - (self.params.rows - 1) / 2) * TRACK_PITCH)

    def _bus_y(self, index):
        return self.ring[1] - RING_WIDTH / 2 - BUS_CLEARANCE - index * BUS_PITCH - BUS_WIDTH / 2

    def _bottom_plates(self):
        switched = [group for group in self.params.groups if not group.bottom]
        for index, group in enumerate(switched):
            y = self._bus_y(index)
            for row, col in self.array.slots(group.name):
                x = self.slot_x(col) + self._track_x(row)
                top = self.slot_y(row) + TAB_VIA_Y + tech.VIA2.size / 2 + 0.1
                self.drawing.box("met2", x - TRACK_WIDTH / 2, y - 0.16, x + TRACK_WIDTH / 2, top)
                self.drawing.via("via1", x, y)
            left = self.ring[0] - RING_WIDTH / 2
            right = self.ring[2] + RING_WIDTH / 2
            self.drawing.box("met1", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
            self.drawing.label("met1", left + 0.2, y, group.name)

    # VSS
    def _ring_box(self):
        """Centre line of the met1 vss ring, through the via stacks of the outermost dummies."""
        p = self.params
        d = p.dummies
        x0 = self.slot_x(-d) + STUB_X
        x1 = self.slot_x(p.cols + d - 1) + STUB_X
        y0 = self.slot_y(-d) + TAB_VIA_Y - 0.4
        y1 = self.slot_y(p.rows + d - 1) + TAB_VIA_Y - 0.4
        return (x0, y0, x1, y1)

    def _stub(self, x, y):
        """met2 from a tied unit's via2 down to a via1 on met1."""
        cx, cy = x + STUB_X, y + TAB_VIA_Y
        self.drawing.box("met2", cx - TRACK_WIDTH / 2, cy - 0.4 - 0.16, cx + TRACK_WIDTH / 2, cy + 0.2)
        self.drawing.via("via1", cx, cy - 0.4)

    def _spare_to_ring(self, x, y, row):
        """A spare's stub joins the nearer of the ring's lower and upper lines on met1."""
        cx, cy = x + STUB_X, y + TAB_VIA_Y
        self._stub(x, y)
        line = self.ring[3] if row >= self.params.rows / 2 else self.ring[1]
        self.drawing.box("met1", cx - RING_WIDTH / 2, min(line, cy - 0.4) - RING_WIDTH / 2, cx + RING_WIDTH / 2, max(line, cy - 0.4) + RING_WIDTH / 2)

    def _vss_ring(self):
        """met1 lines through every dummy row and column; they close into a ring around the array."""
        p = self.params
        x0, y0, x1, y1 = self.ring
        w = RING_WIDTH / 2
        d = p.dummies
        ys = [self.slot_y(row) + TAB_VIA_Y - 0.4 for row in list(range(-d, 0)) + list(range(p.rows, p.rows + d))]
        xs = [self.slot_x(col) + STUB_X for col in list(range(-d, 0)) + list(range(p.cols, p.cols + d))]
        for y in ys:
            self.drawing.box("met1", x0 - w, y - w, x1 + w, y + w)
        for x in xs:
            self.drawing.box("met1", x - w, y0 - w, x + w, y1 + w)
        self.drawing.label("met1", x0, (y0 + y1) / 2, "vss")

    def _boundary(self):
        box = self.drawing.cell.bbox()
        self.drawing.raw_box("prbndry", box)
