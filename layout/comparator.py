#!/usr/bin/env python3
"""Draw the comparator's two leaf cells of cells/comparator.spice into build/layout."""

import sys
from pathlib import Path

import gdstk

from kit import (CONTACT_ROW, Canvas, Transposed, contact_row, gate_contact, mim_cap,
                 read_subckt, tap_row, transistor)

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout"

# the p side is drawn left of x = 0 and mirrored onto the n side with the nets exchanged
P_SIDE = dict(x="xp", out="outn", input="inp", kick="xkickp", pair="xinp1", cap="xcapxp",
              latch_n="xlatchn1", latch_p="xlatchp1", pre_out="xpreoutn", pre_x="xprexp")
N_SIDE = dict(x="xn", out="outp", input="inn", kick="xkickn", pair="xinn2", cap="xcapxn",
              latch_n="xlatchn2", latch_p="xlatchp2", pre_out="xpreoutp", pre_x="xprexn")

# input pair: fingers along y, ABAB across the axis with a dummy at each end
PAIR_Y = 7.95
TAIL_ROW = 0.7
PAIR_GAP = 1.0
PAD_DROP = 0.6
INPUT_SHIELD = 5.64
INPUT_LOW, INPUT_HIGH = 6.3, 6.85
X_LOW, X_HIGH = 12.95, 13.5

# latch and precharge rows
LATCH_Y = 14.4
X_TRACK = 13.85
SHIELD_LOW, SHIELD_HIGH = 15.55, 17.05
OUT_LOW, OUT_HIGH = 16.05, 16.55
OUT_LOCAL = 16.185
PMOS_Y = 17.5
LATCH_X = -2.7
PRE_OUT_X = -4.9
PRE_X_X = -7.1

# rails, verticals and caps
VDDA_LOW = (0.0, 0.6)
VSSA_RAIL = (2.65, 3.25)
TAIL_Y = 3.75
VDDA_HIGH = (18.55, 19.15)
CLOCK_LOW = 1.6
CLOCK_BRANCH = -6.5
X_RISER = -10.6
VSSA_RISER = -9.3
VDDA_RISER = -11.4
CAP_LEFT = -8.8
CAP_BOTTOM = 19.9


def load(name):
    _, devices, caps, _ = read_subckt((ROOT / "cells" / "comparator.spice").read_text(), name)
    return {d["name"]: d for d in devices}, {c["name"]: c for c in caps}


# small shapes

def metal1(canvas, span, row_y):
    low, high = span
    canvas.rect("met1", low, row_y + 0.03, high, row_y + 0.26)


def via1(canvas, x, y):
    canvas.square("via1", x, y, 0.15)
    canvas.square("met1", x, y, 0.32)
    canvas.square("met2", x, y, 0.32)


def via2(canvas, x, y):
    canvas.square("via2", x, y, 0.2)
    canvas.square("met2", x, y, 0.37)
    canvas.square("met3", x, y, 0.5)


def via3(canvas, x, y):
    canvas.square("via3", x, y, 0.2)
    canvas.square("met3", x, y, 0.5)
    canvas.square("met4", x, y, 0.5)


def poly_contact(canvas, x, y):
    """A gate contact up to met1 only."""
    canvas.square("poly", x, y, 0.37)
    canvas.square("npc", x, y, 0.37)
    canvas.square("licon", x, y, 0.17)
    canvas.rect("li", x - 0.085, y - 0.185, x + 0.085, y + 0.185)
    canvas.square("mcon", x, y, 0.17)
    canvas.square("met1", x, y, 0.32)


def mos(canvas, device, x0, y, pad_x, drain_at_top, pad_metal2=0.32):
    """A kit finger with met1 on both rows and met2 over the gate via."""
    shapes = transistor(canvas, device, x0, y, pad_x, drain_at_top)
    for role in ("source", "drain"):
        metal1(canvas, *shapes[role])
    canvas.square("met2", pad_x, shapes["gate"], pad_metal2)
    return shapes


