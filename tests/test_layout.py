import os
from pathlib import Path
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import core_plan  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "core_small.spice")


def garbled(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class NetlistTest(unittest.TestCase):
    def test_devices_read_and_child_flattened(self):
        ports, devices = core_plan.read_netlist(CASE)
        self.assertEqual(ports, ["vdd", "vss", "vcore", "c1", "c2", "r0"])
        names = {d.name for d in devices}
        self.assertEqual(len(devices), 2 + 16 + 8 + 3 + 2 + 1)
        self.assertIn("fold_MN2", names)
        timer = next(d for d in devices if d.name == "CT")
        self.assertEqual(timer.nets, {"p": "vdd", "m": "start"})
        self.assertEqual(timer.size(), ("cap_cmim", "58e-6", "58e-6"))
        self.assertEqual(core_plan.plate_name(timer.size()), "cap_cmim_58x58")
        fold = next(d for d in devices if d.name == "fold_MN2")
        self.assertEqual(fold.nets, {"d": "r0", "g": "fold_mid", "s": "vss", "b": "vss"})
        gain = next(d for d in devices if d.name == "QG")
        self.assertEqual(gain.size(), ("npn", 10))
        self.assertEqual(gain.nets["c"], "gain_c")

    def test_missing_netlist_fails(self):
        with self.assertRaises(core_plan.PlanError):
            core_plan.read_netlist(os.path.join(ROOT, "tests", "cases", "no_such.spice"))

    def test_garbled_netlists_fail(self):
        text = Path(CASE).read_text()
        cases = {
            "no ends": text.replace(".ends\n.subckt viogap_core", ".subckt viogap_core"),
            "other cell": text.replace("viogap_core", "viogap_other"),
            "unknown device": text.replace("sg13_hv_nmos w=2u", "sg13_lv_nmos w=2u"),
            "wire load": text.replace("Xfold vdd", "XCW_vb vb vss cparasitic C=50f\nXfold vdd"),
            "multiplied": text.replace("XR1_5 r1_5 r0 vss rhigh w=4.5e-6 l=8.66e-6 m=1",
                                       "XR1_5 r1_5 r0 vss rhigh w=4.5e-6 l=8.66e-6 m=2"),
            "lost Q2": text.replace("XQ2_15 c2 vb e2 vss npn13G2 Nx=1 selft=0\n", ""),
            "empty": "",
        }
        for label, body in cases.items():
            with self.subTest(label):
                path = garbled(body)
                with self.assertRaises(core_plan.PlanError):
                    core_plan.plan(core_plan.read_netlist(path)[1])
                os.unlink(path)

    def test_main_fails_on_garbled_netlist(self):
        path = garbled(".subckt viogap_core a b\nXQ1_0 a b\n")
        with tempfile.TemporaryDirectory() as build:
            self.assertEqual(core_plan.main(["plan", path, build]), 1)
            self.assertFalse(os.path.exists(os.path.join(build, "plan.tcl")))
        os.unlink(path)


class PlacementTest(unittest.TestCase):
    def setUp(self):
        self.devices = core_plan.read_netlist(CASE)[1]

    def test_pair_in_common_centroid_with_dummy_ring(self):
        grid = core_plan.pair_grid(self.devices)
        self.assertEqual((len(grid), len(grid[0])), (5, 8))
        ring = grid[0] + grid[-1] + [line[0] for line in grid] + [line[-1] for line in grid]
        self.assertTrue(all(unit is None for unit in ring))
        self.assertEqual(core_plan.centroid(grid, "Q1_"), core_plan.centroid(grid, "Q2_"))
        self.assertEqual(core_plan.centroid(grid, "Q1_"), (3.5, 2.0))
        # Tile 0 is the top left one, Q2_0 at its north-west corner.
        self.assertEqual(grid[2][2].name, "Q1_0")
        self.assertEqual(grid[3][1].name, "Q2_0")
        self.assertEqual(grid[2][1].name, "Q2_7")

    def test_tile_columns(self):
        self.assertEqual(core_plan.tile_columns(40), 8)
        self.assertEqual(core_plan.tile_columns(2), 2)
        self.assertEqual(core_plan.tile_columns(12), 4)

    def test_chains_interleaved_in_either_order(self):
        long = [f"L{k}" for k in range(6)]
        short = ["S0", "S1"]
        for chains in ([long, short], [short, long]):
            order = core_plan.spread(chains)
            self.assertEqual(sorted(order), sorted(long + short))
            self.assertEqual([order.index("S0"), order.index("S1")], [2, 6])

    def test_resistor_rows_end_in_dummies(self):
        rows = core_plan.resistor_rows(self.devices, 100.0)
        self.assertEqual(len(rows), 1)
        units = rows[0]["units"]
        self.assertIsNone(units[0])
        self.assertIsNone(units[-1])
        self.assertEqual([u.name[:2] for u in units[1:-1]], ["R1", "R1", "R2", "R1", "R1", "R1", "R2", "R1"])

    def test_rows_split_evenly(self):
        units = list(range(31))
        self.assertEqual([len(line) for line in core_plan.balanced(units, 27)], [16, 15])
        self.assertEqual([len(line) for line in core_plan.balanced(units, 31)], [31])
        self.assertEqual(core_plan.row_capacity(170.0, 5.7), 29)

    def test_fingers_split_into_parallel_devices(self):
        device = core_plan.Device("MFN2", "sg13_hv_nmos", {"d": "r0", "g": "n", "s": "vss", "b": "vss"},
                                  {"w": "4u", "l": "4u", "ng": "2"})
        parts = core_plan.fingers(device)
        self.assertEqual([p.name for p in parts], ["MFN2_0", "MFN2_1"])
        self.assertEqual({p.params["w"] for p in parts}, {"2u"})
        self.assertEqual({p.origin for p in parts}, {"MFN2"})
        self.assertEqual(core_plan.si("4e-6"), "4")

    def test_plan_places_every_device_once(self):
        rows = core_plan.plan(self.devices)
        placed = [u.name for row in rows for u in row["units"] if u is not None]
        self.assertEqual(sorted(placed), sorted(d.name for d in self.devices))
        self.assertEqual([row["kind"] for row in rows[-2:]], ["mos", "cap"])

    def test_plan_file_lists_dummies_on_vss(self):
        rows = core_plan.plan(self.devices)
        with tempfile.TemporaryDirectory() as build:
            target = os.path.join(build, "plan.tcl")
            sizes, plates = core_plan.write_tcl(["vdd"], rows, core_plan.collector_pair(self.devices), target)
            text = Path(target).read_text()
        self.assertEqual(sizes, [1, 10])
        self.assertEqual(plates, [("cap_cmim", "58e-6", "58e-6")])
        self.assertIn("{CT cap_cmim_58x58 {} {p vdd m start}}", text)
        self.assertIn("set collector_pair {c2 c1}", text)
        self.assertIn("{dummy npn13G2_nx1 {} {c vss b vss e vss s vss}}", text)
        self.assertIn("{QG npn13G2_nx10 {} {c gain_c b leak e vss s vss}}", text)
        self.assertIn("{fold_MN2 sg13_hv_nmos {w 2 l 4 nf 1} {d r0 g fold_mid s vss b vss}}", text)


class ExtractedTest(unittest.TestCase):
    def setUp(self):
        self.devices = core_plan.read_netlist(os.path.join(ROOT, "tests", "cases", "core_tiny.spice"))[1]
        self.text = Path(ROOT, "tests", "cases", "core_tiny_magic_form.spice").read_text()

    def test_schematic_names_fingers_merged_clamp_first_dummies_dropped(self):
        lines = core_plan.name_extracted(self.text, self.devices).splitlines()
        body = lines[lines.index(".subckt viogap_core vdd vss vcore r0") + 1:lines.index(".ends")]
        self.assertEqual([line.split()[0] for line in body], ["XMCL", "XMFN2", "XQ1_0", "X5", "XQG", "Cw0"])
        self.assertEqual(body[0].split()[1:5], ["rb", "start", "leak", "vss"])
        fold = dict(w.split("=") for w in body[1].split() if "=" in w)
        self.assertEqual(body[1].split()[1:5], ["r0", "fold_n", "vss", "vss"])
        self.assertEqual((fold["w"], fold["ng"], fold["l"]), ("2e-05", "2", "4u"))
        self.assertAlmostEqual(float(fold["ad"]), 6.8e-12)
        self.assertAlmostEqual(float(fold["ps"]), 41.36e-6)
        self.assertTrue(body[2].endswith("nx=1 selft=0"))
        self.assertEqual(body[3], "X5 net_1 e2 vss rhigh l=8.66u w=4.5u")
        self.assertTrue(body[4].endswith("selft=0"))

    def test_missing_finger_fails(self):
        text = "\n".join(line for line in self.text.splitlines() if not line.startswith("X3 "))
        with self.assertRaises(core_plan.PlanError):
            core_plan.name_extracted(text, self.devices)

    def test_garbled_extraction_fails(self):
        for label, text in {"no ends": self.text.replace(".ends", ""),
                            "other cell": self.text.replace("viogap_core", "viogap_other"),
                            "continued": self.text.replace(" pre_layout=0\nX1", "\n+ pre_layout=0\nX1"),
                            "empty": ""}.items():
            with self.subTest(label), self.assertRaises(core_plan.PlanError):
                core_plan.name_extracted(text, self.devices)

    def test_main_fails_on_missing_extraction(self):
        with tempfile.TemporaryDirectory() as build:
            target = os.path.join(build, "named.spice")
            netlist = os.path.join(ROOT, "tests", "cases", "core_tiny.spice")
            self.assertEqual(core_plan.main(["extracted", os.path.join(build, "none.spice"), netlist, target]), 1)
            self.assertFalse(os.path.exists(target))


if __name__ == "__main__":
    unittest.main()
