#!/usr/bin/env python3
"""Type out design/viogap_core.sch: the npn array, compensation pair and resistor strings."""

import sys
from pathlib import Path

PIN_OFFSETS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "npn": {"c": (20, -30), "b": (-20, 0), "e": (20, 30), "bn": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30)},
    "cap": {"p": (0, -30), "m": (0, 30)},
}

SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "npn": "sg13g2_pr/npn13G2.sym",
    "rhigh": "sg13g2_pr/rhigh.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
}

PORTS = ["vdd", "vss", "vcore", "c1", "c2",
         "r1_a", "r1_b", "r1_c", "r1_d", "r1_e", "r0", "r0_a", "r0_b"]

UNIT = "w=4.5e-6 l=8.66e-6"     # ratio unit U, 2.7 kOhm
TRIM = "w=4.5e-6 l=1.6e-6"      # trim unit T, 527 Ohm
DIVIDER = "w=4.5e-6 l=38.9e-6"  # divider unit D, 12 kOhm

TILE_ROWS = 5
TILE_COLUMNS = 8
RING = ["nw", "n", "ne", "e", "se", "s", "sw", "w"]
LEAK_UNITS = 32


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, message, x, y):
        self.lines.append(f"T {{{message}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def port(self, index, net):
        kind = "iopin.sym"
        self.lines.append(f"C {{{kind}}} -400 {-1000 + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def pins(self, kind, x, y, nets):
        for pin, net in nets.items():
            dx, dy = PIN_OFFSETS[kind][pin]
            self.labels += 1
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{self.labels} lab={net}}}")

    def npn(self, name, x, y, c, b, e):
        # Self-heating is switched off through the instance format: its thermal node
        # returns NaN in cold operating points, and at these currents it is under 0.1 K.
        self.lines.append(f"C {{{SYMBOLS['npn']}}} {x} {y} 0 0 {{name={name} model=npn13G2 spiceprefix=X Nx=1 "
                          f"format=\"@spiceprefix@name @pinlist @model Nx=@Nx selft=0\"}}")
        self.pins("npn", x, y, {"c": c, "b": b, "e": e, "bn": "vss"})

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng=1):
        self.lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
                          f"model=sg13_hv_{kind} spiceprefix=X}}")
        self.pins(kind, x, y, {"d": d, "g": g, "s": s, "b": b})

    def rhigh(self, name, x, y, p, m, size):
        self.lines.append(f"C {{{SYMBOLS['rhigh']}}} {x} {y} 0 0 {{name={name} {size} model=rhigh "
                          f"body=vss spiceprefix=X b=0 m=1}}")
        self.pins("res", x, y, {"p": p, "m": m})

    def cpara(self, name, x, y, p, m, value):
        self.lines.append(f"C {{{SYMBOLS['cpara']}}} {x} {y} 0 0 {{name={name} model=cparasitic C={value} spiceprefix=X}}")
        self.pins("cap", x, y, {"p": p, "m": m})

    def chain(self, prefix, x, y, top, bottom, count, size, inner):
        nodes = [top] + [f"{inner}{k}" for k in range(1, count)] + [bottom]
        for k in range(count):
            self.rhigh(f"{prefix}{k}", x, y + 100 * k, nodes[k], nodes[k + 1], size)


