import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
STANDIN = os.path.join(CASES, "trim_standin.sv")
BANDGAP = os.path.join(CASES, "trim_bandgap_standin.sv")
sys.path.insert(0, os.path.join(ROOT, "model"))
import trim  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


class TrimRun(unittest.TestCase):
    """The trim bench on stand-in dice, through trim.py as the model bench calls it."""

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="trim_")
        self.addCleanup(shutil.rmtree, self.folder)

    def run_trim(self, params, corner="tt", bench=None, model=STANDIN):
        argv = ["--params", params, "--out", os.path.join(self.folder, "run"), "--corner", corner,
                "--model", model]
        if bench:
            argv += ["--bench", bench]
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = trim.main(argv)
        return code, out.getvalue(), err.getvalue()

    def figures(self, text):
        return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}

    # KNOWN ANSWERS
    def test_known_die_exact_codes(self):
        code, out, err = self.run_trim(case("trim_known_params.svh"))
        self.assertEqual(code, 0, err)
        found = self.figures(out)
        self.assertEqual(found["r1_code"], 15)
        self.assertEqual(found["r0_code"], 1)
        # R0 moves the level by 2 mV a step, so R1 is trimmed again
        self.assertEqual(found["passes"], 3)
        self.assertLess(found["tc_trimmed_ppm"], 0.01)
        self.assertLessEqual(found["r1_low_r1_code"], 4)
        self.assertEqual(found["r1_low_r0_code"], 0)
        self.assertGreaterEqual(found["r1_high_r1_code"], 27)
        self.assertEqual(found["r1_high_r0_code"], 3)

    def test_r0_by_curvature_not_box_tc(self):
        code, out, err = self.run_trim(case("trim_tilt_params.svh"))
        self.assertEqual(code, 0, err)
        found = self.figures(out)
        self.assertEqual(found["r0_code"], 1)
        # The tilt moves the mean of 27 C and 85 C by 1.2 mV, over half of R1's step
        self.assertEqual(found["r1_code"], 16)
        # 40 uV/C of tilt on 1.2 V is 33.3 ppm/C, and code 1 leaves no bow
        self.assertAlmostEqual(found["tc_trimmed_ppm"], 33.33, delta=0.1)

    def test_bcs_die_leaves_code_2(self):
        code, out, err = self.run_trim(case("trim_known_params.svh"), corner="ff_hot")
        self.assertEqual(code, 0, err)
        self.assertIn("case bcs: R0 1, nominal 2, flattest by sweep 1, ok", self.log())

    def test_bcs_die_on_code_2_fails(self):
        code, _, err = self.run_trim(case("trim_nominal_params.svh"), corner="ff_hot")
        self.assertNotEqual(code, 0)
        self.assertIn("case bcs: R0 2", err)
        self.assertIn("FAILED", err)

    def test_nominal_die_passes_at_tt(self):
        code, out, err = self.run_trim(case("trim_nominal_params.svh"))
        self.assertEqual(code, 0, err)
        found = self.figures(out)
        self.assertEqual((found["r1_code"], found["r0_code"], found["passes"]), (16, 2, 1))

    def test_bandgap_die(self):
        code, out, err = self.run_trim(case("trim_bandgap_params.svh"), model=BANDGAP)
        self.assertEqual(code, 0, err)
        found = self.figures(out)
        self.assertEqual((found["r1_code"], found["r0_code"], found["passes"]), (15, 2, 2))
        self.assertAlmostEqual(found["tc_trimmed_ppm"], 12.37, delta=0.1)
        self.assertEqual((found["r1_low_r1_code"], found["r1_low_r0_code"]), (1, 0))
        self.assertEqual((found["r1_high_r1_code"], found["r1_high_r0_code"]), (28, 3))

    def test_bandgap_bcs_die_leaves_code_2(self):
        code, out, err = self.run_trim(case("trim_bandgap_bcs_params.svh"), corner="ff_hot", model=BANDGAP)
        self.assertEqual(code, 0, err)
        self.assertEqual(self.figures(out)["r0_code"], 0)
        self.assertIn("case bcs: R0 0, nominal 2, flattest by sweep 0, ok", self.log())

    def log(self):
        with open(os.path.join(self.folder, "run", "trim.log")) as handle:
            return handle.read()

    # FAILURES
    def test_flipping_codes_fail_on_pass_count(self):
        code, _, err = self.run_trim(case("trim_flip_params.svh"))
        self.assertNotEqual(code, 0)
        self.assertIn("codes still moving after 6 passes", err)

    def test_die_out_of_r1_range_fails(self):
        code, _, err = self.run_trim(case("trim_range_params.svh"))
        self.assertNotEqual(code, 0)
        self.assertIn("R1 code 32 outside 0 to 31", err)

    def test_nan_output_fails(self):
        code, _, err = self.run_trim(case("trim_nan_params.svh"))
        self.assertNotEqual(code, 0)
        self.assertIn("vref nan at -40.0 C", err)

    def test_unknown_code_fails(self):
        copy = os.path.join(self.folder, "copy")
        shutil.copytree(os.path.join(ROOT, "model"), os.path.join(copy, "model"))
        subprocess.run(["patch", "-s", "-p1", "-i", case("trim_unset_code.patch")], cwd=copy, check=True)
        code, _, err = self.run_trim(case("trim_known_params.svh"),
                                     bench=os.path.join(copy, "model", "trim_tb.sv"))
        self.assertNotEqual(code, 0)
        self.assertIn("unknown trim code r1 16 r0 x", err)

    def test_missing_params_fail(self):
        code, _, err = self.run_trim(case("trim_absent_params.svh"))
        self.assertNotEqual(code, 0)
        self.assertIn("no parameter file", err)

    def test_garbled_params_fail(self):
        code, _, err = self.run_trim(case("trim_garbled_params.svh"))
        self.assertNotEqual(code, 0)
        self.assertIn("compile failed", err)

    def test_signoff_run_folder_and_corner(self):
        environment = dict(os.environ, SIGNOFF_CORNER="ff_hot", SIGNOFF_DIR=self.folder)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "trim.py"), "--params",
                                 case("trim_known_params.svh"), "--model", STANDIN],
                                env=environment, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(os.path.join(self.folder, "trim", "trim.log")) as handle:
            self.assertIn("+corner=ff_hot", handle.readline())

    def test_no_corner_fails(self):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_CORNER", None)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "trim.py"), "--params",
                                 case("trim_known_params.svh"), "--model", STANDIN, "--out", self.folder],
                                env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no corner", result.stderr)


