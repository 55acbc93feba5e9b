import math
from dataclasses import dataclass

import hdl21 as h
import sky130_hdl21 as sky130

from crumbcap import tech
from crumbcap.dac.sizing import UNIT_SIDE_UM
from crumbcap.prims.draw import Drawing, snap


# UNIT GEOMETRY
PLATE_SIDE = tech.CAPM_MET3_ENCLOSURE  # met3 beyond capm on three sides
TAB = 0.45  # met3 below capm that carries via2 and the dummy via3
TAB_VIA_Y = -(tech.CAPM_VIA3_SPACE + tech.VIA3.size / 2)  # via centre in the tab
PAD_OVERHANG = 0.4  # met4 beyond met3, so the plate is shielded by its own top plate
PITCH_X_EXTRA = 1.5  # capm to capm across a column gap (capm.2b with margin)
PITCH_Y_EXTRA = 1.8  # capm to capm across a row gap, tab included
RISER_WIDTH = 1.0
RISER_GAP = RISER_WIDTH + tech.MET4_WIDE_SPACE  # added to a column gap that carries a riser
STRAP_HEIGHT = 2.0

# BOTTOM-PLATE ROUTING
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.6
STUB_X = 0.6  # dummy via stack, from the capm's left edge
DUMMY_VIA3_INSET = 0.6  # from the capm's right edge
BUS_WIDTH = 0.4
BUS_PITCH = 0.8
BUS_CLEARANCE = 0.7  # from the lowest pad to the first bus
RING_WIDTH = 0.5


@dataclass(frozen=True)
class Group:
    name: str
    units: int
    top: str  # top-plate net
    binary: bool = True  # held to a binary ratio with the other groups on its top net


# One side of the DAC: main array on x, sub array on y, and the bridge slot.
DAC_SIDE_GROUPS = (
    Group("m16", 16, "x"),
    Group("m8", 8, "x"),
    Group("m4", 4, "x"),
    Group("m2", 2, "x"),
    Group("m1", 1, "x"),
    Group("bridge", 1, "x", binary=False),
    Group("s8", 8, "y"),
    Group("s4", 4, "y"),
    Group("s2", 2, "y"),
    Group("s1", 1, "y"),
)

SPARE = "spare"


# ----------------------------------------------------------------------------
# UNIT


@dataclass(frozen=True)
class MimUnitParams:
    side_um: float = UNIT_SIDE_UM


class MimUnit:
    def __init__(self, params: MimUnitParams):
        if params.side_um < tech.CAPM_MIN_WIDTH:
            raise ValueError(f"unit side {params.side_um} um is below the least capm width of {tech.CAPM_MIN_WIDTH} um")
        if abs(snap(params.side_um) - params.side_um) > 1e-9:
            raise ValueError(f"unit side {params.side_um} um is off the {tech.GRID} um grid")
        self.params = params

    def device(self):
        side = self.params.side_um
        return sky130.primitives.MIM_M3(sky130.Sky130MimParams(w=side, l=side))

    def module(self):
        module = h.Module(name=f"mim_unit_{_um_name(self.params.side_um)}")
        module.top = h.Inout()
        module.bot = h.Inout()
        module.c = self.device()(p=module.top, n=module.bot)
        return module

    def cell(self, layout):
        drawing = Drawing(layout, f"mim_unit_{_um_name(self.params.side_um)}")
        draw_unit(drawing, 0.0, 0.0, self.params.side_um, via2_x=self.params.side_um / 2, tie=False)
        side = self.params.side_um
        drawing.label("met4", side / 2, side / 2, "top")
        drawing.label("met3", side / 2, TAB_VIA_Y, "bot")
        return drawing.cell


def draw_unit(drawing, x0, y0, side, via2_x, tie):
    """One MIM at capm origin (x0, y0). via2_x is the bottom-plate via, from the capm's left edge."""
    drawing.box("capm", x0, y0, x0 + side, y0 + side)
    plate = (x0 - PLATE_SIDE, y0 - TAB, x0 + side + PLATE_SIDE, y0 + side + PLATE_SIDE)
    drawing.box("met3", *plate)
    drawing.box("met4", plate[0] - PAD_OVERHANG, plate[1] - PAD_OVERHANG, plate[2] + PAD_OVERHANG, plate[3] + PAD_OVERHANG)

    # top-plate contacts
    inset = tech.CAPM_VIA3_ENCLOSURE
    drawing.via_array("via3", x0 + inset, y0 + inset, x0 + side - inset, y0 + side - inset, pitch=1.2)

    # bottom-plate via in the tab
    drawing.via("via2", x0 + via2_x, y0 + TAB_VIA_Y)

    # dummies tie the top plate to the bottom plate through the tab
    if tie:
        drawing.via("via3", x0 + side - DUMMY_VIA3_INSET, y0 + TAB_VIA_Y)