def rail(canvas, low, high, left, right, implant):
    tap_row(canvas, left + 0.3, right - 0.3, low + 0.09, high - 0.09, implant)
    canvas.rect("met1", left, low, right, high)


# strongarm core

def pair_rows(left, length):
    """Diffusion rows of one island from its left edge: own drain, own gate, tail, other gate, other drain."""
    rows, x = [], left
    for kind, width in (("x", CONTACT_ROW), ("gate", length), ("tail", TAIL_ROW), ("gate", length),
                        ("x_other", CONTACT_ROW)):
        rows.append((kind, x, x + width))
        x += width
    return rows


def pair_island(canvas, device, left):
    """One island of two fingers sharing the tail row; returns the rows' centres and the gates' centres."""
    view = Transposed(canvas)
    width = device["w"]
    rows = pair_rows(left, device["l"])
    right = rows[-1][2]
    top = PAIR_Y + width
    canvas.rect("diff", left, PAIR_Y, right, top)
    centres, gates = {}, []
    for kind, low, high in rows:
        if kind == "gate":
            canvas.rect("poly", low, PAIR_Y - PAD_DROP, high, top + 0.13)
            gates.append((low + high) / 2)
            continue
        offset = (high - low - CONTACT_ROW) / 2
        span = contact_row(view, PAIR_Y, width, low + offset)
        canvas.rect("met1", low + offset + 0.03, span[0], low + offset + 0.26, span[1])
        centres[kind] = (low + high) / 2
    for gate in gates:
        gate_contact(canvas, gate, PAIR_Y - PAD_DROP)
        canvas.square("met2", gate, PAIR_Y - PAD_DROP, 0.32)
    return centres, gates, (left, right)


def dummy(canvas, device, right):
    """A shorted finger of the pair's size, every terminal on vssa, down to the vssa rail in met1."""
    view = Transposed(canvas)
    width = device["w"]
    left = right - 2 * CONTACT_ROW - device["l"]
    top = PAIR_Y + width
    canvas.rect("diff", left, PAIR_Y, right, top)
    canvas.rect("poly", left + CONTACT_ROW, PAIR_Y - PAD_DROP, right - CONTACT_ROW, top + 0.13)
    contact_row(view, PAIR_Y, width, left)
    contact_row(view, PAIR_Y, width, right - CONTACT_ROW)
    poly_contact(canvas, (left + right) / 2, PAIR_Y - PAD_DROP)
    canvas.rect("met1", left + 0.03, VSSA_RAIL[0] + 0.05, right - 0.03, top - 0.03)
    return left


