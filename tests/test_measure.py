import cmath
import io
import math
import os
from pathlib import Path
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout, redirect_stderr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402


def exponential(tau, final, start_value, t_step=0.0, stop=None, points=4000):
    stop = stop or t_step + 20 * tau
    times = [stop * index / points for index in range(points + 1)]
    values = [start_value if t < t_step else final + (start_value - final) * math.exp(-(t - t_step) / tau)
              for t in times]
    return times, values


def two_pole(frequency, dc_gain=1000.0, pole1=1e3, pole2=1e6):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def analytic_margin(loop, low=1.0, high=1e9):
    # dense bisection on |T| = 1
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    margin = 180 + math.degrees(cmath.phase(loop(low)))
    return (margin - 360 if margin > 180 else margin), low


class SettleTest(unittest.TestCase):
    def test_rising_exponential(self):
        tau = 2e-6
        times, values = exponential(tau, 1.2, 0.0)
        got = measure.settle_time(times, values, 1.2, 1e-3, 0.0, 1e-6)
        self.assertAlmostEqual(got, tau * math.log(1000), delta=0.01 * tau * math.log(1000))

    def test_falling_exponential_and_start(self):
        tau = 1e-6
        times, values = exponential(tau, 1.2, 2.4, t_step=5e-6)
        got = measure.settle_time(times, values, 1.2, 1e-3, 5e-6, 1e-6)
        self.assertAlmostEqual(got, tau * math.log(1000 * 1.2 / 1.2), delta=0.02 * tau * 7)

    def test_never_settles(self):
        times, values = exponential(1e-3, 1.2, 0.0, stop=1e-3)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(times, values, 1.2, 1e-3, 0.0, 1e-6)

    def test_needs_dwell(self):
        tau = 1e-6
        times, values = exponential(tau, 1.2, 0.0, stop=7.2e-6)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(times, values, 1.2, 1e-3, 0.0, 2e-6)

    def test_settled_from_start(self):
        self.assertEqual(measure.settle_time([0, 1e-6, 2e-6], [1.2, 1.2, 1.2], 1.2, 1e-3, 0, 1e-6), 0.0)

    def test_bad_vectors(self):
        with self.assertRaises(measure.MeasureError):
            measure.settle_time([0, 2, 1], [1, 1, 1], 1.0, 1e-3, 0, 0)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time([0, 1], [1], 1.0, 1e-3, 0, 0)


class SettledValueTest(unittest.TestCase):
    def test_mean_of_a_ramp_on_uneven_steps(self):
        times = [0, 1e-6, 3e-6, 4e-6, 7e-6, 10e-6]
        values = [2 * t * 1e5 for t in times]
        # mean of 2e5 t over the last 4 us (6 to 10 us) is 2e5 * 8e-6
        self.assertAlmostEqual(measure.time_average(times, values, 4e-6), 1.6, places=9)

    def test_mean_ignores_the_start(self):
        times = [index * 1e-7 for index in range(1001)]
        values = [0.0 if t < 50e-6 else 1.2 for t in times]
        self.assertAlmostEqual(measure.time_average(times, values, 20e-6), 1.2, places=12)

    def test_window_must_fit(self):
        with self.assertRaises(measure.MeasureError):
            measure.time_average([0, 1e-6], [1, 1], 5e-6)
        with self.assertRaises(measure.MeasureError):
            measure.time_average([0, 2e-6, 1e-6], [1, 1, 1], 1e-7)

    def test_line_regulation_either_sign(self):
        supplies = [3.0, 3.3, 3.6]
        self.assertAlmostEqual(measure.line_regulation(supplies, [1.2, 1.20005, 1.2001]), 0.16667, places=4)
        self.assertAlmostEqual(measure.line_regulation(supplies, [1.2001, 1.20005, 1.2]), 0.16667, places=4)
        with self.assertRaises(measure.MeasureError):
            measure.line_regulation(supplies[::-1], [1.2, 1.2, 1.2])

    def test_rejection(self):
        self.assertAlmostEqual(measure.rejection_db(6e-4, 8e-4), 60.0, places=9)
        self.assertAlmostEqual(measure.rejection_db(0, -1e-3), 60.0, places=9)
        with self.assertRaises(measure.MeasureError):
            measure.rejection_db(0, 0)


class BoxTcTest(unittest.TestCase):
    def test_linear_drift(self):
        temperatures = [-40 + 5 * index for index in range(34)]
        values = [1.2 * (1 + 20e-6 * (t - 27)) for t in temperatures]
        self.assertAlmostEqual(measure.box_tc_ppm(temperatures, values), 20.0, delta=0.05)

    def test_bow_both_directions(self):
        temperatures = [-40, 0, 42.5, 80, 125]
        bow = [1.2 + 1e-6 * (t - 42.5) ** 2 for t in temperatures]
        droop = [1.2 - 1e-6 * (t - 42.5) ** 2 for t in temperatures]
        expected = 1e-6 * 82.5 ** 2 / 165 * 1e6
        self.assertAlmostEqual(measure.box_tc_ppm(temperatures, bow), expected / 1.2, delta=0.5)
        self.assertAlmostEqual(measure.box_tc_ppm(temperatures, droop), expected / 1.2, delta=0.5)

    def test_too_few(self):
        with self.assertRaises(measure.MeasureError):
            measure.box_tc_ppm([27, 125], [1.2, 1.21])
        with self.assertRaises(measure.MeasureError):
            measure.box_tc_ppm([27, 27, 27], [1.2, 1.21, 1.22])


