"""Tests of the flow bench's report reading, on recorded and written flow reports."""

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

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_KEYS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]


def case(name):
    return (CASES / name).read_text()


class TimingReport(unittest.TestCase):
    def test_recorded_corners(self):
        self.assertEqual(flow.read_sta_report(case("flow_sta_slow.rpt"), "slow"), (1.9162, 0.8552))
        self.assertEqual(flow.read_sta_report(case("flow_sta_fast.rpt"), "fast"), (4.6409, 0.2589))

    def test_negative_slack(self):
        setup, hold = flow.read_sta_report(case("flow_sta_fast_negative.rpt"), "fast")
        self.assertEqual(setup, -0.125)
        self.assertEqual(hold, 1.5)

    def test_wrong_corner(self):
        with self.assertRaises(flow.MeasureError):
            flow.read_sta_report(case("flow_sta_slow.rpt"), "fast")

    def test_empty(self):
        with self.assertRaises(flow.MeasureError):
            flow.read_sta_report(case("flow_sta_empty.rpt"), "slow")

    def test_garbled_number(self):
        with self.assertRaises(flow.MeasureError):
            flow.read_sta_report(case("flow_sta_garbled.rpt"), "slow")

    def test_unconstrained_endpoints(self):
        with self.assertRaises(flow.MeasureError):
            flow.read_sta_report(case("flow_sta_unconstrained.rpt"), "slow")

    def test_slack_lines_missing(self):
        text = "".join(line for line in case("flow_sta_slow.rpt").splitlines(keepends=True)
                       if not line.startswith("worst slack min"))
        with self.assertRaises(flow.MeasureError):
            flow.read_sta_report(text, "slow")


class Phase2Report(unittest.TestCase):
    def test_recorded_corners(self):
        self.assertEqual(flow.read_phase2(case("flow_sta_slow.rpt"), "slow"),
                         {"start": 8.0, "required": 6.0, "arrival": 4.0838, "slack": 1.9162})
        self.assertEqual(flow.read_phase2(case("flow_sta_fast.rpt"), "fast"),
                         {"start": 8.0, "required": 6.0, "arrival": 1.3591, "slack": 4.6409})

    def test_negative_slack(self):
        values = flow.read_phase2(case("flow_sta_fast_negative.rpt"), "fast")
        self.assertEqual((values["arrival"], values["slack"]), (6.125, -0.125))

    def test_report_without_phase2(self):
        with self.assertRaises(flow.MeasureError):
            flow.read_phase2(case("flow_sta_no_phase2.rpt"), "slow")

    def test_no_paths(self):
        with self.assertRaises(flow.MeasureError):
            flow.read_phase2(case("flow_sta_phase2_no_paths.rpt"), "slow")

    def test_garbled_number(self):
        with self.assertRaises(flow.MeasureError):
            flow.read_phase2(case("flow_sta_phase2_garbled.rpt"), "slow")

    def test_slack_disagrees_with_times(self):
        with self.assertRaises(flow.MeasureError):
            flow.read_phase2(case("flow_sta_phase2_inconsistent.rpt"), "slow")

    def test_repeated_line(self):
        text = case("flow_sta_slow.rpt").replace("phase2 slack 1.9162\n", "phase2 slack 1.9162\nphase2 slack 1.9162\n")
        with self.assertRaises(flow.MeasureError):
            flow.read_phase2(text, "slow")


class WorstPhase2(unittest.TestCase):
    early = {"start": 8.0, "required": 6.0, "arrival": 4.0838, "slack": 1.9162}
    late = {"start": 8.0, "required": 6.0, "arrival": 1.3591, "slack": 4.6409}

    def test_worst_at_slow(self):
        self.assertEqual(flow.worst_phase2({"slow": self.early, "fast": self.late}), (1.9162, 4.0838, 8.0))

    def test_worst_at_fast(self):
        self.assertEqual(flow.worst_phase2({"fast": self.early, "slow": self.late}), (1.9162, 4.0838, 8.0))

    def test_starts_differ(self):
        other = dict(self.late, start=10.0)
        with self.assertRaises(flow.MeasureError):
            flow.worst_phase2({"slow": self.early, "fast": other})

    def test_corner_missing(self):
        with self.assertRaises(flow.MeasureError):
            flow.worst_phase2({"fast": self.late})


class WorstSlack(unittest.TestCase):
    def test_setup_at_slow_hold_at_fast(self):
        by_corner = {"slow": (25.944, 0.8661), "fast": (28.6466, 0.2618)}
        self.assertEqual(flow.worst_slacks(by_corner), (25.944, 0.2618))

    def test_setup_at_fast_hold_at_slow(self):
        by_corner = {"fast": (-0.125, 1.5), "slow": (25.944, 0.8661)}
        self.assertEqual(flow.worst_slacks(by_corner), (-0.125, 0.8661))

    def test_corner_missing(self):
        with self.assertRaises(flow.MeasureError):
            flow.worst_slacks({"slow": (25.944, 0.8661)})