def core_half(canvas, names, devices, caps):
    """Everything of one side that mirrors: pair island, dummy, kick canceller, latch, precharge, cap."""
    n = names

    # input pair island, x rows and tail row
    pair = devices[n["pair"]]
    island_left = -PAIR_GAP / 2 - 2 * CONTACT_ROW - 2 * pair["l"] - TAIL_ROW
    rows, gates, (left, right) = pair_island(canvas, pair, island_left)
    pair_top = PAIR_Y + pair["w"]
    for kind in ("x", "x_other"):
        x = rows[kind]
        canvas.rect("met1", x - 0.115, pair_top - 0.5, x + 0.115, X_HIGH + 0.16)
    own_x = rows["x"]
    canvas.rect("met1", own_x - 0.115, X_HIGH, own_x + 0.115, LATCH_Y + 0.2)
    tail = rows["tail"]
    tail_row = TAIL_Y + CONTACT_ROW + devices["xtail"]["l"]
    canvas.rect("met1", tail - 0.115, tail_row + 0.03, tail + 0.115, PAIR_Y + 0.5)

    # gate straps: own input down to the low bar, the other input to the high bar
    own_gate, other_gate = gates
    pad_y = PAIR_Y - PAD_DROP
    canvas.rect("met2", own_gate - 0.16, INPUT_LOW - 0.14, own_gate + 0.16, pad_y + 0.16)
    canvas.rect("met2", other_gate - 0.16, INPUT_HIGH - 0.14, other_gate + 0.16, pad_y + 0.16)
    canvas.rect("met2", other_gate - 0.16, INPUT_HIGH - 0.14, -0.3, INPUT_HIGH + 0.14)

    # dummy beyond the island, at the same gate pitch as across the axis
    dummy_left = dummy(canvas, pair, left - PAIR_GAP)
    canvas.rect("lvtn", dummy_left - 0.18, PAIR_Y - 0.18, 0, pair_top + 0.18)

    # vssa guard under the input bars, from dummy to dummy, against the tail and its clk gate
    shield_x = (dummy_left + left - PAIR_GAP) / 2
    canvas.rect("met2", shield_x, INPUT_SHIELD - 0.14, 0, INPUT_SHIELD + 0.14)
    via1(canvas, shield_x, INPUT_SHIELD)

    # kick canceller on the input bar, channel ends on clk
    kick = devices[n["kick"]]
    kick_x = -5.3
    kick_y = INPUT_LOW - CONTACT_ROW - kick["l"] / 2
    shapes = mos(canvas, kick, kick_x, kick_y, kick_x - 0.6, drain_at_top=True)
    canvas.rect("lvtn", kick_x - 0.18, kick_y - 0.18, kick_x + kick["w"] + 0.18,
                kick_y + 2 * CONTACT_ROW + kick["l"] + 0.18)
    for role in ("source", "drain"):
        _, row_y = shapes[role]
        canvas.rect("met1", CLOCK_BRANCH - 0.15, row_y + 0.03, kick_x, row_y + 0.26)
    canvas.rect("met1", CLOCK_BRANCH - 0.15, kick_y + 0.03, CLOCK_BRANCH + 0.15,
                kick_y + 2 * CONTACT_ROW + kick["l"] - 0.03)
    via1(canvas, CLOCK_BRANCH, INPUT_LOW)
    via2(canvas, CLOCK_BRANCH, INPUT_LOW)
    canvas.rect("met2", kick_x - 0.6, INPUT_LOW - 0.14, own_gate, INPUT_LOW + 0.14)
    canvas.rect("met2", own_gate, INPUT_LOW - 0.14, -0.59, INPUT_LOW + 0.14)

    # cross-coupled nmos over the own x row
    latch_n = mos(canvas, devices[n["latch_n"]], LATCH_X, LATCH_Y, LATCH_X - 0.6, drain_at_top=True)
    latch_p = mos(canvas, devices[n["latch_p"]], LATCH_X, PMOS_Y, LATCH_X - 0.6, drain_at_top=False)
    pre_out = mos(canvas, devices[n["pre_out"]], PRE_OUT_X, PMOS_Y, PRE_OUT_X - 0.6,
                  drain_at_top=False, pad_metal2=0.37)
    pre_x = mos(canvas, devices[n["pre_x"]], PRE_X_X, PMOS_Y, PRE_X_X - 0.6,
                drain_at_top=False, pad_metal2=0.37)

    # outputs: drains joined down the middle of the latch, precharge in along the local track
    drain_x = LATCH_X + 0.5
    canvas.rect("met1", drain_x - 0.2, latch_n["drain"][1] + 0.03, drain_x + 0.2, latch_p["drain"][1] + 0.26)
    canvas.rect("met1", PRE_OUT_X + 0.3, OUT_LOCAL, PRE_OUT_X + 0.7, latch_p["drain"][1] + 0.26)
    canvas.rect("met1", PRE_OUT_X + 0.3, OUT_LOCAL, drain_x, OUT_LOCAL + 0.23)
    canvas.rect("met2", LATCH_X - 0.76, latch_n["gate"] - 0.16, LATCH_X - 0.44, latch_p["gate"] + 0.16)

    # x node: precharge drain, latch source and the riser to the cap
    canvas.rect("met1", PRE_X_X + 0.3, X_TRACK, PRE_X_X + 0.7, pre_x["drain"][1] + 0.26)
    canvas.rect("met1", X_RISER - 0.16, X_TRACK, own_x + 0.115, X_TRACK + 0.23)
    via1(canvas, X_RISER, X_TRACK + 0.115)

    # supplies of the p row
    for shapes in (latch_p, pre_out, pre_x):
        (low, high), row_y = shapes["source"]
        canvas.rect("met1", low, row_y + 0.03, high, VDDA_HIGH[0] + 0.1)

    # clk to the precharge gates
    for pad_x in (PRE_OUT_X - 0.6, PRE_X_X - 0.6):
        via2(canvas, pad_x, pre_x["gate"])
    canvas.rect("met3", CLOCK_BRANCH - 0.2, CLOCK_LOW - 0.25, CLOCK_BRANCH + 0.2, pre_x["gate"] + 0.2)

    # integration cap: capm top plate on the x node through a met4 tab, met3 bottom plate on vssa
    cap = caps[n["cap"]]
    side = cap["w"]
    mim_cap(canvas, CAP_LEFT, CAP_BOTTOM, side, side)
    tab_y = CAP_BOTTOM + side / 2
    canvas.rect("met2", X_RISER - 0.16, X_TRACK, X_RISER + 0.16, tab_y + 0.2)
    via2(canvas, X_RISER, tab_y)
    via3(canvas, X_RISER, tab_y)
    canvas.rect("met4", X_RISER - 0.25, tab_y - 0.25, CAP_LEFT + 1.0, tab_y + 0.25)
    canvas.rect("met3", VSSA_RISER - 0.25, CAP_BOTTOM - 0.14, CAP_LEFT, CAP_BOTTOM + 0.5)
    via2(canvas, VSSA_RISER, CAP_BOTTOM + 0.18)
    canvas.rect("met2", VSSA_RISER - 0.16, sum(VSSA_RAIL) / 2, VSSA_RISER + 0.16, CAP_BOTTOM + 0.3)
    via1(canvas, VSSA_RISER, sum(VSSA_RAIL) / 2)

    # vdda between the two rails
    for low, high in (VDDA_LOW, VDDA_HIGH):
        via1(canvas, VDDA_RISER, (low + high) / 2)
    canvas.rect("met2", VDDA_RISER - 0.16, sum(VDDA_LOW) / 2, VDDA_RISER + 0.16, sum(VDDA_HIGH) / 2)

    return dict(own_x=own_x, other_x=rows["x_other"], own_gate=own_gate, other_gate=other_gate,
                tail=tail, drain_x=drain_x, pad_x=LATCH_X - 0.6)


