"""Measurements for the viogap benches, run as their post scripts."""

import argparse
import cmath
import math
import os
from pathlib import Path
import sys


class MeasureError(Exception):
    pass


# DATA FILES

def read_text(path, what="file"):
    if not os.path.isfile(path):
        raise MeasureError(f"missing {what} {path}")
    return Path(path).read_text()


def read_table(path, columns):
    """Rows of floats from an ngspice wrdata file (one shared scale column with wr_singlescale)."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in row):
                raise MeasureError(f"{path}:{number}: not finite")
            rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return [list(column) for column in zip(*rows)]


def read_value(path):
    """The last number of a one-value file (an ngspice echo or print)."""
    text = read_text(path, "value file").split()
    if not text:
        raise MeasureError(f"{path}: empty")
    try:
        value = float(text[-1])
    except ValueError:
        raise MeasureError(f"{path}: not a number: {text[-1]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: not finite")
    return value


# SETTLING

def check_waveform(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a waveform needs matching time and value vectors")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time is not monotonic")


def settle_time(times, values, target, tolerance, start, min_dwell):
    """Time from start until values stay within tolerance (relative) of target.

    The waveform must then stay inside the band for at least min_dwell to the end of the record,
    otherwise it has not been shown to settle."""
    check_waveform(times, values)
    if target == 0 or tolerance <= 0:
        raise MeasureError("settling needs a nonzero target and a positive tolerance")
    band = abs(target) * tolerance
    if times[-1] < start:
        raise MeasureError("record ends before the start time")
    last_out = None
    for index in range(len(times)):
        if times[index] >= start and abs(values[index] - target) > band:
            last_out = index
    if last_out is None:
        return 0.0
    if last_out == len(times) - 1:
        raise MeasureError("never settled: last sample outside the band")
    # interpolate the band crossing between the last outside sample and the next one
    t0, t1 = times[last_out], times[last_out + 1]
    e0, e1 = abs(values[last_out] - target), abs(values[last_out + 1] - target)
    crossing = t0 if e0 == e1 else t0 + (t1 - t0) * (e0 - band) / (e0 - e1)
    if times[-1] - crossing < min_dwell:
        raise MeasureError("settled too close to the end of the record")
    return max(crossing - start, 0.0)


# SETTLED VALUES

def window_average(times, values, start, stop):
    """Trapezoidal mean of values from start to stop, both inside the record."""
    check_waveform(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record")
    area = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 >= stop or t1 == t0:
            continue
        v0, v1 = values[index - 1], values[index]
        slope = (v1 - v0) / (t1 - t0)
        left, right = max(t0, start), min(t1, stop)
        area += (v0 + slope * (left - t0) + v0 + slope * (right - t0)) / 2 * (right - left)
    return area / (stop - start)


def time_average(times, values, window):
    """Trapezoidal mean of values over the last window seconds of the record."""
    check_waveform(times, values)
    start = times[-1] - window
    if window <= 0 or start < times[0]:
        raise MeasureError("the averaging window does not fit in the record")
    return window_average(times, values, start, times[-1])


def line_regulation(supplies, values):
    """Output change per supply change between the ends of a sweep, in mV/V."""
    if len(supplies) != len(values) or len(values) < 2:
        raise MeasureError("line regulation needs a supply sweep")
    span = supplies[-1] - supplies[0]
    if span <= 0:
        raise MeasureError("the supply sweep must rise")
    return 1000 * abs(values[-1] - values[0]) / span


def rejection_db(real, imaginary):
    """Supply rejection in dB from the output's response to a 1 V supply signal."""
    magnitude = math.hypot(real, imaginary)
    if magnitude <= 0:
        raise MeasureError("no response to the supply signal")
    return -20 * math.log10(magnitude)


# TEMPERATURE COEFFICIENT

def box_tc_ppm(temperatures, values):
    """Box-method temperature coefficient, (max - min) / (mean * span), in ppm/C."""
    if len(temperatures) != len(values) or len(values) < 3:
        raise MeasureError("box TC needs at least three temperatures")
    span = max(temperatures) - min(temperatures)
    if span <= 0:
        raise MeasureError("box TC needs a temperature span")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise MeasureError("box TC needs a positive output")
    return (max(values) - min(values)) / (mean * span) * 1e6


def check_span(temperatures, low, high, slack=0.01):
    """Refuse a sweep that stops short of either end of the specified range."""
    if not temperatures:
        raise MeasureError("no temperatures")
    if min(temperatures) > low + slack or max(temperatures) < high - slack:
        raise MeasureError(f"sweep spans {min(temperatures):g} to {max(temperatures):g} C, "
                           f"not {low:g} to {high:g} C")


