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

def figure(rows=1, columns=1, width=6.4, height=3.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    shape, axes = pyplot.subplots(rows, columns, figsize=(width, height), squeeze=False)
    return pyplot, shape, axes


def save(pyplot, shape, path, source):
    shape.text(0.01, 0.005, source, fontsize=6, color="0.35", ha="left", va="bottom")
    shape.tight_layout(rect=(0, 0.03, 1, 1))
    shape.savefig(path, dpi=100)
    pyplot.close(shape)
    if os.path.getsize(path) > MAX_BYTES:
        raise MeasureError(f"{path} is over {MAX_BYTES} bytes")


def plot_temperature(run, out, source):
    pyplot, shape, axes = figure(1, 3, width=9.0, height=3.4)
    for axis, corner in zip(axes[0], CORNERS):
        folder = run_folder(run, "compensation", corner)
        for prefix, style, label in (("on", "-", "with Icomp"), ("off", "--", "without Icomp")):
            temperatures, values = temperature_curve(folder, prefix)
            axis.plot(temperatures, [1e3 * (value - 1.2) for value in values], style, color=COLOURS[corner],
                      label=label)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("vref - 1.2 V (mV)")
    axes[0][0].legend(fontsize=7)
    save(pyplot, shape, out, source)


def plot_rejection(run, out, source):
    pyplot, shape, axes = figure()
    axis = axes[0][0]
    for corner in CORNERS:
        for rng, style in ((0, "--"), (1, "-")):
            frequencies, rejection = rejection_curve(os.path.join(run_folder(run, "psrr", corner, range=rng),
                                                                  "psrr_sweep.dat"))
            axis.semilogx(frequencies, rejection, style, color=COLOURS[corner],
                          label=f"{corner}, {1.2 * (1 + rng):.1f} V")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR at vref (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    save(pyplot, shape, out, source)


def plot_noise(run, out, source):
    pyplot, shape, axes = figure()
    axis = axes[0][0]
    for corner in CORNERS:
        for rng, style in ((0, "-"), (1, "--")):
            frequencies, density = noise_curve(os.path.join(run_folder(run, "noise", corner, range=rng),
                                                            "noise_sweep.dat"))
            axis.loglog(frequencies, density, style, color=COLOURS[corner],
                        label=f"{corner}, {1.2 * (1 + rng):.1f} V")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise at vref (nV/rtHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    save(pyplot, shape, out, source)


def plot_startup(run, out, source):
    pyplot, shape, axes = figure(1, 2, width=9.0, height=3.4)
    for axis, rng in zip(axes[0], (0, 1)):
        for corner in CORNERS:
            times, values = waveform(os.path.join(run_folder(run, "startup", corner, range=rng), "wave.dat"))
            axis.plot([1e6 * time for time in times], values, color=COLOURS[corner], label=corner)
        axis.set_title(f"{1.2 * (1 + rng):.1f} V range", fontsize=9)
        axis.set_xlabel("time from ramp start (us)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("vref (V)")
    axes[0][0].legend(fontsize=7)
    save(pyplot, shape, out, source)


def plot_range_step(run, out, source):
    pyplot, shape, axes = figure()
    axis = axes[0][0]
    for cload, style in (("10p", "--"), ("100p", "-")):
        times, values = waveform(os.path.join(run_folder(run, "range_step", "tt", cload=cload), "wave.dat"))
        axis.plot([1e6 * time for time in times], values, style, color=COLOURS["tt"], label=f"tt, {cload}F")
    axis.set_xlabel("time (us), range pin rises at 50 us and falls at 150 us")
    axis.set_ylabel("vref (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    save(pyplot, shape, out, source)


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
    save(pyplot, shape, out, source)


def plot_codes(run, out, source):
    folder = run_folder(run, "codes", "tt")
    pyplot, shape, axes = figure(1, 2, width=9.0, height=3.4)
    for axis, (name, count, other) in zip(axes[0], (("r1", 32, "R0 code 2"), ("r0", 4, "R1 code 16"))):
        codes, values = code_curve(os.path.join(folder, f"codes_{name}.dat"), count)
        axis.plot(codes, values, "o-", color=COLOURS["tt"], markersize=3)
        axis.set_xlabel(f"{name.upper()} code ({other})")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("vref at 27 C (V)")
    save(pyplot, shape, out, source)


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
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    here = commit()
    os.makedirs(args.out, exist_ok=True)
    failed = []
    for name, (run_name, draw) in PLOTS.items():
        if run_name == "mismatch":
            run, made = args.mismatch, args.mismatch_commit or here
        else:
            run, made = os.path.join(args.runs, run_name), here
        source = f"signoff sim run {os.path.relpath(run, ROOT)}, commit {made}; extracted core, other blocks schematic"
        try:
            draw(run, os.path.join(args.out, name + ".png"), source)
        except MeasureError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"drew {name}.png from {os.path.relpath(run, ROOT)}")
    if failed:
        print(f"plots: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
