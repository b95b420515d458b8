"""Tests of the MIM excess script's parsers on written netlists."""

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("mim_excess", ROOT / "scripts" / "mim_excess.py")
mim_excess = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mim_excess)

TYPICAL = {"area": 2.0, "perimeter": 0.19, "bias": -0.025}


class Parser(unittest.TestCase):
    def test_written_unit(self):
        text = (CASES / "mim_unit_written.spice").read_text()
        w, l, coupling = mim_excess.between_plates(text, "TOP", "BOT")
        self.assertEqual((w, l), (7.25, 7.25))
        # both orders of the plate pair count, the substrate does not
        self.assertAlmostEqual(coupling, 0.18, places=6)

    def test_plates_swapped_fail(self):
        text = (CASES / "mim_unit_written.spice").read_text()
        with self.assertRaises(ValueError):
            mim_excess.between_plates(text, "BOT", "TOP")

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            mim_excess.between_plates((CASES / "mim_unit_garbled.spice").read_text(), "TOP", "BOT")

    def test_cut_short_fails(self):
        with self.assertRaises(ValueError):
            mim_excess.between_plates((CASES / "mim_unit_cut_short.spice").read_text(), "TOP", "BOT")

    def test_no_device_fails(self):
        with self.assertRaises(ValueError):
            mim_excess.between_plates(".subckt mim_unit TOP BOT\nC0 TOP BOT 1f\n.ends\n", "TOP", "BOT")

    def test_empty_netlist_fails(self):
        with self.assertRaises(ValueError):
            mim_excess.between_plates("", "TOP", "BOT")


class Model(unittest.TestCase):
    def test_numbers(self):
        self.assertAlmostEqual(mim_excess.number("0.17958f"), 0.17958e-15, places=25)
        self.assertAlmostEqual(mim_excess.number("-0.025u"), -0.025e-6, places=15)
        with self.assertRaises(ValueError):
            mim_excess.number("2.0q")

    def test_parameters(self):
        found = mim_excess.parameters(CASES / "mim_model_params.spice", ["camimc", "cpmimc", "m3_dw"])
        self.assertAlmostEqual(found["camimc"], 2.0e-15, places=25)
        self.assertAlmostEqual(found["cpmimc"], 0.19e-15, places=25)
        self.assertAlmostEqual(found["m3_dw"], -0.025e-6, places=15)
        with self.assertRaises(ValueError):
            mim_excess.parameters(CASES / "mim_model_params.spice", ["tol_m3"])

    def test_model_value(self):
        # 2.0 x 7.225^2 + 0.19 x 2 x (2 x 7.225)
        self.assertAlmostEqual(mim_excess.model_value(7.25, 7.25, TYPICAL), 109.89225, places=4)
        self.assertAlmostEqual(mim_excess.model_value(6, 4, TYPICAL), 51.28225, places=4)


if __name__ == "__main__":
    unittest.main()
