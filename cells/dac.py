#!/usr/bin/env python3
"""Write cells/dac.spice, the split capacitor array with its drivers."""

import math
from pathlib import Path

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=3 l=3"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"

# bit, units, sampled during track, pull-up width, pull-down width
# bits 9 to 4 pull up and down through equal resistance, about 2.5 kohm on bits 9 and 7 to 4 and
# 5 kohm on bit 8 at tt, because the comparator's clock edge draws charge from the top plates
# and a plate held harder one way than the other turns that charge into a code-dependent
# threshold. the pull-downs are widened for their vref gate drive, never weakened.
MSB = [
    (9, 64, True, 4.5, 1.6),
    (8, 32, True, 2.3, 0.8),
    (7, 16, True, 4.6, 0.7),
    (6, 8, True, 4.6, 0.7),
    (5, 4, True, 4.6, 0.7),
    (4, 2, True, 4.6, 0.7),
    (3, 1, False, 0.42, 0.42),
]

# longer pull-downs on bits 9 and 8 slow their falling edge, which at minimum length drags the
# held plates of the smaller bits below vssa
DOWN_LENGTH = {9: 0.5, 8: 0.5}

# input, name, label, units, pull-up w and l, pull-down w and l
LSB = [
    ("b2", "b2", "bit 2", 32, (4, 0.35), (2, 0.15)),
    ("b1", "b1", "bit 1", 16, (2, 0.35), (1, 0.15)),
    ("b0", "b0", "bit 0", 8, (1, 0.35), (0.55, 0.15)),
    ("d2", "dither_half", "dither 1/2 lsb", 4, (0.42, 0.35), (0.42, 0.15)),
    ("d1", "dither_quarter", "dither 1/4 lsb", 2, (0.42, 0.35), (0.42, 0.15)),
    ("d0", "dither_eighth", "dither 1/8 lsb", 1, (0.42, 0.35), (0.42, 0.15)),
]

UNIT_SIDE = 3
MINIMUM = dict(w=0.42, l=0.15)

# lsb_x load in units, for a bridge of 1 + cp/63 units. it is set on the extracted dac by
# lsb_section_ratio rather than counted, because the fringe of the bridge and of the bit-3 unit
# that the ratio is taken against count as well.
BRIDGE_PARASITIC_UNITS = 2.2


def number(value):
    return f"{value:g}"


def mos(name, drain, gate, source, body, model, w, l):
    junction = number(round(w * 0.29, 4))
    perimeter = number(round(2 * (w + 0.29), 4))
    return (f"{name} {drain} {gate} {source} {body} {model} w={number(w)} l={number(l)}"
            f" ad={junction} as={junction} pd={perimeter} ps={perimeter}")


def units(prefix, top, bottom, count):
    return [f"{prefix}_{k} {top} {bottom} {UNIT}" for k in range(1, count + 1)]


def bridge_side():
    # the plate counts 0.075 um of fringe beyond each edge, and the layout grid is 5 nm
    area = (UNIT_SIDE + 0.15) ** 2 * (1 + BRIDGE_PARASITIC_UNITS / 63)
    return round((math.sqrt(area) - 0.15) / 0.005) * 0.005


def inverter(name, a, y, supply="vdda"):
    return [
        mos(f"{name}_p", y, a, supply, supply, PFET, **MINIMUM),
        mos(f"{name}_n", y, a, "vssa", "vssa", NFET, **MINIMUM),
    ]


def nand2(name, a, b, y, supply="vdda"):
    mid = f"{name[1:]}_mid"
    return [
        mos(f"{name}_pa", y, a, supply, supply, PFET, **MINIMUM),
        mos(f"{name}_pb", y, b, supply, supply, PFET, **MINIMUM),
        mos(f"{name}_na", y, a, mid, "vssa", NFET, **MINIMUM),
        mos(f"{name}_nb", mid, b, "vssa", "vssa", NFET, **MINIMUM),
    ]