def _um_name(value):
    return f"{value:g}".replace(".", "p")


# ----------------------------------------------------------------------------
# ARRAY


@dataclass(frozen=True)
class MimArrayParams:
    rows: int = 6
    cols: int = 8
    dummies: int = 1
    centroid: bool = True
    unit_um: float = UNIT_SIDE_UM
    groups: tuple = DAC_SIDE_GROUPS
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

    def nets(self):
        return [group.name for group in self.params.groups]

    def top_nets(self):
        seen = []
        for group in self.params.groups:
            if group.top not in seen:
                seen.append(group.top)
        return seen

    # SCHEMATIC
    def module(self):
        params = self.params
        module = h.Module(name=params.name)
        for net in self.top_nets() + self.nets() + ["vss"]:
            module.add(h.Inout(name=net))
        device = self.unit.device()
        tops = {group.name: group.top for group in params.groups}
        for row, line in enumerate(self.grid):
            for col, name in enumerate(line):
                if name == SPARE:
                    top = bottom = module.vss
                else:
                    top, bottom = module.get(tops[name]), module.get(name)
                module.add(device(p=top, n=bottom), name=f"c_{row}_{col}")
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
    if params.dummies < 0:
        raise ValueError(f"dummies must be 0 or more, not {params.dummies}")
    names = [group.name for group in params.groups]
    if len(set(names)) != len(names) or SPARE in names or "vss" in names:
        raise ValueError("group names must be distinct and not 'spare' or 'vss'")
    for group in params.groups:
        if group.units < 1:
            raise ValueError(f"group {group.name} has no unit")
    tops = {group.top for group in params.groups}
    if len(tops) > 2 or tops & set(names):
        raise ValueError("the array takes one or two top-plate nets, named apart from the groups")
    needed = 2.2 + (params.rows - 1) * TRACK_PITCH + TRACK_WIDTH
    if params.unit_um < needed:
        raise ValueError(f"a {params.unit_um} um unit cannot carry {params.rows} bottom-plate tracks (needs {needed:.2f} um)")


def place(params):
    """Assigns every active slot to a group or to a spare. Returns the row bands of each top net and the grid."""
    rows, cols = params.rows, params.cols
    units = {}
    for group in params.groups:
        units[group.top] = units.get(group.top, 0) + group.units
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
    for net in nets:
        slots = [(row, col) for row in bands[net] for col in range(cols)]
        groups = [group for group in params.groups if group.top == net]
        if params.centroid:
            assignment = _assign_centroid(slots, groups, rows, cols)
        else:
            assignment = _assign_in_order(slots, groups)
        for (row, col), name in assignment.items():
            grid[row][col] = name
    return bands, grid


def _assign_in_order(slots, groups):
    names = [group.name for group in groups for _ in range(group.units)]
    return dict(zip(slots, names))


