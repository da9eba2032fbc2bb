import os
import re
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import datasheet_table  # noqa: E402
import plots  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
RUN = os.path.join(CASES, "datasheet_run")


class GarbledCopy:
    """A run folder copied to a temporary place, one file of it replaced."""

    def __init__(self, relative, text):
        self.relative, self.text = relative, text

    def __enter__(self):
        self.place = tempfile.mkdtemp()
        self.run = os.path.join(self.place, "run")
        shutil.copytree(RUN, self.run)
        path = os.path.join(self.run, self.relative)
        if self.text is None:
            os.remove(path)
        else:
            with open(path, "w") as handle:
                handle.write(self.text)
        return self.run

    def __exit__(self, *exc):
        shutil.rmtree(self.place)


class RunFolderTest(unittest.TestCase):
    def test_settings_read_as_numbers(self):
        folder = plots.run_folder(RUN, "psrr", "tt", range=1)
        self.assertEqual(os.path.basename(folder), "tt_range_1")
        self.assertEqual(os.path.basename(plots.run_folder(RUN, "psrr", "tt", range=1.0)), "tt_range_1")

    def test_missing_setting_or_bench_fails(self):
        with self.assertRaises(plots.MeasureError):
            plots.run_folder(RUN, "psrr", "tt", range=0)
        with self.assertRaises(plots.MeasureError):
            plots.run_folder(RUN, "startup", "tt", range=0)


class ReaderTest(unittest.TestCase):
    def test_temperature_curve_joins_both_sweeps(self):
        temperatures, values = plots.temperature_curve(plots.run_folder(RUN, "compensation", "tt"), "on")
        self.assertEqual(temperatures, [-40.0, -7.5, 25.0, 75.0, 125.0])
        self.assertEqual(values, [1.202, 1.2005, 1.2, 1.201, 1.203])
        temperatures, values = plots.temperature_curve(plots.run_folder(RUN, "compensation", "tt"), "off")
        self.assertEqual(values, [1.204, 1.2, 1.206])

    def test_temperature_curve_short_of_the_range_fails(self):
        text = " 2.5000000000e+01  1.2000000000e+00 \n 1.2000000000e+02  1.2060000000e+00 \n"
        with GarbledCopy("spec/compensation/tt/off_hot.dat", text) as run:
            with self.assertRaises(plots.MeasureError):
                plots.temperature_curve(plots.run_folder(run, "compensation", "tt"), "off")

    def test_rejection_known_answer(self):
        frequencies, rejection = plots.rejection_curve(os.path.join(RUN, "spec/psrr/tt_range_1/psrr_sweep.dat"))
        self.assertEqual(frequencies, [10.0, 1e3, 1e7])
        for got, expected in zip(rejection, [60.0, 40.0, 3.0103]):
            self.assertAlmostEqual(got, expected, places=3)

    def test_rejection_reads_vref_not_vcore(self):
        # vcore's columns are half of vref's at 10 Hz, which would read 66 dB
        _, rejection = plots.rejection_curve(os.path.join(RUN, "spec/psrr/tt_range_1/psrr_sweep.dat"))
        self.assertLess(rejection[0], 61)

    def test_noise_known_answer(self):
        frequencies, density = plots.noise_curve(os.path.join(RUN, "spec/noise/tt_range_0/noise_sweep.dat"))
        self.assertEqual(frequencies, [10.0, 1e3, 1e6])
        for got, expected in zip(density, [2000.0, 240.0, 100.0]):
            self.assertAlmostEqual(got, expected, places=6)

    def test_garbled_spectra_fail(self):
        cases = [
            ("spec/noise/tt_range_0/noise_sweep.dat", " 1.0e+01  2.0e-06 \n 1.0e+03  x \n 1.0e+06  1.0e-07 \n"),
            ("spec/noise/tt_range_0/noise_sweep.dat", " 1.0e+01  2.0e-06 \n 1.0e+03  nan \n 1.0e+06  1.0e-07 \n"),
            ("spec/noise/tt_range_0/noise_sweep.dat", " 1.0e+01  2.0e-06 \n 1.0e+03  2.4e-07 \n"),
            ("spec/noise/tt_range_0/noise_sweep.dat", " 1.0e+01  2.0e-06 \n 1.0e+06  1.0e-07 \n 1.0e+03  2.4e-07 \n"),
            ("spec/noise/tt_range_0/noise_sweep.dat", ""),
            ("spec/noise/tt_range_0/noise_sweep.dat", None),
            ("spec/psrr/tt_range_1/psrr_sweep.dat", " 1.0e+01  1.0e-03  0.0e+00 \n 1.0e+07  1.0e-03  0.0e+00 \n"),
            ("spec/psrr/tt_range_1/psrr_sweep.dat", " 1.0e+01  0  0  0  0 \n 1.0e+07  1.0e-03  0  0  0 \n"),
        ]
        for relative, text in cases:
            with self.subTest(relative=relative, text=text), GarbledCopy(relative, text) as run:
                with self.assertRaises(plots.MeasureError):
                    if "noise" in relative:
                        plots.noise_curve(os.path.join(run, relative))
                    else:
                        plots.rejection_curve(os.path.join(run, relative))

    def test_codes_known_answer(self):
        codes, values = plots.code_curve(os.path.join(RUN, "spec/codes_r1/tt/codes_r1.dat"), 32)
        self.assertEqual(codes, list(range(32)))
        self.assertAlmostEqual(values[16] - values[0], 0.04, places=9)
        _, values = plots.code_curve(os.path.join(RUN, "spec/codes_r0/tt/codes_r0.dat"), 4)
        self.assertAlmostEqual(values[3] - values[0], 0.003, places=9)

    def test_codes_missing_or_out_of_order_fail(self):
        for text in (" 0  1.2 \n 1  1.201 \n 3  1.203 \n 2  1.202 \n", " 0  1.2 \n 1  1.201 \n 2  1.202 \n"):
            with self.subTest(text=text), GarbledCopy("spec/codes_r0/tt/codes_r0.dat", text) as run:
                with self.assertRaises(plots.MeasureError):
                    plots.code_curve(os.path.join(run, "spec/codes_r0/tt/codes_r0.dat"), 4)

    def test_mismatch_known_answer(self):
        paths = sorted(os.path.join(RUN, "spec/mismatch", name, "post.log")
                       for name in os.listdir(os.path.join(RUN, "spec/mismatch")))
        values = plots.sample_outputs(paths)
        self.assertEqual(sorted(values), [1201.0, 1203.0, 1205.0])
        mean, sigma = plots.mean_sigma(values)
        self.assertAlmostEqual(mean, 1203.0)
        self.assertAlmostEqual(sigma, 2.0)

    def test_garbled_mismatch_sample_fails(self):
        for text in ("vout_v = 1.2\n", "vout_mv = 1201.0\nvout_mv = 1202.0\n", "vout_mv = nan\n",
                     "vout_mv = 12o1\n", None):
            with self.subTest(text=text), GarbledCopy("spec/mismatch/tt_sample_2/post.log", text) as run:
                paths = [os.path.join(run, "spec/mismatch", name, "post.log") for name in
                         ("tt_sample_1", "tt_sample_2", "tt_sample_3")]
                with self.assertRaises(plots.MeasureError):
                    plots.sample_outputs(paths)
        with self.assertRaises(plots.MeasureError):
            plots.sample_outputs([])


