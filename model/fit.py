"""Fit the viogap real-number model at one corner and compare it with the transistors."""

import argparse
import concurrent.futures
import math
import os
from pathlib import Path
import subprocess
import sys

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import (MeasureError, check_jumps, check_span, merge_sweeps, read_table, read_value,  # noqa: E402
                     rejection_db, settle_time)

K_OVER_Q = 8.617333262e-5
T0_K = 300.15
THOT_K = 398.15
LOW_C, HIGH_C, STEP_C = -40.0, 125.0, 5.0

SWEEP_COLUMNS = ("vref", "vcore", "vb", "e", "e2", "r1_a", "r1_b", "r1_f", "r1_g", "r0", "r0_a", "r0_b")
COMPARE_CODES = (0, 16, 31)
CHECK_R0_CODES = (0, 3)
NOMINAL_R1, NOMINAL_R0 = 16, 2
OTHER_CELLS = ("viogap_bias", "viogap_startup", "viogap_loop", "viogap_trim", "viogap_buffer")
PIN_NAMES = ("trim_r1_4", "trim_r1_3", "trim_r1_2", "trim_r1_1", "trim_r1_0", "trim_r0_1", "trim_r0_0")


# LEAST SQUARES

def least_squares(rows, targets, weights=None):
    """Coefficients c minimising sum(w (rows c - targets)^2), by modified Gram-Schmidt."""
    count = len(rows)
    if count == 0 or count != len(targets):
        raise MeasureError("a fit needs one target for each row")
    width = len(rows[0])
    if count < width:
        raise MeasureError(f"a fit of {width} terms needs at least {width} points")
    if weights is None:
        weights = [1.0] * count
    scale = [math.sqrt(w) for w in weights]
    columns = [[rows[i][j] * scale[i] for i in range(count)] for j in range(width)]
    target = [targets[i] * scale[i] for i in range(count)]
    if not all(math.isfinite(v) for column in columns for v in column) or not all(map(math.isfinite, target)):
        raise MeasureError("a fit was given a value that is not finite")
    upper = [[0.0] * width for _ in range(width)]
    for j in range(width):
        original = math.sqrt(sum(a * a for a in columns[j]))
        for k in range(j):
            upper[k][j] = sum(a * b for a, b in zip(columns[k], columns[j]))
            columns[j] = [a - upper[k][j] * b for a, b in zip(columns[j], columns[k])]
        norm = math.sqrt(sum(a * a for a in columns[j]))
        if norm <= 1e-12 * original:
            raise MeasureError("the fit terms are not independent")
        upper[j][j] = norm
        columns[j] = [a / norm for a in columns[j]]
    projected = [sum(a * b for a, b in zip(columns[j], target)) for j in range(width)]
    result = [0.0] * width
    for j in reversed(range(width)):
        result[j] = (projected[j] - sum(upper[j][k] * result[k] for k in range(j + 1, width))) / upper[j][j]
    return result


def thermal_voltage(kelvin):
    return K_OVER_Q * kelvin


def leakage_shape(kelvin, xti, eg):
    """Junction leakage against temperature, 1 at 125 C."""
    return math.exp(xti * math.log(kelvin / THOT_K) + eg * (1 - THOT_K / kelvin))


# EQUATION FITS

def fit_leakage(kelvins, icomp_r0, floor=0.01):
    """ICOMP_MV, ICOMP_XTI, ICOMP_EG from Icomp R0 (V) against temperature.

    Only points above floor times the largest value are fitted, in the logarithm, weighted by
    the value, so the hot end where Icomp counts sets the fit."""
    largest = max(icomp_r0)
    if largest < 1e-5:
        raise MeasureError(f"Icomp R0 peaks at {largest * 1e3:.4g} mV, too small to fit")
    points = [(k, v) for k, v in zip(kelvins, icomp_r0) if v > floor * largest]
    if len(points) < 4:
        raise MeasureError("Icomp R0 rises above its floor at fewer than four temperatures")
    rows = [[1.0, math.log(k / THOT_K), 1 - THOT_K / k] for k, _ in points]
    level, xti, eg = least_squares(rows, [math.log(v) for _, v in points], [v / largest for _, v in points])
    return {"ICOMP_MV": 1e3 * math.exp(level), "ICOMP_XTI": xti, "ICOMP_EG": eg}


