from dataclasses import dataclass

import hdl21 as h
import sky130_hdl21 as sky130

from crumbcap import tech
from crumbcap.prims.draw import Drawing, snap, via_centres, via_outline


# UNIT GEOMETRY
PLATE_SIDE = tech.CAPM_MET3_ENCLOSURE  # met3 beyond capm on three sides
TAB = 0.45  # met3 beyond capm on the fourth side, carrying via2 and the tie or link via3
TAB_VIA_Y = -(tech.CAPM_VIA3_SPACE + tech.VIA3.size / 2)  # via centre in the tab, from the capm edge
VIA3_PITCH = 1.2
VIA3_HALF_M4 = tech.VIA3.size / 2 + tech.VIA3.enc_above  # met4 around a via3
PITCH_X_EXTRA = 1.5  # capm to capm across a column gap (capm.11 to the next bottom plate)

# TOP-PLATE ROUTING (met4)
STRAP_WIDTH = 2.0  # the band across every unit and the bridge, and the straps between them
LINK_INSET = 0.5  # bridge link via3, from the slot's right capm edge

# TRIM CAPACITOR
LEAD_WIDTH = 2 * VIA3_HALF_M4  # the least met4 over a via3
TRIM_VIA_Y = -(tech.CAPM_VIA3_ENCLOSURE + tech.VIA3.size / 2)  # via3 centre, from the capm's top edge
TRIM_RAIL_CLEAR = 0.5  # met4 rail above the copies' bottom plates
TRIM_RAIL_WIDTH = 0.8
NODE_WIDTH = 0.4  # met2 under the copies' via2

# BOTTOM-PLATE ROUTING
STUB_X = 0.6  # tied units' via stack, from the capm's left edge


# ----------------------------------------------------------------------------
# UNIT


@dataclass(frozen=True)
class MimUnitParams:
    side_um: float
    name: str = ""


class MimUnit:
    """One unit as a row of the array holds it: the band runs on as a strap to the middle of each column gap."""

    def __init__(self, params: MimUnitParams):
        check_side(params.side_um, "unit side")
        self.params = params

    @property
    def name(self):
        return self.params.name or f"mim_unit_{_um_name(self.params.side_um)}"

    def device(self):
        return mim_device(self.params.side_um)

    def module(self):
        module = h.Module(name=self.name)
        module.top = h.Inout()
        module.bot = h.Inout()
        module.c = self.device()(p=module.top, n=module.bot)
        return module

    def cell(self, layout):
        drawing = Drawing(layout, self.name)
        side = self.params.side_um
        band = draw_unit(drawing, 0.0, 0.0, side, via2_x=side / 2)
        drawing.box("met4", -PITCH_X_EXTRA / 2, band[1], side + PITCH_X_EXTRA / 2, band[3])
        _via2_landing(drawing, side / 2, TAB_VIA_Y)
        drawing.label("met4", side / 2, (band[1] + band[3]) / 2, "top")
        drawing.label("met3", side / 2, TAB_VIA_Y, "bot")
        return drawing.cell


def check_side(side, what):
    if side < tech.CAPM_MIN_WIDTH:
        raise ValueError(f"{what} {side} um is below the least capm width of {tech.CAPM_MIN_WIDTH} um")
    if abs(snap(side) - side) > 1e-9:
        raise ValueError(f"{what} {side} um is off the {tech.GRID} um grid")


def mim_device(side):
    return sky130.primitives.MIM_M3(sky130.Sky130MimParams(w=side, l=side))


def top_band(x0, y0, side, middle=None):
    """Via3 centres on a capm at (x0, y0), and the met4 band of STRAP_WIDTH across it at height middle (the capm's
    middle by default). Magic counts the met4 over a capm as coupling to the bottom plate, so every unit and the
    bridge carry this same band and nothing else, which keeps that error one fraction of each (review R14, R16)."""
    middle = y0 + side / 2 if middle is None else middle
    band = (x0, middle - STRAP_WIDTH / 2, x0 + side, middle + STRAP_WIDTH / 2)
    inset, enclosure = tech.CAPM_VIA3_ENCLOSURE, tech.VIA3.enc_above
    low = max(band[1] + enclosure, y0 + inset)
    high = min(band[3] - enclosure, y0 + side - inset)
    centres = via_centres("via3", x0 + inset, low, x0 + side - inset, high, VIA3_PITCH)
    return centres, band


