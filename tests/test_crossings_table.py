"""Tests of the crossings table on written values."""

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "scripts" / "crossings_table.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

BOUNDS = {"opamp_dc_gain": (60, None, "dB"), "settling_error": (None, 0.1, "% FS")}


class Table(unittest.TestCase):
    def test_worst_in_either_order(self):
        for order in (1, -1):
            self.assertEqual(crossings.worst([67.9, 58.5][::order], 60, None), 58.5)
            self.assertEqual(crossings.worst([0.02, 0.2][::order], None, 0.1), 0.2)
            self.assertEqual(crossings.worst([0.79, 0.95, 0.62][::order], 0.66, 0.94), 0.62)

    def test_written_values(self):
        values = crossings.read_values([CASES / "crossings_written"])
        # a run with its own temp or vdd is not at the crossing, and tt is no crossing
        self.assertEqual(sorted(values["settling_error"]["ff_hot_lowv"]), [0.02, 0.2])
        self.assertNotIn("phase_margin", values)
        lines, misses = crossings.table(values, BOUNDS)
        self.assertIn("opamp_dc_gain at ss_hot_lowv: 58.5", misses)
        self.assertIn("settling_error at ff_hot_lowv: 0.2", misses)
        self.assertIn("     - 71.1", lines)
        self.assertIn("     - not run", lines)

    def test_missing_values_fail(self):
        with self.assertRaises(SystemExit):
            crossings.read_values([CASES / "no_such_run"])

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            crossings.read_values([CASES / "crossings_garbled"])


if __name__ == "__main__":
    unittest.main()