def core(devices, caps):
    cell = gdstk.Cell("comparator_strongarm")
    plain = Canvas(cell)
    left = core_half(plain, P_SIDE, devices, caps)
    core_half(Canvas(cell, 0.0), N_SIDE, devices, caps)

    # x nodes: xp low and xn high across the axis
    for y, x_from, x_to in ((X_LOW, left["own_x"], -left["other_x"]),
                            (X_HIGH, left["other_x"], -left["own_x"])):
        plain.rect("met2", x_from - 0.16, y - 0.14, x_to + 0.16, y + 0.14)
        via1(plain, x_from, y)
        via1(plain, x_to, y)

    # inputs cross at the axis: inp stays on met2 and inn dips to met1 under it
    plain.rect("met2", -0.75, INPUT_LOW - 0.14, 0.14, INPUT_LOW + 0.14)
    plain.rect("met2", -0.14, INPUT_LOW - 0.14, 0.14, INPUT_HIGH + 0.14)
    plain.rect("met2", -0.14, INPUT_HIGH - 0.14, 0.3, INPUT_HIGH + 0.14)
    via1(plain, 0.44, INPUT_LOW)
    via1(plain, -0.44, INPUT_HIGH)
    plain.rect("met1", -0.6, INPUT_LOW - 0.16, 0.6, INPUT_LOW + 0.16)
    plain.rect("met1", -0.6, INPUT_LOW - 0.16, -0.28, INPUT_HIGH + 0.16)
    plain.rect("met2", left["other_gate"] - 0.16, INPUT_HIGH - 0.16, -0.28, INPUT_HIGH + 0.16)
    plain.rect("met1", -1.0, INPUT_SHIELD - 0.14, 1.0, INPUT_SHIELD + 0.14)
    for x in (-0.6, 0.6):
        via1(plain, x, INPUT_SHIELD)

    # outputs: outn low and outp high, each from its drains to the far gates, between two
    # vdda shields, so that both bars see the same neighbours
    drain_x, pad_x = left["drain_x"], left["pad_x"]
    plain.rect("met2", drain_x - 0.16, OUT_LOW - 0.14, -pad_x + 0.16, OUT_LOW + 0.14)
    plain.rect("met2", pad_x - 0.16, OUT_HIGH - 0.14, -drain_x + 0.16, OUT_HIGH + 0.14)
    via1(plain, drain_x, OUT_LOW)
    via1(plain, -drain_x, OUT_HIGH)
    for y in (SHIELD_LOW, SHIELD_HIGH):
        plain.rect("met2", pad_x + 0.4, y - 0.14, -pad_x - 0.4, y + 0.14)
        via1(plain, 0, y)
    plain.rect("met1", -0.16, SHIELD_LOW, 0.16, VDDA_HIGH[0] + 0.1)

    # tail and its pull-down on the axis, below the pair, each with a gate contact on both
    # sides, so that clk reaches the two inputs alike
    tail_device, reset_device = devices["xtail"], devices["xtailreset"]
    for canvas in (plain, Canvas(cell, 0.0)):
        tail = mos(canvas, tail_device, -tail_device["w"] / 2, TAIL_Y, -tail_device["w"] / 2 - 0.6,
                   drain_at_top=True)
        reset = mos(canvas, reset_device, -reset_device["w"] / 2, 0.95, -reset_device["w"] / 2 - 0.6,
                    drain_at_top=True)
        clock_x = -tail_device["w"] / 2 - 0.6
        canvas.rect("met2", clock_x - 0.17, reset["gate"] - 0.16, clock_x + 0.17, tail["gate"] + 0.16)
        via2(canvas, clock_x, CLOCK_LOW)
        canvas.rect("met3", PRE_X_X - 0.85, PMOS_Y + 0.165, PRE_OUT_X - 0.35, PMOS_Y + 0.565)
    (low, high), row_y = tail["source"]
    plain.rect("met1", low, VSSA_RAIL[0] + 0.1, high, row_y + 0.26)
    (low, high), row_y = tail["drain"]
    plain.rect("met1", -left["tail"] - 0.115, row_y + 0.03, left["tail"] + 0.115, row_y + 0.26)
    tail_top = row_y + 0.145
    (low, high), row_y = reset["drain"]
    plain.rect("met1", low, row_y + 0.03, high, VSSA_RAIL[0] + 0.1)
    (low, high), row_y = reset["source"]
    via1(plain, 0, row_y + 0.145)
    plain.rect("met2", -0.16, row_y + 0.145, 0.16, tail_top)
    via1(plain, 0, tail_top)
    plain.rect("met3", CLOCK_BRANCH - 0.2, CLOCK_LOW - 0.25, -CLOCK_BRANCH + 0.2, CLOCK_LOW + 0.25)

    # rails, wells and implants
    width = -VDDA_RISER + 0.3
    plain.rect("met1", -width, VDDA_LOW[0], width, VDDA_LOW[1])
    tap_row(plain, -1.2, 1.2, VDDA_LOW[0] + 0.09, VDDA_LOW[1] - 0.09, "nsdm")
    plain.rect("nwell", -1.5, -0.1, 1.5, 2.25)
    plain.rect("psdm", -0.4, 0.825, 0.4, 2.155)
    rail(plain, *VSSA_RAIL, VSSA_RISER - 0.3, -VSSA_RISER + 0.3, "psdm")
    plain.rect("nsdm", -0.4, TAIL_Y - 0.125, 0.4, TAIL_Y + 2 * CONTACT_ROW + tail_device["l"] + 0.125)
    plain.rect("nsdm", -5.5, 4.6, 5.5, PAIR_Y + 5.125)
    plain.rect("nsdm", LATCH_X - 0.125, LATCH_Y - 0.125, -LATCH_X + 0.125, LATCH_Y + 0.855)
    plain.rect("met1", -width, VDDA_HIGH[0], width, VDDA_HIGH[1])
    tap_row(plain, -7.5, 7.5, VDDA_HIGH[0] + 0.09, VDDA_HIGH[1] - 0.09, "nsdm")
    plain.rect("nwell", -7.8, SHIELD_HIGH + 0.2, 7.8, VDDA_HIGH[1] + 0.3)
    plain.rect("psdm", PRE_X_X - 0.125, PMOS_Y - 0.125, -PRE_X_X + 0.125, PMOS_Y + 0.855)

    # ports
    plain.label("met1", "vdda", 0, sum(VDDA_HIGH) / 2)
    plain.label("met1", "vssa", 0, sum(VSSA_RAIL) / 2)
    plain.label("met3", "clk", 0, CLOCK_LOW)
    for canvas, names in ((plain, P_SIDE), (Canvas(cell, 0.0), N_SIDE)):
        canvas.label("met2", names["input"], -4.0, INPUT_LOW)
        canvas.label("met1", names["x"], left["own_x"], PAIR_Y + 2.5)
        canvas.label("met1", names["out"], left["drain_x"], OUT_LOCAL + 0.1)
    return cell


