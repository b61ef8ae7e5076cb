#!/usr/bin/env python3
"""Draw the phase generator of cells/nonoverlap.spice into build/layout/nonoverlap.gds."""

import sys
from pathlib import Path

import gdstk

from kit import Canvas, column_mos, read_subckt, snap, tap_rail

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "nonoverlap.gds"

RAILS = ("vdda", "vssa")
PORTS = ("track", "convert", "clk", "phi_t", "phi_tb", "phi_s", "phi_sb", "en", "clk_cmp")

# heights, from the vssa rail up; the met3 tracks run between the two rows, so that every met2
# line from a contact to its track is short
VSSA = (0.0, 0.6)
PTAP = (0.09, 0.51)
NMOS = 1.3
VDDA_GAP = 0.9
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.34
SLOT_SPACE = 0.45


def flatten(text, cell, prefix="", nets=None):
    """The devices of a subcircuit with its instances expanded, nets named as in the extraction."""
    ports, devices, _, instances = read_subckt(text, cell)
    nets = nets or {port: port for port in ports}

    def net(name):
        return nets.get(name, prefix + name)

    flat = []
    for device in devices:
        flat.append(dict(device, name=prefix + device["name"],
                         **{terminal: net(device[terminal])
                            for terminal in ("drain", "gate", "source", "body")}))
    for instance in instances:
        inner_ports = read_subckt(text, instance["cell"])[0]
        mapping = {port: net(outer) for port, outer in zip(inner_ports, instance["nets"])}
        flat += flatten(text, instance["cell"], prefix + instance["name"] + "_", mapping)
    return flat


def groups_of(devices):
    """Series pairs joined by a node of their own share one diffusion, the rest stand alone."""
    terminals = {}
    for device in devices:
        for terminal in ("drain", "source"):
            terminals.setdefault(device[terminal], []).append(device)
    gates = {device["gate"] for device in devices}
    groups, used = [], set()
    for device in devices:
        if device["name"] in used:
            continue
        pair = None
        for middle in (device["drain"], device["source"]):
            sharing = terminals[middle]
            inner = middle not in RAILS + PORTS and middle not in gates
            if inner and len(sharing) == 2 and sharing[0]["model"] == sharing[1]["model"]:
                pair = (sharing, middle)
        if pair:
            (first, second), middle = pair
            outer = [d["source"] if d["drain"] == middle else d["drain"] for d in (first, second)]
            nodes, stack = [outer[0], None, outer[1]], [first, second]
            if outer[1] in RAILS:
                nodes, stack = nodes[::-1], stack[::-1]
            used.update(d["name"] for d in stack)
        else:
            nodes, stack = [device["source"], device["drain"]], [device]
            if device["drain"] in RAILS:
                nodes = nodes[::-1]
            used.add(device["name"])
        groups.append(dict(model=stack[0]["model"], width=max(d["w"] for d in stack),
                           gates=[(d["gate"], d["l"]) for d in stack], nodes=nodes))
    return groups


def draw(canvas, groups, pmos, vdda):
    """Each group in a slot of its own, n groups on the lower row and p groups on the upper."""
    pins, x = [], 0.6
    for group in groups:
        is_p = "pfet" in group["model"]
        rail = "vdda" if is_p else "vssa"
        shapes = column_mos(canvas, x, pmos if is_p else NMOS, group["width"], group["gates"],
                            group["nodes"], group["model"], pad_below=is_p, rails=RAILS,
                            implant=False)
        for node, column_x, low, high in shapes["contacts"]:
            if node == rail and is_p:
                canvas.rect("met1", column_x - 0.115, low, column_x + 0.115, vdda[0] + 0.1)
            elif node == rail:
                canvas.rect("met1", column_x - 0.115, VSSA[1] - 0.1, column_x + 0.115, high)
            else:
                pins.append((node, column_x, (low + high) / 2))
        pins += shapes["gates"]
        x = shapes["right"] + SLOT_SPACE
    return pins, x


def tracks(pins):
    """Left-edge packing of one met3 track a net."""
    spans = {}
    for net, x, _ in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    # phi_s and phi_sb get tracks of equal length
    both = spans["phi_s"] + spans["phi_sb"]
    spans["phi_s"] = spans["phi_sb"] = (min(both), max(both))
    order = sorted(spans, key=lambda net: spans[net][0])
    ends, assigned = [], {}
    for net in order:
        low, high = spans[net]
        for index, end in enumerate(ends):
            if low > end + 1.0:
                ends[index] = high
                assigned[net] = index
                break
        else:
            ends.append(high)
            assigned[net] = len(ends) - 1
    return spans, assigned, len(ends)


def main():
    text = (ROOT / "cells" / "nonoverlap.spice").read_text()
    devices = flatten(text, "nonoverlap")
    groups = groups_of(devices)
    n_top = NMOS + max(d["w"] for d in devices if "nfet" in d["model"])
    p_width = max(d["w"] for d in devices if "pfet" in d["model"])

    # tracks first, from the slots alone
    pins, right = draw(Canvas(gdstk.Cell("scratch")), groups, 10.0, (20.0, 20.6))
    spans, assigned, count = tracks(pins)
    channel = n_top + 0.36 + 0.165 + 0.47
    pmos = snap(channel + TRACK_PITCH * (count - 1) + 0.995)
    top_of_pmos = pmos + p_width
    vdda = (top_of_pmos + VDDA_GAP, top_of_pmos + VDDA_GAP + 0.6)
    ntap = (vdda[0] + 0.09, vdda[1] - 0.09)

    library = gdstk.Library("lepdithersar", unit=1e-6, precision=1e-9)
    top = library.new_cell("nonoverlap")
    canvas = Canvas(top)
    pins, right = draw(canvas, groups, pmos, vdda)
    right += 0.6

    for net, (low, high) in spans.items():
        y = channel + TRACK_PITCH * assigned[net]
        canvas.rect("met3", low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)
        if net in PORTS:
            canvas.label("met3", net, high - 0.3, y)
    for net, x, y in pins:
        track_y = channel + TRACK_PITCH * assigned[net]
        canvas.square("via1", x, y, 0.15)
        canvas.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        low, high = sorted((y, track_y))
        canvas.rect("met2", x - 0.14, low - 0.185, x + 0.14, high + 0.185)
        canvas.square("via2", x, track_y, 0.2)

    # rails, taps and wells
    canvas.rect("met1", 0, VSSA[0], right, VSSA[1])
    canvas.rect("met1", 0, vdda[0], right, vdda[1])
    canvas.rect("nwell", 0, pmos - 1.0, right, vdda[1] + 0.4)
    for (low, high), implant in ((PTAP, "psdm"), (ntap, "nsdm")):
        tap_rail(canvas, 0, right, low, high, implant)
    canvas.rect("nsdm", 0.3, NMOS - 0.125, right - 0.3, n_top + 0.125)
    canvas.rect("psdm", 0.3, pmos - 0.125, right - 0.3, top_of_pmos + 0.125)
    canvas.label("met1", "vssa", 1.0, sum(VSSA) / 2)
    canvas.label("met1", "vdda", 1.0, sum(vdda) / 2)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: {OUTPUT.relative_to(ROOT)}, {x1 - x0:.1f} um x {y1 - y0:.1f} um, {count} tracks")


if __name__ == "__main__":
    sys.exit(main())
