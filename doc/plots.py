#!/usr/bin/env python3
"""Datasheet plots from the runs that make datasheet leaves in its run folder."""

import argparse
import glob
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from measure import MeasureError, check_span, check_waveform, merge_sweeps, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
MAX_BYTES = 300_000


# RUN FOLDERS

def same_setting(written, wanted):
    try:
        return float(written) == float(wanted)
    except ValueError:
        return written == str(wanted)


def run_folder(run, bench, corner, **settings):
    """The one folder of a signoff sim run that holds bench at corner with these settings."""
    place = os.path.join(run, "spec", bench)
    if not os.path.isdir(place):
        raise MeasureError(f"no runs of {bench} in {run}")
    found = []
    for name in sorted(os.listdir(place)):
        if not name.startswith(corner) or not os.path.isdir(os.path.join(place, name)):
            continue
        rest = name[len(corner):]
        pairs = re.findall(r"_([a-z0-9]+)_([^_]+)", rest)
        if "".join(f"_{key}_{value}" for key, value in pairs) != rest:
            continue
        written = dict(pairs)
        if all(key in written and same_setting(written[key], value) for key, value in settings.items()):
            found.append(os.path.join(place, name))
    if len(found) != 1:
        raise MeasureError(f"{len(found)} runs of {bench} at {corner} {settings} in {run}")
    return found[0]


# DATA READERS

def temperature_curve(folder, prefix):
    """vref against temperature from the cold and hot sweeps of the compensation bench."""
    sweeps = [read_table(os.path.join(folder, f"{prefix}_{end}.dat"), 2) for end in ("cold", "hot")]
    temperatures, values = merge_sweeps(sweeps)
    check_span(temperatures, -40.0, 125.0)
    return temperatures, values


def spectrum_span(frequencies, low, high):
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequency is not rising")
    if frequencies[0] > low * 1.001 or frequencies[-1] < high * 0.999:
        raise MeasureError(f"spectrum spans {frequencies[0]:g} to {frequencies[-1]:g} Hz, not {low:g} to {high:g} Hz")


def rejection_curve(path, low=10.0, high=1e7):
    """Supply rejection in dB at vref against frequency, from a supply AC source of 1 V."""
    frequencies, real, imaginary, _, _ = read_table(path, 5)
    spectrum_span(frequencies, low, high)
    rejection = []
    for re_part, im_part in zip(real, imaginary):
        magnitude = math.hypot(re_part, im_part)
        if magnitude <= 0:
            raise MeasureError(f"{path}: no response to the supply signal")
        rejection.append(-20 * math.log10(magnitude))
    return frequencies, rejection


def noise_curve(path, low=10.0, high=1e6):
    """Output noise density in nV/rtHz against frequency."""
    frequencies, density = read_table(path, 2)
    spectrum_span(frequencies, low, high)
    if min(density) <= 0:
        raise MeasureError(f"{path}: noise density must be positive")
    return frequencies, [value * 1e9 for value in density]


def waveform(path):
    times, values = read_table(path, 2)
    check_waveform(times, values)
    return times, values


def code_curve(path, count):
    """Output against trim code; the codes must run 0 to count - 1."""
    codes, values = read_table(path, 2)
    if [round(code) for code in codes] != list(range(count)) or any(abs(c - round(c)) > 1e-9 for c in codes):
        raise MeasureError(f"{path}: codes are not 0 to {count - 1}")
    return list(range(count)), values


def sample_outputs(paths, name="vout_mv"):
    """One figure from each mismatch sample's post log."""
    if not paths:
        raise MeasureError("no mismatch samples")
    values = []
    for path in paths:
        if not os.path.isfile(path):
            raise MeasureError(f"missing post log {path}")
        found = re.findall(rf"^{name} = (\S+)\s*$", open(path).read(), re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} lines of {name}")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        values.append(value)
    return values


def mean_sigma(values):
    if len(values) < 2:
        raise MeasureError("a sigma needs at least two samples")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def commit():
    """Short hash of the checkout, marked when benches, design or signoff differ from it."""
    head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise MeasureError("the plots must name a commit")
    changed = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "benches", "design", "signoff",
                              "Makefile"], capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with local changes" if changed else "")


