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
LOGIC_CELLS = ("dac_inv", "dac_nand2", "dac_nor2")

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


def gates():
    minimum = dict(w=0.42, l=0.15)
    return "\n".join([
        "* pre-driver gates at minimum size, the largest load being en into twelve gates",
        ".subckt dac_inv a y vdda vssa",
        mos("xp", "y", "a", "vdda", "vdda", PFET, **minimum),
        mos("xn", "y", "a", "vssa", "vssa", NFET, **minimum),
        ".ends",
        "",
        ".subckt dac_nand2 a b y vdda vssa",
        mos("xpa", "y", "a", "vdda", "vdda", PFET, **minimum),
        mos("xpb", "y", "b", "vdda", "vdda", PFET, **minimum),
        mos("xna", "y", "a", "mid", "vssa", NFET, **minimum),
        mos("xnb", "mid", "b", "vssa", "vssa", NFET, **minimum),
        ".ends",
        "",
        ".subckt dac_nor2 a b y vdda vssa",
        mos("xpa", "mid", "a", "vdda", "vdda", PFET, **minimum),
        mos("xpb", "y", "b", "mid", "vdda", PFET, **minimum),
        mos("xna", "y", "a", "vssa", "vssa", NFET, **minimum),
        mos("xnb", "y", "b", "vssa", "vssa", NFET, **minimum),
        ".ends",
    ])


def input_stage(bit):
    return [
        f"xinv_{bit} {bit} {bit}_inv vdda vssa dac_inv",
        f"xbuf_{bit} {bit}_inv {bit}_buf vdda vssa dac_inv",
    ]


def tristate_driver(side, bit, level, wp, wn):
    net = f"b{side}{bit}"
    # l = 0.5 on the pull-up, so that the off lvt channel does not leak into vref while its
    # plate tracks the input. the pull-down's nor runs from vref, so that both devices have
    # 1.2 V of gate drive and their ratio holds over the supply.
    return [
        f"xgate_up_{side}{bit} en_buf {level} up_{side}{bit} vdda vssa dac_nand2",
        f"xgate_down_{side}{bit} en_inv {level} down_{side}{bit} vref vssa dac_nor2",
        mos(f"xup_{side}{bit}", net, f"up_{side}{bit}", "vref", "vdda", PFET_LVT, wp, 0.5),
        mos(f"xdown_{side}{bit}", net, f"down_{side}{bit}", "vssa", "vssa", NFET, wn, DOWN_LENGTH.get(bit, 0.15)),
    ]


def driver(name, net, gate, up, down):
    return [
        mos(f"xup_{name}", net, gate, "vref", "vdda", PFET_LVT, *up),
        mos(f"xdown_{name}", net, gate, "vssa", "vssa", NFET, *down),
    ]


def dac():
    lines = ["xinv_en en en_inv vdda vssa dac_inv",
             "xbuf_en en_inv en_buf vdda vssa dac_inv", ""]

    lines += [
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
        lines += input_stage(f"b{bit}")
        if sampled:
            lines += tristate_driver("p", bit, f"b{bit}_buf", wp, wn)
            lines += tristate_driver("n", bit, f"b{bit}_inv", wp, wn)
        else:
            lines += [
                "* in track bit 3 takes the state opposite to D = 512 (p side at vref), which",
                "* cancels the track charge of the lsb section and centres the range on code 512",
                f"xgate_p{bit} b{bit}_buf en_inv level_p{bit} vdda vssa dac_nor2",
                f"xgate_n{bit} en_buf b{bit}_inv level_n{bit} vdda vssa dac_nand2",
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
        lines += input_stage(bit)
        lines += driver(f"{name}_p", net_p, f"{bit}_inv", up, down)
        lines += driver(f"{name}_n", net_n, f"{bit}_buf", up, down)
        lines += units(f"xc_{name}_p", "lsb_p", net_p, count)
        lines += units(f"xc_{name}_n", "lsb_n", net_n, count)
        lines.append("")

    return split(lines)


def wrap(head, words, width=96):
    rows = [head]
    for word in words:
        if len(rows[-1]) + len(word) + 1 > width:
            rows.append("+")
        rows[-1] += " " + word
    return "\n".join(rows)


def split(lines):
    """The gates stay schematic in dac_logic, the devices and caps are drawn in dac."""
    logic, drawn = [], []
    for line in lines:
        words = line.split()
        if words and words[-1] in LOGIC_CELLS:
            logic.append(words)
        else:
            drawn.append(line)

    def nets(entries):
        return [net for words in entries for net in words[1:-1]]

    drawn_nets = set(net for line in drawn if line and not line.startswith("*")
                     for net in line.split()[1:5])
    inputs = [f"b{bit}" for bit in range(9, -1, -1)] + ["d2", "d1", "d0", "en"]
    shared = list(dict.fromkeys(net for net in nets(logic) if net in drawn_nets))
    shared = [net for net in shared if net not in ("vref", "vdda", "vssa")]

    ports = ["top_p", "top_n"]
    ports += [f"bp{bit}" for bit, _, sampled, _, _ in MSB if sampled]
    ports += [f"bn{bit}" for bit, _, sampled, _, _ in MSB if sampled]
    ports += shared + ["phi_t", "phi_tb", "vref", "vdda", "vssa"]
    text = [wrap(".subckt dac_logic", inputs + shared + ["vref", "vdda", "vssa"])]
    text += ["* bit and enable buffers, and the nand and nor pre-drivers of each bottom-plate switch"]
    text += [" ".join(words) for words in logic]
    text += [".ends", "", wrap(".subckt dac", ports)]
    text += drawn
    while text[-1] == "":
        text.pop()
    text.append(".ends")
    return "\n".join(text)


def main():
    text = "\n".join([
        "* generated by cells/dac.py, edit that and run it again",
        "",
        gates(),
        "",
        dac(),
        "",
    ])
    Path(__file__).with_name("dac.spice").write_text(text)


if __name__ == "__main__":
    main()
