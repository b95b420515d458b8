"""Tests of the trim bench's measurements, on recorded and written ngspice output."""

import importlib.util
import os
import stat
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

# converter at typical: 0.9 V over 1170 fF
GAIN = 0.9 / 1170


def log_of(*lines):
    return "\n".join(f"{name}                  =  {value:.6e}" for name, value in lines) + "\n"


class Capacitance(unittest.TestCase):
    def test_units(self):
        self.assertAlmostEqual(trim.parse_capacitance("315f"), 315.0)
        self.assertAlmostEqual(trim.parse_capacitance("0.6p"), 600.0)
        self.assertAlmostEqual(trim.parse_capacitance("1e-13"), 100.0)

    def test_garbled(self):
        for text in ("", "fF", "315 ohm", "3.1.5f"):
            with self.assertRaises(trim.MeasureError):
                trim.parse_capacitance(text)


class Measures(unittest.TestCase):
    def test_recorded_search(self):
        log = (CASES / "trim_search_carry_tt.log").read_text()
        values = trim.parse_measures(log, ["v1", "vr1_1", "v2", "trim", "done"])
        self.assertEqual(values["v1"], 0.3490769)
        self.assertEqual(values["v2"], 1.147920)
        self.assertEqual(values["done"], 1.8)

    def test_failed_measure(self):
        log = (CASES / "trim_search_failed_measure.log").read_text()
        with self.assertRaises(trim.MeasureError):
            trim.parse_measures(log, ["v1", "vr1_1", "v2"])

    def test_failed_run(self):
        log = (CASES / "trim_search_timestep_failure.log").read_text()
        with self.assertRaises(trim.MeasureError):
            trim.parse_measures(log, ["v1"])

    def test_garbled_value(self):
        log = (CASES / "trim_search_garbled.log").read_text()
        with self.assertRaises(trim.MeasureError):
            trim.parse_measures(log, ["v1"])

    def test_missing_and_repeated(self):
        with self.assertRaises(trim.MeasureError):
            trim.parse_measures(log_of(("v1", 0.35)), ["v1", "v2"])
        with self.assertRaises(trim.MeasureError):
            trim.parse_measures(log_of(("v1", 0.35), ("v1", 0.36)), ["v1"])
        with self.assertRaises(trim.MeasureError):
            trim.parse_measures("v1 = nan\n", ["v1"])


class Code(unittest.TestCase):
    def levels(self, code, vdd=1.8):
        return {f"code{bit}": vdd * ((code >> bit) & 1) for bit in range(6)}

    def test_bit_order(self):
        self.assertEqual(trim.read_code(self.levels(32), 1.8), 32)
        self.assertEqual(trim.read_code(self.levels(1), 1.8), 1)
        self.assertEqual(trim.read_code(self.levels(45), 1.8), 45)

    def test_recorded(self):
        log = (CASES / "trim_search_carry_tt.log").read_text()
        values = trim.parse_measures(log, [f"code{bit}" for bit in range(6)])
        self.assertEqual(trim.read_code(values, 1.8), 32)

    def test_level_between(self):
        values = self.levels(20)
        values["code3"] = 0.9
        with self.assertRaises(trim.MeasureError):
            trim.read_code(values, 1.8)

    def test_search_not_done(self):
        with self.assertRaises(trim.MeasureError):
            trim.check_search({"trim": 1.8, "done": 0.0}, 1.8)
        trim.check_search({"trim": 0.0, "done": 1.8}, 1.8)


