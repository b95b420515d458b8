"""Tests of the logic bench's reading of testbench logs, on written logs."""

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

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


class Counts(unittest.TestCase):
    def test_known_answer(self):
        counts = logic.logic_counts(case("logic_tb_written.log"))
        self.assertEqual(counts, {"failures": 2, "checks": 200})
        self.assertEqual(len(logic.failed_checks(case("logic_tb_written.log"))), 2)

    def test_reset_known_answer(self):
        counts = logic.reset_counts(case("logic_reset_written.log"))
        self.assertEqual(counts, {"unknown_outputs": 4, "samples": 42})

    def test_missing_count(self):
        with self.assertRaisesRegex(logic.MeasureError, "checks: found 0"):
            logic.logic_counts(case("logic_tb_missing_count.log"))

    def test_repeated_count(self):
        with self.assertRaisesRegex(logic.MeasureError, "failures: found 2"):
            logic.logic_counts(case("logic_tb_repeated_count.log"))

    def test_garbled_count(self):
        with self.assertRaisesRegex(logic.MeasureError, "not a whole number"):
            logic.logic_counts(case("logic_tb_garbled.log"))
        for text in ("-1", "1.5", "nan", ""):
            with self.assertRaises(logic.MeasureError):
                logic.logic_counts(f"failures = {text}\nchecks = 200\nend of logic_tb\n")

    def test_no_end_line(self):
        with self.assertRaisesRegex(logic.MeasureError, "before its end line"):
            logic.logic_counts(case("logic_tb_no_end.log"))

    def test_watchdog(self):
        with self.assertRaises(logic.MeasureError):
            logic.logic_counts(case("logic_tb_watchdog.log"))

    def test_no_check(self):
        with self.assertRaisesRegex(logic.MeasureError, "no check"):
            logic.logic_counts("failures = 0\nchecks = 0\nend of logic_tb\n")

    def test_failures_unlisted(self):
        with self.assertRaisesRegex(logic.MeasureError, "FAIL lines"):
            logic.logic_counts("failures = 1\nchecks = 200\nend of logic_tb\n")

    def test_count_after_end(self):
        with self.assertRaises(logic.MeasureError):
            logic.logic_counts("failures = 0\nend of logic_tb\nchecks = 200\n")

    def test_unexpected_line(self):
        log = case("logic_tb_written.log").replace("end of logic_tb", "ERROR: out of bounds\nend of logic_tb")
        with self.assertRaisesRegex(logic.MeasureError, "unexpected line"):
            logic.logic_counts(log)

    def test_reset_without_samples(self):
        with self.assertRaises(logic.MeasureError):
            logic.reset_counts("unknown_outputs = 0\nsamples = 0\nend of logic_reset_tb\n")


# Stand-ins for the tools: iverilog and yosys write empty files, vvp replays the log
# named after its image
FAKE_IVERILOG = """\
#!{python}
import sys
from pathlib import Path
Path(sys.argv[sys.argv.index("-o") + 1]).write_text("")
"""

FAKE_VVP = """\
#!{python}
import sys
from pathlib import Path
log = Path({logs!r}, Path(sys.argv[-1]).stem + ".log")
if not log.is_file():
    sys.exit(1)
sys.stdout.write(log.read_text())
"""

FAKE_YOSYS = """\
#!{python}
import re
import sys
from pathlib import Path
Path(re.search(r"write_verilog -noattr (\\S+)", sys.argv[-1]).group(1)).write_text("")
"""

FAKE_YOSYS_CONFIG = """\
#!/bin/sh
echo {data}
"""


class WholeScript(unittest.TestCase):
    """benches/logic.py end to end, with the tools replaced by stand-ins."""

    def run_bench(self, logs):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            replayed = folder / "logs"
            replayed.mkdir()
            for image, name in logs.items():
                (replayed / f"{image}.log").write_text(case(name))
            data = folder / "share"
            data.mkdir()
            for model in ("simcells.v", "simlib.v"):
                (data / model).write_text("")
            tools = folder / "bin"
            tools.mkdir()
            for tool, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP), ("yosys", FAKE_YOSYS),
                               ("yosys-config", FAKE_YOSYS_CONFIG)):
                path = tools / tool
                path.write_text(text.format(python=sys.executable, logs=str(replayed), data=str(data)))
                path.chmod(path.stat().st_mode | stat.S_IXUSR)
            run_dir = folder / "run"
            run_dir.mkdir()
            env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
            env.update(PATH=f"{tools}{os.pathsep}{env['PATH']}", SIGNOFF_DIR=str(run_dir))
            return subprocess.run([sys.executable, "benches/logic.py"], cwd=ROOT, env=env,
                                  capture_output=True, text=True)

    def figures(self, stdout):
        return {name.strip(): float(value) for name, value in
                (line.split("=") for line in stdout.splitlines())}

    def test_figures(self):
        result = self.run_bench({"logic_tb": "logic_tb_written.log", "reset_rtl": "logic_reset_written.log",
                                 "reset_gates": "logic_reset_written.log"})
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        self.assertEqual(figures["failures"], 2)
        self.assertEqual(figures["checks"], 200)
        self.assertEqual(figures["unknown_outputs"], 8)
        self.assertEqual(figures["unknown_outputs_gates"], 4)
        self.assertEqual(figures["samples_rtl"], 42)
        self.assertIn("FAIL start held", result.stderr)

    def test_missing_count_fails(self):
        result = self.run_bench({"logic_tb": "logic_tb_missing_count.log", "reset_rtl": "logic_reset_written.log",
                                 "reset_gates": "logic_reset_written.log"})
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "")

    def test_failed_run_fails(self):
        result = self.run_bench({"logic_tb": "logic_tb_written.log", "reset_rtl": "logic_reset_written.log"})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("reset_gates", result.stderr)
        self.assertEqual(result.stdout.strip(), "")


if __name__ == "__main__":
    unittest.main()