class TableTest(unittest.TestCase):
    def setUp(self):
        self.config = os.path.join(ROOT, "signoff", "viogap.toml")
        self.values = os.path.join(CASES, "values.csv")
        self.report = os.path.join(CASES, "datasheet_report.json")

    def rows(self, only):
        text = datasheet_table.table(self.config, self.values, self.report, "CI abc1234", "rows", only)
        cells = [found.group(1) for found in re.finditer(r"^ +(?:\* )?- (.*)$", text, re.MULTILINE)]
        return {cells[index]: cells[index + 1:index + 9] for index in range(9, len(cells), 9)}

    def test_min_typ_max_over_corners(self):
        rows = self.rows(["function", "psrr", "sigma"])
        self.assertEqual(rows["function"][1:5], ["-0.5", "-0.5", "0.7", "-3 to 3"])
        self.assertEqual(rows["psrr"][1:5], ["56.8", "66.1", "66.1", "at least 55"])
        self.assertEqual(rows["sigma"][1:4], ["5.2", "5.2", "5.2"])

    def test_status_and_source(self):
        rows = self.rows(["function", "psrr", "noise", "tc", "line_regulation"])
        self.assertEqual(rows["function"][7], "met")
        self.assertEqual(rows["function"][6], "extracted core, CI abc1234")
        self.assertEqual(rows["psrr"][7], "unmet")
        self.assertEqual(rows["noise"][7], "run failed")
        self.assertEqual(rows["tc"][7], "not run")
        self.assertEqual(rows["line_regulation (stretch)"][7], "not run")

    def test_model_rows_name_the_model(self):
        rows = self.rows(None)
        self.assertEqual(rows["model_agreement"][1:4], ["0.16", "0.26", "0.26"])
        self.assertEqual(rows["model_agreement"][6], "model fitted on the extracted core, CI abc1234")
        self.assertEqual(rows["tc_trimmed (stretch)"][7], "not run")
        self.assertEqual(rows["function"][6], "extracted core, CI abc1234")

    def test_statuses_from_report(self):
        statuses = datasheet_table.read_statuses(self.report)
        self.assertEqual(statuses["function"], "pass")
        self.assertEqual(statuses["psrr"], "fail")
        self.assertEqual(statuses["model_agreement"], "pending")
        self.assertEqual(statuses["line_regulation"], "fail")
        self.assertEqual(statuses["tc_trimmed"], "not run")

    def test_missing_or_garbled_inputs_fail(self):
        with tempfile.TemporaryDirectory() as place:
            garbled_values = os.path.join(place, "values.csv")
            with open(garbled_values, "w") as handle:
                handle.write("row,where,value,unit,netlist\nfunction,tt range=0,abc,%,schematic\n")
            garbled_report = os.path.join(place, "report.json")
            with open(garbled_report, "w") as handle:
                handle.write('{"checks": {"spec": {"items": [')
            for values, report in ((os.path.join(place, "none.csv"), self.report),
                                   (self.values, os.path.join(place, "none.json")),
                                   (garbled_values, self.report), (self.values, garbled_report)):
                with self.subTest(values=values, report=report), self.assertRaises(datasheet_table.TableError):
                    datasheet_table.table(self.config, values, report, "CI abc1234", "rows")


if __name__ == "__main__":
    unittest.main()
