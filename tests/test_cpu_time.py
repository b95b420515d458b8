"""Tests of the run-time summary on written run folders."""

import importlib.util
import os
import shutil
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("cpu_time", ROOT / "scripts" / "cpu_time.py")
cpu_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_time)


def deck_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", end)):
        (folder / name).write_text("written test input\n")
        os.utime(folder / name, (stamp, stamp))


class RunTime(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_deck_span(self):
        deck_run(self.folder / "loop" / "tt", 1000.0, 1012.5)
        deck_run(self.folder / "loop" / "ff_hot", 1000.0, 1003.0)
        self.assertEqual(cpu_time.by_bench(self.folder), {"loop": (2, 15.5)})

    def test_command_figure(self):
        run = self.folder / "trim" / "tt_rest_100f"
        run.mkdir(parents=True)
        (run / "command.log").write_text("code = 8\nsimulator_cpu_s = 22.75\nspan_v = 0.8\n")
        self.assertAlmostEqual(cpu_time.run_seconds(run), 22.75)

    def test_tool_figure(self):
        run = self.folder / "flow" / "tt"
        run.mkdir(parents=True)
        (run / "command.log").write_text("violations = 0\ntool_cpu_s = 61.5\n")
        self.assertAlmostEqual(cpu_time.run_seconds(run), 61.5)

    def test_deck_older_log_fails(self):
        deck_run(self.folder / "loop" / "tt", 1012.5, 1000.0)
        with self.assertRaises(cpu_time.TimeError):
            cpu_time.by_bench(self.folder)

    def test_missing_or_garbled_fails(self):
        run = self.folder / "trim" / "tt"
        run.mkdir(parents=True)
        with self.assertRaises(cpu_time.TimeError):
            cpu_time.run_seconds(run)
        (run / "command.log").write_text("simulator_cpu_s = soon\n")
        with self.assertRaises(cpu_time.TimeError):
            cpu_time.run_seconds(run)
        (run / "command.log").write_text("code = 8\n")
        with self.assertRaises(cpu_time.TimeError):
            cpu_time.run_seconds(run)

    def test_empty_bench_fails(self):
        (self.folder / "settle").mkdir()
        with self.assertRaises(cpu_time.TimeError):
            cpu_time.by_bench(self.folder)

    def test_config_totals(self):
        deck_run(self.folder / "signoff" / "core" / "spec" / "opamp" / "tt", 1000.0, 1030.0)
        (self.folder / "ci").mkdir()
        (self.folder / "ci" / "core.status").write_text("0 245\n")
        self.assertEqual(cpu_time.by_config(["core"], self.folder / "signoff", self.folder / "ci"),
                         {"core": (245, 30.0)})

    def test_config_without_record_fails(self):
        deck_run(self.folder / "signoff" / "core" / "spec" / "opamp" / "tt", 1000.0, 1030.0)
        (self.folder / "ci").mkdir()
        with self.assertRaises(cpu_time.TimeError):
            cpu_time.by_config(["core"], self.folder / "signoff", self.folder / "ci")
        (self.folder / "ci" / "core.status").write_text("0 soon\n")
        with self.assertRaises(cpu_time.TimeError):
            cpu_time.by_config(["core"], self.folder / "signoff", self.folder / "ci")


if __name__ == "__main__":
    unittest.main()
