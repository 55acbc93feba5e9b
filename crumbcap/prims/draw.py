import klayout.db as db

from crumbcap import tech

VIA_RULES = {"via1": tech.VIA1, "via2": tech.VIA2, "via3": tech.VIA3}
VIA1_PAD = (tech.VIA1.size + 2 * tech.VIA1.enc_above, tech.VIA1.size + 2 * tech.VIA1.enc_above_end)  # met2, x and y
VIA2_PAD = (tech.VIA2.size + 2 * tech.VIA2.enc_below, tech.VIA2.size + 2 * tech.VIA2.enc_below_end)
M1_PATCH = tech.VIA1.size + 2 * tech.VIA1.enc_below_end  # met1 across a strap where via1 lands on it


def snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 6)


def cut_centres(low, high, size, pitch):
    """Centres of as many cuts as fit between low and high on the given pitch, centred and on the grid."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    start = snap((low + high) / 2 - (count - 1) * pitch / 2)
    if start - size / 2 < low - 1e-9:
        start = snap(start + tech.GRID)
    return [snap(start + index * pitch) for index in range(count)]


def via_centres(layer, x0, y0, x1, y1, pitch):
    """Centres of vias on the given pitch, centred in the box (x0, y0, x1, y1) and kept inside it."""
    rule = VIA_RULES[layer]
    pitch = max(pitch, rule.size + rule.space)
    return [(x, y) for x in cut_centres(x0, x1, rule.size, pitch) for y in cut_centres(y0, y1, rule.size, pitch)]


def via_outline(layer, centres):
    half = VIA_RULES[layer].size / 2
    xs = [x for x, _ in centres]
    ys = [y for _, y in centres]
    return (min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)


class Drawing:
    """A klayout.db cell drawn in um on the kit's layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.indexes = {}

    def layer(self, name):
        if name not in self.indexes:
            number, datatype = tech.LAYERS[name]
            self.indexes[name] = self.layout.layer(number, datatype)
        return self.indexes[name]

    def dbu(self, value):
        return int(round(value / self.layout.dbu))

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        shape = db.Box(self.dbu(snap(x0)), self.dbu(snap(y0)), self.dbu(snap(x1)), self.dbu(snap(y1)))
        if shape.empty() or shape.width() == 0 or shape.height() == 0:
            raise ValueError(f"empty {layer} box at ({x0}, {y0})")
        self.cell.shapes(self.layer(layer)).insert(shape)

    def raw_box(self, layer, box):
        self.cell.shapes(self.layer(layer)).insert(box)

    def via(self, layer, cx, cy):
        half = VIA_RULES[layer].size / 2
        self.box(layer, cx - half, cy - half, cx + half, cy + half)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layer(f"{layer}_label")).insert(db.Text(text, self.dbu(snap(x)), self.dbu(snap(y))))


def riser(drawing, x, pin, track):
    """A met2 line at x from a met1 strap or rail (the box pin) to a met3 track at height track, with via1 on the
    pin and via2 under the track."""
    pin_y = (pin[1] + pin[3]) / 2
    drawing.box("met1", x - M1_PATCH / 2, pin[1], x + M1_PATCH / 2, pin[3])
    drawing.via("via1", x, pin_y)
    drawing.box("met2", x - VIA1_PAD[0] / 2, pin_y - VIA1_PAD[1] / 2, x + VIA1_PAD[0] / 2, pin_y + VIA1_PAD[1] / 2)
    drawing.box("met2", x - tech.MET2_WIDTH / 2, min(pin_y, track), x + tech.MET2_WIDTH / 2, max(pin_y, track))
    drawing.box("met2", x - VIA2_PAD[0] / 2, track - VIA2_PAD[1] / 2, x + VIA2_PAD[0] / 2, track + VIA2_PAD[1] / 2)
    drawing.via("via2", x, track)