# output inverters, sr latch and buffer

# the latch mirrors about its middle, so that outn and outp see the same gates and wires; the
# output buffer sits on the axis, away from both
LATCH_COLUMNS = [("xbufpn", "xbufpp"), ("xsetn1", "xsetp1"), ("xsetn2", "xsetp2")]
MIRRORED_COLUMNS = [("xbufnn", "xbufnp"), ("xresetn1", "xresetp1"), ("xresetn2", "xresetp2")]
BUFFER = ("xoutn", "xoutp")
PITCH = 2.4
LATCH_AXIS = 1.0 + PITCH * 2 + 3.0
N_ROW = 1.0
P_ROW = 4.4
TRACKS = {"qb": 2.2, "q": 2.7, "setp": 3.2, "setn": 3.2, "mid1": 3.7, "mid2": 3.7}


def latch_column(canvas, devices, names, x0, reach):
    """A shared-gate nfet and pfet, drains to the channel tracks, sources to the rails."""
    pad_x = x0 - 0.6
    n_device, p_device = (devices[name] for name in names)
    gate = n_device["gate"]
    # a series pmos with its source on a mid node takes it from the top row, down its far side
    flipped = p_device["source"].startswith("mid")
    n = mos(canvas, n_device, x0, N_ROW, pad_x, drain_at_top=True)
    p = mos(canvas, p_device, x0, P_ROW, pad_x, drain_at_top=False)
    canvas.rect("poly", pad_x - 0.085, n["gate"], pad_x + 0.085, p["gate"])

    (low, high), row_y = n["source"]
    canvas.rect("met1", low, 0.1, high, row_y + 0.26)
    (low, high), row_y = p["source"]
    if flipped:
        side_x = x0 + p_device["w"] + 0.3
        net = p_device["source"]
        canvas.rect("met1", low, row_y + 0.03, side_x + 0.115, row_y + 0.26)
        canvas.rect("met1", side_x - 0.115, TRACKS[net], side_x + 0.115, row_y + 0.26)
        via1(canvas, side_x, TRACKS[net])
        reach(net, canvas.x(side_x))
    else:
        canvas.rect("met1", low, row_y + 0.03, high, P_ROW + 1.2)

    n_drain, p_drain = n_device["drain"], p_device["drain"]
    n_row, p_row = n["drain"][1], p["drain"][1]
    if n_drain == p_drain:
        canvas.rect("met1", x0 + 0.2, n_row + 0.03, x0 + 0.5, p_row + 0.26)
        if n_drain in TRACKS:
            via1(canvas, x0 + 0.35, TRACKS[n_drain])
            reach(n_drain, canvas.x(x0 + 0.35))
        else:
            canvas.label("met1", n_drain, x0 + 0.35, (n_row + p_row) / 2)
    else:
        canvas.rect("met1", x0, n_row + 0.03, x0 + 0.3, TRACKS[n_drain] + 0.16)
        via1(canvas, x0 + 0.15, TRACKS[n_drain])
        reach(n_drain, canvas.x(x0 + 0.15))
        canvas.rect("met1", x0 + 0.7, TRACKS[p_drain] - 0.16, x0 + 1.0, p_row + 0.26)
        via1(canvas, x0 + 0.85, TRACKS[p_drain])
        reach(p_drain, canvas.x(x0 + 0.85))

    if gate in TRACKS:
        gate_contact(canvas, pad_x, TRACKS[gate])
        canvas.square("met2", pad_x, TRACKS[gate], 0.32)
        reach(gate, canvas.x(pad_x))
    else:
        canvas.label("met2", gate, pad_x, p["gate"])


