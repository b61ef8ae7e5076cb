"""Layers, snapping, and the device and contact shapes shared by the cell scripts in layout/.

Every cell script draws with these, so that a contact or a finger is drawn one way in every cell.
Runs under python3 with gdstk.
"""

import math

import gdstk

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
THRESHOLD_MARKERS = {"pfet_01v8_lvt": "lvtn", "pfet_01v8_hvt": "hvtp"}

CONTACT_ROW = 0.29
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    """Rectangles and labels in the top cell, mirrored about x = axis on the n side."""

    def __init__(self, cell, axis=None):
        self.cell = cell
        self.axis = axis

    def x(self, value):
        return value if self.axis is None else 2 * self.axis - value

    def rect(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((self.x(x1), self.x(x2)))
        ya, yb = sorted((y1, y2))
        layer_number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(xa), snap(ya)), (snap(xb), snap(yb)),
                                      layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        layer_number, texttype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(self.x(x)), snap(y)), layer=layer_number,
                                  texttype=texttype))

    def place(self, cell, x, y, width):
        left = x if self.axis is None else self.x(x + width)
        self.cell.add(gdstk.Reference(cell, (snap(left), snap(y))))


def via_array(side, size=0.2, space=0.2, inset=0.2):
    count = int((side - 2 * inset + space) // (size + space))
    start = math.floor((side - count * size - (count - 1) * space) / 2 / GRID + 1e-6) * GRID
    return [round(start + k * (size + space), 4) for k in range(count)]


def contact_row(canvas, x0, width, y):
    """licons, li, mcons and a met1 strip along a source or drain row; returns the met1 span."""
    count = max(1, int((width - 0.12 + 0.17) // 0.34))
    start = x0 + (width - count * 0.17 - (count - 1) * 0.17) / 2
    for k in range(count):
        canvas.rect("licon", start + 0.34 * k, y + 0.06, start + 0.34 * k + 0.17, y + 0.23)
    li_low, li_high = start - 0.08, start + 0.34 * (count - 1) + 0.25
    canvas.rect("li", li_low, y + 0.06, li_high, y + 0.23)
    mcons = max(1, int((li_high - li_low + 0.19) // 0.36))
    first = (li_low + li_high) / 2 - (mcons * 0.17 + (mcons - 1) * 0.19) / 2
    for k in range(mcons):
        canvas.rect("mcon", first + 0.36 * k, y + 0.06, first + 0.36 * k + 0.17, y + 0.23)
    return first - 0.06, first + 0.36 * (mcons - 1) + 0.23


def gate_contact(canvas, x, y):
    canvas.rect("poly", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    canvas.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    canvas.square("licon", x, y, 0.17)
    canvas.rect("li", x - 0.085, y - 0.185, x + 0.085, y + 0.185)
    canvas.square("mcon", x, y, 0.17)
    canvas.square("met1", x, y, 0.32)
    canvas.square("via1", x, y, 0.15)


def transistor(canvas, device, x0, y, pad_x, drain_at_top):
    """A single finger across x; returns the met1 spans of source and drain and the gate centre."""
    width, length = device["w"], device["l"]
    canvas.rect("diff", x0, y, x0 + width, y + 2 * CONTACT_ROW + length)
    gate_y = y + CONTACT_ROW
    canvas.rect("poly", pad_x, gate_y, x0 + width + 0.13, gate_y + length)
    centre = gate_y + length / 2
    gate_contact(canvas, pad_x, centre)
    low_row = contact_row(canvas, x0, width, y)
    high_row = contact_row(canvas, x0, width, gate_y + length)
    marker = THRESHOLD_MARKERS.get(device["model"])
    if marker:
        canvas.rect(marker, x0 - 0.18, y - 0.18, x0 + width + 0.18, y + 2 * CONTACT_ROW + length + 0.18)
    if drain_at_top:
        return dict(source=(low_row, y), drain=(high_row, gate_y + length), gate=centre)
    return dict(source=(high_row, gate_y + length), drain=(low_row, y), gate=centre)


def tap_rail(canvas, left, right, low, high, implant):
    """A tap strip along a rail, 0.2 um in from its ends, with its implant, licons, li and mcons."""
    canvas.rect("tap", left + 0.2, low, right - 0.2, high)
    canvas.rect(implant, left + 0.075, low - 0.125, right - 0.075, high + 0.125)
    middle = (low + high) / 2
    count = int((right - left - 0.8) / 0.6 + 1e-6) + 1
    for k in range(count):
        x = left + 0.4 + 0.6 * k
        canvas.square("licon", x + 0.085, middle, 0.17)
        canvas.square("mcon", x + 0.085, middle, 0.17)
    canvas.rect("li", left + 0.32, middle - 0.085, left + 0.4 + 0.6 * (count - 1) + 0.25, middle + 0.085)


def read_subckt(text, name):
    """Ports, MOS devices and MIM capacitors of one .subckt of a SPICE text.

    A MOS is a dict of name, drain, gate, source, body, model (without the kit's prefix), w and l;
    a capacitor one of name, top, bottom, w and l; an instance of a subcircuit of the text is a
    dict of name, nets and cell.
    """
    body = text.split(f".subckt {name} ", 1)[1].split(".ends", 1)[0].replace("\n+", " ")
    lines = body.splitlines()
    ports = lines[0].split()
    devices, caps, instances = [], [], []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or not words[0].lower().startswith("x"):
            continue
        parameters = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        if "cap_mim" in plain[-1]:
            caps.append(dict(name=words[0], top=words[1], bottom=words[2],
                             w=float(parameters["w"]), l=float(parameters["l"])))
        elif "__" in plain[-1] and len(plain) == 6:
            devices.append(dict(name=words[0], drain=words[1], gate=words[2], source=words[3],
                                body=words[4], model=plain[-1].split("__")[-1],
                                w=float(parameters["w"]), l=float(parameters["l"])))
        else:
            instances.append(dict(name=words[0], nets=plain[1:-1], cell=plain[-1]))
    return ports, devices, caps, instances


def column_mos(canvas, x0, y0, width, gates, nodes, model, pad_below=False, rails=(), implant=True):
    """Fingers with vertical gates on one diffusion, width along y and length along x.

    gates is a list of (net, length); nodes lists the diffusion nodes from left to right, one more
    than the gates, with None for a node shared by two gates and left without contacts. A rail
    node gets a narrow end, any other contacted node a wide one, so that a met2 line from its
    contact keeps clear of the line from the next gate contact. Gate contacts sit above the
    diffusion, or below it with pad_below. Without implant the caller draws the implant. Returns the contacts as (net, x, y low, y high), the
    gate contacts as (net, x, y) and the right edge.
    """
    segments = []
    for k, node in enumerate(nodes):
        if node is None:
            segments.append(0.5)
        elif node in rails:
            segments.append(0.29)
        else:
            segments.append(0.55)
    contacts, gate_pads = [], []
    x = x0
    for k, node in enumerate(nodes):
        left, right = x, x + segments[k]
        if node is not None:
            if k == 0:
                centre = left + 0.145
            elif k == len(nodes) - 1:
                centre = right - 0.145
            else:
                centre = (left + right) / 2
            count = max(1, int((width - 0.12 + 0.17) // 0.34))
            start = y0 + (width - count * 0.17 - (count - 1) * 0.17) / 2
            for i in range(count):
                canvas.rect("licon", centre - 0.085, start + 0.34 * i, centre + 0.085, start + 0.34 * i + 0.17)
            low, high = start - 0.08, start + 0.34 * (count - 1) + 0.17 + 0.08
            canvas.rect("li", centre - 0.085, low, centre + 0.085, high)
            mcons = max(1, int((high - low - 0.17 + 0.19) // 0.36))
            first = (low + high) / 2 - (mcons * 0.17 + (mcons - 1) * 0.19) / 2
            for i in range(mcons):
                canvas.rect("mcon", centre - 0.085, first + 0.36 * i, centre + 0.085, first + 0.36 * i + 0.17)
            met_low, met_high = first - 0.06, first + 0.36 * (mcons - 1) + 0.17 + 0.06
            canvas.rect("met1", centre - 0.115, met_low, centre + 0.115, met_high)
            contacts.append((node, centre, met_low, met_high))
        x = right
        if k < len(gates):
            net, length = gates[k]
            centre = x + length / 2
            pad_y = y0 - 0.36 if pad_below else y0 + width + 0.36
            canvas.rect("poly", x, min(pad_y, y0 - 0.13), x + length, max(pad_y, y0 + width + 0.13))
            canvas.rect("poly", centre - 0.135, pad_y - 0.165, centre + 0.135, pad_y + 0.165)
            canvas.rect("npc", centre - 0.185, pad_y - 0.185, centre + 0.185, pad_y + 0.185)
            canvas.square("licon", centre, pad_y, 0.17)
            canvas.rect("li", centre - 0.085, pad_y - 0.165, centre + 0.085, pad_y + 0.165)
            canvas.square("mcon", centre, pad_y, 0.17)
            canvas.rect("met1", centre - 0.13, pad_y - 0.16, centre + 0.13, pad_y + 0.16)
            gate_pads.append((net, centre, pad_y))
            x += length
    canvas.rect("diff", x0, y0, x, y0 + width)
    if implant:
        layer = "psdm" if "pfet" in model else "nsdm"
        canvas.rect(layer, x0 - 0.125, y0 - 0.125, x + 0.125, y0 + width + 0.125)
    marker = THRESHOLD_MARKERS.get(model)
    if marker:
        canvas.rect(marker, x0 - 0.18, y0 - 0.18, x + 0.18, y0 + width + 0.18)
    return dict(contacts=contacts, gates=gate_pads, right=x)


class Frame:
    """A canvas seen through a shift, and optionally a mirror about y = 0 before the shift."""

    def __init__(self, canvas, dx, dy, flip=False):
        self.canvas, self.dx, self.dy, self.flip = canvas, dx, dy, flip

    def point(self, x, y):
        return x + self.dx, (-y if self.flip else y) + self.dy

    def rect(self, layer, x1, y1, x2, y2):
        xa, ya = self.point(x1, y1)
        xb, yb = self.point(x2, y2)
        self.canvas.rect(layer, xa, ya, xb, yb)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.canvas.label(layer, text, *self.point(x, y))


def mos_fingers(canvas, device, fingers, drain_up=False):
    """Fingers stacked along y at the origin, rows alternating source and drain from a source row.

    The gates join on a poly spine left of the diffusion, with li down to a met1 pad below the
    device. Source rows run left to a met1 bar, drain rows right to another; both bars and the gate
    pad reach y = -0.6 (the drain bar rises to the top instead with drain_up). Returns the x of the
    source bar, gate pad and drain bar, and the extent.
    """
    width, length = device["w"] / fingers, device["l"]
    pitch = CONTACT_ROW + length
    height = fingers * pitch + CONTACT_ROW
    canvas.rect("diff", 0, 0, width, height)
    implant = "psdm" if "pfet" in device["model"] else "nsdm"
    canvas.rect(implant, -0.125, -0.125, width + 0.125, height + 0.125)
    marker = THRESHOLD_MARKERS.get(device["model"])
    if marker:
        canvas.rect(marker, -0.18, -0.18, width + 0.18, height + 0.18)

    base = -0.6
    source_x, gate_x, drain_x = -0.9, -0.35, width + 0.45
    for row in range(fingers + 1):
        y = row * pitch
        low, high = contact_row(canvas, 0, width, y)
        if row % 2 == 0:
            canvas.rect("met1", source_x - 0.2, y + 0.03, high, y + 0.26)
        else:
            canvas.rect("met1", low, y + 0.03, drain_x + 0.2, y + 0.26)
    last_source = (fingers // 2) * 2 * pitch
    last_drain = ((fingers - 1) // 2 * 2 + 1) * pitch
    canvas.rect("met1", source_x - 0.2, base, source_x + 0.2, last_source + 0.26)
    if drain_up:
        canvas.rect("met1", drain_x - 0.2, pitch + 0.03, drain_x + 0.2, height)
    else:
        canvas.rect("met1", drain_x - 0.2, base, drain_x + 0.2, last_drain + 0.26)

    centres = [finger * pitch + CONTACT_ROW + length / 2 for finger in range(fingers)]
    for finger in range(fingers):
        y = finger * pitch + CONTACT_ROW
        canvas.rect("poly", -0.52, y, width + 0.13, y + length)
        canvas.square("licon", gate_x, centres[finger], 0.17)
    canvas.rect("poly", -0.52, centres[0] - 0.165, -0.18, centres[-1] + 0.165)
    canvas.rect("npc", -0.535, centres[0] - 0.185, -0.165, centres[-1] + 0.185)
    canvas.rect("li", gate_x - 0.085, -0.475, gate_x + 0.085, centres[-1] + 0.165)
    canvas.square("mcon", gate_x, -0.33, 0.17)
    canvas.rect("met1", gate_x - 0.15, base, gate_x + 0.15, -0.185)
    return dict(source=source_x, gate=gate_x, drain=drain_x, base=base, top=height,
                left=source_x - 0.2, right=drain_x + 0.2, width=width)


def tap_strip(canvas, kind, x1, y1, x2, y2):
    """A p (ptap) or n (ntap) tap with licons along its long side under a strip of li."""
    canvas.rect("tap", x1, y1, x2, y2)
    canvas.rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    along_x = x2 - x1 >= y2 - y1
    start, end = (x1, x2) if along_x else (y1, y2)
    across = (y1 + y2) / 2 if along_x else (x1 + x2) / 2
    count = max(1, int((end - start - 0.41) // 0.5) + 1)
    first = (start + end) / 2 - (count - 1) * 0.25
    for k in range(count):
        if along_x:
            canvas.square("licon", first + 0.5 * k, across, 0.17)
        else:
            canvas.square("licon", across, first + 0.5 * k, 0.17)
    if along_x:
        canvas.rect("li", x1 + 0.12, across - 0.165, x2 - 0.12, across + 0.165)
    else:
        canvas.rect("li", across - 0.165, y1 + 0.12, across + 0.165, y2 - 0.12)


def tap_ring(canvas, kind, x1, y1, x2, y2, width=0.41):
    """Four tap strips, outer edges on the box, joined in li at the corners."""
    tap_strip(canvas, kind, x1, y1, x2, y1 + width)
    tap_strip(canvas, kind, x1, y2 - width, x2, y2)
    tap_strip(canvas, kind, x1, y1 + width, x1 + width, y2 - width)
    tap_strip(canvas, kind, x2 - width, y1 + width, x2, y2 - width)
    middle = width / 2
    for x in (x1 + middle, x2 - middle):
        canvas.rect("li", x - 0.165, y1 + 0.12, x + 0.165, y2 - 0.12)



def deep_nwell(canvas, x1, y1, x2, y2):
    """Deep n-well with its n-well ring (0.4 um out, 1.03 um in) and an ntap ring on the ring.

    Returns the centre lines of the ntap ring's sides as (left, bottom, right, top).
    """
    canvas.rect("dnwell", x1, y1, x2, y2)
    for a, b, c, d in ((x1 - 0.4, y1 - 0.4, x2 + 0.4, y1 + 1.03),
                       (x1 - 0.4, y2 - 1.03, x2 + 0.4, y2 + 0.4),
                       (x1 - 0.4, y1 + 1.03, x1 + 1.03, y2 - 1.03),
                       (x2 - 1.03, y1 + 1.03, x2 + 0.4, y2 - 1.03)):
        canvas.rect("nwell", a, b, c, d)
    tap_ring(canvas, "n", x1 + 0.11, y1 + 0.11, x2 - 0.11, y2 - 0.11)
    middle = 0.11 + 0.205
    return x1 + middle, y1 + middle, x2 - middle, y2 - middle


def mim_cap(canvas, x, y, width, length):
    """capm over a met3 bottom plate, via3s up to a met4 top plate; returns the met4 box."""
    canvas.rect("capm", x, y, x + width, y + length)
    canvas.rect("met3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    columns = via_array(width)
    rows = via_array(length)
    for column in columns:
        for row in rows:
            canvas.rect("via3", x + column, y + row, x + column + 0.2, y + row + 0.2)
    box = (x + columns[0] - 0.1, y + rows[0] - 0.1, x + columns[-1] + 0.3, y + rows[-1] + 0.3)
    canvas.rect("met4", *box)
    return box


class Transposed:
    """A view of a canvas with x and y exchanged, so that the shapes above draw fingers along y."""

    def __init__(self, canvas):
        self.canvas = canvas

    def rect(self, layer, x1, y1, x2, y2):
        self.canvas.rect(layer, y1, x1, y2, x2)

    def square(self, layer, x, y, size):
        self.canvas.square(layer, y, x, size)


def tap_row(canvas, left, right, low, high, implant):
    """A tap strip from left to right with its implant, licons, li and mcons, under a met1 rail drawn by the caller."""
    tap_rail(canvas, left - 0.2, right + 0.2, low, high, implant)


# rows of minimum gates with vertical polys

GATE_COLUMN = 0.45
GATE_TIER = 3.11
GATE_DEPTHS = dict(tap=(0.09, 0.51), pdiff=(0.91, 1.33), p_row=1.12, pad=1.705, well=1.6,
                   ndiff=(2.08, 2.5), n_row=2.29, ptap=(2.9, 3.32))

# contact of each column on the p and n rows, and the nets of the two polys, output at column 0.
# "join" is the output again, reached by met1 along that row.
GATE_KINDS = {
    "nand2": dict(p=("out", "supply", "join"), n=("out", None, "ground"), polys=("a", "b")),
    "nor2": dict(p=("out", None, "supply"), n=("out", "ground", "join"), polys=("b", "a")),
    "inverters": dict(p=("out", "supply", "second"), n=("out", "ground", "second"),
                      polys=("in", "jump")),
}


def gate_tier(canvas, left, right, edge, down):
    """Supply rail with its ntap and well at edge, and the ground rail with its ptap GATE_TIER away.

    The row grows down from edge, or up with down false, so that two tiers can share the ground
    rail. Met1 rails are 0.6 um wide.
    """
    def at(depth):
        return edge - depth if down else edge + depth

    canvas.rect("met1", left, at(0), right, at(0.6))
    canvas.rect("met1", left, at(GATE_TIER - 0.3), right, at(GATE_TIER + 0.3))
    canvas.rect("nwell", left, at(-0.1), right, at(GATE_DEPTHS["well"]))
    canvas.rect("psdm", left, at(GATE_DEPTHS["pdiff"][0] - 0.125), right, at(GATE_DEPTHS["pdiff"][1] + 0.125))
    canvas.rect("nsdm", left, at(GATE_DEPTHS["ndiff"][0] - 0.125), right, at(GATE_DEPTHS["ndiff"][1] + 0.125))
    for (low, high), implant in ((GATE_DEPTHS["tap"], "nsdm"), (GATE_DEPTHS["ptap"], "psdm")):
        tap_rail(canvas, left, right, *sorted((at(low), at(high))), implant)


def logic_gate(canvas, kind, x, toward, edge, down):
    """A minimum nand2, nor2 or inverter pair (GATE_KINDS) in a gate_tier row.

    Three contact columns 0.9 um apart run from the output column at x in the direction toward.
    Returns via1 centres: the input pads (a, b or in) and the output on the upper contact row (out,
    and second for the pair, whose second inverter takes the first one's output). Met2 is left to
    the caller.
    """
    def at(depth):
        return edge - depth if down else edge + depth

    shape = GATE_KINDS[kind]
    columns = [x + toward * 2 * GATE_COLUMN * k for k in range(3)]
    polys = [x + toward * GATE_COLUMN * (2 * k + 1) for k in range(2)]
    rows = dict(p=GATE_DEPTHS["p_row"], n=GATE_DEPTHS["n_row"])
    upper, lower = ("p", "n") if down else ("n", "p")
    low, high = min(columns), max(columns)
    for span in (GATE_DEPTHS["pdiff"], GATE_DEPTHS["ndiff"]):
        canvas.rect("diff", low - 0.145, at(span[0]), high + 0.145, at(span[1]))

    pins = {}
    pad = at(GATE_DEPTHS["pad"])
    for px, net in zip(polys, shape["polys"]):
        canvas.rect("poly", px - 0.075, at(GATE_DEPTHS["pdiff"][0] - 0.13), px + 0.075,
                    at(GATE_DEPTHS["ndiff"][1] + 0.13))
        canvas.rect("poly", px - 0.135, pad - 0.165, px + 0.135, pad + 0.165)
        canvas.square("npc", px, pad, 0.37)
        canvas.square("licon", px, pad, 0.17)
        canvas.rect("li", px - 0.085, pad - 0.165, px + 0.085, pad + 0.165)
        canvas.square("mcon", px, pad, 0.17)
        canvas.rect("met1", px - 0.16, pad - 0.145, px + 0.16, pad + 0.145)
        if net != "jump":
            canvas.square("via1", px, pad, 0.15)
            pins[net] = (canvas.x(px), pad)

    def via(column, row):
        y = at(rows[row])
        canvas.square("mcon", column, y, 0.17)
        canvas.rect("met1", column - 0.16, y - 0.145, column + 0.16, y + 0.145)

    for row, roles in (("p", shape["p"]), ("n", shape["n"])):
        y = at(rows[row])
        for column, role in zip(columns, roles):
            if role is None:
                continue
            canvas.square("licon", column, y, 0.17)
            canvas.rect("li", column - 0.085, y - 0.165, column + 0.085, y + 0.165)
            if role == "supply":
                canvas.rect("li", column - 0.085, y, column + 0.085, at(sum(GATE_DEPTHS["tap"]) / 2))
            elif role == "ground":
                canvas.rect("li", column - 0.085, y, column + 0.085, at(sum(GATE_DEPTHS["ptap"]) / 2))
            elif role == "join":
                via(columns[0], row)
                via(column, row)
                canvas.rect("met1", low - 0.115, y - 0.145, high + 0.115, y + 0.145)

    # outputs strapped in li from the p row to the n row, via1 on the upper row
    for column, name in ((columns[0], "out"), (columns[2], "second")):
        if name in shape["p"]:
            canvas.rect("li", column - 0.085, at(rows["p"] - 0.165), column + 0.085, at(rows["n"] + 0.165))
            via(column, upper)
            canvas.square("via1", column, at(rows[upper]), 0.15)
            pins[name] = (canvas.x(column), at(rows[upper]))

    # the pair's first output reaches the second input along the lower row
    if kind == "inverters":
        via(columns[0], lower)
        y = at(rows[lower])
        jump = polys[1]
        canvas.rect("met1", min(columns[0], jump) - 0.145, y - 0.145, max(columns[0], jump) + 0.145, y + 0.145)
        canvas.rect("met1", jump - 0.145, min(y, pad), jump + 0.145, max(y, pad))
    return pins