class Calibration(unittest.TestCase):
    def test_known_answer(self):
        # CR(32) = 384 fF, offset +9 fF, Cx = 400 fF
        values = {"va": 0.35 + 409 * GAIN, "vr1_a": 0.35, "vb": 0.35 + 25 * GAIN,
                  "vc": 0.35 + 1065 * GAIN}
        cal = trim.calibration(values, 32, 400.0)
        self.assertAlmostEqual(cal["unit_ff"], 12.0, places=6)
        self.assertAlmostEqual(cal["cr_ff"], 384.0, places=6)
        self.assertAlmostEqual(cal["offset_ff"], 9.0, places=6)
        self.assertAlmostEqual(cal["gain_v_per_ff"], GAIN, places=12)

    def test_negative_offset(self):
        values = {"va": 0.35 + 231 * GAIN, "vr1_a": 0.35, "vb": 0.35 - 9 * GAIN,
                  "vc": 0.35 + 1031 * GAIN}
        cal = trim.calibration(values, 20, 240.0)
        self.assertAlmostEqual(cal["unit_ff"], 12.0, places=6)
        self.assertAlmostEqual(cal["offset_ff"], -9.0, places=6)

    def test_recorded(self):
        log = (CASES / "trim_calibration_carry_tt.log").read_text()
        values = trim.parse_measures(log, ["va", "vr1_a", "vb", "vc"])
        cal = trim.calibration(values, 32, 373.6253)
        gain = (1.147922 - 0.349083) / 1040
        self.assertAlmostEqual(cal["unit_ff"], (0.6441417 - 0.349083) / gain / 32, places=6)
        self.assertAlmostEqual(cal["offset_ff"], (0.6441417 - 0.35) / gain - 373.6253, places=6)
        self.assertAlmostEqual(cal["unit_ff"], 12.004, places=3)
        self.assertAlmostEqual(cal["offset_ff"], 9.315, places=3)

    def test_no_step(self):
        values = {"va": 0.6, "vr1_a": 0.35, "vb": 0.36, "vc": 0.36}
        with self.assertRaises(trim.MeasureError):
            trim.calibration(values, 32, 400.0)

    def test_case_rest(self):
        cal = {"cr_ff": 384.0, "unit_ff": 12.0, "offset_ff": 9.0}
        self.assertAlmostEqual(trim.case_rest(31.9, cal), 384.0 - 1.2 - 9.0)
        cal = {"cr_ff": 240.0, "unit_ff": 12.0, "offset_ff": -9.0}
        self.assertAlmostEqual(trim.case_rest(20.45, cal), 240.0 + 5.4 + 9.0)
        # 20.55 is calibrated at code 21, where CR is 252 fF
        cal = {"cr_ff": 252.0, "unit_ff": 12.0, "offset_ff": -9.0}
        self.assertAlmostEqual(trim.case_rest(20.55, cal), 252.0 - 5.4 + 9.0)

    def test_nearest_code(self):
        self.assertEqual(trim.nearest_code(31.9), 32)
        self.assertEqual(trim.nearest_code(20.45), 20)
        self.assertEqual(trim.nearest_code(20.55), 21)
        for outside in (0.0, -1.0, 63.0, 70.0):
            with self.assertRaises(trim.MeasureError):
                trim.nearest_code(outside)

    def test_stored_code(self):
        cal = {"unit_ff": 12.0, "offset_ff": 9.0}
        self.assertEqual(trim.stored_code(600.0, cal), 51)
        cal = {"unit_ff": 14.4, "offset_ff": 7.0}
        self.assertEqual(trim.stored_code(600.0, cal), 42)


class Residue(unittest.TestCase):
    def test_known_answer(self):
        span = 0.8
        below = {"v1": 0.35 - 1.2 * span / 1040, "vr1_1": 0.35, "v2": 0.35 - 1.2 * span / 1040 + span}
        residue_ff, measured_span = trim.residue(below)
        self.assertAlmostEqual(residue_ff, -1.2, places=9)
        self.assertAlmostEqual(measured_span, 0.8, places=12)
        above = {"v1": 0.35 + 6.6 * span / 1040, "vr1_1": 0.35, "v2": 0.35 + 6.6 * span / 1040 + span}
        self.assertAlmostEqual(trim.residue(above)[0], 6.6, places=9)

    def test_reference_is_the_pin(self):
        values = {"v1": 0.352, "vr1_1": 0.352, "v2": 1.152}
        self.assertAlmostEqual(trim.residue(values)[0], 0.0, places=9)

    def test_failed_step(self):
        with self.assertRaises(trim.MeasureError):
            trim.residue({"v1": 0.35, "vr1_1": 0.35, "v2": 0.35})


class Stored(unittest.TestCase):
    def test_stored_code_holds(self):
        values = {"trim": 0.0, "done": 0.0}
        trim.check_stored(values, 1.8, 51, 51)

    def test_search_ran(self):
        with self.assertRaises(trim.MeasureError):
            trim.check_stored({"trim": 0.0, "done": 1.8}, 1.8, 51, 51)
        with self.assertRaises(trim.MeasureError):
            trim.check_stored({"trim": 1.8, "done": 0.0}, 1.8, 51, 51)

    def test_code_lost_in_reset(self):
        with self.assertRaises(trim.MeasureError):
            trim.check_stored({"trim": 0.0, "done": 0.0}, 1.8, 0, 51)


FAKE_NGSPICE = """\
#!{python}
import sys
from pathlib import Path
deck = sys.argv[-1]
kind = deck.split(".")[0]
sys.stdout.write(Path({logs!r}, kind + ".log").read_text())
"""


