"""Tests of the VSS continuity check on small written layouts."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# The check and the layouts need klayout, which only some interpreters have. We fail
# rather than skip when it is missing, so a pass always means the check ran.
PYTHON = os.environ.get("PYTHON_KLAYOUT") or os.environ.get("PYTHON_EXE") or sys.executable


class Continuity(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        scratch = tempfile.TemporaryDirectory()
        cls.addClassCleanup(scratch.cleanup)
        cls.out = Path(scratch.name)
        result = subprocess.run([PYTHON, str(CASES / "vss_layouts.py"), str(cls.out)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise AssertionError(f"{PYTHON} wrote no test layouts, does it have klayout?\n{result.stderr}")

    def check(self, path, *options):
        result = subprocess.run([PYTHON, "scripts/vss_continuity.py", str(path), *options],
                                cwd=ROOT, capture_output=True, text=True)
        return result.returncode, result.stdout.splitlines()

    def expect(self, case, passed, pieces, *options):
        code, lines = self.check(self.out / f"{case}.gds", *options)
        self.assertEqual(code == 0, passed, lines)
        self.assertTrue(lines[-1].startswith("vss_continuity: pass" if passed else "vss_continuity: fail"), lines)
        self.assertEqual(len([line for line in lines if line.startswith("VSS piece")]), pieces, lines)
        return lines

    def test_joined(self):
        lines = self.expect("joined", True, 1)
        for where in ("left_block met1 (1.000, 0.500)", "right_block met1 (21.000, 0.500)",
                      "ridcav met2 (15.000, 5.000)"):
            self.assertIn(where, lines[0])

    def test_via_missing(self):
        lines = self.expect("via_missing", False, 2)
        self.assertEqual(lines[1], "VSS piece 2: right_block met1 (21.000, 0.500)")

    def test_strap_missing(self):
        self.expect("strap_missing", False, 2)

    def test_joined_through_tap_only(self):
        self.expect("tap_only", False, 2)

    def test_joined_through_mim_only(self):
        self.expect("through_mim", False, 2)
        # the same route without capm is plain metal and vias
        self.expect("through_via3", True, 1)

    def test_repeated_block_apart(self):
        lines = self.expect("repeated_apart", False, 2)
        self.assertIn("left_block met1 (21.000, 0.500)", lines[1])

    def test_no_top_label(self):
        lines = self.expect("no_top_label", False, 1)
        self.assertIn("ridcav has no VSS label of its own", lines[-1])

    def test_top_label_off_metal(self):
        lines = self.expect("bare_top_label", False, 2)
        self.assertTrue(lines[1].endswith("no metal under the label"), lines)

    def test_other_net_unlabelled(self):
        self.expect("joined", False, 0, "--net", "VDD")

    def test_missing_top_cell(self):
        self.expect("joined", False, 0, "--cell", "ridcav_core")

    def test_missing_file(self):
        code, lines = self.check(self.out / "absent.gds")
        self.assertNotEqual(code, 0)
        self.assertEqual(lines, [f"vss_continuity: fail, no layout at {self.out / 'absent.gds'}"])

    def test_unreadable_file(self):
        garbled = self.out / "garbled.gds"
        garbled.write_text("not a stream\n")
        code, lines = self.check(garbled)
        self.assertNotEqual(code, 0)
        self.assertTrue(lines[-1].startswith("vss_continuity: fail"), lines)


if __name__ == "__main__":
    unittest.main()


class TopCell(unittest.TestCase):
    """The drawn top cell as it stands, and a copy of its script with one VSS strap
    left out. Both draw from the block GDS that make layout writes."""

    @classmethod
    def setUpClass(cls):
        scratch = tempfile.TemporaryDirectory()
        cls.addClassCleanup(scratch.cleanup)
        cls.work = Path(scratch.name)
        blocks = [ROOT / "build" / "gds" / f"ridcav_{name}.gds"
                  for name in ("bias", "opamp", "switches", "trim_array", "comparator")]
        missing = [path.name for path in blocks if not path.exists()]
        if missing:
            raise AssertionError(f"no {missing} in build/gds; run make layout")
        for name, patch in (("as_drawn", None), ("strap_missing", CASES / "top_vss_strap_missing.patch")):
            copy = cls.work / name
            (copy / "gds").mkdir(parents=True)
            subprocess.run(["cp", "-r", str(ROOT / "layout"), str(copy)], check=True)
            for path in blocks:
                subprocess.run(["cp", str(path), str(copy / "gds")], check=True)
            if patch:
                subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
            result = subprocess.run([PYTHON, "layout/ridcav.py", "--out", "gds"], cwd=copy,
                                    capture_output=True, text=True)
            if result.returncode != 0:
                raise AssertionError(f"the top cell's script failed on {name}\n{result.stderr}")

    def check(self, name):
        result = subprocess.run([PYTHON, "scripts/vss_continuity.py", str(self.work / name / "gds" / "ridcav.gds"),
                                 "--cell", "ridcav"], cwd=ROOT, capture_output=True, text=True)
        return result.returncode, result.stdout.splitlines()

    def test_as_drawn(self):
        code, lines = self.check("as_drawn")
        self.assertEqual(code, 0, lines)

    def test_strap_missing(self):
        code, lines = self.check("strap_missing")
        self.assertNotEqual(code, 0, lines)
        self.assertTrue(any("ridcav_switches" in line for line in lines if line.startswith("VSS piece")), lines)
