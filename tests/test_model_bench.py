"""Tests of the model bench's measurements, on recorded and written output."""

import importlib.util
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

# converter at typical: 0.9 V over 1170 fF
GAIN = 0.9 / 1170
OPAMP = {"gain_db_low": 200.0, "gain_db_high": 200.0, "ugf_hz": 45e6}
COMPARATOR = {"signed_offset_mv": -1.5, "decision_ns": 1.2}


def calibration(c0=414.0, unit=12.0, offset=10.0, half=6.0, gain=GAIN):
    """Calibration levels of an ideal converter."""
    return {"c0": c0, "vr1_a": 0.35, "vr2_a": 1.25,
            "va": 0.35 + (c0 + offset) * gain,
            "vb": 0.35 + (c0 + offset - 32 * unit) * gain,
            "vc": 0.35 + (c0 + offset - 32 * unit + 1040) * gain,
            "vd": 0.35 + (c0 + offset - 32 * unit + 1040 + half) * gain}


class Parameters(unittest.TestCase):
    def test_known_answer(self):
        parameters = model.model_parameters(calibration(), OPAMP, COMPARATOR)
        self.assertAlmostEqual(parameters["CF_FF"], 1170.0, places=6)
        self.assertAlmostEqual(parameters["UNIT_FF"], 12.0, places=6)
        self.assertAlmostEqual(parameters["HALF_FF"], 6.0, places=6)
        self.assertAlmostEqual(parameters["OFFSET_FF"], 10.0, places=6)
        self.assertAlmostEqual(parameters["GBW_MHZ"], 45.0)
        self.assertEqual(parameters["CMP_OFFSET_MV"], -1.5)

    def test_negative_offset_and_other_unit(self):
        parameters = model.model_parameters(calibration(unit=9.9, offset=-4.0), OPAMP, COMPARATOR)
        self.assertAlmostEqual(parameters["UNIT_FF"], 9.9, places=6)
        self.assertAlmostEqual(parameters["OFFSET_FF"], -4.0, places=6)

    def test_loop_gain_correction(self):
        # at 60 dB the measured gain is low by 1 / (1 + 1 / (A beta)), and CF comes out right
        opamp = dict(OPAMP, gain_db_low=60.0)
        cal = calibration()
        beta = 1170 / (1170 + 414 + 1040 + 63 * 12 + 6 + model.SNS_FF)
        loss = 1 / (1 + 1 / (1000 * beta))
        for name in ("va", "vb", "vc", "vd"):
            cal[name] = 0.35 + (cal[name] - 0.35) * loss
        parameters = model.model_parameters(cal, opamp, COMPARATOR)
        self.assertAlmostEqual(parameters["CF_FF"], 1170.0, delta=0.05)

    def test_recorded(self):
        log = (CASES / "model_calibration_tt.log").read_text()
        cal = model.parse_measures(log, ["c0", "va", "vr1_a", "vr2_a", "vb", "vc", "vd"])
        parameters = model.model_parameters(cal, dict(OPAMP, gain_db_low=69.12), COMPARATOR)
        self.assertAlmostEqual(parameters["UNIT_FF"], 12.005, places=3)
        self.assertAlmostEqual(parameters["OFFSET_FF"], 10.785, places=3)
        self.assertAlmostEqual(parameters["HALF_FF"], 6.117, places=3)

    def test_no_step(self):
        cal = calibration()
        cal["vc"] = cal["vb"]
        with self.assertRaises(model.MeasureError):
            model.model_parameters(cal, OPAMP, COMPARATOR)

    def test_missing(self):
        cal = calibration()
        del cal["vd"]
        with self.assertRaises(model.MeasureError):
            model.model_parameters(cal, OPAMP, COMPARATOR)

    def test_sweep_code(self):
        parameters = {"OFFSET_FF": 10.0, "UNIT_FF": 12.0}
        self.assertEqual(model.sweep_code(100.0, parameters), 9)
        self.assertEqual(model.sweep_code(600.0, parameters), 51)


class Sweeps(unittest.TestCase):
    def test_recorded_transistors(self):
        levels = model.parse_sweep((CASES / "model_sweep_tt.log").read_text(), 11)
        self.assertEqual(levels[0], 0.352105)
        self.assertEqual(levels[10], 1.15189)

    def test_recorded_model(self):
        levels = model.parse_model((CASES / "model_output_tt.log").read_text(), 11)
        self.assertEqual(levels[0], 0.352106634)
        self.assertEqual(levels[10], 1.152002054)

    def test_out_of_order(self):
        levels = model.parse_sweep("point 1 vout 0.5\npoint 0 vout 0.4\n", 2)
        self.assertEqual(levels, [0.4, 0.5])

    def test_missing_repeated_garbled(self):
        for log in ("point 0 vout 0.4\n",
                    "point 0 vout 0.4\npoint 0 vout 0.4\npoint 1 vout 0.5\n",
                    "point 0 vout 0.4\npoint 1 vout 0.5x\n",
                    "point 0 vout 0.4\npoint 1 vout nan\n"):
            with self.assertRaises(model.MeasureError):
                model.parse_sweep(log, 2)

    def test_failed_simulation(self):
        log = "point 0 vout 0.4\nError: no such vector vsample\npoint 1 vout 0.5\n"
        with self.assertRaises(model.MeasureError):
            model.parse_sweep(log, 2)

    def test_model_without_end(self):
        text = (CASES / "model_output_tt.log").read_text().replace("end of run\n", "")
        with self.assertRaises(model.MeasureError):
            model.parse_model(text, 11)


class Error(unittest.TestCase):
    def test_known_answer(self):
        transistors = [0.35 + 0.08 * k for k in range(11)]
        shifted = list(transistors)
        shifted[4] += 0.0016
        self.assertAlmostEqual(model.error_pct_fs(shifted, transistors), 0.2, places=9)

    def test_sign_and_order(self):
        transistors = [0.35 + 0.08 * k for k in range(11)]
        low = list(transistors)
        low[2] -= 0.0008
        low[7] += 0.0004
        self.assertAlmostEqual(model.error_pct_fs(low, transistors), 0.1, places=9)
        high = list(transistors)
        high[2] += 0.0004
        high[7] -= 0.0008
        self.assertAlmostEqual(model.error_pct_fs(high, transistors), 0.1, places=9)

    def test_factor_of_two(self):
        transistors = [0.35 + 0.08 * k for k in range(11)]
        doubled = [0.35 + 0.16 * k for k in range(11)]
        self.assertGreater(model.error_pct_fs(doubled, transistors), 50)

    def test_failed_sweep(self):
        with self.assertRaises(model.MeasureError):
            model.error_pct_fs([0.35] * 11, [0.35] * 11)
        with self.assertRaises(model.MeasureError):
            model.error_pct_fs([0.35] * 10, [0.35 + 0.08 * k for k in range(11)])


if __name__ == "__main__":
    unittest.main()