class MarginTest(unittest.TestCase):
    def sampled(self, loop):
        frequencies = [10 ** (index / 40) for index in range(0, 361)]
        values = [loop(f) for f in frequencies]
        return frequencies, [v.real for v in values], [v.imag for v in values]

    def test_two_pole(self):
        expected, unity = analytic_margin(two_pole)
        margin, found = measure.phase_margin(*self.sampled(two_pole))
        self.assertAlmostEqual(margin, expected, delta=0.3)
        self.assertAlmostEqual(math.log10(found), math.log10(unity), delta=0.01)

    def test_low_margin(self):
        loop = lambda f: two_pole(f, dc_gain=1e5, pole1=10, pole2=1e4)
        expected, _ = analytic_margin(loop)
        margin, _ = measure.phase_margin(*self.sampled(loop))
        self.assertLess(expected, 20)
        self.assertAlmostEqual(margin, expected, delta=0.3)

    def test_three_poles_past_180(self):
        loop = lambda f: two_pole(f, dc_gain=1e4, pole1=100, pole2=1e4) / (1 + 2j * math.pi * f / (2 * math.pi * 1e4))
        expected, _ = analytic_margin(loop)
        margin, _ = measure.phase_margin(*self.sampled(loop))
        self.assertLess(expected, 0)
        self.assertAlmostEqual(margin, expected, delta=0.5)

    def test_positive_feedback_fails(self):
        loop = lambda f: -two_pole(f)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(*self.sampled(loop))

    def test_no_crossing_fails(self):
        loop = lambda f: two_pole(f, dc_gain=0.5)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(*self.sampled(loop))


class TrimTest(unittest.TestCase):
    def test_closest_both_orders(self):
        codes = [14, 15, 16, 17]
        values = [1.194, 1.197, 1.2011, 1.204]
        self.assertEqual(measure.closest_code(codes, values, 1.2), 16)
        self.assertEqual(measure.closest_code(codes[::-1], values[::-1], 1.2), 16)

    def test_tie_takes_lower(self):
        self.assertEqual(measure.closest_code([3, 4], [1.199, 1.201], 1.2), 3)
        self.assertEqual(measure.closest_code([4, 3], [1.201, 1.199], 1.2), 3)


class HeadroomTest(unittest.TestCase):
    def case(self, name):
        return os.path.join(ROOT, "tests", "cases", name)

    def test_terminals_through_two_levels(self):
        terminals = measure.npn_terminals(self.case("headroom_deck.sp"))
        self.assertEqual(terminals["xtop.xleft.xq1"], ("vdd", "out", "xtop.xleft.e"))
        self.assertEqual(terminals["xtop.xright.xqg"], ("xtop.xright.c2", "out", "0"))
        self.assertEqual(len(terminals), 4)

    def test_known_voltages(self):
        voltages = measure.collector_emitter(measure.npn_terminals(self.case("headroom_deck.sp")),
                                             measure.node_voltages(Path(self.case("headroom_nodes.txt")).read_text()))
        self.assertAlmostEqual(voltages["xtop.xleft.xq1"][0], 3.5)
        self.assertAlmostEqual(voltages["xtop.xright.xq1"][0], 0.6)
        self.assertAlmostEqual(voltages["xtop.xleft.xqg"][0], 1.5)
        self.assertAlmostEqual(voltages["xtop.xleft.xqg"][1], 0.7)
        self.assertAlmostEqual(voltages["xtop.xright.xqg"][1], 0.1)

    def test_missing_node_fails(self):
        text = Path(self.case("headroom_nodes.txt")).read_text().replace("xtop.xright.e = 2.0000000000e-01\n", "")
        with self.assertRaises(measure.MeasureError):
            measure.collector_emitter(measure.npn_terminals(self.case("headroom_deck.sp")),
                                      measure.node_voltages(text))

    def test_garbled_and_missing_inputs_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.node_voltages("out = high\n")
        with self.assertRaises(measure.MeasureError):
            measure.npn_terminals(self.case("no_such_deck.sp"))

    def run_command(self, node_files):
        folder = tempfile.mkdtemp()
        try:
            for name in ("headroom_deck.sp", "headroom_cells.spice", *node_files):
                shutil.copy(self.case(name), folder)
            os.environ["SIGNOFF_DIR"] = folder
            out = io.StringIO()
            with redirect_stdout(out), redirect_stderr(io.StringIO()):
                code = measure.main(["headroom", "--deck", "headroom_deck.sp", "--nodes", *node_files,
                                     "--gain-device", "xqg"])
        finally:
            os.environ.pop("SIGNOFF_DIR")
            shutil.rmtree(folder)
        return code, out.getvalue()

    def test_command_reports_gain_device(self):
        code, out = self.run_command(["headroom_nodes.txt"])
        self.assertEqual(code, 0)
        self.assertIn("vce_max_v = 3.5000", out)
        self.assertIn("qgain_vce_v = 0.9000", out)
        self.assertIn("qgain_vcb_v = 0.7000", out)

    def test_worst_of_two_points_either_order(self):
        for files in (["headroom_nodes.txt", "headroom_nodes_b.txt"], ["headroom_nodes_b.txt", "headroom_nodes.txt"]):
            code, out = self.run_command(files)
            self.assertEqual(code, 0)
            self.assertIn("vce_max_v = 3.5500", out)
            self.assertIn("qgain_vce_v = 0.7500", out)
            self.assertIn("qgain_vcb_v = 0.7000", out)

    def test_wrong_gain_device_fails(self):
        folder = tempfile.mkdtemp()
        try:
            for name in ("headroom_deck.sp", "headroom_cells.spice", "headroom_nodes.txt"):
                shutil.copy(self.case(name), folder)
            os.environ["SIGNOFF_DIR"] = folder
            with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
                code = measure.main(["headroom", "--deck", "headroom_deck.sp", "--nodes", "headroom_nodes.txt",
                                     "--gain-device", "xqgain"])
        finally:
            os.environ.pop("SIGNOFF_DIR")
            shutil.rmtree(folder)
        self.assertEqual(code, 1)


class NoiseTest(unittest.TestCase):
    def listing(self):
        return Path(os.path.join(ROOT, "tests", "cases", "noise_listing.txt")).read_text()

    def test_blocks_add_in_power(self):
        total, blocks = measure.noise_by_block(self.listing(), "xdut.xchip.")
        self.assertAlmostEqual(total, 1.3000385e-7, delta=1e-12)
        self.assertAlmostEqual(blocks["xcore"], 5e-8, delta=1e-12)
        self.assertAlmostEqual(blocks["xbuffer"], 1.2e-7, delta=1e-12)
        self.assertAlmostEqual(blocks["bench"], 1e-9, delta=1e-15)

    def test_missing_device_fails(self):
        text = self.listing().replace("onoise_m.xdut.xchip.xbuffer.xm1.nsg13_hv_nmos = 1.2000000000e-07\n", "")
        with self.assertRaises(measure.MeasureError):
            measure.noise_by_block(text, "xdut.xchip.")

    def test_no_total_fails(self):
        text = self.listing().replace("onoise_spectrum", "onoise_other")
        with self.assertRaises(measure.MeasureError):
            measure.noise_by_block(text, "xdut.xchip.")


