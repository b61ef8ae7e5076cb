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

UPPER = [["xswitch9", "xswitch8", "xswitch7", "xswitch6", "xswitch5", "xswitch4"],
         ["xbottom_reset", "xbottom_hold"],
         ["xcontrol_up", "xpass", "xcharge"]]
# each hold capacitor sits beside its starved device, so that the two starved nodes never
# run side by side
LOWER = [["xinput", "xfollow", "xkick_guard", "xkick", "xguard", "xgate_reset"],
         ["xrelease_down", "xrelease_starve", "xstarve_hold"],
         ["xrelease_up", "xrelease_pstarve", "xclamp"]]
SMALL_CAPS = ["xpstarve_hold", "xrelease_delay"]
PORT_TRACKS = ["vin", "phi_s", "phi_sb", "vdda", "vssa"]

# track order, top down. the complementary phases are kept apart by vdda, the boosted gate
# runs between bottom and top, and the nodes that must not pass the rails (guard, control and
# the starved nodes) keep off the swinging nets, because a few fF of coupling drives them tens of
# mV past the rail. an empty row parts release from the starved nodes.
TRACK_ORDER = [["phi_s"], ["vdda"], ["phi_sb"], ["vin"], ["guard"], ["bottom"], ["gate"], ["top"],
               ["control"], ["vssa"], ["release"], [], ["kick", "starve", "pstarve"]]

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
        self.row = {}
        for index, nets in enumerate(TRACK_ORDER):
            ends = sorted(self.spans[net] for net in nets)
            assert all(a[1] + 0.3 <= b[0] for a, b in zip(ends, ends[1:])), nets
            for net in nets:
                self.row[net] = index
        assert set(self.row) == set(self.spans), set(self.spans) ^ set(self.row)
        rows = TRACK_ORDER
        self.count = len(rows)
        self.bottom = self.y_of(self.count - 1) - 0.4

    def y_of(self, row):
        return -0.4 - TRACK_PITCH * row

    def track_y(self, net):
        return self.y_of(self.row[net])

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
    placed_names = {name for group in UPPER + LOWER for name in group} | set(SMALL_CAPS) | {"xboot"}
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
    bottom_tap_x = content_right + RING_MARGIN + TAP / 2
    channel.add(bottom_tap_x, "bottom", "tap", "upper")
    guard_tap_x = well_right - 0.315
    channel.add(guard_tap_x, "vdda", "tap", "upper")

    # substrate devices on vssa beside the deep n-well
    cursor = well_right + 0.8 - 1.1
    upper_substrate, upper_end = place_row(channel, devices, UPPER[1], "upper", cursor)
    lower_substrate, lower_end = place_row(channel, devices, LOWER[1], "lower", cursor, caps)
    substrate_tap_x = free_x(channel, max(upper_end, lower_end) + TAP / 2, "vssa", "tap", "upper")
    channel.add(substrate_tap_x, "vssa", "tap", "upper")

    # n-wells: top over the channel, vdda under it
    nwell_left = max(well_right + 4.5, substrate_tap_x + TAP / 2 + 1.0)
    cursor = nwell_left + 0.3 - 1.1
    upper_nwell, upper_end = place_row(channel, devices, UPPER[2], "upper", cursor)
    lower_nwell, lower_end = place_row(channel, devices, LOWER[2], "lower", cursor)
    top_tap_x = free_x(channel, upper_end + TAP / 2, "top", "column", "upper")
    top_tap = channel.add(top_tap_x, "top", "column", "upper")
    vdda_tap_x = free_x(channel, lower_end + TAP / 2, "vdda", "column", "lower")
    vdda_tap = channel.add(vdda_tap_x, "vdda", "column", "lower")

    # capacitors: bootstrap over the channel, the small ones under it
    cap_left = max(top_tap_x, vdda_tap_x) + TAP / 2 + 0.3 + 1.5
    boot = caps["xboot"]
    boot_bottom_x = free_x(channel, cap_left + 1.0, boot["bottom"], "met3", "upper")
    boot_bottom = channel.add(boot_bottom_x, boot["bottom"], "met3", "upper")
    boot_top_x = free_x(channel, boot_bottom_x + 2.0, boot["top"], "met4", "upper")
    boot_top = channel.add(boot_top_x, boot["top"], "met4", "upper")
    small, _ = place_row(channel, devices, SMALL_CAPS, "lower", cap_left - 0.14, caps)

    cell_left = well_left - 0.4 - 0.6
    for net in PORT_TRACKS:
        channel.extend[net] = cell_left + 0.3
    channel.assign()

    # device rows
    upper_y = 1.0
    lower_y = channel.bottom - 1.0
    tops = {}
    for group, side in ((upper_well + upper_substrate + upper_nwell, "upper"),
                        (lower_well + lower_substrate + lower_nwell, "lower")):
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

    # substrate tap column through the channel
    substrate_low = lower_y - max(p["top"] for p in lower_substrate if "top" in p) - 0.2
    substrate_high = upper_y + max(p["top"] for p in upper_substrate) + 0.2
    tap_strip(canvas, "p", substrate_tap_x - TAP / 2, substrate_low, substrate_tap_x + TAP / 2,
              substrate_high)

    # n-wells with a tap column each
    nwell_right = []
    for group, stub, tap_x, side in ((upper_nwell, top_tap, top_tap_x, "upper"),
                                     (lower_nwell, vdda_tap, vdda_tap_x, "lower")):
        height = max(p["top"] for p in group)
        if side == "upper":
            low, high = upper_y - 0.3, upper_y + height + 0.3
            stub["origin"] = low + 0.5
        else:
            low, high = lower_y - height - 0.3, lower_y + 0.3
            stub["origin"] = high - 0.5
        tap_strip(canvas, "n", tap_x - TAP / 2, low + 0.2, tap_x + TAP / 2, high - 0.2)
        right = tap_x + TAP / 2 + 0.3
        canvas.rect("nwell", nwell_left, low, right, high)
        nwell_right.append(right)

    # bootstrap capacitor, its bottom plate toward the channel
    boot_y = 1.6
    plate = mim_cap(canvas, cap_left, boot_y, boot["w"], boot["l"])
    boot_bottom["origin"] = boot_y - 0.14
    boot_top["origin"] = plate[1] + 0.3
    for placed in small + [p for p in lower_substrate if "cap" in p]:
        cap, x = placed["cap"], placed["x"]
        plate_stub, top_stub = placed["stubs"]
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
