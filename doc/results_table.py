#!/usr/bin/env python3
"""Markdown table of a sign-off run's figures: each row's worst value at each corner."""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot"]


def rows(config):
    """Spec rows of a configuration and the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    found = []
    if "include" in data:
        found += rows(Path(config).parent.parent / data["include"])
    return found + data.get("spec", [])


def worst(values, row):
    """The value nearest its limit: the largest for a max, the smallest for a min, either for both."""
    if not values:
        return None
    if "max" in row and "min" in row:
        return max(values, key=lambda value: max(value - row["max"], row["min"] - value))
    if "min" in row:
        return min(values)
    return max(values)


def drawn(config):
    """Cells that the configuration simulates from their layout."""
    data = tomllib.loads(Path(config).read_text())
    return [cell["name"] for cell in data.get("cell", []) if "layout" in cell]


def table(config, values_csv):
    measured, netlists = {}, {}
    with open(values_csv) as handle:
        for record in csv.DictReader(handle):
            corner = re.split(r"[ ,]", record["where"])[0]
            measured.setdefault((record["row"], corner), []).append(float(record["value"]))
            netlists.setdefault(record["row"], set()).add(record["netlist"])
    extracted = drawn(config)
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Bench | Netlist |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows(config):
        limit = " to ".join(str(row[key]) for key in ("min", "max") if key in row)
        limit = ("at least " if list(row).count("min") and "max" not in row else
                 "at most " if "max" in row and "min" not in row else "") + limit
        cells = []
        for corner in CORNERS:
            value = worst(measured.get((row["name"], corner), []), row)
            allowed = row.get("corners", CORNERS)
            cells.append("" if corner not in allowed else "not run" if value is None else f"{value:.4g}")
        stretch = " (stretch)" if row.get("stretch") else ""
        bench = row.get("figure", "").split(".")[0]
        netlist = ", ".join(sorted(netlists.get(row["name"], [])))
        # A command bench reports "configured": its netlist is the same, with the drawn cells extracted.
        if netlist in ("schematic", "configured") and extracted:
            netlist = f"{', '.join(extracted)} extracted, other blocks schematic"
        if bench == "model" and netlist:
            netlist = f"model, fitted on {netlist}"
        lines.append(f"| {row['name']}{stretch} | {limit} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {bench} | {netlist} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py CONFIG VALUES_CSV")
    print(table(sys.argv[1], sys.argv[2]))