def fit_vbe(kelvins, vbe, shape):
    """VG0_V, VBE_T0_V, ETA and VBE_LEAK_MV from VBE1 (V) against temperature."""
    rows = [[1 - k / T0_K, k / T0_K, -thermal_voltage(k) * math.log(k / T0_K), s] for k, s in zip(kelvins, shape)]
    vg0, vbe0, eta_less_one, leak = least_squares(rows, vbe)
    return {"VG0_V": vg0, "VBE_T0_V": vbe0, "ETA": eta_less_one + 1, "VBE_LEAK_MV": 1e3 * leak}


def fit_ptat(kelvins, unit_drop, shape):
    """PTAT gain 2 V_U / (VT ln 8) as a quadratic in (T - T0) / 100 K plus a leakage term."""
    gain = [2 * v / (thermal_voltage(k) * math.log(8)) for k, v in zip(kelvins, unit_drop)]
    rows = [[1.0, (k - T0_K) / 100, ((k - T0_K) / 100) ** 2, s] for k, s in zip(kelvins, shape)]
    n0, n1, n2, leak = least_squares(rows, gain)
    return {"PTAT_N0": n0, "PTAT_N1": n1, "PTAT_N2": n2, "PTAT_LEAK": leak}


def fit_divider(kelvins, ratio):
    rows = [[1.0, (k - T0_K) / 100, ((k - T0_K) / 100) ** 2] for k in kelvins]
    div0, div1, div2 = least_squares(rows, ratio)
    return {"DIV0": div0, "DIV1": div1, "DIV2": div2}


def fit_switches(kelvins, fraction):
    """RON at 27 C and its exponential TC per 100 K from a closed switch over its segment."""
    if min(fraction) <= 0:
        raise MeasureError("a closed switch shows no drop")
    rows = [[1.0, (k - T0_K) / 100] for k in kelvins]
    level, slope = least_squares(rows, [math.log(f) for f in fraction])
    return math.exp(level), slope


def value_at(kelvins, values, kelvin):
    """Linear interpolation of values (ordered by rising kelvins) at kelvin."""
    for (k0, v0), (k1, v1) in zip(zip(kelvins, values), zip(kelvins[1:], values[1:])):
        if k0 <= kelvin <= k1 and k1 > k0:
            return v0 + (v1 - v0) * (kelvin - k0) / (k1 - k0)
    raise MeasureError(f"no points either side of {kelvin - 273.15:g} C")


# SWEEP DATA

def read_sweep(paths, columns=SWEEP_COLUMNS, low=LOW_C, high=HIGH_C):
    """Temperatures in C and one list a column, merged from the cold and hot sweep files."""
    tables = [read_table(path, len(columns) + 1) for path in paths]
    output = columns.index("vref")
    check_jumps([t for table in tables for t in table[0]], [v for table in tables for v in table[output + 1]])
    merged = {}
    temperatures = None
    for index, name in enumerate(columns):
        temperatures, merged[name] = merge_sweeps([(table[0], table[index + 1]) for table in tables])
    check_span(temperatures, low, high)
    steps = [b - a for a, b in zip(temperatures, temperatures[1:])]
    if max(steps) > STEP_C + 1e-6:
        raise MeasureError(f"sweep steps by up to {max(steps):g} C, more than {STEP_C:g}")
    return temperatures, merged


