#!/usr/bin/env python3
"""Type out design/viogap_loop.sch."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from gen_core_array import Sheet  # noqa: E402

PORTS = ["vdd", "vss", "ib_loop", "vcore", "nodec", "c1", "c2"]
CC = sys.argv[1] if len(sys.argv) > 1 and not sys.argv[1].endswith(".sch") else "w=260e-6 l=260e-6"
s = Sheet()
for i, n in enumerate(PORTS):
    s.port(i, n)
s.text("typed out by design/gen_loop.py, do not edit by hand", -400, -1100)

def cmim(name, x, y, p, m, size):
    s.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim {size} m=1 spiceprefix=X}}")
    s.pins("cap", x, y, {"p": p, "m": m})

# bias from ib_loop
s.text("ib_loop diode, 2 uA, long L for matching", 0, -100)
s.mos("pmos", "MB0", 0, 0, "ib_loop", "ib_loop", "vdd", "vdd", "4u", "8u")
s.text("1 uA into the NMOS bias diode", 300, -100)
s.mos("pmos", "MB1", 300, 0, "vbn", "ib_loop", "vdd", "vdd", "2u", "8u")
s.mos("nmos", "MB2", 300, 300, "vbn", "vbn", "vss", "vss", "2u", "8u")
s.text("mirror cascode bias, 1 uA, VSG about 0.35 V above the mirror", 600, -100)
s.mos("pmos", "MB3", 600, 0, "vpc", "vpc", "vdd", "vdd", "1u", "13u")
s.mos("nmos", "MB4", 600, 300, "vpc", "vbn", "vss", "vss", "2u", "8u")
s.text("cascode gate stack, 1 uA: vcn = 2 VBE + VGS, vcf = 3 VBE + VGS", 900, -100)
s.mos("pmos", "MB5", 900, 0, "vcf", "ib_loop", "vdd", "vdd", "2u", "8u")
s.npn("QS1", 900, 300, "vcf", "vcf", "vcn")
s.mos("nmos", "MB6", 900, 600, "vcn", "vcn", "st2", "vss", "2u", "1u")
s.npn("QS2", 900, 900, "st2", "st2", "st1")
s.npn("QS3", 900, 1200, "st1", "st1", "vss")

# core mirror
s.text("wide-swing PMOS mirror, 5 uA a side, Vov near 0.45 V, 320 um2 a device because its flicker noise leads at vref", 1400, -100)
s.mos("pmos", "MM1", 1400, 0, "m1s", "m1", "vdd", "vdd", "20u", "16u")
s.mos("pmos", "MM2", 1700, 0, "m2s", "m1", "vdd", "vdd", "20u", "16u")
s.mos("pmos", "MK1", 1400, 300, "m1", "vpc", "m1s", "vdd", "10u", "2u")
s.mos("pmos", "MK2", 1700, 300, "nodec", "vpc", "m2s", "vdd", "10u", "2u")
s.text("collector cascodes hold Q1 and Q2 near 2 VBE", 1400, 550)
s.mos("nmos", "MC1", 1400, 700, "m1", "vcn", "c1", "vss", "10u", "1u")
s.mos("nmos", "MC2", 1700, 700, "nodec", "vcn", "c2", "vss", "10u", "1u")

# follower and driver
s.text("CC-CC follower, 1 uA and 2 uA", 2200, -100)
s.mos("nmos", "MF1C", 2200, 0, "vdd", "vcf", "f1c", "vss", "2u", "1u")
s.npn("QF1", 2200, 300, "f1c", "nodec", "f1e")
s.mos("nmos", "MF1S", 2200, 600, "f1e", "vbn", "vss", "vss", "2u", "8u")
s.mos("nmos", "MF2C", 2500, 0, "vdd", "vcn", "f2c", "vss", "4u", "1u")
s.npn("QF2", 2500, 300, "f2c", "f1e", "f2e")
s.mos("nmos", "MF2S", 2500, 600, "f2e", "vbn", "vss", "vss", "4u", "8u")
s.text("inverting driver, 5 uA at tt; the 10 uA pull-up still covers the divider at ff_hot (8.6 uA)", 2800, -100)
s.mos("pmos", "MPU", 2800, 0, "pu", "ib_loop", "vdd", "vdd", "20u", "8u")
s.mos("pmos", "MPUC", 2800, 300, "vcore", "vpc", "pu", "vdd", "20u", "1u")
s.mos("nmos", "MDC", 3100, 300, "vcore", "vcn", "dc", "vss", "4u", "1u")
s.npn("QD", 3100, 600, "dc", "f2e", "de")
s.rhigh("RD", 3100, 900, "de", "vss", "w=1e-6 l=12e-6")

# capacitors
s.text("dominant pole at nodec, 100 pF, because the buffer input gate on vcore puts a pole near 600 kHz", 3500, -100)
cmim("CC", 3500, 0, "nodec", "vss", CC)
s.text("filter capacitors on bias and cascode-gate nodes, outside the core loop", 3800, -100)
cmim("CF_vbp", 3800, 0, "vdd", "ib_loop", "w=36e-6 l=36e-6")
cmim("CF_vpc", 4100, 0, "vdd", "vpc", "w=36e-6 l=36e-6")
cmim("CF_vcn", 4400, 0, "vcn", "vss", "w=36e-6 l=36e-6")
cmim("CF_vcf", 4700, 0, "vcf", "vss", "w=26e-6 l=26e-6")
cmim("CF_vbn", 5000, 0, "vbn", "vss", "w=26e-6 l=26e-6")
s.text("wire loads", 3800, 400)
for k, net in enumerate(["nodec", "vcore", "m1", "c1", "c2"]):
    s.cpara(f"CW_{net}", 3800 + 200 * k, 500, net, "vss", "20f")
target = Path(sys.argv[-1]) if sys.argv[-1].endswith(".sch") else Path(__file__).with_name("viogap_loop.sch")
target.write_text("\n".join(s.lines) + "\n")