def _assign_centroid(slots, groups, rows, cols):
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
    def __init__(self, array, layout):
        self.array = array
        self.params = array.params
        self.drawing = Drawing(layout, self.params.name)
        side = self.params.unit_um
        self.side = side
        self.pitch_x = snap(side + PITCH_X_EXTRA)
        self.pitch_y = snap(side + PITCH_Y_EXTRA)
        self.tops = {group.name: group.top for group in self.params.groups}
        self.top_nets = array.top_nets()

    # coordinates of slot (row, col) of the active grid; dummies have negative or outer indices
    def slot_x(self, col):
        d = self.params.dummies
        x = (col + d) * self.pitch_x
        if col >= 0:
            x += RISER_GAP
        if col >= self.params.cols and len(self.top_nets) > 1:
            x += RISER_GAP
        return x

    def slot_y(self, row):
        d = self.params.dummies
        y = (row + d) * self.pitch_y
        for gap_row in self.bypass_rows:
            if row > gap_row:
                y += RISER_GAP
        return y

    def draw(self):
        p = self.params
        self.segments, self.bypass_rows = self._segments()
        d = p.dummies
        dummy_slots = [
            (row, col)
            for row in range(-d, p.rows + d)
            for col in range(-d, p.cols + d)
            if not (0 <= row < p.rows and 0 <= col < p.cols)
        ]
        self.ring = self._ring_box()

        # units
        for row in range(p.rows):
            for col in range(p.cols):
                name = self.array.grid[row][col]
                x, y = self.slot_x(col), self.slot_y(row)
                if name == SPARE:
                    draw_unit(self.drawing, x, y, self.side, via2_x=STUB_X, tie=True)
                    self._spare_to_ring(x, y)
                else:
                    draw_unit(self.drawing, x, y, self.side, via2_x=self._track_x(row), tie=False)
        for row, col in dummy_slots:
            x, y = self.slot_x(col), self.slot_y(row)
            draw_unit(self.drawing, x, y, self.side, via2_x=STUB_X, tie=True)
            self._stub(x, y)

        self._vss_ring()
        self._top_plates()
        self._bottom_plates()
        self._boundary()
        return self.drawing.cell

    # TOP PLATES
    def _segments(self):
        """Runs of same-net units in each row, from the riser side; rows whose runs need a bypass."""
        p = self.params
        segments, bypass = {}, []
        for row in range(p.rows):
            line = self.array.grid[row]
            nets = {self.tops[name] for name in line if name != SPARE}
            for net in nets:
                cols = [c for c, name in enumerate(line) if name != SPARE and self.tops[name] == net]
                runs = [[cols[0]]]
                for col in cols[1:]:
                    if col == runs[-1][-1] + 1:
                        runs[-1].append(col)
                    else:
                        runs.append([col])
                segments[(row, net)] = runs
                riser_left = self._riser_side(net) == "left"
                end_gap = cols[0] > 0 if riser_left else cols[-1] < p.cols - 1
                if len(runs) > 1 or end_gap:
                    bypass.append(row)
        return segments, sorted(set(bypass))

    def _riser_side(self, net):
        return "left" if net == self.top_nets[0] else "right"

    def _riser_x(self, net):
        if self._riser_side(net) == "left":
            right_pad = self.slot_x(0) - PLATE_SIDE - PAD_OVERHANG
            x1 = right_pad - tech.MET4_WIDE_SPACE
        else:
            left_pad = self.slot_x(self.params.cols - 1) + self.side + PLATE_SIDE + PAD_OVERHANG
            x1 = left_pad + tech.MET4_WIDE_SPACE + RISER_WIDTH
        return x1 - RISER_WIDTH, x1

    def _pad_box(self, row, col):
        x, y = self.slot_x(col), self.slot_y(row)
        return (
            x - PLATE_SIDE - PAD_OVERHANG,
            y - TAB - PAD_OVERHANG,
            x + self.side + PLATE_SIDE + PAD_OVERHANG,
            y + self.side + PLATE_SIDE + PAD_OVERHANG,
        )

    def _top_plates(self):
        p = self.params
        top_y = self._top_edge()
        for net in self.top_nets:
            rows = sorted({row for (row, n) in self.segments if n == net})
            if not rows:
                continue
            rx0, rx1 = self._riser_x(net)
            low = self._pad_box(rows[0], 0)
            self.drawing.box("met4", rx0, low[1] + (low[3] - low[1] - STRAP_HEIGHT) / 2, rx1, top_y)
            self.drawing.label("met4", (rx0 + rx1) / 2, top_y - 0.5, net)
            for row in rows:
                runs = self.segments[(row, net)]
                if self._riser_side(net) == "right":
                    runs = [list(reversed(run)) for run in reversed(runs)]
                for run in runs:
                    for a, b in zip(run, run[1:]):
                        self._strap(self._pad_box(row, a), self._pad_box(row, b))
                # the run nearest the riser joins it; the others jump to the next run over a bypass
                first = self._pad_box(row, runs[0][0])
                reaches = (runs[0][0] == 0) if self._riser_side(net) == "left" else (runs[0][0] == p.cols - 1)
                if reaches:
                    self._strap((rx0, 0, rx1, 0), first)
                else:
                    self._bypass((rx0, rx1), first, riser=True)
                for previous, run in zip(runs, runs[1:]):
                    a = self._pad_box(row, previous[-1])
                    b = self._pad_box(row, run[0])
                    self._bypass((a[0], a[2]), b)

    def _strap(self, a, b):
        """Horizontal met4 strap at pad mid-height between box a and pad b."""
        mid = (b[1] + b[3]) / 2
        x0, x1 = sorted((a[2], b[0]) if a[2] <= b[0] else (b[2], a[0]))
        self.drawing.box("met4", x0, mid - STRAP_HEIGHT / 2, x1, mid + STRAP_HEIGHT / 2)

    def _bypass(self, span, pad, riser=False):
        """A met4 band in the widened gap above the row, from span (x0, x1) to pad; a riser needs no drop."""
        band_y0 = pad[3] + tech.MET4_WIDE_SPACE
        band_y1 = band_y0 + RISER_WIDTH
        x0 = min(span[0], pad[0])
        x1 = max(span[1], pad[2])
        self.drawing.box("met4", x0, band_y0, x1, band_y1)
        drops = [(pad[0], pad[2])] if riser else [span, (pad[0], pad[2])]
        for box in drops:
            centre = (box[0] + box[1]) / 2
            self.drawing.box("met4", centre - STRAP_HEIGHT / 2, pad[3] - 0.5, centre + STRAP_HEIGHT / 2, band_y0 + 0.5)

    # BOTTOM PLATES
    def _track_x(self, row):
        return snap(self.side / 2 + (row - (self.params.rows - 1) / 2) * TRACK_PITCH)

    def _bus_y(self, index):
        lowest_pad = self.slot_y(-self.params.dummies) - TAB - PAD_OVERHANG
        return lowest_pad - BUS_CLEARANCE - index * BUS_PITCH - BUS_WIDTH / 2

    def _bottom_plates(self):
        p = self.params
        for index, group in enumerate(p.groups):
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
        """Centre line of the met1 vss ring: through the dummies' via stacks, or just outside the units."""
        p = self.params
        d = p.dummies
        if d:
            x0 = self.slot_x(-d) + STUB_X
            x1 = self.slot_x(p.cols + d - 1) + STUB_X
            y0 = self.slot_y(-d) + TAB_VIA_Y - 0.4
            y1 = self.slot_y(p.rows + d - 1) + TAB_VIA_Y - 0.4
        else:
            margin = 2.0
            x0 = self.slot_x(0) - PLATE_SIDE - PAD_OVERHANG - RISER_GAP - margin
            x1 = self.slot_x(p.cols - 1) + self.side + RISER_GAP + margin
            y0 = self.slot_y(0) - TAB - margin
            y1 = self.slot_y(p.rows - 1) + self.side + margin
        return (x0, y0, x1, y1)

    def _stub(self, x, y):
        """met2 from a dummy's via2 down to a via1 on the ring."""
        cx, cy = x + STUB_X, y + TAB_VIA_Y
        self.drawing.box("met2", cx - TRACK_WIDTH / 2, cy - 0.4 - 0.16, cx + TRACK_WIDTH / 2, cy + 0.2)
        self.drawing.via("via1", cx, cy - 0.4)

    def _spare_to_ring(self, x, y):
        cx, cy = x + STUB_X, y + TAB_VIA_Y
        self._stub(x, y)
        ring_top = self.ring[3]
        self.drawing.box("met1", cx - RING_WIDTH / 2, cy - 0.4 - RING_WIDTH / 2, cx + RING_WIDTH / 2, ring_top + RING_WIDTH / 2)

    def _vss_ring(self):
        """met1 lines through every dummy row and column; they close into a ring around the array."""
        p = self.params
        x0, y0, x1, y1 = self.ring
        w = RING_WIDTH / 2
        d = p.dummies
        ys = [self.slot_y(row) + TAB_VIA_Y - 0.4 for row in list(range(-d, 0)) + list(range(p.rows, p.rows + d))]
        xs = [self.slot_x(col) + STUB_X for col in list(range(-d, 0)) + list(range(p.cols, p.cols + d))]
        for y in ys or [y0, y1]:
            self.drawing.box("met1", x0 - w, y - w, x1 + w, y + w)
        for x in xs or [x0, x1]:
            self.drawing.box("met1", x - w, y0 - w, x + w, y1 + w)
        self.drawing.label("met1", x0, (y0 + y1) / 2, "vss")

    def _top_edge(self):
        p = self.params
        return self.slot_y(p.rows + p.dummies - 1) + self.side + PLATE_SIDE + PAD_OVERHANG

    def _boundary(self):
        box = self.drawing.cell.bbox()
        self.drawing.raw_box("prbndry", box)
