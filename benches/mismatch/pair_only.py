#!/usr/bin/env python3
"""Copy the cell netlists with mismatch switched off on every kit device but the Q1 and Q2 units."""

import re
import sys
from pathlib import Path

KIT_DEVICES = {"npn13G2", "sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "rsil", "cap_cmim"}
PAIR = re.compile(r"^XQ[12]_\d+$", re.IGNORECASE)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def model_of(tokens):
    names = [token for token in tokens[1:] if "=" not in token]
    return names[-1] if names else None


def pair_only(text):
    out, kept, frozen = [], 0, 0
    for line in logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx" and model_of(tokens) in KIT_DEVICES:
            if PAIR.match(tokens[0]):
                kept += 1
            else:
                line += " mm_ok=0"
                frozen += 1
        out.append(line)
    return "\n".join(out) + "\n", kept, frozen


def main(source, target):
    source, target = Path(source), Path(target)
    netlists = sorted(source.glob("*.spice"))
    if not netlists:
        sys.exit(f"pair_only: no netlists in {source}")
    target.mkdir(parents=True, exist_ok=True)
    total = 0
    for netlist in netlists:
        text, kept, frozen = pair_only(netlist.read_text())
        (target / netlist.name).write_text(text)
        total += kept
        print(f"{netlist.name}: {kept} pair units keep mismatch, {frozen} devices frozen")
    if total != 360:
        sys.exit(f"pair_only: {total} pair units found, 360 expected")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: pair_only.py SOURCE_FOLDER TARGET_FOLDER")
    main(*sys.argv[1:])