class WholeScript(unittest.TestCase):
    """benches/trim.py end to end, with ngspice replaced by a script that replays a log."""

    def run_bench(self, search_log, environment, calibration_log="trim_calibration_carry_tt.log"):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            logs = folder / "logs"
            logs.mkdir()
            for deck in ("trim", "stored"):
                (logs / f"{deck}.log").write_text((CASES / search_log).read_text())
            (logs / "calibration.log").write_text((CASES / calibration_log).read_text())
            tools = folder / "bin"
            tools.mkdir()
            fake = tools / "ngspice"
            fake.write_text(FAKE_NGSPICE.format(python=sys.executable, logs=str(logs)))
            fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
            run_dir = folder / "run"
            run_dir.mkdir()
            header = folder / "header.spice"
            header.write_text(".param vdd=1.8\n")
            env = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
            env.update(PATH=f"{tools}{os.pathsep}{env['PATH']}", SIGNOFF_DIR=str(run_dir),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt", SIGNOFF_SEED="1", **environment)
            return subprocess.run([sys.executable, "benches/trim.py"], cwd=ROOT, env=env,
                                  capture_output=True, text=True)

    def figures(self, stdout):
        return {name.strip(): float(value) for name, value in
                (line.split("=") for line in stdout.splitlines() if "=" in line)}

    def test_rest(self):
        result = self.run_bench("trim_search_carry_tt.log", {"SIGNOFF_REST": "315f"})
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        expected = (0.35 - 0.3490769) / (1.147920 - 0.3490769) * 1040
        self.assertAlmostEqual(figures["baseline_error_ff"], expected, places=4)
        self.assertAlmostEqual(figures["residue_ff"], -expected, places=4)
        self.assertEqual(figures["code"], 32)
        self.assertNotIn("residue_lsb", figures)

    def test_case(self):
        result = self.run_bench("trim_search_carry_tt.log", {"SIGNOFF_REST_LSB": "31.9"})
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        residue = (0.3490769 - 0.35) / (1.147920 - 0.3490769) * 1040
        self.assertAlmostEqual(figures["residue_lsb"], abs(residue) / figures["unit_ff"], places=4)
        self.assertAlmostEqual(figures["residue_lsb"], 0.1001, places=3)
        self.assertEqual(figures["expected_code"], 32)
        self.assertEqual(figures["code_error"], 0)
        self.assertNotIn("baseline_error_ff", figures)

    def test_case_rounded_the_wrong_way(self):
        # the logged search ends at 32, one code above the 30.75 LSB point's 31
        result = self.run_bench("trim_search_carry_tt.log", {"SIGNOFF_REST_LSB": "30.75"})
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        self.assertEqual(figures["expected_code"], 31)
        self.assertEqual(figures["code_error"], 1)

    def test_case_below_the_search(self):
        result = self.run_bench("trim_search_carry_tt.log", {"SIGNOFF_REST_LSB": "33.25"})
        figures = self.figures(result.stdout)
        self.assertEqual(figures["code_error"], 1)

    def test_failed_measure_fails(self):
        result = self.run_bench("trim_search_failed_measure.log", {"SIGNOFF_REST": "315f"})
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "")

    def test_failed_run_fails(self):
        result = self.run_bench("trim_search_timestep_failure.log", {"SIGNOFF_REST": "315f"})
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "")

    def test_stored(self):
        result = self.run_bench("trim_stored_written_600f.log", {"SIGNOFF_STORED_REST": "600f"},
                                "trim_calibration_written_600f.log")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        self.assertEqual(figures["stored_code"], 51)
        self.assertEqual(figures["code"], 51)
        self.assertAlmostEqual(figures["unit_ff"], 12.0, places=3)
        self.assertAlmostEqual(figures["residue_ff"], -3.0, places=2)
        self.assertAlmostEqual(figures["residue_lsb"], 0.25, places=3)

    def test_stored_after_search_fails(self):
        result = self.run_bench("trim_search_carry_tt.log", {"SIGNOFF_STORED_REST": "600f"},
                                "trim_calibration_written_600f.log")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "")

    def test_no_condition_fails(self):
        result = self.run_bench("trim_search_carry_tt.log", {})
        self.assertNotEqual(result.returncode, 0)

    def test_two_conditions_fail(self):
        result = self.run_bench("trim_search_carry_tt.log",
                                {"SIGNOFF_REST": "315f", "SIGNOFF_REST_LSB": "31.9"})
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