JUMP_PPM_PER_C = 1000.0


def check_jumps(temperatures, values, limit=JUMP_PPM_PER_C):
    """Refuse a sweep whose output moves between neighbouring temperatures faster than limit, in ppm/C.

    After a failed point a DC sweep can restart in a false state tens of millivolts low and follow it,
    which a TC or a fit would otherwise take as the circuit's own curve. Two values at one temperature,
    where two sweeps meet, may differ by what one degree allows."""
    if len(temperatures) != len(values) or len(values) < 2:
        raise MeasureError("a jump check needs one value per temperature and two points")
    points = sorted(zip(temperatures, values), key=lambda point: point[0])
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 <= 0 or v1 <= 0:
            raise MeasureError(f"output not positive between {t0:g} and {t1:g} C")
        rate = abs(v1 - v0) / ((v0 + v1) / 2) / max(t1 - t0, 1.0) * 1e6
        if rate > limit:
            raise MeasureError(f"output jumps by {(v1 - v0) * 1e3:.3g} mV between {t0:g} and {t1:g} C "
                               f"({rate:.0f} ppm/C, more than {limit:g})")


# EXTREMES

def extremes(times, values, start):
    """Lowest and highest value from start to the end of the record."""
    check_waveform(times, values)
    if times[-1] <= start:
        raise MeasureError("record ends before the start time")
    window = [value for time, value in zip(times, values) if time >= start]
    return min(window), max(window)


def peak_ratio(times, values, target, start):
    """Highest value from start to the end of the record over the settled value."""
    if target <= 0:
        raise MeasureError("a peak ratio needs a positive settled value")
    return extremes(times, values, start)[1] / target


# LOOP GAIN

def phase_margin(frequencies, real, imaginary):
    """Phase margin and unity-gain frequency of a loop gain T (negative feedback, T > 0 at DC)."""
    if not (len(frequencies) == len(real) == len(imaginary)) or len(frequencies) < 2:
        raise MeasureError("loop gain needs matching vectors")
    gain = [complex(x, y) for x, y in zip(real, imaginary)]
    if abs(gain[0]) <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    if gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency (positive feedback or wrong sign)")
    phase = [math.degrees(cmath.phase(gain[0]))]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    for index in range(1, len(gain)):
        if abs(gain[index]) <= 1 < abs(gain[index - 1]):
            m0, m1 = math.log10(abs(gain[index - 1])), math.log10(abs(gain[index]))
            f0, f1 = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            share = m0 / (m0 - m1)
            unity = 10 ** (f0 + share * (f1 - f0))
            crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180.0 + crossing_phase, unity
    raise MeasureError("loop gain never crosses one")


# BIPOLAR HEADROOM

def spice_lines(path, title=True, seen=()):
    """Element and dot lines of a deck and its includes, continuations joined, comments and control blocks dropped."""
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    lines, control = [], False
    text = read_text(path, "netlist").splitlines()
    for raw in text[1:] if title else text:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
        elif lowered.startswith(".endc"):
            control = False
        elif control:
            continue
        elif line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
        elif lowered.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            lines.extend(spice_lines(os.path.join(os.path.dirname(path), name), False, (*seen, path)))
        else:
            lines.append(line)
    return lines


