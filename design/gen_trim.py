#!/usr/bin/env python3
"""Type out design/viogap_trim.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from gen_core_array import SYMBOLS, Sheet  # noqa: E402

PORTS = ["vdd", "vss", "ib_trim", "trim_r1_4", "trim_r1_3", "trim_r1_2", "trim_r1_1", "trim_r1_0", "trim_r0_1", "trim_r0_0",
         "r1_a", "r1_b", "r1_c", "r1_d", "r1_e", "r1_f", "r1_g", "r0", "r0_a", "r0_b"]
# pin, top node, bottom node, switch width, fingers, pull (up or down)
BITS = [
    ("trim_r1_4", "r1_a", "r1_b", "242u", 11, "up"),
    ("trim_r1_3", "r1_b", "r1_c", "484u", 22, "down"),
    ("trim_r1_2", "r1_c", "r1_d", "968u", 44, "down"),
    ("trim_r1_1", "r1_d", "r1_e", "1936u", 88, "down"),
    ("trim_r1_0", "r1_e", "r1_f", "3872u", 176, "down"),
    ("trim_r0_1", "r0", "r0_a", "132u", 6, "up"),
    ("trim_r0_0", "r0_a", "r0_b", "264u", 12, "down"),
]
# R0 pin, matched R1 segment (top, bottom), switch width, fingers; shorted while the R0 bit is 1
MATCHED = [
    ("trim_r0_1", "r1_f", "r1_g", "198u", 9),
    ("trim_r0_0", "r1_g", "r0", "396u", 18),
]
INVERTER_P = ("1u", "10u")     # keeps up with the rail at power-up, near threshold with a pin at vdd/2
INVERTER_N = ("0.45u", "40u")  # weak, so a pin at mid-rail draws nA from the rail
RAIL_CAP = "w=26e-6 l=26e-6"


class TrimSheet(Sheet):
    def cmim(self, name, x, y, p, m, size):
        self.lines.append(f"C {{{SYMBOLS['cmim']}}} {x} {y} 0 0 {{name={name} model=cap_cmim {size} m=1 spiceprefix=X}}")
        self.pins("cap", x, y, {"p": p, "m": m})


s = TrimSheet()
for i, n in enumerate(PORTS):
    s.port(i, n)
s.text("typed out by design/gen_trim.py, do not edit by hand", -400, -1100)
s.text("switch widths hold Ron under 1% of the shorted segment at ff_hot (rhigh bcs at 125 C is 0.6 times typical, gate on the 2.0 V rail with its source at 0.55 V), 22 um fingers", 0, -200)
s.text("pulls draw 0.29 uA (down) and 0.21 uA (up) when driven against at tt, 3.3 V and 27 C, and up to 0.51 uA "
       "at ff, 3.6 V and -40 C", 0, -170)
s.text("GATE RAIL", -400, -600)
s.text("the inverters run from ib_trim, 2 uA from the bias into a PMOS and an NMOS diode, so the switch gates "
       "do not follow vdd ripple", -400, -570)
s.text("3u/5u diodes put the rail at 2.0 to 2.1 V at every corner, which leaves the bias PMOS 0.57 V at 3.0 V and 125 C", -400, -540)
s.mos("pmos", "MRP", -400, -450, "rail_mid", "rail_mid", "ib_trim", "ib_trim", "3u", "5u")
s.mos("nmos", "MRN", -400, -300, "rail_mid", "rail_mid", "vss", "vss", "3u", "5u")
s.text("1 pF beside about 8 pF of switch gates holds the rail against pin edges, more would hold back the switches at power-up", -200, -520)
s.cmim("CRAIL", -200, -400, "ib_trim", "vss", RAIL_CAP)
s.cpara("CW_ib_trim", -100, -400, "ib_trim", "vss", "30f")
for k, (pin, top, bottom, width, fingers, pull) in enumerate(BITS):
    x = 0
    y = 400 * k
    name = pin.replace("trim_", "")
    gate = f"on_{name}"
    s.mos("pmos", f"MIP_{name}", x, y, gate, pin, "ib_trim", "ib_trim", *INVERTER_P)
    s.mos("nmos", f"MIN_{name}", x + 200, y, gate, pin, "vss", "vss", *INVERTER_N)
    s.mos("nmos", f"MSW_{name}", x + 400, y, top, gate, bottom, "vss", width, "0.45u", fingers)
    if pull == "up":
        nodes = ["vdd", f"pu_{name}", pin]
        for j in range(2):
            s.mos("pmos", f"MPU_{name}_{j}", x + 700 + 200 * j, y, nodes[j + 1], "vss", nodes[j], "vdd", "0.45u", "100u")
    else:
        nodes = [pin] + [f"pd_{name}_{j}" for j in range(1, 5)] + ["vss"]
        for j in range(5):
            s.mos("nmos", f"MPD_{name}_{j}", x + 700 + 200 * j, y, nodes[j], "vdd", nodes[j + 1], "vss", "0.45u", "100u")
for k, (pin, top, bottom, width, fingers) in enumerate(MATCHED):
    x = 0
    y = 400 * (len(BITS) + k)
    name = pin.replace("trim_", "")
    gate = f"off_{name}"
    s.mos("pmos", f"MMP_{name}", x, y, gate, f"on_{name}", "ib_trim", "ib_trim", *INVERTER_P)
    s.mos("nmos", f"MMN_{name}", x + 200, y, gate, f"on_{name}", "vss", "vss", *INVERTER_N)
    s.mos("nmos", f"MSWM_{name}", x + 400, y, top, gate, bottom, "vss", width, "0.45u", fingers)
s.text("matched R1 switches: a second inverter drives them the other way from the R0 switch of the same bit, "
       "and the sources sit up to 0.6 V above vss, so they are 1.5 times wider for the same Ron share", 0, 400 * len(BITS) - 100)
s.text("pin wires to the pad ring", 2000, -200)
for k, (pin, *_rest) in enumerate(BITS):
    s.cpara(f"CW_{pin}", 2000 + 150 * k, 0, pin, "vss", "20f")
target = Path(sys.argv[-1]) if sys.argv[-1].endswith(".sch") else Path(__file__).with_name("viogap_trim.sch")
target.write_text("\n".join(s.lines) + "\n")
