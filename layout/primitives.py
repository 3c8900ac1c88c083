"""Drawing primitives for SKY130: MOS devices, taps, via stacks, MIM units and routing channels."""
import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# contact sizes and pitches
LICON = 0.17
LICON_PITCH = 0.34
MCON = 0.17
MCON_PITCH = 0.36
VIA1 = 0.15
VIA2 = 0.2
VIA3 = 0.2
VIA4 = 0.8

# cut size, pitch and the larger of the two metals' enclosures
CUTS = {"via1": (VIA1, 0.32, 0.085), "via2": (VIA2, 0.4, 0.085), "via3": (VIA3, 0.4, 0.09), "via4": (VIA4, 1.6, 0.31)}

# met1 stubs and met2 tracks of the routing channels
STUB = 0.26
TRACK = 0.16        # narrow tracks with pads at the vias, to keep the sidewall capacitance down
TRACK_PITCH = 0.5
SD = 0.29           # source and drain length, as in the schematic's junction areas
GATE_PAD = 0.41     # gate pad beyond the drain column
PAD_Y = -0.62       # gate pad centre below the diffusion


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
        return None
    datatype = LAYERS[layer] if isinstance(layer, str) else layer
    shape = gdstk.rectangle((x0, y0), (x1, y1), layer=datatype[0], datatype=datatype[1])
    cell.add(shape)
    return shape


def square(cell, layer, x, y, size):
    return rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column_positions(low, high, size, pitch, margin):
    """Centres of as many cuts of size at pitch as fit in [low + margin, high - margin]."""
    span = high - low - 2 * margin
    count = max(1, int((span - size) / pitch + 1e-6) + 1)
    used = (count - 1) * pitch
    first = (low + high) / 2 - used / 2
    return [snap(first + index * pitch) for index in range(count)]


def label(cell, metal, text, x, y, size=0.3):
    """Pin shape and text on a metal, as the kit's GDS expects them."""
    rect(cell, PIN[metal], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=PIN[metal][0], texttype=PIN[metal][1]))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[metal][0], texttype=TEXT[metal][1]))


class Stub:
    """A met1 terminal that leaves a device downwards (to a channel track) or upwards."""

    def __init__(self, net, x, top, bottom, up=False):
        self.net, self.x, self.top, self.bottom, self.up = net, snap(x), snap(top), snap(bottom), up


def contact_column(cell, x, y0, y1, diff_margin=0.06):
    """licon, li and mcon along a source or drain (or tap) from y0 to y1; returns the met1 span."""
    licons = column_positions(y0, y1, LICON, LICON_PITCH, diff_margin)
    for y in licons:
        square(cell, "licon", x, y, LICON)
    li_low, li_high = licons[0] - LICON / 2 - 0.08, licons[-1] + LICON / 2 + 0.08
    rect(cell, "li", x - 0.085, li_low, x + 0.085, li_high)
    mcons = column_positions(li_low, li_high, MCON, MCON_PITCH, 0.0)
    for y in mcons:
        square(cell, "mcon", x, y, MCON)
    return mcons[0] - MCON / 2 - 0.06, mcons[-1] + MCON / 2 + 0.06


def mos(cell, x, y, w, l, nets, drain_up=False):
    """One finger with a vertical gate centred at x and its diffusion from y to y + w.

    nets is (drain, gate, source); the source is left of the gate and the drain right of it.
    The gate is contacted below the diffusion, beyond the drain column, so that three met1
    stubs can leave the device downwards. Returns the stubs and the diffusion's box.
    """
    drain, gate, source = nets
    half = l / 2
    left, right = x - half - SD, x + half + SD
    source_x, drain_x = x - half - 0.145, x + half + 0.145
    gate_x = drain_x + GATE_PAD
    pad_y = y + PAD_Y

    rect(cell, "diff", left, y, right, y + w)
    rect(cell, "poly", x - half, pad_y - 0.165, x + half, y + w + 0.13)
    rect(cell, "poly", x - half, pad_y - 0.165, gate_x + 0.135, pad_y + 0.165)
    square(cell, "licon", gate_x, pad_y, LICON)
    rect(cell, "npc", gate_x - 0.185, pad_y - 0.185, gate_x + 0.185, pad_y + 0.185)
    rect(cell, "li", gate_x - 0.085, pad_y - 0.175, gate_x + 0.085, pad_y + 0.175)
    square(cell, "mcon", gate_x, pad_y, MCON)

    stubs = []
    for net, column_x, up in ((source, source_x, False), (drain, drain_x, drain_up)):
        low, high = contact_column(cell, column_x, y, y + w)
        stubs.append(Stub(net, column_x, high, low, up))
    stubs.append(Stub(gate, gate_x, pad_y + MCON / 2 + 0.06, pad_y - MCON / 2 - 0.06))
    return stubs, (left, y, right, y + w)