def npn_terminals(path, model="npn13g2"):
    """Every instance of the bipolar model in a deck, as {path: (collector, base, emitter)} in ngspice node names."""
    subcircuits, top, current = {}, [], None
    for line in spice_lines(path):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            current = fields[1]
            ports = [field for field in fields[2:] if "=" not in field]
            subcircuits[current] = (ports, [])
        elif fields[0] == ".ends":
            current = None
        elif fields[0].startswith("x"):
            (subcircuits[current][1] if current else top).append(fields)
    found = {}

    def expand(instances, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError("subcircuit nesting too deep")
        for fields in instances:
            words = [field for field in fields if "=" not in field]
            name, nodes, cell = words[0], words[1:-1], words[-1]
            nets = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
            where = prefix + name
            if cell == model:
                if len(nets) < 3:
                    raise MeasureError(f"{where}: too few nodes")
                found[where] = tuple(nets[:3])
            elif cell in subcircuits:
                ports, body = subcircuits[cell]
                if len(ports) != len(nets):
                    raise MeasureError(f"{where}: {len(nets)} nodes for {len(ports)} ports of {cell}")
                expand(body, where + ".", dict(zip(ports, nets)), depth + 1)

    expand(top, "", {}, 0)
    if not found:
        raise MeasureError(f"no {model} in {path}")
    return found


def node_voltages(text):
    """Node voltages from an ngspice 'print all' of an operating point."""
    voltages = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, _, value = line.partition(" = ")
        try:
            voltages[name.strip().lower()] = float(value)
        except ValueError:
            raise MeasureError(f"not a number: {line!r}") from None
    if not voltages:
        raise MeasureError("no node voltages")
    voltages["0"] = 0.0
    return voltages


def collector_emitter(terminals, voltages):
    """VCE and VCB of every bipolar from its terminal nodes."""
    result = {}
    for name, nodes in terminals.items():
        missing = [node for node in nodes if node not in voltages]
        if missing:
            raise MeasureError(f"{name}: no voltage for {', '.join(missing)}")
        collector, base, emitter = (voltages[node] for node in nodes)
        result[name] = (collector - emitter, collector - base)
    return result


# NOISE

def noise_by_block(text, prefix):
    """Spot noise of each block from an ngspice noise1 listing, with the total.

    Device names below prefix (for example 'xdut.xchip.') are grouped by the next instance name;
    contributions add in power. The device totals must add up to the printed onoise_spectrum."""
    names = {}
    total = None
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, _, value = line.rpartition(" = ")
        name = name.strip()
        try:
            value = float(value)
        except ValueError:
            raise MeasureError(f"noise line not a number: {line!r}") from None
        if name == "onoise_spectrum":
            total = value
        elif name.startswith("onoise_"):
            names[name[len("onoise_"):]] = value
    if total is None:
        raise MeasureError("no onoise_spectrum in the noise listing")
    devices = {name: value for name, value in names.items()
               if not any(name.startswith(other + "_") for other in names if other != name)}
    blocks = {}
    for name, value in devices.items():
        path = name.split(".", 1)[-1]
        block = path[len(prefix):].split(".", 1)[0] if path.startswith(prefix) else "bench"
        blocks[block] = blocks.get(block, 0.0) + value ** 2
    summed = math.sqrt(sum(blocks.values()))
    if total <= 0 or abs(summed / total - 1) > 0.02:
        raise MeasureError(f"device noise adds to {summed:.4g}, the listing says {total:.4g}")
    return total, {block: math.sqrt(power) for block, power in blocks.items()}



def noise_contributors(text, prefix, count=10):
    """The count largest device totals of an ngspice noise1 listing, largest first, as (instance path, density).

    The path drops prefix and the model's own element name, so 'n.xdut.xchip.xloop.xmm1.nsg13_hv_pmos' under
    'xdut.xchip.' reads 'xloop.xmm1'. The device totals must add up to the printed onoise_spectrum."""
    if count < 1:
        raise MeasureError("at least one contributor must be asked for")
    totals, _ = noise_terms(text)
    spectrum = [line.rpartition(" = ")[2] for line in text.splitlines()
                if line.rpartition(" = ")[0].strip() == "onoise_spectrum"]
    if len(spectrum) != 1:
        raise MeasureError("no single onoise_spectrum in the noise listing")
    total = float(spectrum[0])
    summed = math.sqrt(sum(value ** 2 for value in totals.values()))
    if not math.isfinite(summed) or total <= 0 or abs(summed / total - 1) > 0.02:
        raise MeasureError(f"device noise adds to {summed:.4g}, the listing says {total:.4g}")
    if len(totals) < count:
        raise MeasureError(f"{len(totals)} devices in the noise listing, fewer than {count}")
    ranked = []
    for device, value in totals.items():
        path = device.split(".", 1)[-1]
        if path.startswith(prefix):
            path = path[len(prefix):]
        path = path.rsplit(".", 1)[0] if "." in path else path
        ranked.append((path, value))
    ranked.sort(key=lambda item: (-item[1], item[0]))
    return ranked[:count]

# TRIM

def closest_code(codes, values, target):
    """Code whose output lies closest to target; the lower code wins a tie."""
    if len(codes) != len(values) or not codes:
        raise MeasureError("trim search needs one value per code")
    best = min(range(len(codes)), key=lambda index: (abs(values[index] - target), codes[index]))
    return codes[best]


# CURVATURE COMPENSATION

def merge_sweeps(sweeps):
    """One curve, sorted by temperature, from sweeps that may share their first point."""
    points = {}
    for temperatures, values in sweeps:
        if len(temperatures) != len(values):
            raise MeasureError("a sweep needs one value per temperature")
        for temperature, value in zip(temperatures, values):
            points.setdefault(round(temperature, 6), value)
    if len(points) < 3:
        raise MeasureError("a curve needs at least three temperatures")
    ordered = sorted(points.items())
    return [t for t, _ in ordered], [v for _, v in ordered]


def curvature(temperatures, values):
    """Peak-to-peak residual after the least-squares straight line."""
    count = len(temperatures)
    if count != len(values) or count < 3:
        raise MeasureError("curvature needs at least three points")
    mean_t = sum(temperatures) / count
    mean_v = sum(values) / count
    spread_t = sum((t - mean_t) ** 2 for t in temperatures)
    if spread_t <= 0:
        raise MeasureError("curvature needs a temperature span")
    slope = sum((t - mean_t) * (v - mean_v) for t, v in zip(temperatures, values)) / spread_t
    residual = [v - mean_v - slope * (t - mean_t) for t, v in zip(temperatures, values)]
    return max(residual) - min(residual)


def relative_spread(values):
    """Largest over smallest, less one, of positive values."""
    if not values:
        raise MeasureError("no values")
    if min(values) <= 0:
        raise MeasureError("a spread needs positive values")
    return max(values) / min(values) - 1


def narrowed_device(original, copy, name, factor=1000.0):
    """Check that copy is original with only the width of instance name divided by at least factor."""
    original_lines, copy_lines = original.splitlines(), copy.splitlines()
    if len(original_lines) != len(copy_lines):
        raise MeasureError("the copy has another line count than the netlist")
    changed = [(old.split(), new.split()) for old, new in zip(original_lines, copy_lines) if old != new]
    if len(changed) != 1:
        raise MeasureError(f"{len(changed)} lines differ between the netlist and the copy, expected one")
    old, new = changed[0]
    if old[0].lower() != name.lower() or len(old) != len(new):
        raise MeasureError(f"the changed line is not the instance {name}")
    moved = [(a, b) for a, b in zip(old, new) if a != b]
    if len(moved) != 1 or not moved[0][0].lower().startswith("w=") or not moved[0][1].lower().startswith("w="):
        raise MeasureError(f"the copy changes more of {name} than its width")
    widths = [spice_number(field[2:]) for field in moved[0]]
    if widths[1] <= 0 or widths[0] / widths[1] < factor * (1 - 1e-9):
        raise MeasureError(f"{name} is narrowed by less than {factor:g}")


def spice_number(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lowered = text.lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * scales[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise MeasureError(f"not a SPICE number: {text!r}") from None

# ICOMP NOISE

def noise_terms(text):
    """Device totals and their named terms from an ngspice noise1 listing."""
    names = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, _, value = line.rpartition(" = ")
        name = name.strip()
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        try:
            names[name[len("onoise_"):]] = float(value)
        except ValueError:
            raise MeasureError(f"noise line not a number: {line!r}") from None
    totals, terms = {}, {}
    for name, value in names.items():
        owner = [other for other in names if other != name and name.startswith(other + "_")]
        if owner:
            device = max(owner, key=len)
            terms.setdefault(device, {})[name[len(device) + 1:]] = value
        else:
            totals[name] = value
    return totals, terms


def compensation_noise(text, prefix, gain_device, leak_prefix, fold_prefixes):
    """Output noise of Qgain's flicker, Qgain as a whole, the Qleak units and the fold, added in power."""
    totals, terms = noise_terms(text)
    groups = {"qgain": 0.0, "qgain_flicker": 0.0, "leak": 0.0, "fold": 0.0}
    found = {"qgain": 0, "leak": 0, "fold": 0}
    for device, value in totals.items():
        path = device.split(".", 1)[-1]
        if not path.startswith(prefix):
            continue
        instance = path[len(prefix):].split(".", 1)[0]
        if instance == gain_device:
            found["qgain"] += 1
            groups["qgain"] += value ** 2
            groups["qgain_flicker"] += sum(term ** 2 for name, term in terms.get(device, {}).items()
                                           if name.startswith("1overf"))
        elif instance.startswith(leak_prefix):
            found["leak"] += 1
            groups["leak"] += value ** 2
        elif instance.startswith(tuple(fold_prefixes)):
            found["fold"] += 1
            groups["fold"] += value ** 2
    missing = [group for group, count in found.items() if count == 0]
    if missing:
        raise MeasureError(f"no noise from {', '.join(missing)} in the listing")
    if groups["qgain_flicker"] <= 0:
        raise MeasureError("no flicker term for Qgain in the listing")
    result = {name: math.sqrt(power) for name, power in groups.items()}
    result["comp"] = math.sqrt(groups["qgain"] + groups["leak"] + groups["fold"])
    return result


def icomp_noise_hand(ileak, icomp, resistance, gain, kf, af, frequency=1e3):
    """Hand figures at the output: leakage shot noise and Qgain base flicker, each times beta, R0 and gain."""
    if min(ileak, icomp, resistance, gain, kf, frequency) <= 0:
        raise MeasureError("the hand figure needs positive currents, resistance, gain and flicker coefficient")
    transfer = icomp / ileak * resistance * gain
    shot = math.sqrt(2 * 1.602176634e-19 * ileak) * transfer
    flicker = math.sqrt(kf * ileak ** af / frequency) * transfer
    return shot, flicker


def named_values(text, names):
    """Values of 'name = value' lines, every name required."""
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if not separator:
            continue
        try:
            values[name.strip().lower()] = float(value)
        except ValueError:
            raise MeasureError(f"not a number: {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"missing {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise MeasureError(f"not finite: {', '.join(bad)}")
    return [values[name] for name in names]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="what", required=True)
    settle = sub.add_parser("settle", help="settling of wave.dat against the DC value in a file")
    settle.add_argument("--wave", required=True)
    settle.add_argument("--dc", required=True, nargs="+", help="DC value files, one for each step")
    settle.add_argument("--start", required=True, nargs="+", help="step times, s, or files that hold them")
    settle.add_argument("--tolerance", type=float, default=1e-3)
    settle.add_argument("--dwell", type=float, default=5e-6)
    settle.add_argument("--name", default="settle_us")
    settle.add_argument("--peak", action="store_true", help="also print the highest value over the settled value")
    tc = sub.add_parser("tc", help="box TC of tc.dat (temperature, output)")
    tc.add_argument("--data", required=True, nargs="+", help="temperature sweeps (temperature, output)")
    tc.add_argument("--codes", required=True, help="trim search (code, output at 27 C, 1 where simulated)")
    tc.add_argument("--chosen", required=True, help="file with the code that the deck used")
    tc.add_argument("--target", type=float, default=1.2)
    tc.add_argument("--low", type=float, default=-40.0, help="coldest temperature the sweep must reach, C")
    tc.add_argument("--high", type=float, default=125.0, help="hottest temperature the sweep must reach, C")
    bounds = sub.add_parser("extremes", help="lowest and highest value of a waveform after a start time")
    bounds.add_argument("--wave", required=True, help="time and value")
    bounds.add_argument("--start", type=float, default=0.0)
    bounds.add_argument("--name", default="vref")
    loop = sub.add_parser("loop", help="phase margin of loop.dat (frequency, real, imaginary)")
    loop.add_argument("--data", required=True)
    head = sub.add_parser("headroom", help="largest npn VCE and the compensation transistor's VCE and VCB")
    head.add_argument("--deck", required=True)
    head.add_argument("--nodes", required=True, nargs="+", help="node voltages, one file for each operating point")
    head.add_argument("--gain-device", required=True, help="name part of the compensation transistor")
    noise = sub.add_parser("noise", help="spot noise by block from a noise1 listing")
    noise.add_argument("--listing", required=True)
    noise.add_argument("--prefix", default="xdut.xchip.")
    noise.add_argument("--comp-op", help="operating point of the compensation pair (ileak icomp runit vbase vout)")
    noise.add_argument("--r0-units", type=float, help="R0 in ratio units at the bench's R0 code")
    noise.add_argument("--kf", type=float, help="Qgain base flicker coefficient of the card")
    noise.add_argument("--af", type=float, help="Qgain base flicker exponent of the card")
    output = sub.add_parser("output", help="settled output: mean of the last part of a transient")
    output.add_argument("--wave", required=True, help="time and output")
    output.add_argument("--window", type=float, default=20e-6)
    output.add_argument("--target", help="file with the intended output, for the error in percent")
    current = sub.add_parser("current", help="settled supply current: mean of the last part of a transient")
    current.add_argument("--wave", required=True, help="time and the supply source's current")
    current.add_argument("--window", type=float, default=20e-6)
    line = sub.add_parser("line", help="line regulation of a supply sweep")
    line.add_argument("--data", required=True, help="supply and output")
    rejection = sub.add_parser("psrr", help="supply rejection at the output and at vcore")
    rejection.add_argument("--data", required=True, help="frequency, then real and imaginary parts of vref and vcore")
    rejection.add_argument("--target", required=True, help="file with the intended output; gain is target / 1.2 V")
    compensation = sub.add_parser("compensation", help="curvature with and without Icomp, Icomp against R0 code")
    compensation.add_argument("--on", required=True, nargs="+", help="temperature sweeps with Icomp")
    compensation.add_argument("--off", required=True, nargs="+", help="temperature sweeps without Icomp")
    compensation.add_argument("--codes", required=True, help="R0 code, Icomp at 125 C, output at 27 C, r0 node")
    compensation.add_argument("--netlists", required=True, nargs=2, help="the run's netlist and its copy")
    compensation.add_argument("--sink", required=True, help="instance that the copy makes 1000 times narrower")
    compensation.add_argument("--off-deck", required=True, help="deck that loads the copy")
    compensation.add_argument("--low", type=float, default=-40.0)
    compensation.add_argument("--high", type=float, default=125.0)
    add_supply_commands(sub)
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    place = lambda name: os.path.join(folder, name)

    try:
        if run_supply_command(args, place):
            pass
        elif args.what == "settle":
            if len(args.dc) != len(args.start):
                raise MeasureError("one DC file for each step time")
            starts = []
            for start in args.start:
                try:
                    starts.append(float(start))
                except ValueError:
                    starts.append(read_value(place(start)))
            args.start = starts
            times, values = read_table(place(args.wave), 2)
            worst = 0.0
            peak = 0.0
            bounds = list(args.start[1:]) + [math.inf]
            for dc_file, start, stop in zip(args.dc, args.start, bounds):
                segment = [(t, v) for t, v in zip(times, values) if t < stop]
                seg_t, seg_v = zip(*segment)
                seconds = settle_time(list(seg_t), list(seg_v), read_value(place(dc_file)),
                                      args.tolerance, start, args.dwell)
                worst = max(worst, seconds)
                peak = max(peak, peak_ratio(list(seg_t), list(seg_v), read_value(place(dc_file)), start))
            print(f"{args.name} = {worst * 1e6:.4g}")
            if args.peak:
                print(f"peak_ratio = {peak:.5f}")
        elif args.what == "tc":
            codes, outputs, visited = read_table(place(args.codes), 3)
            simulated = [(int(round(c)), v) for c, v, seen in zip(codes, outputs, visited) if seen > 0.5]
            if not simulated:
                raise MeasureError("the trim search simulated no code")
            chosen = int(round(read_value(place(args.chosen))))
            best = closest_code([c for c, _ in simulated], [v for _, v in simulated], args.target)
            if chosen != best:
                raise MeasureError(f"deck swept code {chosen}, closest is {best}")
            temperatures, values = [], []
            for data in args.data:
                sweep_temperatures, sweep_values = read_table(place(data), 2)
                temperatures += sweep_temperatures
                values += sweep_values
            check_span(temperatures, args.low, args.high)
            check_jumps(temperatures, values)
            print(f"r1_code = {chosen}")
            print(f"box_ppm = {box_tc_ppm(temperatures, values):.4g}")
            print(f"vout_min_v = {min(values):.6f}")
            print(f"vout_max_v = {max(values):.6f}")
        elif args.what == "extremes":
            times, values = read_table(place(args.wave), 2)
            lowest, highest = extremes(times, values, args.start)
            print(f"{args.name}_min_v = {lowest:.5f}")
            print(f"{args.name}_max_v = {highest:.5f}")
        elif args.what == "loop":
            frequencies, real, imaginary = read_table(place(args.data), 3)
            margin, unity = phase_margin(frequencies, real, imaginary)
            print(f"pm_deg = {margin:.4g}")
            print(f"ugf_hz = {unity:.4g}")
        elif args.what == "headroom":
            terminals = npn_terminals(place(args.deck))
            worst_vce, gain_vce, gain_vcb = -math.inf, math.inf, -math.inf
            for nodes in args.nodes:
                voltages = collector_emitter(terminals, node_voltages(read_text(place(nodes))))
                gain = [value for name, value in voltages.items() if name.split(".")[-1] == args.gain_device]
                if not gain:
                    raise MeasureError(f"no device named {args.gain_device}")
                worst_vce = max(worst_vce, max(vce for vce, _ in voltages.values()))
                gain_vce = min(gain_vce, min(vce for vce, _ in gain))
                gain_vcb = max(gain_vcb, max(vcb for _, vcb in gain))
            print(f"npn_count = {len(terminals)}")
            print(f"vce_max_v = {worst_vce:.4f}")
            print(f"qgain_vce_v = {gain_vce:.4f}")
            print(f"qgain_vcb_v = {gain_vcb:.4f}")
        elif args.what == "noise":
            total, blocks = noise_by_block(read_text(place(args.listing)), args.prefix)
            print(f"vn_1k_nv = {total * 1e9:.4g}")
            for block, value in sorted(blocks.items(), key=lambda item: -item[1]):
                print(f"vn_{block}_nv = {value * 1e9:.4g}")
            # Named lines without an equals sign, so that signoff does not take them for figures
            for rank, (device, value) in enumerate(noise_contributors(read_text(place(args.listing)),
                                                                      args.prefix), start=1):
                print(f"contributor {rank:2d} at 1 kHz: {device} {value * 1e9:.4g} nV/rtHz")
            if args.comp_op:
                if None in (args.r0_units, args.kf, args.af):
                    raise MeasureError("the Icomp hand figure needs --r0-units, --kf and --af")
                parts = compensation_noise(read_text(place(args.listing)), args.prefix + "xcore.", "xqg", "xql_",
                                           ("xmgc", "xmfp", "xmfn"))
                ileak, icomp, unit, base, output = named_values(
                    read_text(place(args.comp_op), "operating point"), ["ileak", "icomp", "runit", "vbase", "vout"])
                print(f"vn_comp_nv = {parts['comp'] * 1e9:.4g}")
                print(f"vn_qgain_nv = {parts['qgain'] * 1e9:.4g}")
                print(f"vn_qgain_flicker_nv = {parts['qgain_flicker'] * 1e9:.4g}")
                print(f"vn_leak_shot_nv = {parts['leak'] * 1e9:.4g}")
                print(f"vn_fold_nv = {parts['fold'] * 1e9:.4g}")
                # Below about 0 C the leakage is femtoamperes and the simulator's node shunts
                # take it over, so there is no Icomp for a hand figure to describe.
                if ileak > 1e-12 and icomp > 1e-12:
                    shot, flicker = icomp_noise_hand(ileak, icomp, args.r0_units * unit, output / base,
                                                     args.kf, args.af)
                    print(f"vn_hand_shot_nv = {shot * 1e9:.4g}")
                    print(f"vn_hand_flicker_nv = {flicker * 1e9:.4g}")
                    print(f"ileak_na = {ileak * 1e9:.4g}")
                    print(f"icomp_na = {icomp * 1e9:.4g}")
                else:
                    print(f"no hand figure: Ileak {ileak:.3g} A and Icomp {icomp:.3g} A are below 1 pA")
        elif args.what == "output":
            times, values = read_table(place(args.wave), 2)
            settled = time_average(times, values, args.window)
            print(f"vout_v = {settled:.6f}")
            print(f"vout_mv = {settled * 1e3:.4f}")
            if args.target:
                target = read_value(place(args.target))
                if target <= 0:
                    raise MeasureError("the target output must be positive")
                print(f"vout_error_pct = {100 * (settled / target - 1):.5g}")
        elif args.what == "current":
            times, currents = read_table(place(args.wave), 2)
            # ngspice gives a source's current flowing into its positive node
            print(f"idd_ua = {-1e6 * time_average(times, currents, args.window):.5g}")
        elif args.what == "line":
            supplies, values = read_table(place(args.data), 2)
            print(f"reg_mv_per_v = {line_regulation(supplies, values):.5g}")
        elif args.what == "psrr":
            columns = read_table(place(args.data), 5)
            if len(columns[0]) != 1:
                raise MeasureError("the supply rejection needs exactly one frequency")
            _, vref_re, vref_im, core_re, core_im = (column[0] for column in columns)
            gain = read_value(place(args.target)) / 1.2
            if gain < 1:
                raise MeasureError("the buffer gain must be at least one")
            print(f"psrr_1k_db = {rejection_db(vref_re, vref_im):.5g}")
            print(f"core_psrr_1k_db = {rejection_db(core_re, core_im):.5g}")
            print(f"buffer_psrr_1k_db = {rejection_db(vref_re - gain * core_re, vref_im - gain * core_im):.5g}")
        elif args.what == "compensation":
            narrowed_device(read_text(place(args.netlists[0]), "netlist"), read_text(place(args.netlists[1]), "netlist"),
                            args.sink)
            copy_name = os.path.basename(args.netlists[1])
            includes = [line.split() for line in read_text(place(args.off_deck), "deck").splitlines()
                        if line.lower().startswith(".include")]
            if [copy_name] not in [fields[1:] for fields in includes]:
                raise MeasureError(f"{args.off_deck} does not load {copy_name}")
            figures = {}
            for label, files in (("on", args.on), ("off", args.off)):
                sweeps = [read_table(place(name), 2) for name in files]
                check_jumps([t for sweep in sweeps for t in sweep[0]], [v for sweep in sweeps for v in sweep[1]])
                temperatures, values = merge_sweeps(sweeps)
                check_span(temperatures, args.low, args.high)
                figures[label] = curvature(temperatures, values)
            if figures["off"] <= 0:
                raise MeasureError("no curvature without Icomp")
            codes, currents, outputs, nodes = read_table(place(args.codes), 4)
            if [int(round(code)) for code in codes] != [0, 1, 2, 3]:
                raise MeasureError("Icomp must be given for R0 codes 0 to 3 in order")
            print(f"curvature_mv = {figures['on'] * 1e3:.4g}")
            print(f"curvature_off_mv = {figures['off'] * 1e3:.4g}")
            print(f"curvature_ratio = {figures['on'] / figures['off']:.4g}")
            for code, current, output, node in zip(codes, currents, outputs, nodes):
                print(f"icomp_{int(round(code))}_na = {current * 1e9:.5g}")
                print(f"vout27_{int(round(code))}_v = {output:.6f}")
                print(f"r0_node_{int(round(code))}_mv = {node * 1e3:.4g}")
            print(f"icomp_spread = {relative_spread(currents):.4g}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0



# START-UP AND SUPPLY

def ring_count(times, values, start, final, floor=0.1):
    """Swings of values about final after start, each larger than floor times the largest deviation.

    The first excursion counts as zero, one overshoot across final as one, so ringing is two or more."""
    check_waveform(times, values)
    if times[-1] <= start:
        raise MeasureError("record ends before the start time")
    deviations = [value - final for time, value in zip(times, values) if time >= start]
    largest = max(abs(deviation) for deviation in deviations)
    if largest == 0:
        raise MeasureError("the waveform does not move after the start time")
    swings, side = 0, 0
    for deviation in deviations:
        if abs(deviation) < floor * largest:
            continue
        sign = 1 if deviation > 0 else -1
        if side and sign != side:
            swings += 1
        side = sign
    return swings, largest


def add_supply_commands(sub):
    peak = sub.add_parser("peak", help="highest value of a whole waveform over the DC value in a file")
    peak.add_argument("--wave", required=True, help="time and value")
    peak.add_argument("--dc", required=True, help="file with the settled DC value")
    peak.add_argument("--name", default="peak_ratio")
    level = sub.add_parser("level", help="mean of a waveform over a window up to a time in a file, over the DC value")
    level.add_argument("--wave", required=True, help="time and value")
    level.add_argument("--dc", required=True, help="file with the settled DC value")
    level.add_argument("--end", required=True, help="file with the time at which the window ends, s")
    level.add_argument("--window", type=float, default=20e-6)
    level.add_argument("--name", default="level_ratio")
    ring = sub.add_parser("ringing", help="swings about the settled value after a supply step")
    ring.add_argument("--wave", required=True, help="time and value")
    ring.add_argument("--start", required=True, type=float, help="step time, s")
    ring.add_argument("--window", type=float, default=20e-6, help="end of the record averaged for the final value")
    rejection = sub.add_parser("rejection", help="supply rejection at one named frequency")
    rejection.add_argument("--data", required=True, help="frequency, then real and imaginary parts of vref and vcore")
    rejection.add_argument("--target", required=True, help="file with the intended output; gain is target / 1.2 V")
    rejection.add_argument("--frequency", required=True, type=float, help="frequency the data must hold, Hz")
    rejection.add_argument("--label", required=True, help="name part, for example 100k")


def run_supply_command(args, place):
    if args.what == "peak":
        times, values = read_table(place(args.wave), 2)
        print(f"{args.name} = {peak_ratio(times, values, read_value(place(args.dc)), times[0]):.5f}")
    elif args.what == "level":
        times, values = read_table(place(args.wave), 2)
        target = read_value(place(args.dc))
        if target <= 0:
            raise MeasureError("a level ratio needs a positive settled value")
        end = read_value(place(args.end))
        print(f"{args.name} = {window_average(times, values, end - args.window, end) / target:.5f}")
    elif args.what == "ringing":
        times, values = read_table(place(args.wave), 2)
        final = time_average(times, values, args.window)
        swings, largest = ring_count(times, values, args.start, final)
        print(f"ring_count = {swings}")
        print(f"step_peak_uv = {largest * 1e6:.4g}")
    elif args.what == "rejection":
        columns = read_table(place(args.data), 5)
        if len(columns[0]) != 1:
            raise MeasureError("the supply rejection needs exactly one frequency")
        frequency, vref_re, vref_im, core_re, core_im = (column[0] for column in columns)
        if abs(frequency / args.frequency - 1) > 0.01:
            raise MeasureError(f"data at {frequency:g} Hz, expected {args.frequency:g} Hz")
        gain = read_value(place(args.target)) / 1.2
        if gain < 1:
            raise MeasureError("the buffer gain must be at least one")
        print(f"psrr_{args.label}_db = {rejection_db(vref_re, vref_im):.5g}")
        print(f"core_psrr_{args.label}_db = {rejection_db(core_re, core_im):.5g}")
        print(f"buffer_psrr_{args.label}_db = "
              f"{rejection_db(vref_re - gain * core_re, vref_im - gain * core_im):.5g}")
    else:
        return False
    return True


if __name__ == "__main__":
    sys.exit(main())