def nor2(name, a, b, y, supply="vdda"):
    mid = f"{name[1:]}_mid"
    return [
        mos(f"{name}_pa", mid, a, supply, supply, PFET, **MINIMUM),
        mos(f"{name}_pb", y, b, mid, supply, PFET, **MINIMUM),
        mos(f"{name}_na", y, a, "vssa", "vssa", NFET, **MINIMUM),
        mos(f"{name}_nb", y, b, "vssa", "vssa", NFET, **MINIMUM),
    ]


GATE_DEVICES = {"inv": inverter, "nand2": nand2, "nor2": nor2}


def logic():
    """Every pre-driver gate as name, kind, inputs, output and pmos supply, in netlist order."""
    gates = []

    def stage(bit):
        gates.append((f"xinv_{bit}", "inv", [bit], f"{bit}_inv", "vdda"))
        gates.append((f"xbuf_{bit}", "inv", [f"{bit}_inv"], f"{bit}_buf", "vdda"))

    stage("en")
    for bit, _, sampled, _, _ in MSB:
        stage(f"b{bit}")
        if sampled:
            for side, level in (("p", f"b{bit}_buf"), ("n", f"b{bit}_inv")):
                gates.append((f"xgate_up_{side}{bit}", "nand2", ["en_buf", level], f"up_{side}{bit}", "vdda"))
                gates.append((f"xgate_down_{side}{bit}", "nor2", ["en_inv", level], f"down_{side}{bit}", "vref"))
        else:
            gates.append((f"xgate_p{bit}", "nor2", [f"b{bit}_buf", "en_inv"], f"level_p{bit}", "vdda"))
            gates.append((f"xgate_n{bit}", "nand2", ["en_buf", f"b{bit}_inv"], f"level_n{bit}", "vdda"))
    for bit, *_ in LSB:
        stage(bit)
    return gates


def tristate_driver(side, bit, level, wp, wn):
    net = f"b{side}{bit}"
    # l = 0.5 on the pull-up, so that the off lvt channel does not leak into vref while its
    # plate tracks the input. the pull-down's nor runs from vref, so that both devices have
    # 1.2 V of gate drive and their ratio holds over the supply.
    return [
        mos(f"xup_{side}{bit}", net, f"up_{side}{bit}", "vref", "vdda", PFET_LVT, wp, 0.5),
        mos(f"xdown_{side}{bit}", net, f"down_{side}{bit}", "vssa", "vssa", NFET, wn, DOWN_LENGTH.get(bit, 0.15)),
    ]


def driver(name, net, gate, up, down):
    return [
        mos(f"xup_{name}", net, gate, "vref", "vdda", PFET_LVT, *up),
        mos(f"xdown_{name}", net, gate, "vssa", "vssa", NFET, *down),
    ]