def fit_core(temperatures, nodes):
    """Every core and divider parameter from the sweep at the nominal codes."""
    kelvins = [t + 273.15 for t in temperatures]
    unit = [(g - r) / 2 for g, r in zip(nodes["r1_g"], nodes["r0"])]
    if min(unit) <= 0:
        raise MeasureError("the matched R1 segment shows no drop")
    lsb = [(a - b) / 16 / u for a, b, u in zip(nodes["r1_a"], nodes["r1_b"], unit)]
    params = {
        "R1_FIX_U": value_at(kelvins, [(e - a) / u for e, a, u in zip(nodes["e"], nodes["r1_a"], unit)], T0_K),
        "R1_LSB_U": value_at(kelvins, lsb, T0_K),
        "R0_FIX_U": value_at(kelvins, [b / u for b, u in zip(nodes["r0_b"], unit)], T0_K),
        "R0_BIT1_U": value_at(kelvins, [(r - a) / u for r, a, u in zip(nodes["r0"], nodes["r0_a"], unit)], T0_K),
    }

    # closed switches over their segments
    ron_lsb = [(b - f) / 15 / (params["R1_LSB_U"] * u) for b, f, u in zip(nodes["r1_b"], nodes["r1_f"], unit)]
    params["RON_LSB"], params["RON_TC"] = fit_switches(kelvins, ron_lsb)
    params["RON_MATCH"] = value_at(kelvins, [(f - g) / (4 * u) for f, g, u in
                                             zip(nodes["r1_f"], nodes["r1_g"], unit)], T0_K)
    params["RON_R0"] = value_at(kelvins, [(a - b) / (params["R0_BIT1_U"] / 2 * u) for a, b, u in
                                          zip(nodes["r0_a"], nodes["r0_b"], unit)], T0_K)

    # Icomp R0: the R0 string carries the R1 current less Icomp
    icomp_r0 = [r * (u * params["R0_BIT1_U"] / (r - a) - 1) for r, a, u in zip(nodes["r0"], nodes["r0_a"], unit)]
    params.update(fit_leakage(kelvins, icomp_r0))
    shape = [leakage_shape(k, params["ICOMP_XTI"], params["ICOMP_EG"]) for k in kelvins]

    params.update(fit_vbe(kelvins, [b - e for b, e in zip(nodes["vb"], nodes["e"])], shape))
    params.update(fit_ptat(kelvins, unit, shape))
    params.update(fit_divider(kelvins, [c / b for c, b in zip(nodes["vcore"], nodes["vb"])]))
    return params


def fit_buffer(tables, levels=(1.15, 1.25)):
    """Gain and input offset (mV, with a TC per 100 K) on each range from DC sweeps at two inputs.

    tables[range][level] holds (temperatures, vref)."""
    params = {}
    for gain_range in (0, 1):
        low_t, low_v = tables[gain_range][levels[0]]
        high_t, high_v = tables[gain_range][levels[1]]
        if low_t != high_t:
            raise MeasureError("the buffer sweeps do not share their temperatures")
        check_span(low_t, LOW_C, HIGH_C)
        gains = [(b - a) / (levels[1] - levels[0]) for a, b in zip(low_v, high_v)]
        if min(gains) <= 0:
            raise MeasureError("the buffer output does not rise with its input")
        offsets = [1e3 * (a / g - levels[0]) for a, g in zip(low_v, gains)]
        kelvins = [t + 273.15 for t in low_t]
        rows = [[1.0, (k - T0_K) / 100] for k in kelvins]
        level, slope = least_squares(rows, offsets)
        params[f"BUF_GAIN{gain_range}"] = sum(gains) / len(gains)
        params[f"BUF_OFS{gain_range}_MV"] = level
        params[f"BUF_OFS{gain_range}_TC"] = slope
    return params


def fit_circuit(folder):
    """T_START_US, VN_1K_NV and PSRR_1K_DB from the whole-circuit run in folder."""
    times, values = read_table(os.path.join(folder, "wave.dat"), 2)
    settle = settle_time(times, values, read_value(os.path.join(folder, "dc.txt")), 1e-3, 0.0, 20e-6)
    frequency, noise = read_table(os.path.join(folder, "noise.dat"), 2)
    if abs(frequency[0] / 1e3 - 1) > 1e-6 or noise[0] <= 0:
        raise MeasureError("no noise at 1 kHz")
    frequency, real, imaginary = read_table(os.path.join(folder, "psrr.dat"), 3)
    if abs(frequency[0] / 1e3 - 1) > 1e-6:
        raise MeasureError("no supply response at 1 kHz")
    return {"T_START_US": settle * 1e6, "VN_1K_NV": noise[0] * 1e9, "PSRR_1K_DB": rejection_db(real[0], imaginary[0])}


# PARAMETER FILE

def format_params(params, sources):
    for name, value in params.items():
        if not math.isfinite(value):
            raise MeasureError(f"parameter {name} is not finite")
    lines = ["// Generated by model/fit.py; do not edit."]
    lines += [f"// {source}" for source in sources]
    body = ", ".join(f".{name}({value:.12g})" for name, value in params.items())
    lines.append(f"`define VIOGAP_PARAMS {body}")
    return "\n".join(lines) + "\n"