class TrimOutput(unittest.TestCase):
    """Reading the bench's output."""

    GOOD = ("pass 1 of nominal: R1 code 17, R0 code 2\n"
            "case nominal: R1 17, R0 2, 1 passes, box TC 3.000 ppm/C (limit 40), flattest R0 by sweep 2, ok\n"
            "tc_trimmed_ppm = 3.0000\nr1_code = 17\nr0_code = 2\npasses = 1\n")

    def test_figures_in_order(self):
        found = trim.figures(self.GOOD)
        self.assertEqual(list(found), ["tc_trimmed_ppm", "r1_code", "r0_code", "passes"])
        self.assertEqual(found["tc_trimmed_ppm"], "3.0000")

    def test_unparsed_line_fails(self):
        with self.assertRaisesRegex(trim.TrimError, "unparsed line"):
            trim.figures(self.GOOD + "VCD info: dumpfile opened\n")

    def test_failed_case_line_fails(self):
        with self.assertRaisesRegex(trim.TrimError, "unparsed line"):
            trim.figures(self.GOOD.replace(", ok\n", ", FAILED\n"))

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(trim.TrimError, "missing figures: passes"):
            trim.figures(self.GOOD.replace("passes = 1\n", ""))

    def test_repeated_figure_fails(self):
        with self.assertRaisesRegex(trim.TrimError, "printed twice"):
            trim.figures(self.GOOD + "r1_code = 18\n")

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(trim.TrimError, "unparsed line"):
            trim.figures(self.GOOD.replace("r1_code = 17", "r1_code = 1 7"))


if __name__ == "__main__":
    unittest.main()
