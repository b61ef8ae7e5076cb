#!/usr/bin/env python3
"""Write cells/dac.spice, the split capacitor array with its drivers."""

from pathlib import Path

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=3 l=3"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"

# bit, units, sampled during track, pull-up width, pull-down width
MSB = [
    (9, 64, True, 4, 1),
    (8, 32, True, 2, 0.5),
    (7, 16, True, 1, 0.42),
    (6, 8, True, 0.42, 0.42),
    (5, 4, True, 0.42, 0.42),
    (4, 2, True, 0.42, 0.42),
    (3, 1, False, 0.42, 0.42),
]

# input, name, label, units, pull-up w and l, pull-down w and l
LSB = [
    ("b2", "b2", "bit 2", 32, (4, 0.35), (2, 0.15)),
    ("b1", "b1", "bit 1", 16, (2, 0.35), (1, 0.15)),
    ("b0", "b0", "bit 0", 8, (1, 0.35), (0.55, 0.15)),
    ("d2", "dither_half", "dither 1/2 lsb", 4, (0.42, 0.35), (0.42, 0.15)),
    ("d1", "dither_quarter", "dither 1/4 lsb", 2, (0.42, 0.35), (0.42, 0.15)),
    ("d0", "dither_eighth", "dither 1/8 lsb", 1, (0.42, 0.35), (0.42, 0.15)),
]

BOTTOM_PER_UNIT_FF = 1.0
BOTTOM_ROUTE_FF = 3.0


def number(value):
    return f"{value:g}"


def mos(name, drain, gate, source, body, model, w, l):
    junction = number(round(w * 0.29, 4))
    perimeter = number(round(2 * (w + 0.29), 4))
    return (f"{name} {drain} {gate} {source} {body} {model} w={number(w)} l={number(l)}"
            f" ad={junction} as={junction} pd={perimeter} ps={perimeter}")


def units(prefix, top, bottom, count):
    return [f"{prefix}_{k} {top} {bottom} {UNIT}" for k in range(1, count + 1)]


def bottom_load(net, count):
    value = number(round(BOTTOM_PER_UNIT_FF * count + BOTTOM_ROUTE_FF, 3))
    return f"cw{net} {net} vssa {value}f"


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
    return [
        f"xgate_up_{side}{bit} en_buf {level} up_{side}{bit} vdda vssa dac_nand2",
        f"xgate_down_{side}{bit} en_inv {level} down_{side}{bit} vdda vssa dac_nor2",
        mos(f"xup_{side}{bit}", net, f"up_{side}{bit}", "vref", "vdda", PFET_LVT, wp, 0.35),
        mos(f"xdown_{side}{bit}", net, f"down_{side}{bit}", "vssa", "vssa", NFET, wn, 0.15),
    ]


def driver(name, net, gate, up, down):
    return [
        mos(f"xup_{name}", net, gate, "vref", "vdda", PFET_LVT, *up),
        mos(f"xdown_{name}", net, gate, "vssa", "vssa", NFET, *down),
    ]


def dac():
    ports = ["top_p", "top_n"]
    ports += [f"bp{bit}" for bit, _, sampled, _, _ in MSB if sampled]
    ports += [f"bn{bit}" for bit, _, sampled, _, _ in MSB if sampled]
    ports += [f"b{bit}" for bit in range(9, -1, -1)]
    ports += ["d2", "d1", "d0", "phi_t", "phi_tb", "en", "vref", "vdda", "vssa"]
    lines = [".subckt dac " + " ".join(ports), ""]

    lines += ["* enable", "xinv_en en en_inv vdda vssa dac_inv",
              "xbuf_en en_inv en_buf vdda vssa dac_inv", ""]

    lines += [
        "* top plate and lsb node reset",
        "* top: hvt, because a top plate reaches 1.5 V in conversion while the gate sits at vdda,",
        "* 1.62 V at least. a standard device there leaks 1.4 nA at ff, 125 C and 1.62 V, and the",
        "* hold drifts 0.5 mV/us. 4 um gives about 15 kohm on 2.6 pF at ss_cold.",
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
        "* gates therefore sit at vdda. widths follow the plate count down to minimum, for b9 settling",
        "* in about 25 ns at ss_cold.",
        "* each bottom net carries plate to substrate and array wiring of 1 fF a unit, with 3 fF of route",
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
        lines.append(bottom_load(f"bp{bit}", count))
        lines.append(bottom_load(f"bn{bit}", count))
        lines += units(f"xc_p{bit}", "top_p", f"bp{bit}", count)
        lines += units(f"xc_n{bit}", "top_n", f"bn{bit}", count)
        lines.append("")

    lines += [
        "* bridge, 1 + cp/63 units on a 3.025 um plate",
        "* cp = 1.0 unit on lsb_x: 19.3 fF of wiring and plate edges and 0.5 fF of reset switch",
        "xbridge_p lsb_p top_p sky130_fd_pr__cap_mim_m3_1 w=3.025 l=3.025",
        "xbridge_n lsb_n top_n sky130_fd_pr__cap_mim_m3_1 w=3.025 l=3.025",
        "cwlsb_p lsb_p vssa 19.3f",
        "cwlsb_n lsb_n vssa 19.3f",
        "",
        "* lsb-section drivers",
        "* the holding pull-downs of bits 2 to 0 are wider than settling needs. a small bit",
        "* falling fast drags the other plates with it, and weaker holders let lsb_p dip about",
        "* 50 mV below vssa for a nanosecond.",
        "",
    ]

    for bit, name, label, count, up, down in LSB:
        net_p, net_n = (f"bp{bit[1]}", f"bn{bit[1]}") if bit.startswith("b") else (f"{name}_p", f"{name}_n")
        lines.append(f"* {label}, {count} unit{'s' if count > 1 else ''}")
        lines += input_stage(bit)
        lines += driver(f"{name}_p", net_p, f"{bit}_inv", up, down)
        lines += driver(f"{name}_n", net_n, f"{bit}_buf", up, down)
        lines.append(bottom_load(net_p, count))
        lines.append(bottom_load(net_n, count))
        lines += units(f"xc_{name}_p", "lsb_p", net_p, count)
        lines += units(f"xc_{name}_n", "lsb_n", net_n, count)
        lines.append("")

    lines += [
        "* top plate straps and route to the comparator, with the bridge bottom plate",
        "cwtop_p top_p vssa 40f",
        "cwtop_n top_n vssa 40f",
        ".ends",
    ]
    return "\n".join(lines)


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
