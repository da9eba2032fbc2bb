import math
import os
from pathlib import Path
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
from measure import MeasureError  # noqa: E402

MODEL = os.path.join(ROOT, "model", "viogap.sv")
AGREE_TB = os.path.join(ROOT, "model", "agree_tb.sv")
TT_PARAMS = os.path.join(CASES, "model_params", "tt")
K_OVER_Q = 8.617333262e-5


def run_icarus(sources, include=None):
    with tempfile.TemporaryDirectory() as folder:
        program = os.path.join(folder, "tb.vvp")
        command = ["iverilog", "-g2012", "-Wall", "-o", program] + (["-I", include] if include else []) + sources
        compiled = subprocess.run(command, capture_output=True, text=True)
        if compiled.returncode != 0:
            return compiled.returncode, compiled.stderr
        ran = subprocess.run(["vvp", "-n", program], capture_output=True, text=True)
        return ran.returncode, ran.stdout + compiled.stderr


# MODEL EQUATIONS

class ModelTerms(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        code, text = run_icarus([MODEL, os.path.join(CASES, "model_terms_tb.sv")])
        if code != 0:
            raise AssertionError(text)
        cls.compile_messages = [line for line in text.splitlines() if "warning" in line.lower()]
        cls.rows = {}
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0] in ("at27", "at125"):
                cls.rows[fields[0]] = [float(value) for value in fields[1:]]

    def test_compiles_without_warnings(self):
        self.assertEqual(self.compile_messages, [])

    def test_vt_ln8_at_300_15_kelvin(self):
        self.assertAlmostEqual(self.rows["at27"][0], 0.0537846, delta=1e-6)
        self.assertAlmostEqual(self.rows["at125"][0] / self.rows["at27"][0], 398.15 / 300.15, delta=1e-7)

    def test_ptat_term_for_a_resistor_ratio(self):
        # 2 (8 + 10) / 4 VT ln 8
        self.assertAlmostEqual(self.rows["at27"][1], 9 * 0.0537846, delta=1e-5)

    def test_vbe1_at_t0_and_at_125c(self):
        self.assertAlmostEqual(self.rows["at27"][2], 0.65, delta=1e-9)
        self.assertAlmostEqual(self.rows["at125"][2], 0.451035, delta=2e-6)

    def test_icomp_r0_lowers_the_output(self):
        self.assertAlmostEqual(self.rows["at125"][3], -2.5e-3, delta=1e-9)
        self.assertAlmostEqual(self.rows["at27"][3], -0.0954891e-3, delta=1e-9)

    def test_gain_two_and_offset_on_range_one(self):
        self.assertAlmostEqual(self.rows["at27"][4], 0.65, delta=1e-9)
        self.assertAlmostEqual(self.rows["at27"][5], 2 * (0.65 + 1e-3), delta=1e-9)

    def test_unknown_code_or_range_gives_nan(self):
        self.assertTrue(math.isnan(self.rows["at27"][6]))
        self.assertTrue(math.isnan(self.rows["at27"][7]))