class ContributorTest(unittest.TestCase):
    LISTING = """frequency = 1.0e+03
onoise_n.xdut.xchip.xloop.xmm1.nsg13_hv_pmos = 3.0e-08
onoise_n.xdut.xchip.xloop.xmm1.nsg13_hv_pmos_flicker = 2.9e-08
onoise_q.xdut.xchip.xloop.xqf1.qnpn13g2 = 2.0e-08
onoise_n.xdut.xchip.xcore.xr2a_0.nr1 = 4.0e-08
onoise_n.xdut.xchip.xcore.xr2a_0.nr1_body 1/f noise = 3.0e-08
onoise_r.rrange = 1.0e-09
onoise_spectrum = 5.3852e-08
"""

    def test_known_order_and_values(self):
        ranked = measure.noise_contributors(self.LISTING, "xdut.xchip.", 3)
        self.assertEqual([name for name, _ in ranked], ["xcore.xr2a_0", "xloop.xmm1", "xloop.xqf1"])
        self.assertEqual([value for _, value in ranked], [4e-8, 3e-8, 2e-8])
        self.assertEqual(measure.noise_contributors(self.LISTING, "xdut.xchip.", 4)[3], ("rrange", 1e-9))

    def test_order_of_the_listing_does_not_matter(self):
        lines = self.LISTING.splitlines()
        reversed_text = "\n".join([lines[0]] + lines[1:-1][::-1] + [lines[-1]])
        self.assertEqual(measure.noise_contributors(reversed_text, "xdut.xchip.", 4),
                         measure.noise_contributors(self.LISTING, "xdut.xchip.", 4))

    def test_garbled_or_short_listing_fails(self):
        broken = [
            self.LISTING.replace("= 2.0e-08", "= two"),
            self.LISTING.replace("onoise_spectrum", "onoise_total"),
            self.LISTING.replace("onoise_q.xdut.xchip.xloop.xqf1.qnpn13g2 = 2.0e-08\n", ""),
            self.LISTING.replace("5.3852e-08", "1.077e-07"),
            "",
        ]
        for text in broken:
            with self.assertRaises(measure.MeasureError):
                measure.noise_contributors(text, "xdut.xchip.", 3)
        with self.assertRaises(measure.MeasureError):
            measure.noise_contributors(self.LISTING, "xdut.xchip.", 5)
        with self.assertRaises(measure.MeasureError):
            measure.noise_contributors(self.LISTING, "xdut.xchip.", 0)


class RunFolderCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        os.environ["SIGNOFF_DIR"] = self.folder

    def tearDown(self):
        shutil.rmtree(self.folder)
        os.environ.pop("SIGNOFF_DIR")

    def write(self, name, rows):
        with open(os.path.join(self.folder, name), "w") as handle:
            for row in rows:
                handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")

    def run_main(self, argv):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = measure.main(argv)
        return code, out.getvalue()