def build():
    sheet = Sheet()
    for index, net in enumerate(PORTS):
        sheet.port(index, net)
    sheet.text("typed out by design/gen_core_array.py, do not edit by hand", -400, -1100)

    # PAIR ARRAY
    sheet.text("Q1 x40 and Q2 x320, listed tile by tile (tiles T0..T39 in 5 rows of 8, row major); "
               "each tile is 3x3 units with Q1 at the centre and Q2 around it in the order nw n ne e se s sw w", 0, -1100)
    q2 = 0
    for tile in range(TILE_ROWS * TILE_COLUMNS):
        x = 200 * (tile % TILE_COLUMNS) * 10
        y = 1000 * (tile // TILE_COLUMNS)
        sheet.npn(f"Q1_{tile}", x, y, "c1", "vb", "e")
        for slot, _ in enumerate(RING):
            sheet.npn(f"Q2_{q2}", x + 200 * (slot + 1), y, "c2", "vb", "e2")
            q2 += 1

    # RATIO RESISTORS
    base_x, base_y = 0, 6000
    sheet.text("R2, 4 units U for 5 uA a side at 27 C", base_x, base_y - 100)
    sheet.chain("R2_", base_x, base_y, "e2", "e", 4, UNIT, "r2_")
    sheet.text("R1 fixed part, 11 U and 4 T, sets zero TC at 1.200 V with the trim at code 16", base_x + 400, base_y - 100)
    sheet.chain("R1_", base_x + 400, base_y, "e", "r1f_11", 11, UNIT, "r1f_")
    sheet.chain("R1T_", base_x + 600, base_y, "r1f_11", "r1_a", 4, TRIM, "r1t_")

    # TRIM SEGMENTS
    sheet.text("R1 trim, binary in trim units T (LSB is two T in parallel, 0.26% of vcore)", base_x + 800, base_y - 100)
    sheet.chain("R1B4_", base_x + 800, base_y, "r1_a", "r1_b", 8, TRIM, "r1b4_")
    sheet.chain("R1B3_", base_x + 1000, base_y, "r1_b", "r1_c", 4, TRIM, "r1b3_")
    sheet.chain("R1B2_", base_x + 1200, base_y, "r1_c", "r1_d", 2, TRIM, "r1b2_")
    sheet.rhigh("R1B1_0", base_x + 1400, base_y, "r1_d", "r1_e", TRIM)
    sheet.rhigh("R1B0_0", base_x + 1600, base_y, "r1_e", "r0", TRIM)
    sheet.rhigh("R1B0_1", base_x + 1800, base_y, "r1_e", "r0", TRIM)
    sheet.text("R0, 4 T fixed plus binary 2 T and 4 T segments, 4.2 kOhm at code 2", base_x + 2000, base_y - 100)
    sheet.chain("R0B1_", base_x + 2000, base_y, "r0", "r0_a", 4, TRIM, "r0b1_")
    sheet.chain("R0B0_", base_x + 2200, base_y, "r0_a", "r0_b", 2, TRIM, "r0b0_")
    sheet.chain("R0F_", base_x + 2400, base_y, "r0_b", "vss", 4, TRIM, "r0f_")

    # VCORE DIVIDER
    sheet.text("divider, 3 D over 17 D, 5 uA from vcore", base_x + 2800, base_y - 100)
    sheet.chain("RT_", base_x + 2800, base_y, "vcore", "vb", 3, DIVIDER, "rt_")
    sheet.chain("RB_", base_x + 3000, base_y, "vb", "vss", 17, DIVIDER, "rb_")

    # CURVATURE COMPENSATION
    comp_x, comp_y = 4000, 6000
    sheet.text("Qleak, 32 units for 76 pA of base drive at 125 C, base and emitter tied", comp_x, comp_y - 1250)
    sheet.text("The collectors go to vcore, not vb, because each unit also leaks 85 pA to the substrate at 125 C "
               "and that current would shift vb through the divider.", comp_x, comp_y - 1200)
    for unit in range(LEAK_UNITS):
        sheet.npn(f"QL_{unit}", comp_x + 200 * (unit % 8), comp_y - 1000 + 250 * (unit // 8), "vcore", "leak", "leak")
    sheet.text("Qgain, emitter on vss; its collector sits a VGS below vb, so VCE stays near 0.5 V", comp_x, comp_y + 250)
    sheet.npn("QG", comp_x, comp_y + 400, "gain_c", "leak", "vss")
    sheet.mos("nmos", "MGC", comp_x + 300, comp_y + 400, "fold_p", "vb", "gain_c", "vss", "2u", "1u")
    sheet.text("fold of the Qgain current into a sink at r0, 1:1", comp_x, comp_y + 650)
    sheet.mos("pmos", "MFP1", comp_x + 600, comp_y + 400, "fold_p", "fold_p", "vdd", "vdd", "2u", "4u")
    sheet.mos("pmos", "MFP2", comp_x + 900, comp_y + 400, "fold_n", "fold_p", "vdd", "vdd", "2u", "4u")
    sheet.mos("nmos", "MFN1", comp_x + 1200, comp_y + 400, "fold_n", "fold_n", "vss", "vss", "2u", "4u")
    sheet.mos("nmos", "MFN2", comp_x + 1500, comp_y + 400, "r0", "fold_n", "vss", "vss", "2u", "4u")

    # WIRE LOADS
    sheet.text("estimated wire loads across the array", comp_x, comp_y + 900)
    for k, (net, value) in enumerate([("vb", "50f"), ("e", "30f"), ("e2", "30f"), ("c1", "30f"),
                                      ("c2", "30f"), ("vcore", "20f"), ("r0", "10f")]):
        sheet.cpara(f"CW_{net}", comp_x + 200 * k, comp_y + 1100, net, "vss", value)
    return "\n".join(sheet.lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("viogap_core.sch")
    target.write_text(build())
