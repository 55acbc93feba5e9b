import functools
from dataclasses import dataclass

import hdl21 as h
import sky130_hdl21 as sky130

from crumbcap import tech
from crumbcap.prims.draw import Drawing, cut_centres, snap

DEVICES = {"n": sky130.primitives.NMOS_5p5V_D10_STD, "p": sky130.primitives.PMOS_5p5V_D10_STD}
MODELS = {"n": "nfet_g5v0d10v5", "p": "pfet_g5v0d10v5"}

# FINGER GEOMETRY
INNER_REGION = tech.LICON.size + 2 * tech.LICON_GATE_SPACE  # source or drain between two gates
END_REGION = max(tech.DIFF_EXTENSION, tech.LICON_GATE_SPACE + tech.LICON.size + tech.LICON.enc_below_end)
CONTACT_INSET = tech.LICON.enc_below_end  # diff beyond the licon column, along the finger

# METAL
STRIP_WIDTH = tech.MCON.size + 2 * tech.MCON.enc_above  # met1 over one column of contacts
STRAP_WIDTH = 0.3  # met1 joining the sources below the fingers and the drains above them
RAIL_WIDTH = tech.MCON.size + 2 * tech.MCON.enc_above_end  # met1 of the gate and tie rows
TAP_HEIGHT = tech.LICON.size + 2 * tech.LICON_TAP_ENCLOSURE_END
POLY_STRAP = tech.LICON.size + 2 * tech.LICON_POLY_ENCLOSURE_END

# nrd and nrs times w, the kit model's own default, which the extracted devices also take
SQUARES = 0.14

# OUTLINE
# The pfet's nwell fills the outline, so the side margin is the well's enclosure of p+ diffusion. The nfet
# takes the same margin to keep n and p columns of equal size aligned.
SIDE_MARGIN = tech.HV_NWELL_ENCLOSURE
TIE_MARGIN = {"n": tech.HV_NWELL_PTAP_SPACE, "p": tech.HV_NWELL_ENCLOSURE}
BARE_MARGIN = {"n": tech.HV_NWELL_NDIFF_SPACE, "p": tech.HV_NWELL_ENCLOSURE}  # diffusion to outline with no tie


@dataclass(frozen=True)
class MosParams:
    kind: str = "n"  # "n" or "p"
    w: float = 1.0  # finger width, um
    l: float = 0.5  # um
    fingers: int = 1
    tie: bool = True  # body tie along the side away from the gate strap
    name: str = ""  # cell and module name; made from the sizes when empty