def dac():
    lines = [
        "* top plate and lsb node reset",
        "* top: hvt, because a top plate reaches 1.5 V in conversion while the gate sits at vdda,",
        "* 1.62 V at least, and a standard device leaks there. 4 um gives about 15 kohm on 2.6 pF",
        "* at ss_cold.",
        mos("xreset_top_p", "top_p", "phi_tb", "vref", "vdda", PFET_HVT, 4, 0.15),
        mos("xreset_top_n", "top_n", "phi_tb", "vref", "vdda", PFET_HVT, 4, 0.15),
        "* lsb: minimum nmos at vssa, 1 um pmos at vref, each settling 1.3 pF well within track",
        mos("xreset_lsb_p", "lsb_p", "phi_t", "vssa", "vssa", NFET, 0.42, 0.15),
        mos("xreset_lsb_n", "lsb_n", "phi_tb", "vref", "vdda", PFET, 1, 0.15),
        "",
    ]

    lines += [
        "* drivers",
        "* pull-ups are lvt because their gate drive is vref alone. bits 9 to 4 float while en is",
        "* low, since the sampler holds their plates at vin, up to 1.5 V. their pull-up wells and idle",
        "* gates therefore sit at vdda. widths follow the plate count down to minimum.",
        "",
    ]
    for bit, count, sampled, wp, wn in MSB:
        lines.append(f"* bit {bit}, {count} unit{'s' if count > 1 else ''}")
        if sampled:
            lines += tristate_driver("p", bit, f"b{bit}_buf", wp, wn)
            lines += tristate_driver("n", bit, f"b{bit}_inv", wp, wn)
        else:
            lines += [
                "* in track bit 3 takes the state opposite to D = 512 (p side at vref), which",
                "* cancels the track charge of the lsb section and centres the range on code 512",
            ]
            lines += driver(f"p{bit}", f"bp{bit}", f"level_p{bit}", (wp, 0.35), (wn, 0.15))
            lines += driver(f"n{bit}", f"bn{bit}", f"level_n{bit}", (wp, 0.35), (wn, 0.15))
        lines += units(f"xc_p{bit}", "top_p", f"bp{bit}", count)
        lines += units(f"xc_n{bit}", "top_n", f"bn{bit}", count)
        lines.append("")

    lines += [
        f"* bridge, 1 + cp/63 units with cp = {number(BRIDGE_PARASITIC_UNITS)}, sized on the extracted layout",
        f"xbridge_p lsb_p top_p sky130_fd_pr__cap_mim_m3_1 w={number(bridge_side())} l={number(bridge_side())}",
        f"xbridge_n lsb_n top_n sky130_fd_pr__cap_mim_m3_1 w={number(bridge_side())} l={number(bridge_side())}",
        "",
        "* lsb-section drivers",
        "* the holding pull-downs of bits 2 to 0 are wider than settling needs, because a small",
        "* bit falling fast drags the other plates below vssa against weaker holders.",
        "",
    ]

    for bit, name, label, count, up, down in LSB:
        net_p, net_n = (f"bp{bit[1]}", f"bn{bit[1]}") if bit.startswith("b") else (f"{name}_p", f"{name}_n")
        lines.append(f"* {label}, {count} unit{'s' if count > 1 else ''}")
        lines += driver(f"{name}_p", net_p, f"{bit}_inv", up, down)
        lines += driver(f"{name}_n", net_n, f"{bit}_buf", up, down)
        lines += units(f"xc_{name}_p", "lsb_p", net_p, count)
        lines += units(f"xc_{name}_n", "lsb_n", net_n, count)
        lines.append("")

    lines += [
        "* pre-drivers",
        "* bit and enable buffers, and the nand and nor gates of each bottom-plate switch, all at",
        "* minimum size, the largest load being en into twelve gates. the nors of bits 9 to 4 run",
        "* from vref, their wells included.",
    ]
    for name, kind, inputs, output, supply in logic():
        lines += GATE_DEVICES[kind](name, *inputs, output, supply)

    ports = ["top_p", "top_n"]
    ports += [f"bp{bit}" for bit, _, sampled, _, _ in MSB if sampled]
    ports += [f"bn{bit}" for bit, _, sampled, _, _ in MSB if sampled]
    ports += [f"b{bit}" for bit in range(9, -1, -1)] + ["d2", "d1", "d0", "en"]
    ports += ["phi_t", "phi_tb", "vref", "vdda", "vssa"]
    return "\n".join([wrap(".subckt dac", ports)] + lines + [".ends"])


def wrap(head, words, width=96):
    rows = [head]
    for word in words:
        if len(rows[-1]) + len(word) + 1 > width:
            rows.append("+")
        rows[-1] += " " + word
    return "\n".join(rows)


def main():
    text = "\n".join([
        "* generated by cells/dac.py, edit that and run it again",
        "",
        dac(),
        "",
    ])
    Path(__file__).with_name("dac.spice").write_text(text)


if __name__ == "__main__":
    main()