# PLOTS
# A curve that cannot be read is marked in its picture, the rest are drawn, and the script then fails.

class Missing:
    def __init__(self):
        self.errors = []

    def read(self, label, reader, *args, **settings):
        try:
            return reader(*args, **settings)
        except MeasureError as error:
            self.errors.append(f"{label}: {error}")
            return None


def figure(rows=1, columns=1, width=6.4, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    shape, axes = pyplot.subplots(rows, columns, figsize=(width, height), squeeze=False)
    return pyplot, shape, axes


def save(pyplot, shape, path, source, missing):
    shape.text(0.01, 0.005, source, fontsize=6, color="0.35", ha="left", va="bottom")
    shape.tight_layout(rect=(0, 0.03, 1, 1))
    shape.savefig(path, dpi=100)
    pyplot.close(shape)
    if os.path.getsize(path) > MAX_BYTES:
        raise MeasureError(f"{path} is over {MAX_BYTES} bytes")
    if missing.errors:
        raise MeasureError("; ".join(missing.errors))


def mark_failed(axis, label):
    axis.plot([], [], " ", label=f"{label}: run failed")


def plot_temperature(run, out, source):
    missing = Missing()
    pyplot, shape, axes = figure(1, 3, width=9.0, height=3.4)
    for axis, corner in zip(axes[0], CORNERS):
        folder = missing.read(corner, run_folder, run, "compensation", corner)
        for prefix, style, label in (("on", "-", "with Icomp"), ("off", "--", "without Icomp")):
            curve = folder and missing.read(f"{corner} {label}", temperature_curve, folder, prefix)
            if curve:
                axis.plot(curve[0], [1e3 * (value - 1.2) for value in curve[1]], style, color=COLOURS[corner],
                          label=label)
        if not folder or not axis.lines:
            axis.text(0.5, 0.5, "run failed", transform=axis.transAxes, ha="center", color="0.35")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.set_xlim(-45, 130)
        axis.grid(alpha=0.3)
        if axis.lines:
            axis.legend(fontsize=7)
    axes[0][0].set_ylabel("vref - 1.2 V (mV)")
    save(pyplot, shape, out, source, missing)


def plot_spectra(run, out, source, bench, file_name, reader, ylabel, logarithmic):
    missing = Missing()
    pyplot, shape, axes = figure()
    axis = axes[0][0]
    for corner in CORNERS:
        for rng, style in ((0, "--"), (1, "-")):
            label = f"{corner}, {1.2 * (1 + rng):.1f} V"
            folder = missing.read(label, run_folder, run, bench, corner, range=rng)
            curve = folder and missing.read(label, reader, os.path.join(folder, file_name))
            if curve:
                axis.plot(curve[0], curve[1], style, color=COLOURS[corner], label=label)
            else:
                mark_failed(axis, label)
    axis.set_xscale("log")
    if logarithmic:
        axis.set_yscale("log")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    save(pyplot, shape, out, source, missing)


def plot_rejection(run, out, source):
    plot_spectra(run, out, source, "psrr", "psrr_sweep.dat", rejection_curve, "PSRR at vref (dB)", False)


def plot_noise(run, out, source):
    plot_spectra(run, out, source, "noise", "noise_sweep.dat", noise_curve, "noise at vref (nV/rtHz)", True)


def plot_startup(run, out, source):
    missing = Missing()
    pyplot, shape, axes = figure(1, 2, width=9.0, height=3.4)
    for axis, rng in zip(axes[0], (0, 1)):
        for corner in CORNERS:
            folder = missing.read(f"{corner} range {rng}", run_folder, run, "startup", corner, range=rng)
            curve = folder and missing.read(f"{corner} range {rng}", waveform, os.path.join(folder, "wave.dat"))
            if curve:
                axis.plot([1e6 * time for time in curve[0]], curve[1], color=COLOURS[corner], label=corner)
            else:
                mark_failed(axis, corner)
        axis.set_title(f"{1.2 * (1 + rng):.1f} V range", fontsize=9)
        axis.set_xlim(0, 150)
        axis.set_xlabel("time from ramp start (us)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    axes[0][0].set_ylabel("vref (V)")
    save(pyplot, shape, out, source, missing)


def plot_range_step(run, out, source):
    missing = Missing()
    pyplot, shape, axes = figure()
    axis = axes[0][0]
    for cload, style in (("10p", "--"), ("100p", "-")):
        label = f"tt, {cload}F"
        folder = missing.read(label, run_folder, run, "range_step", "tt", cload=cload)
        curve = folder and missing.read(label, waveform, os.path.join(folder, "wave.dat"))
        if curve:
            axis.plot([1e6 * time for time in curve[0]], curve[1], style, color=COLOURS["tt"], label=label)
        else:
            mark_failed(axis, label)
    axis.set_xlabel("time (us), range pin rises at 50 us and falls at 150 us")
    axis.set_ylabel("vref (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(pyplot, shape, out, source, missing)


def plot_mismatch(run, out, source):
    values = sample_outputs(sorted(glob.glob(os.path.join(run, "spec", "mismatch", "*", "post.log"))))
    mean, sigma = mean_sigma(values)
    pyplot, shape, axes = figure()
    axis = axes[0][0]
    axis.hist(values, bins=20, color=COLOURS["tt"], alpha=0.8)
    axis.axvline(mean, color="0.2")
    axis.set_title(f"{len(values)} samples, mean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=9)
    axis.set_xlabel("vref before trim, 1.2 V range, tt (mV)")
    axis.set_ylabel("samples")
    axis.grid(alpha=0.3)
    save(pyplot, shape, out, source, Missing())


def plot_codes(run, out, source):
    codes_r1, values_r1 = code_curve(os.path.join(run_folder(run, "codes_r1", "tt"), "codes_r1.dat"), 32)
    codes_r0, values_r0 = code_curve(os.path.join(run_folder(run, "codes_r0", "tt"), "codes_r0.dat"), 4)
    pyplot, shape, axes = figure(1, 2, width=9.0, height=3.4)
    left, right = axes[0]
    left.plot(codes_r1, values_r1, "o-", color=COLOURS["tt"], markersize=3)
    left.set_xlabel("R1 code (R0 code 2)")
    left.set_ylabel("vref at 27 C (V)")
    right.plot(codes_r0, [1e3 * (value - values_r0[2]) for value in values_r0], "o-", color=COLOURS["tt"],
               markersize=3)
    right.set_xticks(codes_r0)
    right.set_xlabel("R0 code (R1 code 16)")
    right.set_ylabel("vref less its value at code 2 (mV)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    save(pyplot, shape, out, source, Missing())


PLOTS = {
    "vref_temperature": ("compensation", plot_temperature),
    "psrr": ("spectra", plot_rejection),
    "noise": ("spectra", plot_noise),
    "startup": ("startup", plot_startup),
    "range_step": ("range_step", plot_range_step),
    "mismatch": ("mismatch", plot_mismatch),
    "codes": ("codes", plot_codes),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder holding one signoff sim run for each plot")
    parser.add_argument("--mismatch", required=True, help="signoff sim run of make mismatch")
    parser.add_argument("--mismatch-commit", help="commit of the mismatch run, when not this checkout's")
    parser.add_argument("--commit", help="commit of the runs, when not this checkout's")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), help="draw these plots alone")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    here = args.commit or commit()
    os.makedirs(args.out, exist_ok=True)
    failed = []
    for name, (run_name, draw) in PLOTS.items():
        if args.only and name not in args.only:
            continue
        if run_name == "mismatch":
            run, made = args.mismatch, args.mismatch_commit or here
        else:
            run, made = os.path.join(args.runs, run_name), here
        place = os.path.abspath(run)
        place = "build/" + place.split("/build/", 1)[1] if "/build/" in place else os.path.relpath(place, ROOT)
        source = f"signoff sim run {place}, commit {made}; extracted core, other blocks schematic"
        try:
            draw(run, os.path.join(args.out, name + ".png"), source)
        except MeasureError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"drew {name}.png from {place}")
    if failed:
        print(f"plots: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
