from dataclasses import dataclass

from crumbcap import tech
from crumbcap.dac import logic
from crumbcap.dac.logic import FINGER_MAX
from crumbcap.prims.draw import M1_PATCH, VIA2_PAD, Drawing, snap
from crumbcap.prims.draw import riser as channel_riser
from crumbcap.prims.mos import Mos, MosParams

SUPPLIES = logic.SUPPLY
BUSES = ("vcm", "vrefp", "vrefn")  # met3 along the far side of each row

TRACK_PITCH = 0.65  # met3 tracks of the routing channel
TRACK_WIDTH = tech.VIA2.size + 2 * tech.VIA2.enc_above
TRACK_MIN_LENGTH = 0.8
CHANNEL_MARGIN = 0.5  # row edge to the nearest track centre
SLOT_CLEARANCE = 0.42  # least x distance of two channel verticals from opposite rows
SHIFT_STEP = 0.05
BUS_WIDTH = 0.4
BUS_STEP = 0.7  # outer (VCM) bus to inner (reference) bus, centre to centre
EDGE_GAP = tech.MET3_SPACE / 2  # channel met3 kept from the cell edge, so abutted cells keep their space
RISER_WIDTH = tech.VIA3.size + 2 * tech.VIA3.enc_above
RISER_INSET = 0.5  # met4 VCM riser, from the right edge


@dataclass
class _Placed:
    name: str
    kind: str
    nets: dict  # terminal to net
    mos: Mos
    x: float = 0.0
    y: float = 0.0

    def slots(self):
        """Channel verticals as (net, x, met1 pin box), in cell coordinates."""
        pins = self.mos.pins
        gate = self.mos.fingers[0]
        result = [
            (self.nets["g"], (gate[0] + gate[2]) / 2, pins["g"][0]),
            (self.nets["d"], _centre(pins["d"][1]), pins["d"][0]),
        ]
        if self.nets["s"] not in (*SUPPLIES.values(), *BUSES):
            result.append((self.nets["s"], _centre(pins["s"][1]), pins["s"][0]))
        return [(net, snap(self.x + x), self.move(box)) for net, x, box in result]

    def move(self, box):
        return (snap(box[0] + self.x), snap(box[1] + self.y), snap(box[2] + self.x), snap(box[3] + self.y))