class Violations(unittest.TestCase):
    def test_clean(self):
        metrics = flow.read_metrics(case("flow_route_clean.json"), ROUTE_KEYS, "route")
        self.assertEqual(flow.violations(metrics, "", ""), (0, 0))

    def test_counted(self):
        metrics = flow.read_metrics(case("flow_route_violations.json"), ROUTE_KEYS, "route")
        drc, antenna = flow.violations(metrics, case("flow_route_drc.rpt"), case("flow_antennas.rpt"))
        self.assertEqual((drc, antenna), (3, 1))

    def test_report_disagrees_with_router(self):
        clean = flow.read_metrics(case("flow_route_clean.json"), ROUTE_KEYS, "route")
        with self.assertRaises(flow.MeasureError):
            flow.violations(clean, case("flow_route_drc.rpt"), "")
        with self.assertRaises(flow.MeasureError):
            flow.violations(clean, "", case("flow_antennas.rpt"))
        counted = flow.read_metrics(case("flow_route_violations.json"), ROUTE_KEYS, "route")
        with self.assertRaises(flow.MeasureError):
            flow.violations(counted, "", "")

    def test_garbled_metrics(self):
        with self.assertRaises(flow.MeasureError):
            flow.read_metrics(case("flow_route_garbled.json"), ROUTE_KEYS, "route")

    def test_key_missing(self):
        with self.assertRaises(flow.MeasureError):
            flow.read_metrics(case("flow_finish.json"), ROUTE_KEYS, "route")

    def test_missing_report(self):
        with self.assertRaises(flow.MeasureError):
            flow.read_text(CASES / "flow_no_such_report.rpt", may_be_empty=True)

    def test_empty_report(self):
        self.assertEqual(flow.read_text(CASES / "flow_sta_empty.rpt", may_be_empty=True), "")
        with self.assertRaises(flow.MeasureError):
            flow.read_text(CASES / "flow_sta_empty.rpt")


class Derates(unittest.TestCase):
    def test_project_sdc(self):
        flow.check_derates((ROOT / "flow" / "constraint.sdc").read_text())

    def test_missing_derate(self):
        text = "create_clock -name clk -period 100 [get_ports clk]\nset_timing_derate -early -cell_delay -net_delay 0.95\n"
        with self.assertRaises(flow.MeasureError):
            flow.check_derates(text)


# Stands in for make: "finish" writes the route and finish cases, "run" one corner's timing report.
FAKE_MAKE = """\
#!{python}
import re, shutil, sys
from pathlib import Path
settings = dict(word.split("=", 1) for word in sys.argv[1:] if "=" in word)
if {fail!r} in sys.argv:
    sys.exit(2)
work = Path(settings["WORK_HOME"])
logs = work / "logs/sky130hd/ridcav_trim/base"
reports = work / "reports/sky130hd/ridcav_trim/base"
cases = Path({cases!r})
if "finish" in sys.argv:
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(cases / {route!r}, logs / "5_2_route.json")
    shutil.copy(cases / "flow_finish.json", logs / "6_report.json")
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
if "run" in sys.argv:
    corner = settings["STA_CORNER"]
    text = (cases / {timing!r}[corner]).read_text()
    text = re.sub(r"(?m)^sdc .*$", lambda match: "sdc " + {sdc!r}, text)
    (reports / f"sta_{{corner}}.rpt").write_text(text)
"""


class WholeScript(unittest.TestCase):
    """benches/flow.py end to end, with make replaced by a script that writes recorded reports."""

    def run_bench(self, route="flow_route_clean.json", slow="flow_sta_slow.rpt", fast="flow_sta_fast.rpt",
                  fail="never"):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            tools = folder / "bin"
            tools.mkdir()
            fake = tools / "make"
            fake.write_text(FAKE_MAKE.format(
                python=sys.executable, cases=str(CASES), route=route, fail=fail,
                timing={"slow": slow, "fast": fast},
                sdc=str(ROOT / "flow" / "constraint.sdc")))
            fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
            env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
            env.update(PATH=f"{tools}{os.pathsep}{env['PATH']}", FLOW_HOME=str(folder / "flow_home"),
                       SIGNOFF_DIR=str(folder / "run"))
            return subprocess.run([sys.executable, "benches/flow.py"], cwd=ROOT, env=env,
                                  capture_output=True, text=True)

    def figures(self, stdout):
        return {name.strip(): float(value) for name, value in
                (line.split("=") for line in stdout.splitlines())}

    def test_clean_run(self):
        result = self.run_bench()
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        self.assertEqual(figures["violations"], 0)
        self.assertEqual(figures["setup_slack_ns"], 1.9162)
        self.assertEqual(figures["hold_slack_ns"], 0.2589)
        self.assertEqual(figures["hold_slack_slow_ns"], 0.8552)
        self.assertEqual(figures["phase2_slack_ns"], 1.9162)
        self.assertEqual(figures["phase2_slack_fast_ns"], 4.6409)
        self.assertEqual(figures["code_arrival_ns"], 4.0838)
        self.assertEqual(figures["code_arrival_fast_ns"], 1.3591)
        self.assertEqual(figures["phase2_start_ns"], 8)
        self.assertEqual(figures["registers"], 14)
        self.assertEqual(figures["die_area_um2"], 3600)

    def test_negative_slack_printed(self):
        result = self.run_bench(fast="flow_sta_fast_negative.rpt")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        self.assertEqual(figures["setup_slack_ns"], -0.125)
        self.assertEqual(figures["hold_slack_ns"], 0.8552)
        self.assertEqual(figures["phase2_slack_ns"], -0.125)
        self.assertEqual(figures["code_arrival_ns"], 6.125)

    def test_flow_failure(self):
        result = self.run_bench(fail="finish")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "")
        self.assertIn("flow exited", result.stderr)

    def test_timing_failure(self):
        result = self.run_bench(fail="run")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "")

    def test_unread_report(self):
        result = self.run_bench(slow="flow_sta_garbled.rpt")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "")

    def test_report_without_phase2(self):
        result = self.run_bench(slow="flow_sta_no_phase2.rpt")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "")
        self.assertIn("phase 2", result.stderr)

    def test_no_run_folder(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, "benches/flow.py"], cwd=ROOT, env=env,
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "")


if __name__ == "__main__":
    unittest.main()