class ModelWithFittedParameters(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory() as folder:
            cls.values = fit.run_model(os.path.join(TT_PARAMS, "viogap_params.svh"), folder)

    def test_r1_code_step(self):
        # one LSB raises vref by about 0.26% (R1 LSB over the string, times the PTAT share)
        step = self.values[(17, 2, 25.0)] - self.values[(16, 2, 25.0)]
        self.assertGreater(step, 0)
        self.assertAlmostEqual(step / self.values[(16, 2, 25.0)], 0.0026, delta=0.0004)
        average = (self.values[(31, 2, 25.0)] - self.values[(0, 2, 25.0)]) / 31
        self.assertAlmostEqual(step, average, delta=0.01 * average)

    def test_r0_code_moves_the_hot_end(self):
        # a higher R0 code adds Icomp R0 (about 25% a step) and barely moves 25 C
        hot = [self.values[(16, code, 125.0)] for code in range(4)]
        self.assertTrue(all(later < earlier for earlier, later in zip(hot, hot[1:])))
        self.assertAlmostEqual(hot[3] - hot[2], -0.25 * 2.5e-3 * 1.18, delta=0.3e-3)
        self.assertAlmostEqual(self.values[(16, 3, 25.0)], self.values[(16, 2, 25.0)], delta=0.2e-3)

    def test_nominal_code_near_target(self):
        self.assertAlmostEqual(self.values[(16, 2, 25.0)], 1.2, delta=0.012)

    def test_every_code_and_temperature(self):
        self.assertEqual(len(self.values), 128 * 34)
        self.assertTrue(all(math.isfinite(v) for v in self.values.values()))

    def test_missing_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                fit.run_model(os.path.join(folder, "viogap_params.svh"), folder)

    def test_garbled_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                fit.run_model(os.path.join(CASES, "model_params", "garbled", "viogap_params.svh"), folder)


# FIT SCRIPT

def kelvins():
    return [t + 273.15 for t in range(-40, 130, 5)]


class LeastSquares(unittest.TestCase):
    def test_known_line(self):
        rows = [[1.0, x] for x in range(6)]
        coefficients = fit.least_squares(rows, [2 + 3 * x for x in range(6)])
        self.assertAlmostEqual(coefficients[0], 2, delta=1e-12)
        self.assertAlmostEqual(coefficients[1], 3, delta=1e-12)

    def test_dependent_terms_fail(self):
        with self.assertRaises(MeasureError):
            fit.least_squares([[1.0, 2.0], [2.0, 4.0], [3.0, 6.0]], [1, 2, 3])

    def test_too_few_points_or_nan_fail(self):
        with self.assertRaises(MeasureError):
            fit.least_squares([[1.0, 2.0]], [1.0])
        with self.assertRaises(MeasureError):
            fit.least_squares([[1.0, 0.0], [1.0, 1.0], [1.0, 2.0]], [1.0, math.nan, 3.0])


class EquationFits(unittest.TestCase):
    def test_vbe_fit_recovers_its_parameters(self):
        shape = [fit.leakage_shape(k, -5.0, 30.0) for k in kelvins()]
        vbe = [1.15 - (1.15 - 0.62) * k / 300.15 - 2.5 * K_OVER_Q * k * math.log(k / 300.15) + 2e-4 * s
               for k, s in zip(kelvins(), shape)]
        result = fit.fit_vbe(kelvins(), vbe, shape)
        self.assertAlmostEqual(result["VG0_V"], 1.15, delta=1e-7)
        self.assertAlmostEqual(result["VBE_T0_V"], 0.62, delta=1e-8)
        self.assertAlmostEqual(result["ETA"], 3.5, delta=1e-5)
        self.assertAlmostEqual(result["VBE_LEAK_MV"], 0.2, delta=1e-5)

    def test_leakage_fit_recovers_its_parameters(self):
        values = [2e-3 * fit.leakage_shape(k, -5.0, 30.0) for k in kelvins()]
        result = fit.fit_leakage(kelvins(), values)
        self.assertAlmostEqual(result["ICOMP_MV"], 2.0, delta=1e-6)
        self.assertAlmostEqual(result["ICOMP_XTI"], -5.0, delta=1e-4)
        self.assertAlmostEqual(result["ICOMP_EG"], 30.0, delta=1e-4)

    def test_leakage_fit_refuses_no_icomp(self):
        with self.assertRaises(MeasureError):
            fit.fit_leakage(kelvins(), [1e-9] * len(kelvins()))

    def test_ptat_fit_recovers_its_gain(self):
        shape = [fit.leakage_shape(k, -5.0, 30.0) for k in kelvins()]
        drop = [(1.02 + 0.016 * (k - 300.15) / 100 + 0.003 * s) * K_OVER_Q * k * math.log(8) / 2
                for k, s in zip(kelvins(), shape)]
        result = fit.fit_ptat(kelvins(), drop, shape)
        self.assertAlmostEqual(result["PTAT_N0"], 1.02, delta=1e-9)
        self.assertAlmostEqual(result["PTAT_N1"], 0.016, delta=1e-9)
        self.assertAlmostEqual(result["PTAT_N2"], 0.0, delta=1e-9)
        self.assertAlmostEqual(result["PTAT_LEAK"], 0.003, delta=1e-9)

    def test_buffer_fit_gain_and_offset(self):
        temperatures = [float(t) for t in range(-40, 130, 5)]
        tables = {}
        for gain_range, gain in ((0, 1.0), (1, 2.0)):
            tables[gain_range] = {level: (temperatures, [gain * (level + 0.5e-3) for _ in temperatures])
                                  for level in (1.15, 1.25)}
        result = fit.fit_buffer(tables)
        self.assertAlmostEqual(result["BUF_GAIN1"], 2.0, delta=1e-9)
        self.assertAlmostEqual(result["BUF_OFS1_MV"], 0.5, delta=1e-6)
        self.assertAlmostEqual(result["BUF_OFS0_MV"], 0.5, delta=1e-6)

    def test_buffer_fit_refuses_a_falling_output(self):
        temperatures = [float(t) for t in range(-40, 130, 5)]
        tables = {r: {1.15: (temperatures, [1.25] * 34), 1.25: (temperatures, [1.15] * 34)} for r in (0, 1)}
        with self.assertRaises(MeasureError):
            fit.fit_buffer(tables)

    def test_switch_fit(self):
        fraction = [0.004 * math.exp(0.5 * (k - 300.15) / 100) for k in kelvins()]
        level, slope = fit.fit_switches(kelvins(), fraction)
        self.assertAlmostEqual(level, 0.004, delta=1e-12)
        self.assertAlmostEqual(slope, 0.5, delta=1e-9)


class SweepData(unittest.TestCase):
    paths = [os.path.join(CASES, "model_sweep_cold.dat"), os.path.join(CASES, "model_sweep_hot.dat")]

    def test_core_fit_of_a_tt_sweep(self):
        temperatures, nodes = fit.read_sweep(self.paths)
        self.assertEqual(temperatures[0], -40.0)
        self.assertEqual(temperatures[-1], 125.0)
        params = fit.fit_core(temperatures, nodes)
        # R1 LSB is half a trim unit; four units of R0 match the matched R1 segments
        self.assertAlmostEqual(params["R1_LSB_U"], 0.0977, delta=0.0005)
        self.assertAlmostEqual(params["R0_FIX_U"], 4.0, delta=0.001)
        self.assertAlmostEqual(params["ICOMP_MV"], 2.5, delta=0.1)
        self.assertAlmostEqual(params["DIV0"], 20 / 17, delta=0.002)
        self.assertGreater(params["RON_TC"], 0)

    def test_garbled_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = os.path.join(folder, "sweep_hot.dat")
            lines = Path(self.paths[1]).read_text().splitlines()
            lines[3] = lines[3].replace(lines[3].split()[2], "nan")
            Path(broken).write_text("\n".join(lines) + "\n")
            with self.assertRaises(MeasureError):
                fit.read_sweep([self.paths[0], broken])

    def test_short_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            short = os.path.join(folder, "sweep_hot.dat")
            Path(short).write_text("\n".join(Path(self.paths[1]).read_text().splitlines()[:-2]) + "\n")
            with self.assertRaises(MeasureError):
                fit.read_sweep([self.paths[0], short])

    def test_missing_sweep_fails(self):
        with self.assertRaises(MeasureError):
            fit.read_sweep([self.paths[0], os.path.join(CASES, "no_such_sweep.dat")])

    def test_jump_in_vref_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            jumped = os.path.join(folder, "sweep_hot.dat")
            lines = []
            for line in Path(self.paths[1]).read_text().splitlines():
                fields = line.split()
                if float(fields[0]) > 60:
                    fields[1] = f"{float(fields[1]) - 0.03:.9e}"
                lines.append(" ".join(fields))
            Path(jumped).write_text("\n".join(lines) + "\n")
            with self.assertRaisesRegex(MeasureError, "jumps"):
                fit.read_sweep([self.paths[0], jumped])


class Agreement(unittest.TestCase):
    def test_largest_difference_in_both_orders(self):
        model = {(0, 2, 25.0): 1.2000, (16, 2, 25.0): 1.2100}
        self.assertAlmostEqual(fit.agreement_mv(model, {(0, 2, 25.0): 1.2003, (16, 2, 25.0): 1.2090}), 1.0,
                               delta=1e-9)
        self.assertAlmostEqual(fit.agreement_mv(model, {(0, 2, 25.0): 1.2010, (16, 2, 25.0): 1.2097}), 1.0,
                               delta=1e-9)

    def test_missing_model_point_fails(self):
        with self.assertRaises(MeasureError):
            fit.agreement_mv({(0, 2, 25.0): 1.2}, {(0, 2, 25.0): 1.2, (0, 2, 30.0): 1.2})

    def test_model_output_parsing(self):
        values = fit.parse_model_output("model 3 2 -40.00 1.190000000\nother line\nmodel 3 1 125.00 1.2\n")
        self.assertEqual(values[(3, 2, -40.0)], 1.19)
        self.assertEqual(values[(3, 1, 125.0)], 1.2)
        with self.assertRaises(MeasureError):
            fit.parse_model_output("model 3 2 25.00 nan\n")
        with self.assertRaises(MeasureError):
            fit.parse_model_output("model 3 2 25.00\n")
        with self.assertRaises(MeasureError):
            fit.parse_model_output("")

    def test_parameter_file_format(self):
        text = fit.format_params({"VG0_V": 1.0065, "ETA": 2.5}, ["corner tt"])
        self.assertIn("`define VIOGAP_PARAMS .VG0_V(1.0065), .ETA(2.5)\n", text)
        with self.assertRaises(MeasureError):
            fit.format_params({"ETA": math.nan}, [])

    def test_pins_follow_the_codes(self):
        self.assertEqual(fit.pin_lines(16, 2).split("\n")[:2], ["Rtrim_r1_4 vdd trim_r1_4 1k", "Rtrim_r1_3 0 trim_r1_3 1k"])
        self.assertIn("Rtrim_r0_0 vdd trim_r0_0 1k", fit.pin_lines(1, 1))
        self.assertEqual(fit.pin_lines(31, 3).count("vdd"), 7)

    def test_missing_circuit_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                fit.fit_circuit(folder)


if __name__ == "__main__":
    unittest.main()


class OperatingPointRetry(unittest.TestCase):
    """run_spice repeats a failed whole-circuit run with a guess for leak, and only then."""

    def run_with(self, script, pins=True):
        with tempfile.TemporaryDirectory() as place:
            tools, folder = Path(place, "bin"), Path(place, "run")
            tools.mkdir()
            folder.mkdir()
            fake = tools / "ngspice"
            fake.write_text("#!/bin/sh\n" + script)
            fake.chmod(0o755)
            if pins:
                Path(folder, "pins.inc").write_text("Rtrim_r1_4 vdd trim_r1_4 1k\n")
            path = os.environ["PATH"]
            os.environ["PATH"] = f"{tools}:{path}"
            try:
                _, code = fit.run_spice(str(folder))
            finally:
                os.environ["PATH"] = path
            logs = sorted(p.name for p in folder.iterdir() if p.suffix == ".log")
            pins_text = Path(folder, "pins.inc").read_text() if pins else ""
            return code, logs, pins_text

    def test_first_run_solves(self):
        code, logs, pins = self.run_with("exit 0\n")
        self.assertEqual((code, logs), (0, ["run.log"]))
        self.assertNotIn("nodeset", pins)

    def test_failed_run_solves_with_guess(self):
        code, logs, pins = self.run_with("grep -q 'leak)=0.3' pins.inc\n")
        self.assertEqual((code, logs), (0, ["run.log", "run_attempt1.log"]))
        self.assertIn(".nodeset v(xdut.xchip.xcore.leak)=0.3", pins)
        self.assertTrue(pins.startswith("Rtrim_r1_4 vdd trim_r1_4 1k\n"))

    def test_run_that_never_solves_fails(self):
        code, logs, pins = self.run_with("exit 1\n")
        self.assertNotEqual(code, 0)
        self.assertEqual(logs, ["run.log", "run_attempt1.log", "run_attempt2.log"])
        self.assertEqual(pins.count("nodeset"), 1)

    def test_deck_without_pins_is_not_retried(self):
        code, logs, _ = self.run_with("exit 1\n", pins=False)
        self.assertNotEqual(code, 0)
        self.assertEqual(logs, ["run.log"])