def top_contacts(x0, y0, side):
    """Via3 centres over a whole capm at (x0, y0), and the met4 pad that just encloses them (dummies and spares)."""
    inset = tech.CAPM_VIA3_ENCLOSURE
    centres = via_centres("via3", x0 + inset, y0 + inset, x0 + side - inset, y0 + side - inset, VIA3_PITCH)
    outline = via_outline("via3", centres)
    enclosure = tech.VIA3.enc_above
    pad = (outline[0] - enclosure, outline[1] - enclosure, outline[2] + enclosure, outline[3] + enclosure)
    return centres, pad


def draw_unit(drawing, x, y, side, via2_x):
    """A switched unit at capm origin (x, y): tab below, bottom-plate via2 at via2_x from the capm's left edge.
    Returns the met4 band, which spans the capm from edge to edge."""
    centres, band = top_band(x, y, side)
    drawing.box("capm", x, y, x + side, y + side)
    for cx, cy in centres:
        drawing.via("via3", cx, cy)
    drawing.box("met3", x - PLATE_SIDE, y - TAB, x + side + PLATE_SIDE, y + side + PLATE_SIDE)
    drawing.via("via2", x + via2_x, y + TAB_VIA_Y)
    drawing.box("met4", *band)
    return band


def _via2_landing(drawing, x, y):
    """met2 under a via2 that no track reaches, for cells that hold one MIM."""
    half = tech.VIA2.size / 2
    drawing.box("met2", x - half - tech.VIA2.enc_below_end, y - half - tech.VIA2.enc_below_end,
                x + half + tech.VIA2.enc_below_end, y + half + tech.VIA2.enc_below_end)


def draw_tied(drawing, x, y, side, crossed=False):
    """A dummy or spare: both plates on vss through a via3 in the tab. A crossed spare keeps its met4 to a small
    piece at the tab, so a strap of the other net can pass over it. Returns its met4."""
    centres, pad = top_contacts(x, y, side)
    if crossed:
        inset = tech.CAPM_VIA3_ENCLOSURE
        right = x + side - inset
        centres = via_centres("via3", right - 2 * VIA3_HALF_M4, y + inset, right, y + inset + tech.VIA3.size, VIA3_PITCH)
        pad = via_outline("via3", centres)
        pad = (pad[0] - tech.VIA3.enc_above, pad[1], pad[2] + tech.VIA3.enc_above, pad[3] + tech.VIA3.enc_above)
    drawing.box("capm", x, y, x + side, y + side)
    for cx, cy in centres:
        drawing.via("via3", cx, cy)
    drawing.box("met3", x - PLATE_SIDE, y - TAB, x + side + PLATE_SIDE, y + side + PLATE_SIDE)
    drawing.via("via2", x + STUB_X, y + TAB_VIA_Y)
    tie_x = pad[2] - VIA3_HALF_M4
    drawing.via("via3", tie_x, y + TAB_VIA_Y)
    box = (pad[0], y + TAB_VIA_Y - VIA3_HALF_M4, pad[2], pad[3])
    drawing.box("met4", *box)
    return box


def bridge_contacts(x, y, side, own_side):
    """Via3 centres and met4 band of a bridge of own_side centred in a slot at (x, y): the units' band, at the
    slot's middle, across the bridge's own capm."""
    offset = (side - own_side) / 2
    return top_band(x + offset, y + offset, own_side, middle=y + side / 2)


def draw_bridge(drawing, x, y, side, own_side):
    """A MIM of its own side centred in a unit slot at (x, y), with the tab on top. A via3 in the tab takes the bottom
    plate up to met4, so the plate joins the other top net without a bottom-plate track. Returns band and landing."""
    offset = (side - own_side) / 2
    centres, band = bridge_contacts(x, y, side, own_side)
    drawing.box("capm", x + offset, y + offset, x + offset + own_side, y + offset + own_side)
    for cx, cy in centres:
        drawing.via("via3", cx, cy)
    drawing.box("met3", x + offset - PLATE_SIDE, y + offset - PLATE_SIDE, x + side - offset + PLATE_SIDE, y + side + TAB)
    link_x, link_y = x + side - LINK_INSET, y + side - TAB_VIA_Y
    drawing.via("via3", link_x, link_y)
    landing = (link_x - VIA3_HALF_M4, link_y - VIA3_HALF_M4, link_x + VIA3_HALF_M4, link_y + VIA3_HALF_M4)
    drawing.box("met4", *band)
    drawing.box("met4", *landing)
    return band, landing


