#!/usr/bin/env python3
"""Draw the DAC of cells/dac.spice into build/layout/dac.gds."""

import importlib.util
import math
import sys
from pathlib import Path

import gdstk

from kit import (CONTACT_ROW, GATE_TIER, Canvas, contact_row, gate_contact, gate_tier,
                 logic_gate, read_subckt, snap, tap_rail, transistor, via_array)

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "dac.gds"

# array pitch: the 1.2 um bottom-plate spacing across x, and 1.34 um from a plate's
# via tab to the capm of the unit below
PITCH_X = 4.5
PITCH_Y = 4.8
TAB = 0.42
BAR = 0.6

# bottom-plate tracks in met1 under a vssa met2 sheet. the pitch is 0.62 um so that the cut
# around one track's pad, at the 0.28 um spacing of wide met2, leaves the next track covered.
TRACK_PITCH = 0.62
TRACK_WIDTH = 0.32
PAD = 0.185
WIDE_SPACE = 0.28
CUT = TRACK_WIDTH / 2 + WIDE_SPACE
RESET_OFFSET = 0.6
BUS_PITCH = 1.0
BUS_WIDTH = 0.5

# channel of met1 tracks under the driver row, one track for each bit's pair of nets (the p side's
# left of the middle, the n side's right of it) and one each for en_inv and en_buf
TRACK_STEP = 0.5
PAIR_PITCH = 2.36


