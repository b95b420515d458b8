"""Tests of the wire-load generator, and that the committed loads are the drawing's."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import wire_loads  # noqa: E402


class Reader(unittest.TestCase):
    def test_pairs_and_units(self):
        pairs = wire_loads.loads((CASES / "wiring_extracted.spice").read_text())
        self.assertAlmostEqual(pairs[("SNS", "VSS")], 10.1)
        self.assertAlmostEqual(pairs[("EXC", "SNS")], 0.2)
        self.assertAlmostEqual(pairs[("VOUT", "VSS")], 1200.0)
        self.assertAlmostEqual(pairs[("PH1", "PH1B")], 0.0425)
        self.assertAlmostEqual(wire_loads.net_total(pairs, "SNS"), 10.3)

    def test_unnamed_net_fails(self):
        with self.assertRaises(SystemExit):
            wire_loads.loads((CASES / "wiring_unnamed.spice").read_text())


class Committed(unittest.TestCase):
    def test_loads_match_the_drawing(self):
        gds = ROOT / "build" / "gds" / "ridcav_wiring.gds"
        self.assertTrue(gds.exists(), "no build/gds/ridcav_wiring.gds; run make layout")
        with tempfile.TemporaryDirectory() as scratch:
            out = Path(scratch) / "wires.spice"
            subprocess.run([sys.executable, str(ROOT / "scripts" / "wire_loads.py"), "--gds", str(gds),
                            "--out", str(out)], check=True, capture_output=True)
            fresh = [line for line in out.read_text().splitlines() if not line.startswith("*")]
        committed = [line for line in (ROOT / "ip" / "ridcav_wires.spice").read_text().splitlines()
                     if not line.startswith("*")]
        self.assertEqual(fresh, committed, "ip/ridcav_wires.spice is not the drawing's; run make wires")


if __name__ == "__main__":
    unittest.main()
