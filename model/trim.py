#!/usr/bin/env python3
"""Run the production-trim bench on the viogap model and print its figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)$")
NOTE = re.compile(r"^(case [a-z0-9_]+: .*, ok|pass [0-9]+ of [a-z0-9_]+: R1 code [0-9]+, R0 code [0-9]+)$")
REQUIRED = ("tc_trimmed_ppm", "r1_code", "r0_code", "passes")
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")


class TrimError(Exception):
    pass


def run(command, log):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout)
    return result


def figures(text):
    """Figures of the bench output, in order; any line that is neither a figure nor a known note fails."""
    found = {}
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        match = FIGURE.match(line)
        if match:
            if match.group(1) in found:
                raise TrimError(f"figure {match.group(1)} printed twice")
            found[match.group(1)] = match.group(2)
        elif not NOTE.match(line):
            raise TrimError(f"unparsed line from the trim bench: {line}")
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise TrimError("missing figures: " + ", ".join(missing))
    return found


def trim(params, out, corner, model, bench):
    if not os.path.isfile(params):
        raise TrimError(f"no parameter file {params}")
    os.makedirs(out, exist_ok=True)

    # The bench includes viogap_params.svh from the run folder, whatever the file is called.
    included = os.path.join(out, "viogap_params.svh")
    if os.path.abspath(params) != os.path.abspath(included):
        shutil.copyfile(params, included)

    # COMPILE
    compiled = os.path.join(out, "trim.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-I", os.path.abspath(out), "-s", "trim_tb", "-o",
               os.path.abspath(compiled), os.path.abspath(bench), os.path.abspath(model)]
    result = run(command, os.path.join(out, "compile.log"))
    if result.returncode != 0:
        raise TrimError("compile failed:\n" + result.stdout)
    if result.stdout.strip():
        raise TrimError("compile warnings:\n" + result.stdout)

    # SIMULATE
    result = run(["vvp", "-n", os.path.abspath(compiled), f"+corner={corner}"], os.path.join(out, "trim.log"))
    if result.returncode != 0:
        raise TrimError(f"trim bench exited with {result.returncode}:\n" + result.stdout)
    return figures(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="fitted parameters of one corner (viogap_params.svh)")
    parser.add_argument("--out", help="run folder (default SIGNOFF_DIR/trim, else build/trim/CORNER)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), choices=CORNERS,
                        help="corner of the parameter file (default SIGNOFF_CORNER)")
    parser.add_argument("--model", default=os.path.join(ROOT, "model", "viogap.sv"))
    parser.add_argument("--bench", default=os.path.join(ROOT, "model", "trim_tb.sv"))
    args = parser.parse_args(argv)
    if not args.corner:
        parser.error("no corner: give --corner or set SIGNOFF_CORNER")
    out = args.out
    if not out:
        run_folder = os.environ.get("SIGNOFF_DIR")
        out = os.path.join(run_folder, "trim") if run_folder else os.path.join(ROOT, "build", "trim", args.corner)

    try:
        found = trim(args.params, out, args.corner, args.model, args.bench)
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