def mos_fingers(cell, x, y, w, l, fingers, nets):
    """Fingers sharing diffusion from x, with the sources at both ends.

    Each gate runs into a poly bar above and below the diffusion. Both bars carry licons along
    their length under an li strip, and a met1 rail at each end joins the two strips, so every
    finger is driven from both of its ends. The sources and drains get met1 over their contacts
    with via1 along it; the caller joins them on met2. Returns the source and drain columns' x,
    the met1 span of a column, the rails' x and the diffusion's box.
    """
    drain, gate, source = nets
    pitch = l + SD
    right = x + SD + fingers * pitch
    rect(cell, "diff", x, y, right, y + w)
    rails = (snap(x - 0.45), snap(right + 0.45))
    for index in range(fingers):
        centre = x + SD + l / 2 + index * pitch
        rect(cell, "poly", centre - l / 2, y - 0.13, centre + l / 2, y + w + 0.13)

    for bar in (y - 0.38, y + w + 0.38):
        rect(cell, "poly", rails[0] - 0.135, bar - 0.25, rails[1] + 0.135, bar + 0.25)
        for licon_x in column_positions(rails[0] - 0.085, rails[1] + 0.085, LICON, LICON_PITCH, 0.0):
            square(cell, "licon", licon_x, bar, LICON)
        rect(cell, "npc", rails[0] - 0.185, bar - 0.185, rails[1] + 0.185, bar + 0.185)
        rect(cell, "li", rails[0] - 0.165, bar - 0.165, rails[1] + 0.165, bar + 0.165)
        for rail in rails:
            square(cell, "mcon", rail, bar, MCON)

    columns = {source: [], drain: []}
    span = None
    for index in range(fingers + 1):
        column_x = snap(x + SD / 2 + index * pitch)
        span = contact_column(cell, column_x, y, y + w)
        rect(cell, "met1", column_x - 0.13, span[0], column_x + 0.13, span[1])
        for via_y in column_positions(span[0], span[1], VIA1, 0.32, 0.085):
            square(cell, "via1", column_x, via_y, VIA1)
        columns[source if index % 2 == 0 else drain].append(column_x)
    for rail in rails:
        rect(cell, "met1", rail - 0.13, y - 0.38 - 0.145, rail + 0.13, y + w + 0.38 + 0.145)
    return columns[source], columns[drain], span, rails, (x, y, right, y + w)


def mos_pitch(l, l_next):
    return snap(l / 2 + l_next / 2 + 1.15)


def tap(cell, x, y, height, net):
    """A substrate or well tap 0.41 um wide, with its stub."""
    rect(cell, "tap", x - 0.205, y, x + 0.205, y + height)
    low, high = contact_column(cell, x, y, y + height, diff_margin=0.12)
    return Stub(net, x, high, low), (x - 0.205, y, x + 0.205, y + height)


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def union(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def box(cell, layer, bounds):
    return rect(cell, layer, *bounds)


def via1(cell, x, y):
    """A via1 with met1 and met2 pads around it."""
    square(cell, "via1", x, y, VIA1)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via_array(cell, layer, x0, y0, x1, y1, size, pitch, margin):
    for x in column_positions(x0, x1, size, pitch, margin):
        for y in column_positions(y0, y1, size, pitch, margin):
            square(cell, layer, x, y, size)


def cuts(cell, layer, x0, y0, x1, y1):
    """As many cuts of a via as fit in a box that both metals cover; returns their number."""
    size, pitch, margin = CUTS[layer]
    xs = column_positions(x0, x1, size, pitch, margin)
    ys = column_positions(y0, y1, size, pitch, margin)
    for x in xs:
        for y in ys:
            square(cell, layer, x, y, size)
    return len(xs) * len(ys)


def stack_1_to_4(cell, x, y, top_via=True):
    """met1 up to met4 at (x, y) on an island of met2 and met3 0.8 um square."""
    rect(cell, "met1", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    rect(cell, "met2", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    rect(cell, "met3", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    rect(cell, "met4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    for dx in (-0.2, 0.2):
        square(cell, "via1", x + dx, y - 0.2, VIA1)
        square(cell, "via2", x + dx, y + 0.2, VIA2)
        if top_via:
            square(cell, "via3", x + dx, y - 0.2, VIA3)


def mim(cell, x, y, side, top_margin=0.14):
    """A cap_mim_m3_1 of side by side um at (x, y): capm, its met3 plate and the met4 top contact.

    The met3 around it is left to the caller, since the plates of an array are one sheet.
    """
    rect(cell, "capm", x, y, x + side, y + side)
    via_array(cell, "via3", x + 0.5, y + 0.5, x + side - 0.5, y + side - 0.5, VIA3, 1.5, 0.0)
    rect(cell, "met4", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)


class Channel:
    """Horizontal met2 tracks below a device row, joined to the stubs by via1."""

    def __init__(self, cell, top, nets, pitch=TRACK_PITCH, gaps=None):
        """nets from the top track down; gaps adds space above a net's track (um)."""
        self.cell, self.top = cell, top
        self.y, y = {}, top
        for index, net in enumerate(nets):
            if index:
                y -= pitch + (gaps or {}).get(net, 0.0)
            self.y[net] = snap(y)
        self.span = {}

    @classmethod
    def packed(cls, cell, top, spans, first=(), pitch=TRACK_PITCH, space=1.0):
        """A channel whose nets share tracks where their spans (net: (low, high)) leave space.

        Nets in first take the top tracks in that order; the rest are packed by their left ends.
        """
        rows = [[net] for net in first]
        ends = [spans[net][1] for net in first]
        for net in sorted((n for n in spans if n not in first), key=lambda n: spans[n][0]):
            for index, end in enumerate(ends):
                if index >= len(first) and end + space <= spans[net][0]:
                    rows[index].append(net)
                    ends[index] = spans[net][1]
                    break
            else:
                rows.append([net])
                ends.append(spans[net][1])
        channel = cls(cell, top, [], pitch)
        for index, row in enumerate(rows):
            for net in row:
                channel.y[net] = snap(top - index * pitch)
        channel.rows = len(rows)
        return channel

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def connect(self, stub):
        y = self.y[stub.net]
        rect(self.cell, "met1", stub.x - STUB / 2, y - 0.16, stub.x + STUB / 2, stub.top)
        square(self.cell, "via1", stub.x, y, VIA1)
        rect(self.cell, "met2", stub.x - 0.16, y - 0.15, stub.x + 0.16, y + 0.15)
        self.reach(stub.net, stub.x)

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            rect(self.cell, "met2", low - 0.2, y - TRACK / 2, high + 0.2, y + TRACK / 2)