# MODEL RUN

def run_model(params_path, folder):
    """Model vref (V) on the 1.2 V range: {(R1 code, R0 code, temperature in C): vref}."""
    program = os.path.join(folder, "agree_tb.vvp")
    compile_command = ["iverilog", "-g2012", "-Wall", "-I", os.path.dirname(os.path.abspath(params_path)),
                       "-o", program, str(ROOT / "model" / "viogap.sv"), str(ROOT / "model" / "agree_tb.sv")]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise MeasureError(f"model compile failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", program], capture_output=True, text=True)
    if ran.returncode != 0:
        raise MeasureError(f"model run failed: {ran.stderr.strip()}")
    return parse_model_output(ran.stdout)


def parse_model_output(text):
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "model":
            continue
        if len(fields) != 5:
            raise MeasureError(f"model line garbled: {line!r}")
        try:
            r1_code, r0_code, temperature, vref = int(fields[1]), int(fields[2]), float(fields[3]), float(fields[4])
        except ValueError:
            raise MeasureError(f"model line garbled: {line!r}") from None
        if not math.isfinite(vref):
            raise MeasureError(f"model gives {vref} at codes {r1_code} and {r0_code}, {temperature:g} C")
        values[(r1_code, r0_code, round(temperature, 6))] = vref
    if not values:
        raise MeasureError("the model printed no values")
    return values


def agreement_mv(model, transistors):
    """Largest |model - transistors| in mV over every (codes, temperature) of the transistor runs."""
    if not transistors:
        raise MeasureError("no transistor values to compare")
    worst = 0.0
    for key, value in transistors.items():
        if key not in model:
            raise MeasureError(f"the model has no value at {key}")
        worst = max(worst, abs(model[key] - value) * 1e3)
    return worst


# SPICE RUNS

def pin_lines(r1_code, r0_code):
    bits = [(r1_code >> 4) & 1, (r1_code >> 3) & 1, (r1_code >> 2) & 1, (r1_code >> 1) & 1, r1_code & 1,
            (r0_code >> 1) & 1, r0_code & 1]
    return "".join(f"R{pin} {'vdd' if bit else '0'} {pin} 1k\n" for pin, bit in zip(PIN_NAMES, bits))


def prepare_run(folder, deck, header, netlist, r1_code=NOMINAL_R1, r0_code=NOMINAL_R0):
    os.makedirs(folder, exist_ok=True)
    text = Path(deck).read_text().splitlines(keepends=True)
    includes = [f".include {header}\n", f".include {netlist}\n"]
    includes += [f".include {ROOT / 'build' / 'xschem' / (cell + '.spice')}\n" for cell in OTHER_CELLS]
    includes.append(f".include {ROOT / 'design' / 'viogap.spice'}\n")
    Path(folder, "run.sp").write_text(text[0] + "".join(includes) + "".join(text[1:]))
    Path(folder, "pins.inc").write_text(pin_lines(r1_code, r0_code))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    Path(folder, ".spiceinit").write_text("set ng_nomodcheck\n" + "".join(f"osdi {kit / m}\n" for m in models))


# A whole-circuit operating point that fails from the deck's own guesses is tried again with a guess for the
# leakage node. Which codes and corners need it moves with small netlist changes (Design failures, Simulation).
LEAK_GUESSES = ("", ".nodeset v(xdut.xchip.xcore.leak)=0.3\n", ".nodeset v(xdut.xchip.xcore.leak)=0.6\n")