class CommandTest(RunFolderCase):
    def two_steps(self, tau_first, tau_second):
        times = [index * 1e-8 for index in range(20001)]
        values = []
        for t in times:
            if t < 100e-6:
                values.append(2.4 + (0 - 2.4) * math.exp(-t / tau_first))
            else:
                values.append(1.2 + (2.4 - 1.2) * math.exp(-(t - 100e-6) / tau_second))
        self.write("wave.dat", zip(times, values))
        self.write("dc_high.txt", [[2.4]])
        self.write("dc_low.txt", [[1.2]])
        return self.run_main(["settle", "--wave", "wave.dat", "--dc", "dc_high.txt", "dc_low.txt",
                              "--start", "0", "100e-6"])

    def test_worst_step_either_order(self):
        for slow_first in (True, False):
            taus = (3e-6, 1e-6) if slow_first else (1e-6, 3e-6)
            code, out = self.two_steps(*taus)
            self.assertEqual(code, 0)
            worst = float(out.split("=")[1])
            expected = 3e-6 * math.log(1000 * 2.4 / 2.4) if slow_first else 3e-6 * math.log(1000 * 1.2 / 1.2)
            self.assertAlmostEqual(worst, expected * 1e6, delta=0.03 * expected * 1e6)

    def test_peak_of_the_worse_step_either_order(self):
        for high_first in (True, False):
            times = [index * 1e-7 for index in range(2001)]
            first, second = (1.26, 1.2) if high_first else (1.2, 1.23)
            values = [first if 10e-6 < t < 20e-6 else second if 110e-6 < t < 120e-6 else 1.2 for t in times]
            self.write("wave.dat", zip(times, values))
            self.write("dc.txt", [[1.2]])
            code, out = self.run_main(["settle", "--wave", "wave.dat", "--dc", "dc.txt", "dc.txt",
                                       "--start", "0", "100e-6", "--tolerance", "0.1", "--peak"])
            self.assertEqual(code, 0)
            expected = 1.05 if high_first else 1.025
            self.assertIn(f"peak_ratio = {expected:.5f}", out)

    def test_extremes_command_and_garbled_wave(self):
        self.write("wave.dat", [[0.0, 1.2], [1e-6, 2.5], [2e-6, 1.1]])
        code, out = self.run_main(["extremes", "--wave", "wave.dat", "--name", "vref"])
        self.assertEqual(code, 0)
        self.assertIn("vref_min_v = 1.10000", out)
        self.assertIn("vref_max_v = 2.50000", out)
        with open(os.path.join(self.folder, "wave.dat"), "w") as handle:
            handle.write("0 1.2\n1e-6 x\n")
        code, out = self.run_main(["extremes", "--wave", "wave.dat"])
        self.assertNotEqual(code, 0)

    def run_tc(self, hot, cold):
        self.write("hot.dat", hot)
        self.write("cold.dat", cold)
        self.write("codes.dat", [[16, 1.2, 1]])
        self.write("chosen.txt", [[16]])
        return self.run_main(["tc", "--data", "hot.dat", "cold.dat", "--codes", "codes.dat",
                              "--chosen", "chosen.txt"])

    def test_tc_refuses_short_sweep(self):
        def flat(start, step, count):
            return [[start + step * i, 1.2] for i in range(count)]

        code, out = self.run_tc(flat(25, 5, 20), flat(25, -5, 14))
        self.assertNotEqual(code, 0)
        code, out = self.run_tc(flat(25, 5, 21), flat(25, -5, 13))
        self.assertNotEqual(code, 0)
        code, out = self.run_tc(flat(25, 5, 21), flat(25, -5, 14))
        self.assertEqual(code, 0)
        self.assertIn("box_ppm = 0", out)

    def test_tc_refuses_a_jump(self):
        hot = [[25 + 5 * i, 1.2 - (0.03 if i > 6 else 0.0)] for i in range(21)]
        code, out = self.run_tc(hot, [[25 - 5 * i, 1.2] for i in range(14)])
        self.assertNotEqual(code, 0)
        self.assertNotIn("box_ppm", out)

    def test_garbled_wave_fails(self):
        with open(os.path.join(self.folder, "wave.dat"), "w") as handle:
            handle.write("0 1.2\n1e-6 nan-ish\n")
        self.write("dc.txt", [[1.2]])
        code, out = self.run_main(["settle", "--wave", "wave.dat", "--dc", "dc.txt", "--start", "0"])
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_missing_dc_fails(self):
        self.write("wave.dat", [[0, 1.2], [1e-6, 1.2]])
        code, out = self.run_main(["settle", "--wave", "wave.dat", "--dc", "dc.txt", "--start", "0"])
        self.assertEqual(code, 1)

    def test_output_and_error(self):
        times = [index * 1e-7 for index in range(4001)]
        self.write("wave.dat", [(t, 2.4024) for t in times])
        self.write("target.txt", [[2.4]])
        code, out = self.run_main(["output", "--wave", "wave.dat", "--target", "target.txt"])
        self.assertEqual(code, 0)
        self.assertIn("vout_v = 2.402400", out)
        self.assertIn("vout_mv = 2402.4000", out)
        self.assertIn("vout_error_pct = 0.1", out)

    def test_supply_current_sign(self):
        self.write("idd.dat", [(index * 1e-6, -67.5e-6) for index in range(100)])
        code, out = self.run_main(["current", "--wave", "idd.dat"])
        self.assertEqual(code, 0)
        self.assertIn("idd_ua = 67.5", out)

    def test_psrr_columns(self):
        # vref 1e-3 at 2.4 V target; vcore 5e-4 in phase, so the buffer term cancels to 0 + 1e-5 j
        self.write("psrr.dat", [[1000, 1e-3, 1e-5, 5e-4, 0.0]])
        self.write("target.txt", [[2.4]])
        code, out = self.run_main(["psrr", "--data", "psrr.dat", "--target", "target.txt"])
        self.assertEqual(code, 0)
        lines = dict(line.split(" = ") for line in out.splitlines())
        self.assertAlmostEqual(float(lines["psrr_1k_db"]), 60.0, places=2)
        self.assertAlmostEqual(float(lines["core_psrr_1k_db"]), 66.02, places=2)
        self.assertAlmostEqual(float(lines["buffer_psrr_1k_db"]), 100.0, places=2)

    def test_psrr_garbled_fails(self):
        self.write("psrr.dat", [[1000, 1e-3, 1e-5, 5e-4]])
        self.write("target.txt", [[2.4]])
        code, out = self.run_main(["psrr", "--data", "psrr.dat", "--target", "target.txt"])
        self.assertEqual(code, 1)
        self.assertEqual(out, "")

    def test_tc_rejects_wrong_pick(self):
        self.write("codes.dat", [[14, 0.0, 0], [15, 1.197, 1], [16, 1.2005, 1], [17, 1.204, 1], [18, 1.1999, 0]])
        self.write("chosen.txt", [[17]])
        self.write("tc.dat", [[-40, 1.2], [27, 1.201], [125, 1.2]])
        code, _ = self.run_main(["tc", "--data", "tc.dat", "--codes", "codes.dat", "--chosen", "chosen.txt"])
        self.assertEqual(code, 1)
        self.write("chosen.txt", [[16]])
        code, out = self.run_main(["tc", "--data", "tc.dat", "--codes", "codes.dat", "--chosen", "chosen.txt"])
        self.assertEqual(code, 0)
        self.assertIn("box_ppm = 5.049", out)


