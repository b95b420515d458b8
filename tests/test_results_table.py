"""Tests of the README's results table on written values."""

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts" / "results_table.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

GAIN = {"name": "opamp_dc_gain", "figure": "opamp.gain_db", "min": 60, "unit": "dB"}
SETTLE = {"name": "settling_error", "figure": "settle.error_pct_fs", "max": 0.1, "unit": "% FS"}


class Worst(unittest.TestCase):
    def line(self, row, values):
        return results.table([row], values).splitlines()[2].split(" | ")

    def test_min_row_takes_the_lowest(self):
        values = results.read_values(CASES / "values_written.csv")
        cells = self.line(GAIN, values)
        self.assertEqual(cells[3:6], ["69.1", "70.4", "65"])
        self.assertEqual(cells[6], "ff_hot")
        self.assertTrue(cells[8].startswith("met"))

    def test_max_row_takes_the_highest_in_either_order(self):
        for order in (1, -1):
            values = {"settling_error": [("ff_hot", "ff_hot a", 0.05, "schematic"),
                                         ("ff_hot", "ff_hot b", 0.07, "schematic")][::order]}
            cells = self.line(SETTLE, values)
            self.assertEqual(cells[5], "0.07")
            self.assertEqual(cells[6], "ff_hot b")

    def test_missed_and_unmeasured(self):
        values = results.read_values(CASES / "values_written.csv")
        self.assertTrue(self.line(SETTLE, values)[8].startswith("missed"))
        self.assertTrue(self.line({"name": "model_error", "figure": "model.error_pct_fs", "max": 0.25}, values)[8]
                        .startswith("not measured"))

    def test_garbled_value_fails(self):
        with self.assertRaises(results.TableError):
            results.read_values(CASES / "values_garbled.csv")

    def test_missing_file_fails(self):
        with self.assertRaises(FileNotFoundError):
            results.read_values(CASES / "no_such_values.csv")


if __name__ == "__main__":
    unittest.main()


class Datasheet(unittest.TestCase):
    ROWS = [dict(GAIN, about="gain"), dict(SETTLE, about="settling")]

    def line(self, values, label):
        original = results.DATASHEET
        results.DATASHEET = [(label, "", [{"Gain": "opamp_dc_gain", "Settling": "settling_error"}[label]])]
        try:
            return results.datasheet_table(self.ROWS, values).splitlines()[2].split(" | ")
        finally:
            results.DATASHEET = original

    def test_min_typ_max(self):
        values = results.read_values(CASES / "values_written.csv")
        # typical is the worst at tt: 69.1 of 69.1 and 70.2
        self.assertEqual(self.line(values, "Gain")[2:5], ["65", "69.1", "70.4"])

    def test_typical_of_a_max_row(self):
        for order in (1, -1):
            values = {"settling_error": [("tt", "tt a", 0.02, "schematic"),
                                         ("tt", "tt b", 0.03, "schematic"),
                                         ("ff_hot", "ff_hot a", 0.01, "schematic")][::order]}
            self.assertEqual(self.line(values, "Settling")[2:5], ["0.01", "0.03", "0.03"])

    def test_unmeasured_row_fails(self):
        with self.assertRaises(results.TableError):
            self.line({}, "Gain")