class Mos:
    """One nfet_g5v0d10v5 or pfet_g5v0d10v5 with its fingers side by side.

    pins maps d, g, s and b to their met1 boxes (x0, y0, x1, y1) in um, strap or rail first, outline is the
    cell boundary with its lower left corner at the origin, and fingers holds each gate over the diffusion.
    The nfet has its tie rail along the south edge and its gate rail along the north edge. The pfet is the same
    drawing mirrored, so a pfet row placed on an nfet row has both gate rails along the shared edge. hvi, and
    the pfet's nwell, fill the outline, and only the tie rail reaches it. Devices of one kind and one tie
    option, with their tie edges on one line, therefore abut at their outline width (pitch) and share one
    marker, one well and one tie rail. An nfet and a pfet may also abut, edge to edge, gate rail to gate rail
    or tie to tie.
    """

    def __init__(self, params: MosParams):
        _check(params)
        self.params = params
        self.name = params.name or _default_name(params)
        self.shapes = []
        self.labels = []
        self.pins = {}
        self._plan()

    # SCHEMATIC
    def module(self):
        """One kit device per finger, because ngspice bins a device with nf on its total width and would model
        the fingers as one wide device. The fingers are the devices Magic extracts, one for one. Equal
        parameters give the same module, so a schematic may hold many instances of it."""
        return _module(self.params, self.name, tuple(self.finger_areas()))

    def finger_areas(self):
        """(ad, as, pd, ps) of each finger in um2 and um. An inner region is shared by its two fingers, and each
        perimeter includes the gate edge, as the model's permod of 1 expects and as Magic extracts."""
        p = self.params
        regions = [END_REGION] + [INNER_REGION] * (p.fingers - 1) + [END_REGION]
        result = []
        for finger in range(p.fingers):
            sides = {}
            for region in (finger, finger + 1):
                length = regions[region]
                shared = 0 < region < p.fingers
                net = "s" if region % 2 == 0 else "d"
                area = length * p.w / (2 if shared else 1)
                perimeter = (length + p.w) if shared else 2 * (length + p.w)
                sides[net] = (area, perimeter)
            result.append((_number(sides["d"][0]), _number(sides["s"][0]), _number(sides["d"][1]),
                           _number(sides["s"][1])))
        return result

    # LAYOUT
    def cell(self, layout):
        drawing = Drawing(layout, self.name)
        for layer, box in self.shapes:
            drawing.box(layer, *box)
        for layer, x, y, text in self.labels:
            drawing.label(layer, x, y, text)
        return drawing.cell

    @property
    def pitch(self):
        """Distance of two abutted devices of this kind side by side."""
        return snap(self.outline[2] - self.outline[0])

    def _plan(self):
        """Places every shape in a frame with the diffusion's lower left corner at the origin and the tie
        below, then moves the outline's lower left corner to (0, 0), mirroring the pfet."""
        p = self.params
        self._frame = []
        self._frame_labels = []
        self._frame_pins = {}
        width = p.w
        pitch = p.l + INNER_REGION
        diff_length = 2 * END_REGION + p.fingers * p.l + (p.fingers - 1) * INNER_REGION
        gates = [END_REGION + index * pitch for index in range(p.fingers)]
        centres = [END_REGION - tech.LICON_GATE_SPACE - tech.LICON.size / 2]
        centres += [gate + p.l + INNER_REGION / 2 for gate in gates[:-1]]
        centres += [diff_length - centres[0]]

        # rows, upwards
        source_strap = (-(tech.MET1_SPACE + STRAP_WIDTH), -tech.MET1_SPACE)
        drain_strap = (width + tech.MET1_SPACE, width + tech.MET1_SPACE + STRAP_WIDTH)
        gate_rail = (drain_strap[1] + tech.MET1_SPACE, drain_strap[1] + tech.MET1_SPACE + RAIL_WIDTH)
        gate_y = (gate_rail[0] + gate_rail[1]) / 2
        tie_rail = (source_strap[0] - tech.MET1_SPACE - RAIL_WIDTH, source_strap[0] - tech.MET1_SPACE)
        tie_y = (tie_rail[0] + tie_rail[1]) / 2
        tap = (tie_y - TAP_HEIGHT / 2, tie_y + TAP_HEIGHT / 2)

        # diffusion and fingers
        self._add("diff", 0, 0, diff_length, width)
        for gate in gates:
            self._add("poly", gate, -tech.POLY_ENDCAP, gate + p.l, gate_y + POLY_STRAP / 2)
        self.fingers = [(gate, 0, gate + p.l, width) for gate in gates]

        # source and drain columns
        for index, centre in enumerate(centres):
            net = "s" if index % 2 == 0 else "d"
            self._contact_column(centre, net, source_strap, drain_strap)
        for net, strap in (("s", source_strap), ("d", drain_strap)):
            columns = [c for index, c in enumerate(centres) if (index % 2 == 0) == (net == "s")]
            box = (columns[0] - STRIP_WIDTH / 2, strap[0], columns[-1] + STRIP_WIDTH / 2, strap[1])
            self._add("met1", *box)
            self._pin(net, box, first=True)
            self._frame_labels.append(("met1", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, net))

        # gate strap and its contacts
        strap_x = (gates[0], gates[-1] + p.l)
        self._add("poly", strap_x[0], gate_y - POLY_STRAP / 2, strap_x[1], gate_y + POLY_STRAP / 2)
        half = tech.LICON.size / 2
        licons = cut_centres(strap_x[0] + tech.LICON_POLY_ENCLOSURE, strap_x[1] - tech.LICON_POLY_ENCLOSURE,
                          tech.LICON.size, tech.LICON.size + tech.LICON.space)
        for x in licons:
            self._add("licon", x - half, gate_y - half, x + half, gate_y + half)
        li = (licons[0] - half - tech.LICON.enc_above_end, licons[-1] + half + tech.LICON.enc_above_end)
        self._add("li", li[0], gate_y - half, li[1], gate_y + half)
        self._add("npc", licons[0] - half - tech.NPC_LICON_ENCLOSURE, gate_y - half - tech.NPC_LICON_ENCLOSURE,
                  licons[-1] + half + tech.NPC_LICON_ENCLOSURE, gate_y + half + tech.NPC_LICON_ENCLOSURE)
        mcons = cut_centres(li[0], li[1], tech.MCON.size, tech.MCON.size + tech.MCON.space)
        for x in mcons:
            self._add("mcon", x - half, gate_y - half, x + half, gate_y + half)
        rail = (min(strap_x[0], mcons[0] - half - tech.MCON.enc_above_end), gate_rail[0],
                max(strap_x[1], mcons[-1] + half + tech.MCON.enc_above_end), gate_rail[1])
        self._add("met1", *rail)
        self._pin("g", rail)
        self._frame_labels.append(("met1", (rail[0] + rail[2]) / 2, gate_y, "g"))

        # outline
        npc_top = gate_y + half + tech.NPC_LICON_ENCLOSURE
        top = npc_top + tech.NPC_SPACE / 2
        left, right = -SIDE_MARGIN, diff_length + SIDE_MARGIN
        if p.tie:
            bottom = tap[0] - TIE_MARGIN[p.kind]
        else:
            bottom = min(source_strap[0] - tech.MET1_SPACE / 2, -BARE_MARGIN[p.kind])

        # implants, marker and well
        device_implant, tie_implant = ("nsdm", "psdm") if p.kind == "n" else ("psdm", "nsdm")
        enclosure = tech.IMPLANT_ENCLOSURE
        border = snap(tap[1] / 2) if p.tie else -enclosure  # the two implants meet halfway to the tap
        self._add(device_implant, -enclosure, border, diff_length + enclosure, width + enclosure)
        self._add("hvi", left, bottom, right, top)
        if p.kind == "p":
            self._add("nwell", left, bottom, right, top)

        # body tie
        if p.tie:
            self._add("tap", 0, tap[0], diff_length, tap[1])
            self._add(tie_implant, -enclosure, tap[0] - enclosure, diff_length + enclosure, border)
            tap_licons = cut_centres(tech.LICON_TAP_ENCLOSURE_END, diff_length - tech.LICON_TAP_ENCLOSURE_END,
                                  tech.LICON.size, tech.LICON.size + tech.LICON.space)
            for x in tap_licons:
                self._add("licon", x - half, tie_y - half, x + half, tie_y + half)
            tie_li = (tap_licons[0] - half - tech.LICON.enc_above_end, tap_licons[-1] + half + tech.LICON.enc_above_end)
            self._add("li", tie_li[0], tie_y - half, tie_li[1], tie_y + half)
            for x in cut_centres(tie_li[0], tie_li[1], tech.MCON.size, tech.MCON.size + tech.MCON.space):
                self._add("mcon", x - half, tie_y - half, x + half, tie_y + half)
            # the tie rail runs to both sides of the outline, so abutted devices share one rail
            rail = (left, tie_rail[0], right, tie_rail[1])
            self._add("met1", *rail)
            self._pin("b", rail)
            self._frame_labels.append(("met1", (rail[0] + rail[2]) / 2, tie_y, "b"))

        self._place(left, bottom, right, top)

    def _contact_column(self, centre, net, source_strap, drain_strap):
        width = self.params.w
        half = tech.LICON.size / 2
        band = (CONTACT_INSET, width - CONTACT_INSET)
        licons = cut_centres(*band, tech.LICON.size, tech.LICON.size + tech.LICON.space)
        mcons = cut_centres(*band, tech.MCON.size, tech.MCON.size + tech.MCON.space)
        for y in licons:
            self._add("licon", centre - half, y - half, centre + half, y + half)
        for y in mcons:
            self._add("mcon", centre - half, y - half, centre + half, y + half)
        low = min(licons[0] - half - tech.LICON.enc_above_end, mcons[0] - half)
        high = max(licons[-1] + half + tech.LICON.enc_above_end, mcons[-1] + half)
        shortfall = tech.LI_MIN_AREA / tech.LICON.size - (high - low)
        if shortfall > 0:
            low, high = low - shortfall / 2, high + shortfall / 2
        self._add("li", centre - half, snap(low - tech.GRID / 2), centre + half, snap(high + tech.GRID / 2))
        # each strip reaches its own strap and stops a met1 space short of the other
        if net == "s":
            box = (centre - STRIP_WIDTH / 2, source_strap[0], centre + STRIP_WIDTH / 2, width)
        else:
            box = (centre - STRIP_WIDTH / 2, 0, centre + STRIP_WIDTH / 2, drain_strap[1])
        self._add("met1", *box)
        self._pin(net, box)

    def _add(self, layer, x0, y0, x1, y1):
        self._frame.append((layer, (x0, y0, x1, y1)))

    def _pin(self, net, box, first=False):
        boxes = self._frame_pins.setdefault(net, [])
        boxes.insert(0 if first else len(boxes), box)

    def _place(self, left, bottom, right, top):
        mirror = self.params.kind == "p"

        def move(box):
            x0, y0, x1, y1 = box
            if mirror:
                y0, y1 = top - y1, top - y0
            else:
                y0, y1 = y0 - bottom, y1 - bottom
            return tuple(snap(value) for value in (x0 - left, y0, x1 - left, y1))

        def move_point(x, y):
            return snap(x - left), snap(top - y if mirror else y - bottom)

        self.shapes = [(layer, move(box)) for layer, box in self._frame]
        self.labels = [(layer, *move_point(x, y), text) for layer, x, y, text in self._frame_labels]
        self.pins = {net: [move(box) for box in boxes] for net, boxes in self._frame_pins.items()}
        self.fingers = [move(box) for box in self.fingers]
        self.outline = (0.0, 0.0, snap(right - left), snap(top - bottom))
        self.tie_side = None if not self.params.tie else ("north" if mirror else "south")
        self.gate_side = "south" if mirror else "north"
        self.shapes.append(("prbndry", self.outline))
        del self._frame, self._frame_labels, self._frame_pins


