import glob
import os
from pathlib import Path
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["viogap_bias", "viogap_startup", "viogap_core", "viogap_loop", "viogap_trim", "viogap_buffer"]
KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rhigh", "rppd", "cap_cmim", "cparasitic"}


def netlist(cell):
    path = os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
    if not os.path.isfile(path):
        raise AssertionError(f"{path} is missing; run make netlists")
    return Path(path).read_text()


def instances(text):
    """(name, nodes and model, parameters) of every X line, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        if line[0] in "xX":
            fields = line.split()
            words = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            found.append((fields[0], words, parameters))
    return found


class LeafNetlistTest(unittest.TestCase):
    def test_every_leaf_is_one_subckt_of_kit_devices(self):
        for cell in CELLS:
            text = netlist(cell)
            self.assertEqual(len(re.findall(r"^\.subckt ", text, re.M)), 1, cell)
            for name, words, _ in instances(text):
                self.assertIn(words[-1], KIT_DEVICES, f"{cell}: {name} is a {words[-1]}")

    def test_no_ideal_elements_in_leaves(self):
        for cell in CELLS:
            for line in netlist(cell).splitlines():
                self.assertNotRegex(line, r"^[RCLEFGHBVI]\S*\s", f"{cell}: ideal element {line!r}")

    def test_no_multiplier_on_own_subcircuits(self):
        text = Path(os.path.join(ROOT, "design", "viogap.spice")).read_text()
        for name, words, parameters in instances(text):
            self.assertNotIn("m", {key.lower() for key in parameters}, name)

    def test_unit_npn_array(self):
        sizes = {"xq1": "1", "xq2": "1", "xql": "10", "xqg": "10", "xqrt": "2", "xqrg": "10", "xqrd": "10"}
        counts = {}
        for name, words, parameters in instances(netlist("viogap_core")):
            if words[-1] == "npn13G2":
                group = name.lower().rsplit("_", 1)[0]
                size = parameters.get("Nx", parameters.get("nx"))
                self.assertIn(group, sizes, name)
                self.assertEqual(size, sizes[group], name)
                counts[group] = counts.get(group, 0) + 1
        self.assertEqual(counts.get("xq1"), 40, counts)
        self.assertEqual(counts.get("xq2"), 320, counts)
        self.assertEqual(counts.get("xql"), 96, counts)
        for group in ("xqg", "xqrt", "xqrg", "xqrd"):
            self.assertEqual(counts.get(group), 1, counts)


class GeneratedSchematicTest(unittest.TestCase):
    def test_generated_schematics_are_current(self):
        for script, schematic in (("gen_core_array.py", "viogap_core.sch"), ("gen_trim.py", "viogap_trim.sch")):
            with tempfile.TemporaryDirectory() as folder:
                target = os.path.join(folder, schematic)
                subprocess.run([sys.executable, os.path.join(ROOT, "design", script), target], check=True)
                committed = Path(os.path.join(ROOT, "design", schematic)).read_text()
                self.assertEqual(Path(target).read_text(), committed, f"{schematic} differs from {script}")


class BenchTest(unittest.TestCase):
    def test_every_deck_runs_one_thread(self):
        for path in glob.glob(os.path.join(ROOT, "benches", "**", "*.sp"), recursive=True):
            text = Path(path).read_text()
            if ".control" in text:
                self.assertIn("set num_threads=1", text, path)


if __name__ == "__main__":
    unittest.main()