# ----------------------------------------------------------------------------
# TRIM CAPACITOR


def draw_trim(drawing, x, y, rail_y, side=tech.CAPM_MIN_WIDTH):
    """One trim capacitor Ct at capm origin (x, y): the smallest MIM, a single via3 near its top edge under a lead of
    the least met4 width that runs up to a rail at rail_y, and a via2 in the tab below. Returns the lead."""
    check_side(side, "trim side")
    centre_x, via_y = x + side / 2, y + side + TRIM_VIA_Y
    drawing.box("capm", x, y, x + side, y + side)
    drawing.via("via3", centre_x, via_y)
    drawing.box("met3", x - PLATE_SIDE, y - TAB, x + side + PLATE_SIDE, y + side + PLATE_SIDE)
    drawing.via("via2", centre_x, y + TAB_VIA_Y)
    lead = (centre_x - LEAD_WIDTH / 2, via_y - VIA3_HALF_M4, centre_x + LEAD_WIDTH / 2, rail_y)
    drawing.box("met4", *lead)
    return lead


def trim_pitch(side):
    return snap(side + PITCH_X_EXTRA)


def draw_trim_group(drawing, x, y, copies, rail_y, side=tech.CAPM_MIN_WIDTH):
    """copies of Ct in a row from capm origin (x, y), leads up to the rail at rail_y and via2 joined by a met2 node
    under the tabs. Returns the node's met2 box."""
    pitch = trim_pitch(side)
    for index in range(copies):
        draw_trim(drawing, x + index * pitch, y, rail_y, side)
    node_y = y + TAB_VIA_Y
    half = tech.VIA2.size / 2 + tech.VIA2.enc_below_end
    node = (x + side / 2 - half, node_y - NODE_WIDTH / 2, x + (copies - 1) * pitch + side / 2 + half, node_y + NODE_WIDTH / 2)
    drawing.box("met2", *node)
    return node


@dataclass(frozen=True)
class TrimParams:
    copies: tuple = (1,)  # Ct in each group, one bottom-plate node a group
    nodes: tuple = ("bot",)
    top: str = "top"
    side_um: float = 0.0  # 0 takes the smallest legal MIM
    name: str = "mim_trim"


class MimTrim:
    """Groups of trim capacitors Ct on one top net: each group is that many copies of the one Ct drawing, side by
    side, under one met4 rail that carries the top net."""

    def __init__(self, params: TrimParams):
        if len(params.copies) != len(params.nodes) or not params.copies:
            raise ValueError("give one node name for each group of trim copies")
        if any(count < 1 for count in params.copies):
            raise ValueError("every trim group needs one copy or more")
        if len(set(params.nodes)) != len(params.nodes) or params.top in params.nodes:
            raise ValueError("trim nodes and the top net must have distinct names")
        self.params = params
        self.side = params.side_um or tech.CAPM_MIN_WIDTH
        check_side(self.side, "trim side")

    def module(self):
        params = self.params
        module = h.Module(name=params.name)
        for net in (params.top, *params.nodes):
            module.add(h.Inout(name=net))
        device = mim_device(self.side)
        for node, count in zip(params.nodes, params.copies):
            for index in range(count):
                module.add(device(p=module.get(params.top), n=module.get(node)), name=f"c_{node}_{index}")
        return module

    def cell(self, layout):
        params = self.params
        drawing = Drawing(layout, params.name)
        pitch = trim_pitch(self.side)
        rail_y = self.side + PLATE_SIDE + TRIM_RAIL_CLEAR
        x = 0.0
        for node, count in zip(params.nodes, params.copies):
            box = draw_trim_group(drawing, x, 0.0, count, rail_y + TRIM_RAIL_WIDTH / 2, self.side)
            drawing.label("met2", (box[0] + box[2]) / 2, (box[1] + box[3]) / 2, node)
            x += count * pitch
        # the rail spans every copy's pitch, so an end copy sees the same met4 as one in the middle
        drawing.box("met4", -PITCH_X_EXTRA / 2, rail_y, x - pitch + self.side + PITCH_X_EXTRA / 2, rail_y + TRIM_RAIL_WIDTH)
        drawing.label("met4", self.side / 2, rail_y + TRIM_RAIL_WIDTH / 2, params.top)
        return drawing.cell


def _um_name(value):
    return f"{value:g}".replace(".", "p")