class RowLayout:
    """A cell of device rows (name, kind, drain, gate, source, bulk, total width, length): pfets on top with the
    vdd rail along the top edge and nfets below with the vss rail along the bottom edge. Gates, drains and signal
    sources rise on met2 into a channel of met3 tracks between the rows. Sources on VCM and the references land on
    met3 buses along the far side of each row, which run the full width of the cell, as do the supply rails, so
    cells placed side by side share them.

    tracks fixes the channel's height (cells of one row share it); None sizes it to the nets. With riser, the two
    VCM buses meet on met4 at the right edge. A labelled net's track is at least pin_length long, so a wire from
    above can find room on it. After draw(), pins() gives each labelled net's track."""

    def __init__(self, name, devices, labels, tracks=None, riser=True, pin_length=0.0):
        self.name = name
        self.pin_length = pin_length
        self.labels = set(labels)
        self.fixed_tracks = tracks
        self.riser = riser
        self.devices = []
        for device, kind, drain, gate, source, bulk, width, length in devices:
            nets = {"d": drain, "g": gate, "s": source, "b": bulk}
            self.devices.append(_Placed(device, kind, nets, logic.mos(kind, width, length)))

    def draw(self, layout):
        self._place_columns()
        self._assign_tracks()
        self._place_rows()
        drawing = Drawing(layout, self.name)
        for device in self.devices:
            for layer, box in device.mos.shapes:
                if layer != "prbndry":
                    drawing.box(layer, *device.move(box))
        self._draw_supplies(drawing)
        self._draw_channel(drawing)
        self._draw_buses(drawing)
        drawing.box("nwell", 0, self.p_bottom, self.width, self.height)
        drawing.box("hvi", 0, 0, self.width, self.height)
        drawing.box("prbndry", 0, 0, self.width, self.height)
        return drawing.cell

    # VIEWS OF THE PLAN
    def pins(self):
        """Labelled net: (left, right, y) of its met3 track, in cell coordinates."""
        return {net: (*self.spans[net], self.track_y(net)) for net in self.spans if net in self.labels}

    def tracks_used(self):
        return len(set(self.tracks.values()))

    # PLACEMENT
    def _place_columns(self):
        """Packs each row from the left in netlist order. A device moves right until none of its channel
        verticals comes within SLOT_CLEARANCE of a vertical of the other row, so verticals never run side by
        side across the channel and any track order is legal."""
        cursor = {"n": 0.0, "p": 0.0}
        placed = {"n": [], "p": []}
        for device in self.devices:
            other = placed["p" if device.kind == "n" else "n"]
            device.x = cursor[device.kind]
            while any(abs(x - taken) < SLOT_CLEARANCE - 1e-9 for _, x, _ in device.slots() for taken in other):
                device.x = snap(device.x + SHIFT_STEP)
            placed[device.kind].extend(x for _, x, _ in device.slots())
            cursor[device.kind] = snap(device.x + device.mos.pitch)
        self.width = max(cursor.values())

    def _assign_tracks(self):
        """Left-edge assignment: each net takes the lowest track that is free over its span."""
        spans = {}
        for device in self.devices:
            for net, x, _ in device.slots():
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
        ends = []
        self.tracks = {}
        self.spans = {}
        for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
            least = max(TRACK_MIN_LENGTH, self.pin_length) if net in self.labels else TRACK_MIN_LENGTH
            grow = max(0.0, least - (high - low + TRACK_WIDTH)) / 2
            left = snap(max(EDGE_GAP, low - TRACK_WIDTH / 2 - grow))
            right = snap(min(self.width - EDGE_GAP, high + TRACK_WIDTH / 2 + grow))
            # a track cut short at one edge of the cell grows towards the other
            shortfall = TRACK_MIN_LENGTH - (right - left)
            if shortfall > 1e-9:
                left, right = (left, snap(right + shortfall)) if left <= EDGE_GAP + 1e-9 else (snap(left - shortfall), right)
            for index, end in enumerate(ends):
                if end + tech.MET3_SPACE <= left + 1e-9:
                    break
            else:
                index = len(ends)
                ends.append(0.0)
            ends[index] = right
            self.tracks[net] = index
            self.spans[net] = (left, right)
        if self.fixed_tracks is not None and len(ends) > self.fixed_tracks:
            raise ValueError(f"{self.name} needs {len(ends)} channel tracks, more than {self.fixed_tracks}")
        self.track_count = self.fixed_tracks if self.fixed_tracks is not None else max(1, len(ends))

    def _place_rows(self):
        # rows as tall as the widest finger, whatever this cell's sizes
        n_height = Mos(MosParams(kind="n", w=FINGER_MAX)).outline[3]
        p_height = Mos(MosParams(kind="p", w=FINGER_MAX)).outline[3]
        self.channel = (n_height, snap(n_height + 2 * CHANNEL_MARGIN + (self.track_count - 1) * TRACK_PITCH))
        self.p_bottom = self.channel[1]
        self.height = snap(self.p_bottom + p_height)
        for device in self.devices:
            device.y = 0.0 if device.kind == "n" else snap(self.height - device.mos.outline[3])

    def track_y(self, net):
        return snap(self.channel[0] + CHANNEL_MARGIN + self.tracks[net] * TRACK_PITCH)

    # SUPPLIES
    def _draw_supplies(self, drawing):
        rails = {}
        for device in self.devices:
            rail = device.move(device.mos.pins["b"][0])
            rails[device.kind] = rail
            if device.nets["s"] == SUPPLIES[device.kind]:
                strap = device.move(device.mos.pins["s"][0])
                drawing.box("met1", strap[0], min(strap[1], rail[1]), strap[2], max(strap[3], rail[3]))
        self.rails = {}
        for kind, rail in rails.items():
            drawing.box("met1", 0, rail[1], self.width, rail[3])
            drawing.label("met1", self.width / 2, (rail[1] + rail[3]) / 2, SUPPLIES[kind])
            self.rails[SUPPLIES[kind]] = (rail[1], rail[3])

    # CHANNEL
    def _draw_channel(self, drawing):
        for device in self.devices:
            for net, x, pin in device.slots():
                channel_riser(drawing, x, pin, self.track_y(net))
        for net, (left, right) in self.spans.items():
            y = self.track_y(net)
            drawing.box("met3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
            if net in self.labels:
                drawing.label("met3", (left + right) / 2, y, net)

    # BUSES
    def _draw_buses(self, drawing):
        buses = {}
        for device in self.devices:
            source = device.nets["s"]
            if source not in BUSES:
                continue
            strap = device.move(device.mos.pins["s"][0])
            outer = (strap[1] + strap[3]) / 2
            inner = outer - BUS_STEP if device.kind == "p" else outer + BUS_STEP
            level = outer if source == "vcm" else inner
            buses[(device.kind, source)] = level
            for column in device.mos.pins["s"][1:]:
                x = snap(device.x + _centre(column))
                drawing.box("met1", x - M1_PATCH / 2, strap[1], x + M1_PATCH / 2, strap[3])
                drawing.via("via1", x, outer)
                drawing.box("met2", x - VIA2_PAD[0] / 2, min(outer, level) - VIA2_PAD[1] / 2,
                            x + VIA2_PAD[0] / 2, max(outer, level) + VIA2_PAD[1] / 2)
                drawing.via("via2", x, level)
        for (kind, net), y in buses.items():
            drawing.box("met3", 0, y - BUS_WIDTH / 2, self.width, y + BUS_WIDTH / 2)
            drawing.label("met3", self.width / 2, y, net)
        self.buses = buses

        # the two VCM buses meet on met4 at the right edge
        if not self.riser or ("n", "vcm") not in buses or ("p", "vcm") not in buses:
            self.riser_box = None
            return
        riser = self.width - RISER_INSET
        low, high = sorted((buses[("n", "vcm")], buses[("p", "vcm")]))
        for y in (low, high):
            drawing.via("via3", riser, y)
        half = RISER_WIDTH / 2
        drawing.box("met4", riser - half, low - half, riser + half, high + half)
        self.riser_box = (riser - half, low - half, riser + half, high + half)


def _centre(box):
    return (box[0] + box[2]) / 2