@functools.cache
def _module(params, name, areas):
    module = h.Module(name=name)
    for port in ("d", "g", "s", "b"):
        module.add(h.Inout(name=port))
    device = DEVICES[params.kind]
    squares = _number(SQUARES / params.w)
    for index, (ad, as_, pd, ps) in enumerate(areas):
        sizes = sky130.Sky130MosParams(w=params.w, l=params.l, nf=1, ad=ad, As=as_, pd=pd, ps=ps, nrd=squares, nrs=squares)
        terminals = {port: module.get(port) for port in ("d", "g", "s", "b")}
        module.add(device(sizes)(**terminals), name=f"m{index}")
    return module


def _number(value):
    return round(value, 6)


def _default_name(params):
    def text(value):
        return f"{value:g}".replace(".", "p")

    return f"mos_{params.kind}_w{text(params.w)}_l{text(params.l)}_f{params.fingers}"


def _check(params):
    if params.kind not in MODELS:
        raise ValueError(f"kind must be 'n' or 'p', not {params.kind!r}")
    model = MODELS[params.kind]
    if params.w < tech.MOS_MIN_WIDTH:
        raise ValueError(f"finger width {params.w} um is below the least {model} width of {tech.MOS_MIN_WIDTH} um")
    if params.l < tech.MOS_MIN_LENGTH:
        raise ValueError(f"length {params.l} um is below the least {model} length of {tech.MOS_MIN_LENGTH} um")
    if not isinstance(params.fingers, int) or params.fingers < 1:
        raise ValueError(f"fingers must be an integer of at least 1, not {params.fingers}")
    for label, value in (("finger width", params.w), ("length", params.l)):
        if abs(snap(value) - value) > 1e-9:
            raise ValueError(f"{label} {value} um is off the {tech.GRID} um grid")
