#!/usr/bin/env python3
"""Type out the regular part of design/viogap_core.sch: the npn array, Qleak units and resistor strings.

Everything below the HAND-WRITTEN marker in the committed sheet (Qgain, its fold and the leak clamp) is
copied through unchanged."""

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
         "r1_a", "r1_b", "r1_c", "r1_d", "r1_e", "r1_f", "r1_g", "r0", "r0_a", "r0_b"]

UNIT = "w=4.5e-6 l=8.66e-6"     # ratio unit U, 2.7 kOhm
TRIM = "w=4.5e-6 l=1.135e-6"    # trim unit T, 385 Ohm
DIVIDER = "w=4.5e-6 l=38.9e-6"  # divider unit D, 12 kOhm
DIVIDER_TOP = "w=4.5e-6 l=38.02e-6"  # 0.977 D

TILE_ROWS = 5
TILE_COLUMNS = 8
RING = ["nw", "n", "ne", "e", "se", "s", "sw", "w"]
LEAK_UNITS = 96
LEAK_COLUMNS = 8
MARKER = "T {HAND-WRITTEN BELOW, the generator keeps this part as it stands}"
CLAMP_START = "T {LEAK CLAMP}"
CLAMP_END = "T {END OF LEAK CLAMP}"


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

    def npn(self, name, x, y, c, b, e, nx=1):
        # Self-heating is switched off through the instance format: its thermal node
        # returns NaN in cold operating points, and at these currents it is under 0.1 K.
        self.lines.append(f"C {{{SYMBOLS['npn']}}} {x} {y} 0 0 {{name={name} model=npn13G2 spiceprefix=X Nx={nx} "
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
    sheet.text("typed out by design/gen_core_array.py except the leak clamp and the part below the marker", -400, -1100)
    head = len(sheet.lines)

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
    sheet.text("R2, two strings of 8 U in parallel (4 U) for 5 uA a side at 27 C; "
               "16 units halve the flicker of four at the same value", base_x, base_y - 100)
    sheet.chain("R2A_", base_x, base_y, "e2", "e", 8, UNIT, "r2a_")
    sheet.chain("R2B_", base_x + 200, base_y, "e2", "e", 8, UNIT, "r2b_")
    sheet.text("R1 fixed part, 3 U and 6 T, puts the flattest output at tt on R1 code 16 with R0 at code 2",
               base_x + 400, base_y - 100)
    sheet.chain("R1_", base_x + 400, base_y, "e", "r1f_3", 3, UNIT, "r1f_")
    sheet.chain("R1T_", base_x + 600, base_y, "r1f_3", "r1_a", 6, TRIM, "r1t_")

    # TRIM SEGMENTS
    sheet.text("R1 trim, binary in trim units T (LSB is two T in parallel, 0.191% of vcore, the least step whose 16 codes below nominal cover 3 sigma of mismatch and the highest crossing)", base_x + 800, base_y - 100)
    sheet.chain("R1B4_", base_x + 800, base_y, "r1_a", "r1_b", 8, TRIM, "r1b4_")
    sheet.chain("R1B3_", base_x + 1000, base_y, "r1_b", "r1_c", 4, TRIM, "r1b3_")
    sheet.chain("R1B2_", base_x + 1200, base_y, "r1_c", "r1_d", 2, TRIM, "r1b2_")
    sheet.rhigh("R1B1_0", base_x + 1400, base_y, "r1_d", "r1_e", TRIM)
    sheet.rhigh("R1B0_0", base_x + 1600, base_y, "r1_e", "r1_f", TRIM)
    sheet.rhigh("R1B0_1", base_x + 1800, base_y, "r1_e", "r1_f", TRIM)
    sheet.text("R1 segments matched to the R0 bits and switched the other way, so R0 + R1 stays constant",
               base_x + 2000, base_y - 150)
    sheet.chain("R1M1_", base_x + 2000, base_y, "r1_f", "r1_g", 4, UNIT, "r1m1_")
    sheet.chain("R1M0_", base_x + 2200, base_y, "r1_g", "r0", 2, UNIT, "r1m0_")
    sheet.text("R0, 4 U fixed plus binary 2 U and 4 U segments, 21.6 kOhm at code 2; code 0 leaves 4 VT on r0 at 125 C",
               base_x + 2400, base_y - 100)
    sheet.chain("R0B1_", base_x + 2400, base_y, "r0", "r0_a", 4, UNIT, "r0b1_")
    sheet.chain("R0B0_", base_x + 2600, base_y, "r0_a", "r0_b", 2, UNIT, "r0b0_")
    sheet.chain("R0F_", base_x + 2800, base_y, "r0_b", "vss", 4, UNIT, "r0f_")

    # VCORE DIVIDER
    sheet.text("divider, 3 units of 0.977 D over 17 D, 5 uA from vcore; the short top units put the flattest "
               "output on 1.200 V at tt, and vb and the clamp taps on RB stay as they were", base_x + 3200, base_y - 100)
    sheet.chain("RT_", base_x + 3200, base_y, "vcore", "vb", 3, DIVIDER_TOP, "rt_")
    sheet.chain("RB_", base_x + 3400, base_y, "vb", "vss", 17, DIVIDER, "rb_")

    # QLEAK UNITS
    comp_x, comp_y = 4000, 6000
    sheet.text(f"Qleak, {LEAK_UNITS} npn13G2 Nx=10, base and emitter tied: 2.3 nA of collector-base leakage "
               "at 125 C into the base of Qgain, enough that its shot noise stays small beside Icomp", comp_x, comp_y - 1250)
    sheet.text("The collectors go to vcore, not vb, because each unit also leaks 0.46 nA to the substrate at 125 C "
               "and that current would shift vb through the divider.", comp_x, comp_y - 1200)
    for unit in range(LEAK_UNITS):
        sheet.npn(f"QL_{unit}", comp_x + 200 * (unit % LEAK_COLUMNS), comp_y - 1000 + 250 * (unit // LEAK_COLUMNS),
                  "vcore", "leak", "leak", nx=10)

    return sheet.lines[:head], sheet.lines[head:]


def hand_written(committed):
    """The leak clamp block and the part from the marker on, as committed."""
    lines = committed.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(CLAMP_START)]
    ends = [index for index, line in enumerate(lines) if line.startswith(CLAMP_END)]
    tails = [index for index, line in enumerate(lines) if line.startswith(MARKER)]
    if len(starts) != 1 or len(ends) != 1 or len(tails) != 1 or not starts[0] < ends[0] < tails[0]:
        raise SystemExit(f"{committed}: hand-written parts not found")
    return lines[starts[0]:ends[0] + 1], lines[tails[0]:]


if __name__ == "__main__":
    committed = Path(__file__).with_name("viogap_core.sch")
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else committed
    head, body = build()
    clamp, tail = hand_written(committed)
    # The clamp is listed ahead of the pair array: with it at the end the ss_cold
    # operating point of the whole circuit failed to converge.
    target.write_text("\n".join(head + clamp + body + tail) + "\n")
