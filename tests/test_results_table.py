import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))
import results_table  # noqa: E402


class WorstTest(unittest.TestCase):
    def test_each_kind_of_limit_both_orders(self):
        for values in ([0.2, -0.5, 0.4], [0.4, -0.5, 0.2]):
            self.assertEqual(results_table.worst(values, {"min": -1, "max": 1}), -0.5)
            self.assertEqual(results_table.worst(values, {"max": 1}), 0.4)
            self.assertEqual(results_table.worst(values, {"min": -1}), -0.5)
        self.assertIsNone(results_table.worst([], {"max": 1}))


class TableTest(unittest.TestCase):
    def test_case_run(self):
        text = results_table.table(os.path.join(ROOT, "signoff", "viogap.toml"),
                                   os.path.join(ROOT, "tests", "cases", "values.csv"))
        lines = {line.split("|")[1].strip(): line for line in text.splitlines()[2:]}
        self.assertIn("| 0.7 |", lines["function"])
        self.assertIn("| -0.5 |", lines["function"])
        self.assertIn("| 66.1 | 56.8 | not run | 60.2 | psrr | viogap_core extracted, other blocks schematic |", lines["psrr"])
        self.assertIn("| 5.2 |", lines["sigma"])
        self.assertIn("| 0.26 | not run | 0.16 | not run | model | model, fitted on viogap_core extracted, other blocks schematic |",
                      lines["model_agreement"])

    def test_missing_values_fail(self):
        with self.assertRaises(FileNotFoundError):
            results_table.table(os.path.join(ROOT, "signoff", "viogap.toml"), "no_such_values.csv")


if __name__ == "__main__":
    unittest.main()
