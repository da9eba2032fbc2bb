import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "mismatch"))
import pair_only  # noqa: E402
import spread  # noqa: E402

CASE = ROOT / "tests" / "cases" / "pair_only_cell.spice"


class PairOnlyTest(unittest.TestCase):
    def test_only_pair_units_keep_mismatch(self):
        text, kept, frozen = pair_only.pair_only(CASE.read_text())
        self.assertEqual((kept, frozen), (2, 4))
        lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
        self.assertNotIn("mm_ok", lines["XQ1_0"])
        self.assertNotIn("mm_ok", lines["XQ2_7"])
        self.assertTrue(lines["XQL_0"].endswith("mm_ok=0"))
        self.assertTrue(lines["XMFN1"].endswith("mm_ok=0"))
        self.assertTrue(lines["XR2_0"].endswith("mm_ok=0"))
        self.assertNotIn("mm_ok", lines["Xsub"])
        self.assertNotIn("mm_ok", lines["XCW_vb"])

    def test_continuation_lines_are_joined(self):
        text, _, frozen = pair_only.pair_only(CASE.read_text())
        self.assertEqual(frozen, 4)
        self.assertIn("w=2u l=4u ng=1 m=1 mm_ok=0", text)

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "benches/mismatch/pair_only.py"),
                                     str(Path(folder) / "none"), str(Path(folder) / "out")], capture_output=True)
            self.assertNotEqual(result.returncode, 0)

    def test_wrong_pair_count_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "viogap_core.spice").write_text(CASE.read_text())
            result = subprocess.run([sys.executable, str(ROOT / "benches/mismatch/pair_only.py"),
                                     folder, str(Path(folder) / "out")], capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("2 pair units", result.stderr)


class SpreadTest(unittest.TestCase):
    def test_known_values(self):
        mean, sigma, low, high = spread.spread([1.0, 2.0, 3.0, 6.0])
        self.assertAlmostEqual(mean, 3.0)
        self.assertAlmostEqual(sigma, (14 / 3) ** 0.5)
        self.assertEqual((low, high), (1.0, 6.0))

    def test_extremes_in_both_orders(self):
        self.assertEqual(spread.spread([5.0, -2.0, 1.0])[2:], (-2.0, 5.0))
        self.assertEqual(spread.spread([-2.0, 5.0, 1.0])[2:], (-2.0, 5.0))

    def test_one_sample_fails(self):
        with self.assertRaises(ValueError):
            spread.spread([1.0])

    def test_reads_each_log(self):
        with tempfile.TemporaryDirectory() as folder:
            good = Path(folder) / "good.log"
            good.write_text("vout_v = 1.2\nvout_mv = 1200.5\n")
            self.assertEqual(spread.read_figure(good, "vout_mv"), 1200.5)
            garbled = Path(folder) / "garbled.log"
            garbled.write_text("vout_mv = nan\n")
            with self.assertRaises(ValueError):
                spread.read_figure(garbled, "vout_mv")
            empty = Path(folder) / "empty.log"
            empty.write_text("simulation failed\n")
            with self.assertRaises(ValueError):
                spread.read_figure(empty, "vout_mv")
            with self.assertRaises(OSError):
                spread.read_figure(Path(folder) / "missing.log", "vout_mv")
