import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import kitrules  # noqa: E402

SCRIPT = ROOT / "layout" / "kitrules.py"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("top")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def save(self, folder):
        path = Path(folder) / "shapes.gds"
        self.layout.write(str(path))
        return path


def names(path):
    found, _ = kitrules.check(path, "top")
    return sorted(name for name, _ in found)


def metal_pair(layer, wide, gap, run, narrow=0.2):
    drawing = Drawing()
    drawing.box(layer, 0, 0, run, wide)
    drawing.box(layer, 0, wide + gap, run, wide + gap + narrow)
    return drawing


def tap_and_nfet(distance, length=1.0, nwell=False):
    drawing = Drawing()
    drawing.box(kitrules.ACTIV, 0, 0, 1, 1)
    drawing.box(kitrules.PSD, -0.2, -0.2, 1.2, 1.2)
    drawing.box(kitrules.ACTIV, 1 + distance, 0, 1 + distance + length, 1)
    if nwell:
        drawing.box(kitrules.NWELL, distance - 1, -2, distance + length + 3, 3)
    return drawing


class WideMetalTest(unittest.TestCase):
    def test_metal2_close_to_wide_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(names(metal_pair(kitrules.METALS["Metal2"], 1.0, 0.22, 5.0).save(folder)), ["M2.e"])

    def test_metal2_at_spacing_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(names(metal_pair(kitrules.METALS["Metal2"], 1.0, 0.24, 5.0).save(folder)), [])

    def test_short_run_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(names(metal_pair(kitrules.METALS["Metal2"], 1.0, 0.22, 0.9).save(folder)), [])

    def test_narrow_lines_pass(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(names(metal_pair(kitrules.METALS["Metal2"], 0.38, 0.22, 5.0).save(folder)), [])

    def test_metal1_limit_differs_from_metal2(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(names(metal_pair(kitrules.METALS["Metal1"], 0.35, 0.23, 5.0).save(folder)), [])
            self.assertEqual(names(metal_pair(kitrules.METALS["Metal1"], 0.35, 0.21, 5.0).save(folder)), ["M1.e"])

    def test_every_lower_metal_is_checked(self):
        for n in range(3, 6):
            with tempfile.TemporaryDirectory() as folder:
                drawing = metal_pair(kitrules.METALS[f"Metal{n}"], 1.0, 0.22, 5.0)
                self.assertEqual(names(drawing.save(folder)), [f"M{n}.e"])

    def test_very_wide_line_needs_wider_gap(self):
        with tempfile.TemporaryDirectory() as folder:
            drawing = metal_pair(kitrules.METALS["Metal3"], 12.0, 0.5, 20.0)
            self.assertEqual(names(drawing.save(folder)), ["M3.f"])

    def test_topmetal2(self):
        with tempfile.TemporaryDirectory() as folder:
            wide = metal_pair(kitrules.METALS["TopMetal2"], 6.0, 4.0, 60.0, narrow=2.0)
            self.assertEqual(names(wide.save(folder)), ["TM2.bR"])
        with tempfile.TemporaryDirectory() as folder:
            short = metal_pair(kitrules.METALS["TopMetal2"], 6.0, 4.0, 40.0, narrow=2.0)
            self.assertEqual(names(short.save(folder)), [])


class LatchupTest(unittest.TestCase):
    def test_near_tie_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(names(tap_and_nfet(15.0).save(folder)), [])

    def test_far_active_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(names(tap_and_nfet(25.0).save(folder)), ["LU.b"])

    def test_limit_is_twenty_micrometres(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(names(tap_and_nfet(19.8, length=0.1).save(folder)), [])
            self.assertEqual(names(tap_and_nfet(20.3, length=0.1).save(folder)), ["LU.b"])

    def test_long_strip_reaching_past_the_limit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(names(tap_and_nfet(5.0, length=30.0).save(folder)), ["LU.b"])

    def test_active_in_nwell_is_not_counted(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(names(tap_and_nfet(25.0, nwell=True).save(folder)), [])

    def test_no_tie_fails(self):
        drawing = Drawing()
        drawing.box(kitrules.ACTIV, 0, 0, 1, 1)
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(names(drawing.save(folder)), ["LU.b"])


class InputTest(unittest.TestCase):
    def run_script(self, *args):
        return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)

    def test_missing_file_fails(self):
        result = self.run_script("/nonexistent/core.gds", "top")
        self.assertEqual(result.returncode, 2)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.gds"
            path.write_bytes(b"\x00\x06\x00\x02garbage")
            self.assertEqual(self.run_script(str(path), "top").returncode, 2)

    def test_missing_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = tap_and_nfet(5.0).save(folder)
            self.assertEqual(self.run_script(str(path), "nocell").returncode, 2)

    def test_violation_sets_exit_status(self):
        with tempfile.TemporaryDirectory() as folder:
            path = tap_and_nfet(25.0).save(folder)
            result = self.run_script(str(path), "top")
            self.assertEqual(result.returncode, 1)
            self.assertIn("kitrules: 1 violations in top", result.stdout)
            clean = tap_and_nfet(5.0).save(folder)
            self.assertEqual(self.run_script(str(clean), "top").returncode, 0)


if __name__ == "__main__":
    unittest.main()
