#!/usr/bin/env python3
"""Mean, sigma and extremes of one figure over the mismatch samples of a run."""

import math
import re
import sys
from pathlib import Path


def read_figure(path, name):
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)$")
    values = []
    for line in Path(path).read_text().splitlines():
        found = pattern.match(line.strip())
        if found:
            values.append(float(found.group(1)))
    if len(values) != 1 or not math.isfinite(values[0]):
        raise ValueError(f"{path}: expected one finite {name}, found {values}")
    return values[0]


def spread(values):
    if len(values) < 2:
        raise ValueError("at least two samples are needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: spread.py FIGURE POST_LOG...")
    name, paths = argv[1], argv[2:]
    try:
        values = [read_figure(path, name) for path in paths]
        mean, sigma, low, high = spread(values)
    except (OSError, ValueError) as error:
        sys.exit(f"spread: {error}")
    print(f"{name} over {len(values)} samples: mean {mean:.4f}, sigma {sigma:.4f}, min {low:.4f}, max {high:.4f}")


if __name__ == "__main__":
    main(sys.argv)
