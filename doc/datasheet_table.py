#!/usr/bin/env python3
"""Electrical characteristics of the datasheet, typed out from one sign-off run."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
from results_table import CORNERS, drawn, rows, worst  # noqa: E402

MODEL_FIGURES = ("model.",)  # fitted and run on the model, so the model is their source


class TableError(Exception):
    pass


# RUN FILES

def read_values(path):
    """Figures of a run by row and corner, and the netlists each row ran on."""
    if not os.path.isfile(path):
        raise TableError(f"missing values file {path}")
    measured, netlists = {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values file")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value is not finite")
            corner = re.split(r"[ ,]", record["where"] or "")[0]
            if corner not in CORNERS:
                raise TableError(f"{path}:{number}: unknown corner {corner!r}")
            measured.setdefault((record["row"], corner), []).append(value)
            netlists.setdefault(record["row"], set()).add(record["netlist"])
    if not measured:
        raise TableError(f"{path}: no figures")
    return measured, netlists


def read_statuses(path):
    """Each row's verdict in a run's report: pass, fail or pending, and met or missed for stretch rows."""
    if not os.path.isfile(path):
        raise TableError(f"missing report {path}")
    try:
        report = json.load(open(path))
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
    except (ValueError, KeyError, TypeError):
        raise TableError(f"{path}: not a sign-off report") from None
    statuses = {}
    for item in items:
        statuses[item["name"]] = "pending" if item.get("pending") and item["status"] != "pass" else item["status"]
    for note in notes:
        found = re.match(r"stretch row (\w+), (met|missed|not measured)", note)
        if found:
            statuses[found.group(1)] = {"met": "pass", "missed": "fail"}.get(found.group(2), "not run")
    return statuses


# TABLE

def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def number(value):
    return "" if value is None else f"{value:.4g}"


def status_text(status, values):
    if status == "error":
        return "run failed"
    if not values or status == "not run":
        return "not run"
    return {"pass": "met", "pending": "unmet, pending"}.get(status, "unmet")


def entry(row, measured, netlists, statuses, drawn_cells, run):
    allowed = row.get("corners", CORNERS)
    values = [value for corner in allowed for value in measured.get((row["name"], corner), [])]
    typical = worst(measured.get((row["name"], "tt"), []), row) if "tt" in allowed else None
    netlist = ", ".join(sorted(netlists.get(row["name"], [])))
    if netlist in ("schematic", "configured") and drawn_cells:
        netlist = "extracted core"
    if row.get("figure", "").startswith(MODEL_FIGURES) and netlist:
        netlist = f"model fitted on the {netlist}"
    source = f"{netlist}, {run}" if netlist else run
    return [row["name"] + (" (stretch)" if row.get("stretch") else ""), row.get("about", ""),
            number(min(values) if values else None), number(typical), number(max(values) if values else None),
            limit_text(row), row.get("unit", ""), source, status_text(statuses.get(row["name"], "not run"), values)]


def table(config, values_csv, report_json, run, title, only=None):
    measured, netlists = read_values(values_csv)
    statuses = read_statuses(report_json)
    drawn_cells = drawn(config)
    header = ["Row", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Source", "Status"]
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 14 30 7 7 7 10 7 10 8", ""]
    for cells in [header] + [entry(row, measured, netlists, statuses, drawn_cells, run) for row in rows(config)
                             if only is None or row["name"] in only]:
        lines.append("   * - " + (cells[0] or "..").replace("*", r"\*"))
        lines += ["     - " + (cell.replace("*", r"\*") if cell else "..") for cell in cells[1:]]
    return "\n".join(lines)


def locked_rows(config):
    """Names of the rows that come from the included specification file."""
    data = tomllib.load(open(config, "rb"))
    if "include" not in data:
        return []
    root = os.path.dirname(os.path.dirname(os.path.abspath(config)))
    return [row["name"] for row in rows(os.path.join(root, data["include"]))]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=os.path.join(ROOT, "signoff", "viogap.toml"))
    parser.add_argument("--run", required=True, help="folder of the sign-off run (build/signoff/viogap)")
    parser.add_argument("--name", required=True, help="how the datasheet names the run, such as its commit")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    values = os.path.join(args.run, "spec", "values.csv")
    report = os.path.join(args.run, "report.json")
    try:
        locked = locked_rows(args.config)
        own = [row["name"] for row in rows(args.config) if row["name"] not in locked]
        text = "\n\n".join([
            f".. Generated by doc/datasheet_table.py from the sign-off run of {args.name}; do not edit.",
            table(args.config, values, report, args.name, "Specification rows", locked),
            table(args.config, values, report, args.name, "Design rows", own)])
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