class SpanAndPeakTest(unittest.TestCase):
    def test_short_sweep_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.check_span([-35.0, 27.0, 125.0], -40.0, 125.0)
        with self.assertRaises(measure.MeasureError):
            measure.check_span([-40.0, 27.0, 120.0], -40.0, 125.0)
        with self.assertRaises(measure.MeasureError):
            measure.check_span([], -40.0, 125.0)

    def test_full_sweep_passes_in_either_order(self):
        measure.check_span([-40.0, 27.0, 125.0], -40.0, 125.0)
        measure.check_span([125.0, 27.0, -40.0], -40.0, 125.0)

    def test_extremes_known_answer(self):
        times = [index * 1e-6 for index in range(101)]
        values = [1.2 + 0.1 * math.sin(2 * math.pi * t / 40e-6) for t in times]
        lowest, highest = measure.extremes(times, values, 0.0)
        self.assertAlmostEqual(lowest, 1.1, places=6)
        self.assertAlmostEqual(highest, 1.3, places=6)

    def test_extremes_ignore_before_start(self):
        times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
        for values, expected in (([3.3, 0.0, 1.2, 1.25, 1.19], (1.19, 1.25)),
                                 ([0.0, 3.3, 1.25, 1.2, 1.21], (1.2, 1.25))):
            self.assertEqual(measure.extremes(times, values, 2e-6), expected)

    def test_peak_ratio_reads_the_whole_record(self):
        times, values = exponential(1e-6, 1.2, 0.0)
        values[1000] = 1.32
        self.assertAlmostEqual(measure.peak_ratio(times, values, 1.2, 0.0), 1.1, places=9)
        times, values = exponential(1e-6, 1.2, 2.4)
        self.assertAlmostEqual(measure.peak_ratio(times, values, 1.2, 0.0), 2.0, places=9)
        self.assertAlmostEqual(measure.peak_ratio(times, values, 2.4, 0.0), 1.0, places=9)

    def test_peak_ratio_bad_inputs(self):
        with self.assertRaises(measure.MeasureError):
            measure.peak_ratio([0.0, 1.0], [1.0, 1.1], 0.0, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.peak_ratio([0.0, 1.0], [1.0, 1.1], 1.0, 2.0)


class JumpTest(unittest.TestCase):
    def line(self, step_at=None, step=0.0):
        temperatures = [float(t) for t in range(-40, 126, 5)]
        values = [1.2 + 20e-6 * t + (step if step_at is not None and t >= step_at else 0.0) for t in temperatures]
        return temperatures, values

    def test_threshold_both_signs_and_orders(self):
        # 1000 ppm/C over 5 C at 1.2 V is 6 mV
        for step in (5.4e-3, -5.4e-3):
            temperatures, values = self.line(60, step)
            measure.check_jumps(temperatures, values)
            measure.check_jumps(temperatures[::-1], values[::-1])
        for step in (6.6e-3, -6.6e-3):
            temperatures, values = self.line(60, step)
            with self.assertRaises(measure.MeasureError):
                measure.check_jumps(temperatures, values)
            with self.assertRaises(measure.MeasureError):
                measure.check_jumps(temperatures[::-1], values[::-1])

    def test_false_state_of_a_restarted_sweep_fails(self):
        # vref of a tt sweep from -37 C up to where it stopped, then of its restart at 33 C in the false state
        temperatures, values = measure.read_table(os.path.join(ROOT, "tests", "cases", "sweep_false_state.dat"), 2)
        with self.assertRaisesRegex(measure.MeasureError, "between 28 and 33 C"):
            measure.check_jumps(temperatures, values)
        measure.check_jumps(temperatures[:14], values[:14])
        with self.assertRaisesRegex(measure.MeasureError, "between 38 and 43 C"):
            measure.check_jumps(temperatures[15:], values[15:])

    def test_meeting_sweeps(self):
        hot = [(25.0 + 5 * i, 1.2 + 1e-5 * i) for i in range(21)]
        cold = [(25.0 - 5 * i, 1.2 - 1e-5 * i) for i in range(14)]
        points = hot + cold
        measure.check_jumps([t for t, _ in points], [v for _, v in points])
        cold[0] = (25.0, 1.175)
        points = hot + cold
        with self.assertRaises(measure.MeasureError):
            measure.check_jumps([t for t, _ in points], [v for _, v in points])

    def test_garbled_inputs_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.check_jumps([25.0, 30.0], [1.2])
        with self.assertRaises(measure.MeasureError):
            measure.check_jumps([25.0], [1.2])
        with self.assertRaises(measure.MeasureError):
            measure.check_jumps([25.0, 30.0, 35.0], [1.2, 0.0, 1.2])


class LoopGainDeckTest(unittest.TestCase):
    """The injection include against the analytic loop gain of tests/cases/loop_two_pole.sp."""

    def test_two_pole_deck(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not installed")
        folder = tempfile.mkdtemp()
        try:
            deck = Path(os.path.join(ROOT, "tests", "cases", "loop_two_pole.sp")).read_text()
            deck = deck.replace("../../benches/loop_gain.inc", os.path.join(ROOT, "benches", "loop_gain.inc"))
            with open(os.path.join(folder, "deck.sp"), "w") as handle:
                handle.write(deck)
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                    timeout=120)
            self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
            frequencies, real, imaginary = measure.read_table(os.path.join(folder, "loop.dat"), 3)
        finally:
            shutil.rmtree(folder)

        gm, ra, ca, r1, r2, cfb = 1e-3, 100e3, 10e-12, 10e3, 10e3, 1e-9

        def loop(frequency):
            s = 2j * math.pi * frequency
            feedback = 1 / (1 / r2 + s * cfb)
            branch = r1 + feedback
            drive = 1 / (1 / ra + s * ca + 1 / branch)
            return gm * drive * feedback / branch

        for frequency, x, y in list(zip(frequencies, real, imaginary))[::20]:
            self.assertAlmostEqual(abs(complex(x, y)) / abs(loop(frequency)), 1.0, delta=1e-3)
        expected, _ = analytic_margin(loop)
        margin, _ = measure.phase_margin(frequencies, real, imaginary)
        self.assertAlmostEqual(margin, expected, delta=0.5)


class CompensationTest(RunFolderCase):
    NETLIST = "* cells\nXMFN1 fold_n fold_n vss vss sg13_hv_nmos w=40u\nXMFN2 r0 fold_n vss vss sg13_hv_nmos w=40u\n"

    def write_text(self, name, text):
        Path(os.path.join(self.folder, name)).write_text(text)

    def curve(self, prefix, bow):
        # 1.2 V with a tilt and a bow of t squared, swept from 25 C out to each end
        value = lambda t: 1.2 + 2e-6 * t + bow * ((t - 42.5) / 82.5) ** 2
        hot = [(t, value(t)) for t in range(25, 126, 5)]
        cold = [(t, value(t)) for t in range(25, -41, -5)]
        self.write(f"{prefix}_hot.dat", hot)
        self.write(f"{prefix}_cold.dat", cold)

    def run_main(self, extra=()):
        argv = ["compensation", "--on", "on_hot.dat", "on_cold.dat", "--off", "off_hot.dat", "off_cold.dat",
                "--codes", "codes.dat", "--netlists", "cells.spice", "cells_off.spice", "--sink", "xmfn2",
                "--off-deck", "off.sp", *extra]
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = measure.main(argv)
        figures = {}
        for line in out.getvalue().splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return code, figures

    def prepare(self, bow_on=0.5e-3, bow_off=2e-3, currents=(100e-9, 104e-9, 106e-9, 108e-9)):
        self.curve("on", bow_on)
        self.curve("off", bow_off)
        self.write("codes.dat", [(code, current, 1.2, 0.15 + 0.07 * code) for code, current in enumerate(currents)])
        self.write_text("cells.spice", self.NETLIST)
        self.write_text("cells_off.spice", self.NETLIST.replace("XMFN2 r0 fold_n vss vss sg13_hv_nmos w=40u",
                                                                "XMFN2 r0 fold_n vss vss sg13_hv_nmos w=40n"))
        self.write_text("off.sp", "title\n.include cells_off.spice\n.end\n")

    def test_parabola_known_answer(self):
        # residual of t squared on -1, 0, 1 after the best line is 1/3, -2/3, 1/3
        self.assertAlmostEqual(measure.curvature([-1.0, 0.0, 1.0], [1.0, 0.0, 1.0]), 1.0, places=12)
        self.assertAlmostEqual(measure.curvature([0.0, 1.0, 2.0], [3.0, 5.0, 7.0]), 0.0, places=12)

    def test_curvature_ignores_tilt_and_sign(self):
        temperatures = [float(t) for t in range(-40, 126, 5)]
        bow = [((t - 42.5) / 82.5) ** 2 for t in temperatures]
        plain = measure.curvature(temperatures, bow)
        tilted = measure.curvature(temperatures, [b + 0.01 * t for b, t in zip(bow, temperatures)])
        self.assertAlmostEqual(plain, tilted, places=9)
        self.assertAlmostEqual(measure.curvature(temperatures, [-b for b in bow]), plain, places=9)

    def test_ratio_is_with_over_without(self):
        self.prepare()
        code, figures = self.run_main()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["curvature_ratio"], 0.25, delta=1e-3)
        self.assertAlmostEqual(figures["curvature_off_mv"] / figures["curvature_mv"], 4.0, delta=1e-3)
        self.prepare(bow_on=2e-3, bow_off=0.5e-3)
        code, figures = self.run_main()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["curvature_ratio"], 4.0, delta=1e-2)

    def test_spread_either_order(self):
        for currents in ((100e-9, 105e-9, 110e-9, 108e-9), (110e-9, 105e-9, 100e-9, 108e-9)):
            self.prepare(currents=currents)
            code, figures = self.run_main()
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["icomp_spread"], 0.1, delta=1e-4)
            self.assertAlmostEqual(figures["icomp_0_na"], currents[0] * 1e9, delta=1e-3)

    def test_short_sweep_fails(self):
        self.prepare()
        self.write("off_cold.dat", [(t, 1.2) for t in range(25, -36, -5)])
        self.assertEqual(self.run_main()[0], 1)

    def test_jump_fails(self):
        for prefix in ("on", "off"):
            self.prepare()
            self.write(f"{prefix}_hot.dat", [(t, 1.2 - (0.03 if t > 60 else 0.0)) for t in range(25, 126, 5)])
            self.assertEqual(self.run_main()[0], 1)
        self.prepare()
        self.write("on_cold.dat", [(t, 1.17 if t == 25 else 1.2) for t in range(25, -41, -5)])
        self.assertEqual(self.run_main()[0], 1)

    def test_spice_numbers(self):
        self.assertAlmostEqual(measure.spice_number("40u"), 40e-6, delta=1e-18)
        self.assertAlmostEqual(measure.spice_number("40n"), 40e-9, delta=1e-21)
        self.assertAlmostEqual(measure.spice_number("2meg"), 2e6, delta=1e-6)
        with self.assertRaises(measure.MeasureError):
            measure.spice_number("4x0u")

    def test_copy_that_removes_or_moves_more_fails(self):
        for copy in (self.NETLIST.replace("XMFN2 r0 fold_n vss vss sg13_hv_nmos w=40u\n", ""),
                     self.NETLIST.replace("XMFN2 r0 fold_n vss vss sg13_hv_nmos w=40u", "XMFN2 vss fold_n vss vss sg13_hv_nmos w=40n"),
                     self.NETLIST.replace("XMFN2 r0 fold_n vss vss sg13_hv_nmos w=40u", "XMFN2 r0 fold_n vss vss sg13_hv_nmos w=4u"),
                     self.NETLIST.replace("XMFN1 fold_n fold_n vss vss sg13_hv_nmos w=40u", "XMFN1 fold_n fold_n vss vss sg13_hv_nmos w=40n"),
                     self.NETLIST):
            self.prepare()
            self.write_text("cells_off.spice", copy)
            self.assertEqual(self.run_main()[0], 1, copy)

    def test_off_deck_must_load_the_copy(self):
        self.prepare()
        self.write_text("off.sp", "title\n.include cells.spice\n.end\n")
        self.assertEqual(self.run_main()[0], 1)

    def test_missing_and_garbled_inputs_fail(self):
        self.prepare()
        os.remove(os.path.join(self.folder, "codes.dat"))
        self.assertEqual(self.run_main()[0], 1)
        self.prepare()
        self.write("codes.dat", [(code, 1e-7, 1.2, 0.2) for code in (0, 1, 3)])
        self.assertEqual(self.run_main()[0], 1)
        self.prepare()
        self.write_text("on_hot.dat", "25 1.2\n30 nan\n")
        self.assertEqual(self.run_main()[0], 1)
        self.prepare(currents=(0.0, 1e-7, 1e-7, 1e-7))
        self.assertEqual(self.run_main()[0], 1)

    LISTING = """frequency = 1.0e+03
onoise_q.xdut.xchip.xcore.xqg.qnpn13g2 = 5.0e-08
onoise_q.xdut.xchip.xcore.xqg.qnpn13g2_1overfbe = 3.0e-08
onoise_q.xdut.xchip.xcore.xqg.qnpn13g2_ib = 4.0e-08
onoise_q.xdut.xchip.xcore.xql_0.qnpn13g2 = 3.0e-08
onoise_q.xdut.xchip.xcore.xql_1.qnpn13g2 = 4.0e-08
onoise_n.xdut.xchip.xcore.xmfn2.nsg13_hv_nmos = 1.2e-08
onoise_n.xdut.xchip.xcore.xmfn2.nsg13_hv_nmos_flicker = 1.2e-08
onoise_n.xdut.xchip.xcore.xr0f_0.nr1 = 9.0e-08
onoise_q.xdut.xchip.xloop.xqf.qnpn13g2 = 7.0e-08
onoise_spectrum = 1.5e-07
"""

    def test_compensation_noise_groups(self):
        parts = measure.compensation_noise(self.LISTING, "xdut.xchip.xcore.", "xqg", "xql_", ("xmgc", "xmfp", "xmfn"))
        self.assertAlmostEqual(parts["qgain"], 5e-8, delta=1e-12)
        self.assertAlmostEqual(parts["qgain_flicker"], 3e-8, delta=1e-12)
        self.assertAlmostEqual(parts["leak"], 5e-8, delta=1e-12)
        self.assertAlmostEqual(parts["fold"], 1.2e-8, delta=1e-12)
        self.assertAlmostEqual(parts["comp"], math.sqrt(25 + 25 + 1.44) * 1e-8, delta=1e-12)

    def test_compensation_noise_needs_every_group(self):
        for missing in ("xql_0", "xqg", "xmfn2"):
            text = "\n".join(line for line in self.LISTING.splitlines() if missing not in line)
            if missing == "xql_0":
                text = "\n".join(line for line in text.splitlines() if "xql_" not in line)
            with self.assertRaises(measure.MeasureError):
                measure.compensation_noise(text, "xdut.xchip.xcore.", "xqg", "xql_", ("xmgc", "xmfp", "xmfn"))
        with self.assertRaises(measure.MeasureError):
            measure.compensation_noise(self.LISTING.replace("= 3.0e-08\nonoise_q.xdut.xchip.xcore.xqg", "= bad\nx"),
                                       "xdut.xchip.xcore.", "xqg", "xql_", ("xmfn",))

    def test_hand_figures_known_answer(self):
        # 1 nA of leakage, gain 100, 10 kOhm, unity divider: shot sqrt(2 q 1n) x 1e6 = 17.9 nV/rtHz
        shot, flicker = measure.icomp_noise_hand(1e-9, 1e-7, 1e4, 1.0, 2.4e-9, 1.8)
        self.assertAlmostEqual(shot, math.sqrt(2 * 1.602176634e-19 * 1e-9) * 1e6, delta=1e-12)
        self.assertAlmostEqual(shot * 1e9, 17.9, delta=0.05)
        self.assertAlmostEqual(flicker, math.sqrt(2.4e-9 * 1e-9 ** 1.8 / 1e3) * 1e6, delta=1e-12)
        double, _ = measure.icomp_noise_hand(1e-9, 1e-7, 2e4, 1.0, 2.4e-9, 1.8)
        self.assertAlmostEqual(double / shot, 2.0, places=9)
        with self.assertRaises(measure.MeasureError):
            measure.icomp_noise_hand(0.0, 1e-7, 1e4, 1.0, 2.4e-9, 1.8)

    def test_named_values(self):
        text = "ileak = 2.0e-09\nicomp = 1.5e-07\n"
        self.assertEqual(measure.named_values(text, ["icomp", "ileak"]), [1.5e-7, 2e-9])
        with self.assertRaises(measure.MeasureError):
            measure.named_values(text, ["icomp", "runit"])
        with self.assertRaises(measure.MeasureError):
            measure.named_values("ileak = nan\n", ["ileak"])
        with self.assertRaises(measure.MeasureError):
            measure.named_values("ileak = x\n", ["ileak"])


