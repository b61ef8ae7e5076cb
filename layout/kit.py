"""Layers, snapping, and the device and contact shapes shared by the cell scripts in layout/.

Every cell script draws with these, so that a contact or a finger is drawn one way in every cell.
Runs under python3 with gdstk.
"""

import math

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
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


class Transposed:
    """A view of a canvas with x and y exchanged, so that the shapes above draw fingers along y."""

    def __init__(self, canvas):
        self.canvas = canvas

    def rect(self, layer, x1, y1, x2, y2):
        self.canvas.rect(layer, y1, x1, y2, x2)

    def square(self, layer, x, y, size):
        self.canvas.square(layer, y, x, size)


def tap_row(canvas, left, right, low, high, implant):
    """A tap strip with its implant, licons, li and mcons, under a met1 rail drawn by the caller."""
    canvas.rect("tap", left, low, right, high)
    canvas.rect(implant, left - 0.125, low - 0.125, right + 0.125, high + 0.125)
    middle = (low + high) / 2
    count = int((right - left - 0.4) // 0.6) + 1
    for k in range(count):
        x = left + 0.2 + 0.6 * k
        canvas.square("licon", x + 0.085, middle, 0.17)
        canvas.square("mcon", x + 0.085, middle, 0.17)
    canvas.rect("li", left + 0.12, middle - 0.085, left + 0.2 + 0.6 * (count - 1) + 0.25, middle + 0.085)
