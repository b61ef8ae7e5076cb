#!/usr/bin/env python3
"""Draw the sampler of cells/sampler.spice into build/layout/sampler.gds."""

import sys
from pathlib import Path

import gdstk

from kit import (Canvas, Frame, deep_nwell, mim_cap, mos_fingers, read_subckt, tap_ring,
                 tap_strip)

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "sampler.gds"

# the bit switches share one finger width, so that every bit sees the same
# resistance per unit of plate
SWITCH_FINGER = 0.84
FINGER_WIDTH = {"xbottom_hold": 2.0, "xpass": 2.0}

# the channel: met2 tracks along x between the two device rows, met1 stubs down and up to them
TRACK_PITCH = 0.5
DEVICE_GAP = 0.4
CAP_GAP = 1.6
RING_MARGIN = 0.3
TAP = 0.41

# over the channel: switches, bootstrap capacitor, the n-well on top and the release delay;
# under it: the rest of the bottom p-well, the devices in the substrate, the vdda n-well.
# each hold capacitor sits beside its starved device, so that the two starved nodes never run
# side by side.
UPPER = [["xswitch9", "xswitch8", "xswitch7", "xswitch6", "xswitch5", "xswitch4"],
         ["xboot"],
         ["xcontrol_up", "xpass", "xcharge"],
         ["xrelease_delay"]]
LOWER = [["xinput", "xfollow", "xkick_guard", "xkick", "xguard", "xgate_reset"],
         ["xbottom_reset", "xbottom_hold", "xrelease_down", "xrelease_starve", "xstarve_hold"],
         ["xrelease_up", "xrelease_pstarve", "xclamp"],
         ["xpstarve_hold"]]
PORT_TRACKS = ["vin", "phi_s", "phi_sb", "vdda", "vssa"]

# track order, top down. the complementary phases are kept apart by vdda, the boosted gate
# runs between bottom and top, and the nodes that must not pass the rails (guard, control and
# the starved nodes) keep off the swinging nets, because a few fF of coupling drives them tens of
# mV past the rail. empty rows part control from top and release from the starved nodes.
TRACK_ORDER = [["phi_s"], ["vdda"], ["phi_sb"], ["vin"], ["guard"], ["bottom"], ["gate"], ["top"],
               [], ["control"], ["vssa"], ["release"], [], ["kick", "starve", "pstarve"]]

ROW = {net: index for index, nets in enumerate(TRACK_ORDER) for net in nets}

# layer, half width, the space kept to a stub of another net, and the rows it reaches past its
# own track (a via stack or a wide tab ends farther out than a met1 pad)
STUB_KINDS = {"met1": (0.15, 0.15, 0), "tap": (0.15, 0.15, 0), "column": (0.15, 0.15, 0),
              "met3": (0.3, 0.3, 1), "met4": (0.3, 0.3, 1)}


def rows_of(net, kind, side):
    """The track rows a stub crosses: down from the top edge of the channel, or up from below."""
    row, beyond = ROW[net], STUB_KINDS[kind][2]
    if kind == "tap":
        return row, row
    if side == "upper":
        return 0, row + beyond
    return row - beyond, len(TRACK_ORDER) - 1


