"""Tests of the datasheet curves' data reading on written files."""

import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOOP = ["frequency", "gain_db", "phase_deg"]

spec = importlib.util.spec_from_file_location("datasheet_curves", ROOT / "scripts" / "datasheet_curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)


class Reading(unittest.TestCase):
    def test_written_file(self):
        data = curves.read_columns(CASES / "curves_loop_gain.txt", LOOP)
        self.assertEqual(data["frequency"], [1e6, 1e7, 2e7, 1e8])
        self.assertEqual(data["gain_db"], [20.0, 4.0, -1.0, -16.0])
        self.assertEqual(data["phase_deg"], [-90.0, -100.0, -120.0, -150.0])

    def test_matplotlib_not_needed(self):
        check = ("import importlib.util, sys\n"
                 f"spec = importlib.util.spec_from_file_location('curves', {str(spec.origin)!r})\n"
                 "spec.loader.exec_module(importlib.util.module_from_spec(spec))\n"
                 "sys.exit('matplotlib' in sys.modules)\n")
        self.assertEqual(subprocess.run([sys.executable, "-c", check]).returncode, 0)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "missing"):
            curves.read_columns(CASES / "curves_no_such_file.txt", LOOP)

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "line 3"):
            curves.read_columns(CASES / "curves_garbled.txt", LOOP)

    def test_not_a_number_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "line 3"):
            curves.read_columns(CASES / "curves_nan.txt", LOOP)

    def test_empty_vector_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "0 rows"):
            curves.read_columns(CASES / "curves_empty.txt", LOOP)

    def test_other_columns_fail(self):
        with self.assertRaisesRegex(curves.CurveError, "expected the columns"):
            curves.read_columns(CASES / "curves_loop_gain.txt", ["time_up", "vout", "clk", "adc"])

    def test_too_few_rows_fail(self):
        with self.assertRaisesRegex(curves.CurveError, "4 rows"):
            curves.read_columns(CASES / "curves_loop_gain.txt", LOOP, minimum=11)


class Measures(unittest.TestCase):
    def test_crossover(self):
        data = curves.read_columns(CASES / "curves_loop_gain.txt", LOOP)
        fc, margin = curves.crossover(data["frequency"], data["gain_db"], data["phase_deg"])
        # 4 dB to -1 dB: 0.8 of the way from 10 MHz to 20 MHz
        self.assertAlmostEqual(fc, 18e6, delta=1e-3)
        self.assertAlmostEqual(margin, 64.0, places=9)

    def test_no_crossover_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.crossover([1e3, 1e4], [10.0, 5.0], [-90.0, -95.0])

    def test_clock_low(self):
        time = [0, 1, 2, 3, 4, 5, 6, 7]
        clk = [0.0, 1.8, 1.8, 0.0, 0.0, 0.0, 1.8, 1.8]
        self.assertEqual(curves.clock_low(time, clk), (3, 6))
        with self.assertRaises(curves.CurveError):
            curves.clock_low(time[:5], clk[:5])

    def test_spice_numbers(self):
        self.assertEqual(curves.spice_number("2meg"), 2e6)
        self.assertAlmostEqual(curves.spice_number("1640f"), 1.64e-12, delta=1e-24)
        self.assertEqual(curves.spice_number("0.0"), 0.0)
        with self.assertRaises(curves.CurveError):
            curves.spice_number("100ff")


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.bench = Path(self.folder.name)
        for name in ["tt_code_0.0_cx_100f_phase_1", "tt_code_63_cx_100f_phase_1", "ss_cold_code_0_cx_100f_phase_1"]:
            (self.bench / name).mkdir()

    def tearDown(self):
        self.folder.cleanup()

    def test_run_found_by_value(self):
        found = curves.run_folder(self.bench, "tt", {"phase": 1, "cx": "100f", "code": 0})
        self.assertEqual(found.name, "tt_code_0.0_cx_100f_phase_1")

    def test_missing_run_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "0 runs"):
            curves.run_folder(self.bench, "ff_hot", {"phase": 1, "cx": "100f", "code": 0})
        with self.assertRaisesRegex(curves.CurveError, "missing"):
            curves.run_folder(self.bench / "no_such_bench", "tt", {})

    def test_ambiguous_run_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "2 runs"):
            curves.run_folder(self.bench, "tt", {"cx": "100f"})

    def test_schematic_core_fails(self):
        run = self.bench / "tt_code_0.0_cx_100f_phase_1"
        with self.assertRaisesRegex(curves.CurveError, "missing"):
            curves.check_extracted(run)
        (run / "cells.spice").write_text("* ridcav_bias, extracted by Magic\n* ridcav_opamp\n"
                                         "* ridcav_switches, extracted by Magic\n"
                                         "* ridcav_trim_array, extracted by Magic\n"
                                         "* ridcav_comparator, extracted by Magic\n")
        with self.assertRaisesRegex(curves.CurveError, "ridcav_opamp not simulated"):
            curves.check_extracted(run)

    def test_garbled_record_fails(self):
        with self.assertRaisesRegex(curves.CurveError, "missing"):
            curves.read_record(self.bench)
        for text in ["[]\n", "{\"commit\": \"a40eda5\"\n"]:
            (self.bench / "record.json").write_text(text)
            with self.assertRaisesRegex(curves.CurveError, "garbled"):
                curves.read_record(self.bench)


if __name__ == "__main__":
    unittest.main()