def latch_cell(devices):
    cell = gdstk.Cell("comparator_latch")
    plain = Canvas(cell)
    track_ends = {}

    def reach(net, x):
        low, high = track_ends.get(net, (x, x))
        track_ends[net] = (min(low, x), max(high, x))

    for canvas, columns in ((plain, LATCH_COLUMNS), (Canvas(cell, LATCH_AXIS), MIRRORED_COLUMNS)):
        for column, names in enumerate(columns):
            latch_column(canvas, devices, names, 1.0 + PITCH * column, reach)
    latch_column(plain, devices, BUFFER, LATCH_AXIS - 0.5, reach)

    for net, (low, high) in track_ends.items():
        plain.rect("met2", low - 0.16, TRACKS[net] - 0.14, high + 0.16, TRACKS[net] + 0.14)

    left, right = -0.4, 2 * LATCH_AXIS + 0.4
    rail(plain, 0.0, 0.6, left, right, "psdm")
    rail(plain, P_ROW + 1.1, P_ROW + 1.7, left, right, "nsdm")
    plain.rect("nsdm", 0.5, N_ROW - 0.125, right - 0.5, N_ROW + 0.855)
    plain.rect("psdm", 0.5, P_ROW - 0.125, right - 0.5, P_ROW + 0.855)
    plain.rect("nwell", left, P_ROW - 0.3, right, P_ROW + 1.9)
    plain.label("met1", "vssa", 0.5, 0.3)
    plain.label("met1", "vdda", 0.5, P_ROW + 1.4)
    return cell


def write(cell):
    library = gdstk.Library("lepdithersar", unit=1e-6, precision=1e-9)
    library.add(cell)
    path = OUTPUT / f"{cell.name}.gds"
    library.write_gds(path)
    (x1, y1), (x2, y2) = cell.bounding_box()
    print(f"layout: {path.relative_to(ROOT)}, {x2 - x1:.1f} um x {y2 - y1:.1f} um")


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    devices, caps = load("comparator_strongarm")
    write(core(devices, caps))
    devices, _ = load("comparator_latch")
    write(latch_cell(devices))


if __name__ == "__main__":
    sys.exit(main())