class Channel:
    """Vertical stubs that cross no stub of another net, each ending on its net's met2 track."""

    def __init__(self):
        self.stubs = []
        self.extend = {}

    def free(self, x, net, kind, side):
        half, space, _ = STUB_KINDS[kind]
        low, high = rows_of(net, kind, side)
        for stub in self.stubs:
            other_half, other_space, _ = STUB_KINDS[stub["kind"]]
            apart = abs(stub["x"] - x)
            if apart > half + other_half + max(space, other_space) - 1e-6:
                continue
            if stub["net"] == net:
                if apart < 0.001:
                    continue
                return False
            other_low, other_high = rows_of(stub["net"], stub["kind"], stub["side"])
            if other_low <= high and low <= other_high:
                return False
        return True

    def add(self, x, net, kind, side, origin=None):
        assert self.free(x, net, kind, side), (x, net)
        stub = dict(x=x, net=net, kind=kind, side=side, origin=origin)
        self.stubs.append(stub)
        return stub

    def assign(self):
        spans = {}
        for stub in self.stubs:
            low, high = spans.get(stub["net"], (stub["x"], stub["x"]))
            spans[stub["net"]] = (min(low, stub["x"]), max(high, stub["x"]))
        for net, left in self.extend.items():
            spans[net] = (min(left, spans[net][0]), spans[net][1])
        self.spans = {net: (low - 0.3, high + 0.3) for net, (low, high) in spans.items()}
        assert set(ROW) == set(self.spans), set(self.spans) ^ set(ROW)
        for nets in TRACK_ORDER:
            ends = sorted(self.spans[net] for net in nets)
            assert all(a[1] + 0.3 <= b[0] for a, b in zip(ends, ends[1:])), nets
        self.count = len(TRACK_ORDER)
        self.bottom = self.y_of(self.count - 1) - 0.4

    def y_of(self, row):
        return -0.4 - TRACK_PITCH * row

    def track_y(self, net):
        return self.y_of(ROW[net])

    def draw(self, canvas):
        for net, (low, high) in self.spans.items():
            y = self.track_y(net)
            canvas.rect("met2", low, y - 0.15, high, y + 0.15)
        for stub in self.stubs:
            x, y, kind, origin = stub["x"], self.track_y(stub["net"]), stub["kind"], stub["origin"]
            down = stub["side"] == "upper"
            end = y - 0.16 if down else y + 0.16
            if kind in ("met1", "column"):
                canvas.rect("met1", x - 0.15, end, x + 0.15, origin + (0.16 if down else -0.16)
                            if kind == "column" else origin)
                if kind == "column":
                    canvas.square("mcon", x, origin, 0.17)
                canvas.square("via1", x, y, 0.15)
            elif kind == "tap":
                canvas.square("mcon", x, y, 0.17)
                canvas.rect("met1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)
                canvas.square("via1", x, y, 0.15)
            elif kind == "met3":
                canvas.rect("met3", x - 0.3, y - 0.25 if down else y + 0.25, x + 0.3, origin)
                canvas.square("via2", x, y, 0.2)
            else:
                canvas.rect("met4", x - 0.3, y - 0.25 if down else y + 0.25, x + 0.3, origin)
                canvas.square("via3", x, y, 0.2)
                canvas.square("met3", x, y, 0.5)
                canvas.square("via2", x, y, 0.2)


def fingers_of(device):
    if device["name"].startswith("xswitch"):
        return max(1, round(device["w"] / SWITCH_FINGER))
    return max(1, round(device["w"] / FINGER_WIDTH.get(device["name"], device["w"])))


def offsets(device, fingers, drain_up):
    width = device["w"] / fingers
    terminals = [(-0.9, device["source"]), (-0.35, device["gate"])]
    if not drain_up:
        terminals.append((width + 0.45, device["drain"]))
    return width, terminals


def place_row(channel, devices, names, side, cursor, caps=None):
    """Left to right from the cursor, each device or capacitor moved right until its stubs are free."""
    placed = []
    for name in names:
        if name in (caps or {}):
            cap = caps[name]
            x = round(cursor + 0.14, 3)
            while True:
                # the bottom plate leaves at the left, the top plate at the right
                plate_x, top_x = round(x + 0.6, 3), round(x + cap["w"] - 0.6, 3)
                if (channel.free(plate_x, cap["bottom"], "met3", side)
                        and channel.free(top_x, cap["top"], "met4", side)):
                    break
                x = round(x + 0.05, 3)
            stubs = (channel.add(plate_x, cap["bottom"], "met3", side),
                     channel.add(top_x, cap["top"], "met4", side))
            placed.append(dict(cap=cap, x=x, stubs=stubs))
            cursor = x + cap["w"] + 0.14 + CAP_GAP
            continue
        device = devices[name]
        fingers = fingers_of(device)
        drain_up = name.startswith("xswitch")
        width, terminals = offsets(device, fingers, drain_up)
        x = round(cursor + 1.1, 3)
        while not all(channel.free(round(x + dx, 3), net, "met1", side) for dx, net in terminals):
            x = round(x + 0.05, 3)
        for dx, net in terminals:
            channel.add(round(x + dx, 3), net, "met1", side, origin=0.4 if side == "upper" else None)
        placed.append(dict(device=device, fingers=fingers, drain_up=drain_up, x=x, width=width))
        cursor = x + width + 0.65 + DEVICE_GAP
    return placed, cursor


def free_x(channel, x, net, kind, side):
    while not channel.free(x, net, kind, side):
        x = round(x + 0.05, 3)
    return round(x, 3)


def main():
    text = (ROOT / "cells" / "sampler.spice").read_text()
    ports, device_list, caps, _ = read_subckt(text, "sampler")
    devices = {device["name"]: device for device in device_list}
    caps = {cap["name"]: cap for cap in caps}
    placed_names = {name for group in UPPER + LOWER for name in group}
    assert placed_names == set(devices) | set(caps)

    library = gdstk.Library("lepdithersar", unit=1e-6, precision=1e-9)
    top = library.new_cell("sampler")
    canvas = Canvas(top)
    channel = Channel()

    # switch well: the switches over the channel, the devices on bottom under it
    upper_well, upper_end = place_row(channel, devices, UPPER[0], "upper", 0.0)
    lower_well, lower_end = place_row(channel, devices, LOWER[0], "lower", 0.0)
    content_left = min(p["x"] for p in upper_well + lower_well) - 1.1
    content_right = max(upper_end, lower_end) - DEVICE_GAP
    inset = RING_MARGIN + TAP + RING_MARGIN + 1.03
    well_left, well_right = content_left - inset, content_right + inset
    channel.add(content_right + RING_MARGIN + TAP / 2, "bottom", "tap", "upper")
    channel.add(well_right - 0.315, "vdda", "tap", "upper")

    # beside it the bootstrap capacitor, and the substrate devices between two vssa tap columns
    upper_cap, cap_end = place_row(channel, devices, UPPER[1], "upper", well_right + 0.5, caps)
    substrate_taps = [free_x(channel, well_right + 0.4 + 0.3 + TAP / 2, "vssa", "tap", "lower")]
    channel.add(substrate_taps[0], "vssa", "tap", "lower")
    lower_substrate, lower_end = place_row(channel, devices, LOWER[1], "lower",
                                           substrate_taps[0] + TAP / 2 + 0.1, caps)
    substrate_taps.append(free_x(channel, lower_end + TAP / 2, "vssa", "tap", "lower"))
    channel.add(substrate_taps[1], "vssa", "tap", "lower")
    substrate_tap_x = substrate_taps[1]

    # n-wells 4.5 um from the deep n-well: top over the channel, vdda under it, each with its
    # tap column and then its capacitor
    nwells = []
    for row, left, side in ((UPPER, cap_end - CAP_GAP + 0.3, "upper"),
                            (LOWER, substrate_tap_x + TAP / 2 + 1.0, "lower")):
        nwell_left = max(well_right + 4.5, left)
        group, end = place_row(channel, devices, row[2], side, nwell_left + 0.3 - 1.1)
        net = group[0]["device"]["body"]
        tap_x = free_x(channel, end + TAP / 2, net, "column", side)
        stub = channel.add(tap_x, net, "column", side)
        cap_group, _ = place_row(channel, devices, row[3], side, tap_x + TAP / 2 + 1.0, caps)
        nwells.append(dict(group=group, left=nwell_left, tap_x=tap_x, stub=stub, side=side,
                           caps=cap_group))

    cell_left = well_left - 0.4 - 0.6
    for net in PORT_TRACKS:
        channel.extend[net] = cell_left + 0.3
    channel.assign()

    # device rows
    upper_y = 1.0
    lower_y = channel.bottom - 1.0
    rows = ((upper_well + nwells[0]["group"], "upper"),
            (lower_well + lower_substrate + nwells[1]["group"], "lower"))
    for group, side in rows:
        for placed in group:
            if "cap" in placed:
                continue
            frame = Frame(canvas, placed["x"], upper_y if side == "upper" else lower_y,
                          flip=side == "lower")
            shape = mos_fingers(frame, placed["device"], placed["fingers"], placed["drain_up"])
            placed["top"] = shape["top"]
    for stub in channel.stubs:
        if stub["kind"] == "met1" and stub["side"] == "lower":
            stub["origin"] = channel.bottom - 0.4

    # deep n-well, its guard ring on vdda and the p-well tap ring on bottom
    upper_height = max(p["top"] for p in upper_well)
    lower_height = max(p["top"] for p in lower_well)
    content_top = upper_y + upper_height
    content_bottom = lower_y - lower_height
    ring = (content_left - RING_MARGIN - TAP, content_bottom - RING_MARGIN - TAP,
            content_right + RING_MARGIN + TAP, content_top + RING_MARGIN + TAP)
    tap_ring(canvas, "p", *ring)
    well_box = (well_left, content_bottom - inset, well_right, content_top + inset)
    deep_nwell(canvas, *well_box)

    # outputs up past the ring
    out_y = well_box[3] + 0.4 + 0.6
    for placed in upper_well:
        device = placed["device"]
        x = placed["x"] + placed["width"] + 0.45
        canvas.rect("met1", x - 0.2, upper_y + placed["top"] - 0.1, x + 0.2, out_y)
        canvas.label("met1", device["drain"], x, out_y - 0.2)

    # substrate tap columns up into the channel
    substrate_low = lower_y - max(p["top"] for p in lower_substrate if "top" in p) - 0.2
    for x in substrate_taps:
        tap_strip(canvas, "p", x - TAP / 2, substrate_low, x + TAP / 2, -0.1)

    # n-wells with their tap columns
    for nwell in nwells:
        height = max(p["top"] for p in nwell["group"])
        if nwell["side"] == "upper":
            low, high = upper_y - 0.3, upper_y + height + 0.3
            nwell["stub"]["origin"] = low + 0.5
        else:
            low, high = lower_y - height - 0.3, lower_y + 0.3
            nwell["stub"]["origin"] = high - 0.5
        tap_x = nwell["tap_x"]
        tap_strip(canvas, "n", tap_x - TAP / 2, low + 0.2, tap_x + TAP / 2, high - 0.2)
        canvas.rect("nwell", nwell["left"], low, tap_x + TAP / 2 + 0.3, high)

    # capacitors, 1.6 um from the channel
    upper_caps = upper_cap + nwells[0]["caps"]
    lower_caps = [p for p in lower_substrate if "cap" in p] + nwells[1]["caps"]
    for group, side in ((upper_caps, "upper"), (lower_caps, "lower")):
        for placed in group:
            cap, x = placed["cap"], placed["x"]
            plate_stub, top_stub = placed["stubs"]
            if side == "upper":
                y = 1.6
                box = mim_cap(canvas, x, y, cap["w"], cap["l"])
                plate_stub["origin"] = y - 0.14
                top_stub["origin"] = box[1] + 0.3
            else:
                y = channel.bottom - 1.6 - cap["l"]
                box = mim_cap(canvas, x, y, cap["w"], cap["l"])
                plate_stub["origin"] = y + cap["l"] + 0.14
                top_stub["origin"] = box[3] - 0.3

    channel.draw(canvas)
    for net in PORT_TRACKS:
        canvas.label("met2", net, cell_left + 0.5, channel.track_y(net))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    (x1, y1), (x2, y2) = top.bounding_box()
    print(f"layout: {OUTPUT.relative_to(ROOT)}, {x2 - x1:.1f} um x {y2 - y1:.1f} um, "
          f"{channel.count} tracks")


if __name__ == "__main__":
    sys.exit(main())