def run_spice(folder):
    pins = Path(folder, "pins.inc")
    guesses = LEAK_GUESSES if pins.is_file() else LEAK_GUESSES[:1]
    codes = pins.read_text() if pins.is_file() else ""
    for attempt, guess in enumerate(guesses):
        if attempt:
            os.replace(os.path.join(folder, "run.log"), os.path.join(folder, f"run_attempt{attempt}.log"))
            pins.write_text(codes + guess)
        with open(os.path.join(folder, "run.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode == 0:
            if attempt:
                print(f"{os.path.basename(folder)}: solved with {guess.strip()}")
            break
    return folder, result.returncode


def sweep_files(folder):
    """The parts of the sweep, in the order the deck wrote them."""
    parts = [p for p in Path(folder).glob("sweep_part*") if p.name[len("sweep_part"):].isdigit()]
    parts.sort(key=lambda p: int(p.name[len("sweep_part"):]))
    if not parts:
        raise MeasureError(f"no sweep in {folder}")
    return [str(p) for p in parts]


def sweep_values(temperatures, nodes):
    return {round(t, 6): v for t, v in zip(temperatures, nodes["vref"])}


def bench(args):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        raise MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    decks = ROOT / "model" / "decks"
    runs = {f"sweep_{code}": (decks / "sweep.sp", code, NOMINAL_R0) for code in COMPARE_CODES}
    runs.update({f"sweep_r0_{code}": (decks / "sweep.sp", NOMINAL_R1, code) for code in CHECK_R0_CODES})
    runs["buffer"] = (decks / "buffer.sp", NOMINAL_R1, NOMINAL_R0)
    runs["circuit"] = (decks / "circuit.sp", NOMINAL_R1, NOMINAL_R0)
    for name, (deck, r1_code, r0_code) in runs.items():
        prepare_run(os.path.join(folder, name), deck, header, netlist, r1_code, r0_code)

    # two simulations at a time, the longest first
    order = ["circuit", f"sweep_{NOMINAL_R1}"] + [n for n in runs if n not in ("circuit", f"sweep_{NOMINAL_R1}")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_spice, [os.path.join(folder, name) for name in order]))
    failed = [os.path.basename(f) for f, code in results if code != 0]
    if failed:
        raise MeasureError(f"simulation failed: {', '.join(failed)} (see run.log in each)")

    # core, divider and trim from the nominal sweep
    place = lambda run, name: os.path.join(folder, run, name)
    nominal = f"sweep_{NOMINAL_R1}"
    temperatures, nodes = read_sweep(sweep_files(os.path.join(folder, nominal)))
    params = fit_core(temperatures, nodes)

    tables = {0: {}, 1: {}}
    for gain_range in (0, 1):
        for level in (1.15, 1.25):
            tables[gain_range][level] = tuple(read_table(place("buffer", f"buffer_{gain_range}_{level}.dat"), 2))
    params.update(fit_buffer(tables))
    params.update(fit_circuit(os.path.join(folder, "circuit")))

    sources = [f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, extracted viogap_core",
               "core, divider, trim and Icomp: model/decks/sweep.sp at R1 code 16, R0 code 2",
               "buffer: model/decks/buffer.sp; start-up, noise and PSRR: model/decks/circuit.sp"]
    params_path = os.path.join(folder, "viogap_params.svh")
    Path(params_path).write_text(format_params(params, sources))
    for name, value in params.items():
        print(f"{name.lower()} = {value:.6g}")

    # model against transistors
    model = run_model(params_path, folder)
    transistors = {}
    for name, (_, r1_code, r0_code) in runs.items():
        if name.startswith("sweep_"):
            sweep_t, sweep_nodes = read_sweep(sweep_files(os.path.join(folder, name)))
            for temperature, vref in sweep_values(sweep_t, sweep_nodes).items():
                transistors[(r1_code, r0_code, temperature)] = vref
    for code in COMPARE_CODES:
        code_worst = agreement_mv(model, {k: v for k, v in transistors.items() if k[:2] == (code, NOMINAL_R0)})
        print(f"agree_code{code}_mv = {code_worst:.4f}")
    # R0 codes 0 and 3 are printed beside the row, which holds R0 at its nominal code
    for code in CHECK_R0_CODES:
        code_worst = agreement_mv(model, {k: v for k, v in transistors.items() if k[:2] == (NOMINAL_R1, code)})
        print(f"agree_r0code{code}_mv = {code_worst:.4f}")
    worst = agreement_mv(model, {k: v for k, v in transistors.items() if k[1] == NOMINAL_R0})
    print(f"agree_mv = {worst:.4f}")
    sys.stdout.flush()

    # production trim on the model
    trim = ROOT / "model" / "trim.py"
    if not trim.exists():
        print("model/trim.py is not in the tree yet, so the production trim did not run")
        return 0
    return subprocess.run([sys.executable, str(trim), "--params", params_path]).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    args = parser.parse_args(argv)
    try:
        return bench(args)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