def load_netlist():
    spec = importlib.util.spec_from_file_location("dac_generator", ROOT / "cells" / "dac.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    ports, devices, caps, _ = read_subckt(generator.dac(), "dac")
    gates = generator.logic()
    names = {gate[0] for gate in gates}
    drivers = [d for d in devices if d["name"].rsplit("_", 1)[0] not in names]
    return drivers, gates, caps, set(ports), generator.UNIT_SIDE


# unit

def unit_cell(name, side, dummy):
    """One plate: capm on a met3 plate with a via tab below, vias up to a met4 island."""
    cell = gdstk.Cell(name)
    canvas = Canvas(cell)
    canvas.rect("capm", 0, 0, side, side)
    canvas.rect("met3", -0.14, -TAB, side + 0.14, side + 0.14)
    positions = via_array(side)
    for x in positions:
        for y in positions:
            canvas.rect("via3", x, y, x + 0.2, y + 0.2)
    low, high = positions[0] - 0.1, positions[-1] + 0.3
    if dummy:
        # both plates on the bottom net, through a via3 on the tab
        canvas.rect("via3", side / 2 - 0.1, -0.35, side / 2 + 0.1, -0.15)
        canvas.rect("met4", low, -TAB, high, high)
    else:
        canvas.rect("met4", low, low, high, high)
    return cell


# array placement

def mixed_column(nets, spare):
    """Eight rows of one column shared by four weights of 4, 2, 1 and 1 (or a spare)."""
    column = [None] * 8
    for row in (0, 2, 5, 7):
        column[row] = nets[0]
    for row in (1, 6):
        column[row] = nets[1]
    if spare:
        column[4], column[3] = nets[2], None
    else:
        column[3], column[4] = nets[2], nets[3]
    return column


def msb_pattern(nets):
    """Common-centroid columns: 8 of the largest weight, 4, 2, then two shared columns."""
    columns = {}
    for index in (1, 3, 5, 7, 8, 10, 12, 14):
        columns[index] = [nets[0]] * 8
    for index in (0, 4, 11, 15):
        columns[index] = [nets[1]] * 8
    for index in (2, 13):
        columns[index] = [nets[2]] * 8
    columns[6] = mixed_column(nets[3:7], spare=False)
    columns[9] = mixed_column(nets[3:6], spare=True)
    return [columns[index] for index in range(16)]


def lsb_pattern(nets):
    columns = {}
    for index in (1, 3, 4, 6):
        columns[index] = [nets[0]] * 8
    for index in (0, 7):
        columns[index] = [nets[1]] * 8
    columns[2] = mixed_column(nets[2:6], spare=False)
    columns[5] = mixed_column(nets[2:5], spare=True)
    return [columns[index] for index in range(8)]


class Array:
    """A pattern of units inside a ring of dummies, with its bottom-plate tracks and top mesh."""

    def __init__(self, pattern, left, bottom, side):
        self.left, self.bottom, self.side = left, bottom, side
        inner_columns, inner_rows = len(pattern), len(pattern[0])
        self.columns, self.rows = inner_columns + 2, inner_rows + 2
        self.grid = [[None] * self.rows for _ in range(self.columns)]
        for column in range(self.columns):
            for row in range(self.rows):
                inner = 0 < column < self.columns - 1 and 0 < row < self.rows - 1
                self.grid[column][row] = pattern[column - 1][row - 1] if inner else None
        self.tracks = {}
        for column in range(self.columns):
            nets = [net for net in dict.fromkeys(self.grid[column]) if net is not None]
            assert len(nets) * TRACK_PITCH <= side
            first = self.x(column) + (side - (len(nets) - 1) * TRACK_PITCH) / 2
            self.tracks[column] = {net: first + TRACK_PITCH * k for k, net in enumerate(nets)}
            self.tracks[column]["vssa"] = self.x(column) + 0.25

    def x(self, column):
        return self.left + column * PITCH_X

    def y(self, row):
        return self.bottom + row * PITCH_Y

    def gap(self, column):
        """Centre of the gap right of a column."""
        return self.x(column) + self.side + (PITCH_X - self.side) / 2

    @property
    def right(self):
        return self.x(self.columns - 1) + self.side

    def net(self, column, row):
        return self.grid[column][row] or "vssa"

    def draw(self, canvas, unit, dummy, bus_y):
        for column in range(self.columns):
            for row in range(self.rows):
                net = self.net(column, row)
                cell = dummy if self.grid[column][row] is None else unit
                canvas.place(cell, self.x(column), self.y(row), self.side)
                track = self.tracks[column][net]
                canvas.rect("via2", track - 0.1, self.y(row) - 0.35, track + 0.1, self.y(row) - 0.15)
            for net, track in self.tracks[column].items():
                if net != "vssa":
                    rows = [row for row in range(self.rows) if self.net(column, row) == net]
                    self.track(canvas, track, bus_y[net], rows)
                canvas.rect("via2", track - 0.1, bus_y[net] - 0.35, track + 0.1, bus_y[net] - 0.15)
        self.shield(canvas, bus_y["vssa"] - BUS_WIDTH)
        self.mesh(canvas)

    def track(self, canvas, x, bus, rows):
        """A met1 track, with a met2 pad under its bus and under each of its units."""
        # a track sees the top plates only at its own pads, one per unit, so that every bit
        # carries the same fringe a unit however far its track runs
        half = TRACK_WIDTH / 2
        pads = [bus - 0.25] + [self.y(row) - 0.25 for row in rows]
        for centre in pads:
            canvas.rect("met2", x - half, centre - PAD, x + half, centre + PAD)
            canvas.rect("via1", x - 0.075, centre - 0.075, x + 0.075, centre + 0.075)
        canvas.rect("met1", x - half, pads[0] - 0.16, x + half, pads[-1] + 0.16)

    def shield(self, canvas, low):
        """A vssa met2 sheet from the vssa bus to the top of the array, cut around each pad."""
        left, right = self.x(0) - 0.14, self.right + 0.14
        edge = low
        for row in range(1, self.rows - 1):
            centre = self.y(row) - 0.25
            band_low, band_high = centre - PAD - WIDE_SPACE, centre + PAD + WIDE_SPACE
            canvas.rect("met2", left, edge, right, band_low)
            cuts = sorted(self.tracks[column][self.grid[column][row]]
                          for column in range(self.columns) if self.grid[column][row])
            edges = [left] + [x + sign * CUT for x in cuts for sign in (-1, 1)] + [right]
            for first, last in zip(edges[::2], edges[1::2]):
                canvas.rect("met2", first, band_low, last, band_high)
            edge = band_high
        canvas.rect("met2", left, edge, right, self.y(self.rows - 1) + self.side)

    def mesh(self, canvas):
        """Top plates: met4 bars along each row's runs of units, and down every inner gap."""
        low, high = 1.5 - BAR / 2, 1.5 + BAR / 2
        for row in range(1, self.rows - 1):
            run = []
            for column in range(self.columns):
                if self.grid[column][row] is not None:
                    run.append(column)
                elif run:
                    self.row_bar(canvas, run, row, low, high)
                    run = []

        # a bar down every gap, beside the ring too and over the whole height of the units, so
        # that each unit's bottom plate sees the same top-plate metal
        margin = (PITCH_Y - self.side) / 2
        for column in range(self.columns - 1):
            canvas.rect("met4", self.gap(column) - BAR / 2, self.y(1) - margin,
                        self.gap(column) + BAR / 2, self.y(self.rows - 2) + self.side + margin)

    def row_bar(self, canvas, run, row, low, high):
        """A run's bar reaches the gap bars at its ends, so that a lone unit is joined too."""
        first, last = run[0], run[-1]
        canvas.rect("met4", self.gap(first - 1) - BAR / 2, self.y(row) + low,
                    self.gap(last) + BAR / 2, self.y(row) + high)

    def through_ring(self, canvas, column, y_from, y_to):
        """A met4 bar down or up a gap, past the ring dummies."""
        canvas.rect("met4", self.gap(column) - BAR / 2, min(y_from, y_to),
                    self.gap(column) + BAR / 2, max(y_from, y_to))

    def side_entry(self, canvas, x, y_from):
        """A met4 bar up beside the ring, then in along the lowest ring gap to the last gap bar."""
        middle = (self.y(0) + self.side - 0.1 + self.y(1) - TAB) / 2
        canvas.rect("met4", x - BAR / 2, y_from, x + BAR / 2, middle + BAR / 2)
        canvas.rect("met4", self.gap(self.columns - 2) - BAR / 2, middle - BAR / 2,
                    x + BAR / 2, middle + BAR / 2)
        canvas.rect("met4", self.gap(self.columns - 2) - BAR / 2, middle - BAR / 2,
                    self.gap(self.columns - 2) + BAR / 2, self.y(1))

    def all_gaps(self):
        return [self.gap(column) for column in range(self.columns - 1)]


# driver row

class Rows:
    """Heights of the driver row, from its lower edge up."""

    def __init__(self, devices):
        n_length = max([d["l"] for d in devices if "nfet" in d["model"]], default=0.15)
        p_length = max([d["l"] for d in devices if "pfet" in d["model"]], default=0.15)
        self.phi = (0.4, 0.8)
        self.vssa = (1.3, 1.9)
        self.ptap = (1.39, 1.81)
        self.nmos = 2.3
        self.nwell_low = self.nmos + 2 * CONTACT_ROW + n_length + 0.4
        self.pmos = self.nwell_low + 0.25
        p_top = self.pmos + 2 * CONTACT_ROW + p_length
        self.p_top = p_top
        self.n_top = self.nmos + 2 * CONTACT_ROW + n_length
        self.vref = (p_top + 0.3, p_top + 0.9)
        self.ntap = (self.vref[1] + 0.35, self.vref[1] + 0.77)
        self.vdda = (self.ntap[0] - 0.1, self.ntap[1] + 0.1)
        self.nwell_high = self.ntap[1] + 0.25
        self.height = self.nwell_high


def slice_width(pair):
    """Widest device and the room left of it for one or two gate lines."""
    widest = max(device["w"] for device in pair.values())
    separate = len(pair) == 2 and pair["up"]["gate"] != pair["down"]["gate"]
    return widest, 1.5 if separate else 0.9


def driver_slice(canvas, rows, pair, out_x, target_y):
    """Pull-up over pull-down, gates down to the row's lower edge, drain up a met2 line."""
    widest, _ = slice_width(pair)
    x0 = out_x - widest - 0.5
    up, down = pair.get("up"), pair.get("down")
    shared = up and down and up["gate"] == down["gate"]
    gates = []
    drains = []
    if down:
        pad = x0 - 0.6
        n = transistor(canvas, down, x0, rows.nmos, pad, drain_at_top=True)
        (low, high), y = n["source"]
        canvas.rect("met1", low, rows.vssa[1] - 0.1, high, y + 0.26)
        (low, high), y = n["drain"]
        canvas.rect("met1", low, y + 0.03, out_x + 0.15, y + 0.26)
        drains.append(y + 0.145)
        gates.append((down["gate"], pad, n["gate"]))
    if up:
        pad = x0 - 0.6 if shared or not down else x0 - 1.2
        p = transistor(canvas, up, x0, rows.pmos, pad, drain_at_top=False)
        (low, high), y = p["source"]
        canvas.rect("met1", low, y + 0.03, high, rows.vref[0] + 0.1)
        (low, high), y = p["drain"]
        canvas.rect("met1", low, y + 0.03, out_x + 0.15, y + 0.26)
        drains.append(y + 0.145)
        gates.append((up["gate"], pad, p["gate"]))
    canvas.rect("met1", out_x - 0.15, min(drains) - 0.16, out_x + 0.15, max(drains) + 0.16)
    via_y = (min(drains) + max(drains)) / 2
    canvas.square("via1", out_x, via_y, 0.15)
    canvas.rect("met2", out_x - 0.15, via_y - 0.16, out_x + 0.15, target_y)

    lines = {}
    for net, pad, centre in gates:
        lines[net] = (pad, max(centre, lines.get(net, (pad, centre))[1]))
    for net, (pad, top) in lines.items():
        canvas.rect("met2", pad - 0.15, 0, pad + 0.15, top + 0.16)
        if net == "phi_tb":
            canvas.square("via1", pad, sum(rows.phi) / 2, 0.15)
            canvas.rect("met1", pad - 0.16, rows.phi[0], pad + 0.16, rows.phi[1])
    return {net: pad for net, (pad, _) in lines.items() if net != "phi_tb"}


def vssa_tie(canvas, rows, x, target_y):
    canvas.square("via1", x, sum(rows.vssa) / 2, 0.15)
    canvas.rect("met2", x - 0.15, rows.vssa[0] + 0.1, x + 0.15, target_y)


def rails(canvas, rows, left, right):
    canvas.rect("met1", left, rows.phi[0], right, rows.phi[1])
    canvas.rect("met1", left, rows.vssa[0], right, rows.vssa[1])
    canvas.rect("met1", left, rows.vref[0], right, rows.vref[1])
    canvas.rect("met1", left, rows.vdda[0], right, rows.vdda[1])
    canvas.rect("nwell", left, rows.nwell_low, right, rows.nwell_high)
    canvas.rect("nsdm", left, rows.nmos - 0.125, right, rows.n_top + 0.125)
    canvas.rect("psdm", left, rows.pmos - 0.125, right, rows.p_top + 0.125)
    for (low, high), tap_implant in ((rows.ptap, "psdm"), (rows.ntap, "nsdm")):
        tap_rail(canvas, left, right, low, high, tap_implant)
    canvas.label("met1", "phi_tb", left + 1, sum(rows.phi) / 2)
    canvas.label("met1", "vssa", left + 1, sum(rows.vssa) / 2)
    canvas.label("met1", "vref", left + 1, sum(rows.vref) / 2)
    canvas.label("met1", "vdda", left + 1, sum(rows.vdda) / 2)


def place_slices(slices, gaps, left_limit):
    """Gives each slice the first free gap for its drain line, left to right."""
    placed, edge = [], left_limit
    gaps = sorted(gaps)
    for name, widest, margin, wanted in slices:
        for gap in gaps:
            if wanted and gap not in wanted:
                continue
            if gap - widest - 0.5 - margin >= edge:
                placed.append((name, gap))
                edge = gap + 0.45 + 0.3
                break
        else:
            raise SystemExit(f"layout: no room for the driver of {name}")
    return placed


# pre-drivers

class Logic:
    """The gates under the driver row: a channel from y = 0 down, then two tiers of gates.

    The upper tier runs from vdda and holds the nands, the bit-3 gates and the bit and enable
    buffers, the lower one runs from vref and holds the nors of bits 9 to 4, and both share the
    vssa rail between them. A gate sits under its driver's gate line, so that its output rises
    straight into it, and the buffers sit in the middle, between the p and n sides.
    """

    def __init__(self, gates):
        self.gates = {gate[3]: gate for gate in gates}
        self.stages = [gate[2][0] for gate in gates if gate[0].startswith("xinv_")]
        # the lsb section's nets come down from gate lines, so theirs are the upper tracks
        order = [stage for stage in self.stages if stage in ("b2", "b1", "b0") or stage.startswith("d")]
        order += [stage for stage in self.stages if stage not in order and stage != "en"]
        self.track = {}
        for k, stage in enumerate(order):
            for net in (f"{stage}_inv", f"{stage}_buf"):
                self.track[net] = -0.6 - TRACK_STEP * k
        for k, net in enumerate(("en_inv", "en_buf")):
            self.track[net] = -0.6 - TRACK_STEP * (len(order) + k)
        self.upper = min(self.track.values()) - 0.6
        self.lower = self.upper - 2 * GATE_TIER
        self.bottom = self.lower - 0.4
        self.pins = []

    def under_slices(self, canvas, lines, ports):
        """Gates under the gate lines of one side, and the lines down into the channel."""
        for net, pad in lines.items():
            if net in ports:
                canvas.rect("met2", pad - 0.15, self.bottom, pad + 0.15, 0)
                canvas.label("met2", net, pad, self.bottom + 0.15)
                continue
            name, kind, inputs, output, supply = self.gates[net]
            if kind == "inv":
                self.pins.append((net, canvas.x(pad), 0))
                continue
            # the vref nors below, extending right, the rest above, extending left
            edge, down, toward = (self.lower, False, 1) if supply == "vref" else (self.upper, True, -1)
            pins = logic_gate(canvas, kind, pad, toward, edge, down)
            canvas.rect("met2", pad - 0.15, pins["out"][1] - 0.16, pad + 0.15, 0)
            for pin, input_net in zip(("a", "b"), inputs):
                self.pins.append((input_net, *pins[pin]))

    def middle(self, canvas, axis):
        """Bit and enable buffers in pairs about the axis, inputs down to the lower edge."""
        left = axis - (PAIR_PITCH * len(self.stages) - 0.27) / 2 + 0.145
        for k, stage in enumerate(self.stages):
            # the pair's first output lies on the side of the channel where its net goes
            inverted_left = all(x < axis for net, x, _ in self.pins if net == f"{stage}_inv")
            x = left + PAIR_PITCH * k
            pins = logic_gate(canvas, "inverters", x if inverted_left else x + 1.8,
                              1 if inverted_left else -1, self.upper, True)
            x_in, y_in = pins["in"]
            canvas.rect("met2", x_in - 0.13, self.bottom, x_in + 0.13, y_in + 0.16)
            canvas.label("met2", stage, x_in, self.bottom + 0.15)
            self.pins.append((f"{stage}_inv", *pins["out"]))
            self.pins.append((f"{stage}_buf", *pins["second"]))

    def channel(self, canvas):
        """Met1 tracks, and met2 from each pin up to its track (or down from a gate line)."""
        spans = {}
        for net, x, y in self.pins:
            track = self.track[net]
            if y == 0:
                canvas.rect("met2", x - 0.15, track - 0.16, x + 0.15, 0)
            else:
                canvas.rect("met2", x - 0.13, y - 0.16, x + 0.13, track + 0.16)
            canvas.square("via1", x, track, 0.15)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, (low, high) in spans.items():
            track = self.track[net]
            for other, (other_low, other_high) in spans.items():
                if other != net and self.track[other] == track:
                    assert high + 0.6 < other_low or other_high + 0.6 < low, (net, other)
            canvas.rect("met1", low - 0.2, track - 0.14, high + 0.2, track + 0.14)

    def rails(self, canvas, rows, left, right):
        """Both tiers, and met2 straps at each end up to the driver row's rails."""
        gate_tier(canvas, left, right, self.upper, True)
        gate_tier(canvas, left, right, self.lower, False)
        straps = [(0.5, sum(rows.vdda) / 2, self.upper - 0.3),
                  (2.7, sum(rows.vref) / 2, self.lower + 0.3),
                  (3.7, sum(rows.vssa) / 2, self.upper - GATE_TIER)]
        for offset, high, low in straps:
            for x in (left + offset, right - offset):
                canvas.rect("met2", x - 0.25, low - 0.3, x + 0.25, high + 0.3)
                for y in (high, low):
                    for dy in (-0.16, 0.16):
                        canvas.square("via1", x, y + dy, 0.15)


# wiring

def buses(canvas, nets, top, left, right, inner_right, labelled):
    """Horizontal met3 bottom-plate buses, one per net, top to bottom."""
    y = {}
    for k, net in enumerate(nets):
        high = top - k * BUS_PITCH
        canvas.rect("met3", left, high - BUS_WIDTH, right if net == "vssa" else inner_right, high)
        y[net] = high
        if labelled(net):
            canvas.label("met3", net, left + 0.5, high - BUS_WIDTH / 2)
    return y


def drive_side(canvas, rows, logic, devices, caps, ports, unit, dummy, side, geometry):
    top_net, lsb_net = f"top_{side}", f"lsb_{side}"
    counts = {}
    for cap in caps:
        if cap["bottom"] != top_net:
            counts.setdefault((cap["top"], cap["bottom"]), 0)
            counts[(cap["top"], cap["bottom"])] += 1
    msb_nets = sorted([b for (t, b) in counts if t == top_net], key=lambda b: -counts[(top_net, b)])
    lsb_nets = sorted([b for (t, b) in counts if t == lsb_net], key=lambda b: -counts[(lsb_net, b)])
    assert [counts[(top_net, b)] for b in msb_nets] == [64, 32, 16, 8, 4, 2, 1]
    assert [counts[(lsb_net, b)] for b in lsb_nets] == [32, 16, 8, 4, 2, 1]

    y0, s = geometry["array_bottom"], geometry["side"]
    lsb = Array(lsb_pattern(lsb_nets), 0, y0, s)
    bridge = geometry["bridge"]
    bridge_x = lsb.right + PITCH_X - s
    msb = Array(msb_pattern(msb_nets), geometry["msb_left"], y0, s)

    pairs = {}
    for device in devices:
        role = "up" if device["source"] == "vref" else "down"
        pairs.setdefault(device["drain"], {})[role] = device
    bus_top = y0 - 1.5
    for array, nets, reset in ((lsb, lsb_nets, lsb_net), (msb, msb_nets, top_net)):
        order = ["vssa"] + nets
        # the lsb buses reach two pitches past the array for drain lines clear of its tracks
        spare_gaps = [array.x(0) - (PITCH_X - s) / 2 - PITCH_X * k for k in (0, 1)] if array is lsb else []
        bus_y = buses(canvas, order, bus_top, min([array.x(0)] + spare_gaps) - 0.3, array.right,
                      array.x(array.columns - 2) + s, lambda net: net in ports)
        array.draw(canvas, unit, dummy, bus_y)

        slices = [("vssa", 0.0, 0.6, None)]
        slices += [(net, *slice_width(pairs[net]), None) for net in nets]
        outside = array.right + RESET_OFFSET
        slices.append((reset, *slice_width(pairs[reset]), [outside]))
        gaps = spare_gaps + array.all_gaps() + [outside]
        placed = place_slices(slices, gaps, min(gaps) - 2.5)
        gate_lines = {}
        for net, gap in placed:
            if net == "vssa":
                vssa_tie(canvas, rows, gap, bus_y["vssa"] - 0.05)
                canvas.square("via2", gap, bus_y["vssa"] - 0.25, 0.2)
                continue
            if net == reset:
                # the reset line rises past the end of the buses and enters the mesh along the
                # lowest ring gap, because a bar across the buses couples every bottom net to
                # the top plate
                stack = bus_top - BUS_WIDTH / 2
                gate_lines.update(driver_slice(canvas, rows, pairs[net], gap, stack + 0.2))
                canvas.square("via2", gap, stack, 0.2)
                canvas.rect("met3", gap - 0.25, stack - 0.25, gap + 0.25, stack + 0.25)
                canvas.square("via3", gap, stack, 0.2)
                array.side_entry(canvas, gap, stack - 0.3)
                continue
            gate_lines.update(driver_slice(canvas, rows, pairs[net], gap, bus_y[net] - 0.05))
            canvas.square("via2", gap, bus_y[net] - 0.25, 0.2)
        logic.under_slices(canvas, gate_lines, ports)

    # bridge: lsb_x on capm, top_x on the plate, joined to each mesh across the rings
    centre_y = lsb.y(4) + 3.65
    bridge_y = snap(centre_y - bridge / 2)
    canvas.rect("capm", bridge_x, bridge_y, bridge_x + bridge, bridge_y + bridge)
    canvas.rect("met3", bridge_x - 0.14, bridge_y - 0.14, bridge_x + bridge + 0.9, bridge_y + bridge + 0.14)
    positions = via_array(bridge)
    for x in positions:
        for y in positions:
            canvas.rect("via3", bridge_x + x, bridge_y + y, bridge_x + x + 0.2, bridge_y + y + 0.2)
    canvas.rect("met4", bridge_x + positions[0] - 0.1, bridge_y + positions[0] - 0.1,
                bridge_x + positions[-1] + 0.3, bridge_y + positions[-1] + 0.3)
    canvas.square("via3", bridge_x + bridge + 0.65, centre_y, 0.2)

    # both bars stop at the gap bar beside the ring, because over the first inner column they
    # add fringe to the bit of that column
    canvas.rect("met4", lsb.gap(lsb.columns - 2) - BAR / 2, centre_y - BAR / 2,
                bridge_x + 1.0, centre_y + BAR / 2)
    canvas.rect("met4", bridge_x + bridge + 0.485, centre_y - BAR / 2,
                msb.gap(0) + BAR / 2, centre_y + BAR / 2)
    canvas.label("met4", lsb_net, lsb.gap(3), lsb.y(4) + 1.5)

    # top plate out past the upper ring
    exit_column = msb.columns // 2 - 1
    pad_y = msb.y(msb.rows - 1) + s + 2.0
    msb.through_ring(canvas, exit_column, msb.y(msb.rows - 2) + 1.5, pad_y + 1.0)
    canvas.rect("met4", msb.gap(exit_column) - 1.0, pad_y, msb.gap(exit_column) + 1.0, pad_y + 2.0)
    canvas.label("met4", top_net, msb.gap(exit_column), pad_y + 1.0)
    return msb.right


def main():
    devices, gates, caps, ports, side = load_netlist()
    bridge = max(cap["w"] for cap in caps if cap["bottom"].startswith("top_"))
    rows = Rows(devices)

    library = gdstk.Library("lepdithersar", unit=1e-6, precision=1e-9)
    top = library.new_cell("dac")
    unit = unit_cell("dac_unit", side, dummy=False)
    dummy = unit_cell("dac_dummy", side, dummy=True)
    library.add(unit, dummy)

    bus_rows = 8
    geometry = dict(side=side, bridge=bridge,
                    array_bottom=rows.height + 3.0 + 1.5 + bus_rows * BUS_PITCH)
    lsb_right = 9 * PITCH_X + side
    bridge_x = lsb_right + PITCH_X - side
    geometry["msb_left"] = math.ceil((bridge_x + bridge + 0.9 + 1.4) / 0.05) * 0.05
    msb_right = geometry["msb_left"] + 17 * PITCH_X + side
    axis = msb_right + 1.5

    logic = Logic(gates)
    for name, mirror in (("p", None), ("n", axis)):
        canvas = Canvas(top, mirror)
        drive_side(canvas, rows, logic, [d for d in devices if side_of(d) == name],
                   caps, ports, unit, dummy, name, geometry)
    rails(Canvas(top), rows, -PITCH_X - 2.5, 2 * axis + PITCH_X + 2.5)
    logic.middle(Canvas(top), axis)
    logic.channel(Canvas(top))
    logic.rails(Canvas(top), rows, -PITCH_X - 2.5, 2 * axis + PITCH_X + 2.5)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    width, height = (top.bounding_box()[1][k] - top.bounding_box()[0][k] for k in (0, 1))
    print(f"layout: {OUTPUT.relative_to(ROOT)}, {width:.1f} um x {height:.1f} um")


def side_of(device):
    net = device["drain"]
    return "p" if net in ("top_p", "lsb_p") or net.startswith("bp") or net.endswith("_p") else "n"


if __name__ == "__main__":
    sys.exit(main())