class SupplyCommandTest(RunFolderCase):
    def figures(self, text):
        return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}

    def damped(self, zeta, start=10e-6, amplitude=1e-3, final=1.2):
        # second-order step response about final, natural frequency 200 kHz
        omega = 2 * math.pi * 200e3
        times = [index * 10e-9 for index in range(20001)]
        values = []
        for t in times:
            if t < start:
                values.append(final + amplitude)
                continue
            tau = t - start
            if zeta < 1:
                damped_omega = omega * math.sqrt(1 - zeta ** 2)
                shape = math.exp(-zeta * omega * tau) * (math.cos(damped_omega * tau)
                                                         + zeta * omega / damped_omega * math.sin(damped_omega * tau))
            else:
                shape = (1 + omega * tau) * math.exp(-omega * tau)
            values.append(final + amplitude * shape)
        return times, values

    def test_peak_over_the_whole_record(self):
        times, values = exponential(5e-6, 1.2, 0.0, t_step=10e-6)
        values[100] = 1.5
        self.write("wave.dat", zip(times, values))
        self.write("dc.txt", [[1.2]])
        code, out = self.run_main(["peak", "--wave", "wave.dat", "--dc", "dc.txt"])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(self.figures(out)["peak_ratio"], 1.25, places=5)
        self.write("dc.txt", [[2.4]])
        code, out = self.run_main(["peak", "--wave", "wave.dat", "--dc", "dc.txt"])
        self.assertAlmostEqual(self.figures(out)["peak_ratio"], 0.625, places=5)

    def test_peak_missing_or_garbled(self):
        self.write("dc.txt", [[1.2]])
        code, _ = self.run_main(["peak", "--wave", "wave.dat", "--dc", "dc.txt"])
        self.assertEqual(code, 1)
        with open(os.path.join(self.folder, "wave.dat"), "w") as handle:
            handle.write("0 1.2\n1e-6 nan\n")
        code, _ = self.run_main(["peak", "--wave", "wave.dat", "--dc", "dc.txt"])
        self.assertEqual(code, 1)
        self.write("wave.dat", [[0, 1.2], [1e-6, 1.2]])
        self.write("dc.txt", [[-1.2]])
        code, _ = self.run_main(["peak", "--wave", "wave.dat", "--dc", "dc.txt"])
        self.assertEqual(code, 1)

    def test_window_average_known_answer(self):
        # a ramp of 1 V/s on uneven steps has the mean of its window's ends
        times = [0.0, 1e-6, 2.5e-6, 4e-6, 7e-6, 10e-6]
        values = [t * 1e5 for t in times]
        self.assertAlmostEqual(measure.window_average(times, values, 2e-6, 6e-6), 0.4, places=12)
        self.assertAlmostEqual(measure.window_average(times, values, 0.0, 10e-6), 0.5, places=12)
        with self.assertRaises(measure.MeasureError):
            measure.window_average(times, values, 6e-6, 11e-6)
        with self.assertRaises(measure.MeasureError):
            measure.window_average(times, values, 6e-6, 6e-6)

    def test_level_reads_the_window_before_its_end(self):
        # parked at 0.63 V until 1 ms, then settled at 1.2 V: only the parked part counts
        times = [index * 1e-6 for index in range(1501)]
        values = [0.63 if t < 1.0005e-3 else 1.2 for t in times]
        self.write("wave.dat", zip(times, values))
        self.write("dc.txt", [[1.2]])
        self.write("end.txt", [[1e-3]])
        code, out = self.run_main(["level", "--wave", "wave.dat", "--dc", "dc.txt", "--end", "end.txt"])
        self.assertEqual(code, 0)
        self.assertAlmostEqual(self.figures(out)["level_ratio"], 0.525, places=4)
        self.write("end.txt", [[1.4e-3]])
        code, out = self.run_main(["level", "--wave", "wave.dat", "--dc", "dc.txt", "--end", "end.txt"])
        self.assertAlmostEqual(self.figures(out)["level_ratio"], 1.0, places=6)
        self.write("dc.txt", [[2.4]])
        code, out = self.run_main(["level", "--wave", "wave.dat", "--dc", "dc.txt", "--end", "end.txt"])
        self.assertAlmostEqual(self.figures(out)["level_ratio"], 0.5, places=6)

    def test_level_missing_or_garbled(self):
        self.write("wave.dat", [[0, 1.2], [1e-3, 1.2]])
        self.write("dc.txt", [[1.2]])
        code, _ = self.run_main(["level", "--wave", "wave.dat", "--dc", "dc.txt", "--end", "end.txt"])
        self.assertEqual(code, 1)
        self.write("end.txt", [[2e-3]])
        code, _ = self.run_main(["level", "--wave", "wave.dat", "--dc", "dc.txt", "--end", "end.txt"])
        self.assertEqual(code, 1)
        self.write("end.txt", [[1e-3]])
        self.write("dc.txt", [[0.0]])
        code, _ = self.run_main(["level", "--wave", "wave.dat", "--dc", "dc.txt", "--end", "end.txt"])
        self.assertEqual(code, 1)
        with open(os.path.join(self.folder, "wave.dat"), "w") as handle:
            handle.write("0 1.2\n1e-3 x\n")
        self.write("dc.txt", [[1.2]])
        code, _ = self.run_main(["level", "--wave", "wave.dat", "--dc", "dc.txt", "--end", "end.txt"])
        self.assertEqual(code, 1)

    def test_ring_count_known_answers(self):
        for zeta, expected in ((1.0, 0), (0.4, 1), (0.1, 2)):
            times, values = self.damped(zeta)
            swings, largest = measure.ring_count(times, values, 10e-6, 1.2)
            if expected < 2:
                self.assertEqual(swings, expected, zeta)
            else:
                self.assertGreaterEqual(swings, 6, zeta)
            self.assertAlmostEqual(largest, 1e-3, delta=1e-6)

    def test_ring_count_either_sign(self):
        for sign in (1, -1):
            times, values = self.damped(0.1, amplitude=sign * 1e-3)
            swings, _ = measure.ring_count(times, values, 10e-6, 1.2)
            self.assertGreaterEqual(swings, 6)
            times, values = self.damped(1.0, amplitude=sign * 1e-3)
            self.assertEqual(measure.ring_count(times, values, 10e-6, 1.2)[0], 0)

    def test_ring_count_bad_inputs(self):
        with self.assertRaises(measure.MeasureError):
            measure.ring_count([0.0, 1e-6], [1.2, 1.2], 0.0, 1.2)
        with self.assertRaises(measure.MeasureError):
            measure.ring_count([0.0, 1e-6], [1.2, 1.3], 2e-6, 1.2)
        code, _ = self.run_main(["ringing", "--wave", "wave.dat", "--start", "1e-5"])
        self.assertEqual(code, 1)

    def test_ringing_command(self):
        times, values = self.damped(0.1)
        self.write("wave.dat", zip(times, values))
        code, out = self.run_main(["ringing", "--wave", "wave.dat", "--start", "10e-6"])
        self.assertEqual(code, 0)
        figures = self.figures(out)
        self.assertGreaterEqual(figures["ring_count"], 6)
        self.assertAlmostEqual(figures["step_peak_uv"], 1000, delta=2)

    def test_rejection_known_answer(self):
        # vref 0.01 (40 dB), vcore 0.004: the buffer adds 0.01 - 2 x 0.004 = 0.002 (54 dB) at gain 2
        self.write("data.dat", [[1e5, 0.0, 0.01, 0.0, 0.004]])
        self.write("target.txt", [[2.4]])
        argv = ["rejection", "--data", "data.dat", "--target", "target.txt", "--frequency", "1e5", "--label", "100k"]
        code, out = self.run_main(argv)
        self.assertEqual(code, 0)
        figures = self.figures(out)
        self.assertAlmostEqual(figures["psrr_100k_db"], 40.0, places=3)
        self.assertAlmostEqual(figures["core_psrr_100k_db"], 47.959, places=3)
        self.assertAlmostEqual(figures["buffer_psrr_100k_db"], 53.979, places=3)
        self.write("target.txt", [[1.2]])
        code, out = self.run_main(argv)
        self.assertAlmostEqual(self.figures(out)["buffer_psrr_100k_db"], 44.437, places=3)

    def test_rejection_refuses_bad_data(self):
        self.write("target.txt", [[2.4]])
        argv = ["rejection", "--data", "data.dat", "--target", "target.txt", "--frequency", "1e5", "--label", "100k"]
        self.assertEqual(self.run_main(argv)[0], 1)
        self.write("data.dat", [[1e3, 0.0, 0.01, 0.0, 0.004]])
        self.assertEqual(self.run_main(argv)[0], 1)
        self.write("data.dat", [[1e5, 0.0, 0.0, 0.0, 0.004]])
        self.assertEqual(self.run_main(argv)[0], 1)
        self.write("data.dat", [[1e5, 0.0, 0.01, 0.0, 0.004], [2e5, 0.0, 0.01, 0.0, 0.004]])
        self.assertEqual(self.run_main(argv)[0], 1)


if __name__ == "__main__":
    unittest.main()
