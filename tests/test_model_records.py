"""Tests of the model records' reading of model bench run folders."""

import importlib.util
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "tests" / "cases" / "model_runs"

sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("model_records", ROOT / "scripts" / "model_records.py")
records = importlib.util.module_from_spec(spec)
spec.loader.exec_module(records)


class Folders(unittest.TestCase):
    def test_corner_named(self):
        self.assertEqual(records.corner_folder(RUNS, "tt"), RUNS / "tt")

    def test_corner_with_parameters(self):
        self.assertEqual(records.corner_folder(RUNS, "ss_cold"), RUNS / "ss_cold_at_1")

    def test_two_or_none(self):
        with self.assertRaises(records.MeasureError):
            records.corner_folder(RUNS, "ff_hot")
        with self.assertRaises(records.MeasureError):
            records.corner_folder(RUNS, "ss_hot")
        with self.assertRaises(records.MeasureError):
            records.corner_folder(RUNS / "absent", "tt")


class Parameters(unittest.TestCase):
    def test_read(self):
        parameters = records.read_parameters(RUNS / "tt" / "model_parameters.txt")
        self.assertEqual(parameters["UNIT_FF"], 12.0056)
        self.assertEqual(parameters["SLEW_END"], 0.56)

    def test_lacking_or_garbled(self):
        with self.assertRaises(records.MeasureError):
            records.read_parameters(RUNS / "ss_cold_at_1" / "model_parameters.txt")
        with self.assertRaises(records.MeasureError):
            records.read_parameters(RUNS / "ff_hot_a" / "model_parameters.txt")
        with self.assertRaises(records.MeasureError):
            records.read_parameters(RUNS / "tt" / "absent.txt")


if __name__ == "__main__":
    unittest.main()
