#!/usr/bin/env python3
"""Flow bench: the trim logic through OpenROAD-flow-scripts, then its routing, antenna and timing results."""

import argparse
import json
import math
import os
import resource
import re
import subprocess
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "ridcav_trim"
VARIANT = "base"
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early -cell_delay -net_delay 0.95",
           "set_timing_derate -late -cell_delay -net_delay 1.05")


class MeasureError(Exception):
    pass


def read_text(path, may_be_empty=False):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not may_be_empty and not text.strip():
        raise MeasureError(f"{path} is empty")
    return text


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: {value}")
    return value


def read_metrics(text, keys, what):
    """{key: value} from one of the flow's metrics files, each key required and a finite number."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{what} is no JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasureError(f"{what} holds no metrics")
    values = {}
    for key in keys:
        if key not in metrics:
            raise MeasureError(f"{what} has no {key}")
        if isinstance(metrics[key], bool):
            raise MeasureError(f"{what}: {key} is {metrics[key]}")
        values[key] = number(metrics[key], f"{what}: {key}")
    return values


def count_drc_report(text):
    """Entries of the detailed router's DRC report. The router leaves it empty when it is clean."""
    return len(re.findall(r"(?m)^violation type:", text))


def count_antenna_report(text):
    """Nets in check_antennas' report, which lists only the nets that break the rule."""
    return len(re.findall(r"(?m)^Net:", text))


def violations(route_metrics, drc_text, antenna_text):
    """Routing DRC and antenna counts. The reports must agree with the router's own count,
    because a clean report is an empty file and cannot tell a clean run from a lost one."""
    drc = route_metrics["detailedroute__route__drc_errors"]
    antenna = route_metrics["detailedroute__antenna__violating__nets"]
    listed = count_drc_report(drc_text)
    if listed != drc:
        raise MeasureError(f"the DRC report lists {listed} violations, the router counted {drc:g}")
    listed = count_antenna_report(antenna_text)
    if listed != antenna:
        raise MeasureError(f"the antenna report lists {listed} nets, the router counted {antenna:g}")
    return int(drc), int(antenna)


def read_sta_report(text, corner):
    """(setup, hold) worst slack in ns from one corner's report of flow/sta.tcl."""
    if not text.strip():
        raise MeasureError(f"the {corner} timing report is empty")
    if not re.search(rf"(?m)^corner {corner}\s*$", text):
        raise MeasureError(f"the {corner} timing report is not for corner {corner}")
    setup = re.findall(r"(?m)^check_setup (\S+)\s*$", text)
    if setup != ["clean"]:
        raise MeasureError(f"check_setup at {corner}: {' '.join(setup) or 'no result'}; see the report")
    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {kind} (\S+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"{corner} timing report: found {len(found)} worst {kind} slacks")
        slacks.append(number(found[0], f"{corner} worst {kind} slack"))
    return tuple(slacks)


def read_phase2(text, corner):
    """{start, required, arrival, slack} in ns of CODE and TRIM against phase 2, from one corner's
    report of flow/sta.tcl. Times count from the CLK falling edge before phase 2."""
    if re.search(r"(?m)^phase2 no paths\s*$", text):
        raise MeasureError(f"the {corner} timing report has no path to CODE or TRIM")
    values = {}
    for name in ("start", "required", "arrival", "slack"):
        found = re.findall(rf"(?m)^phase2 {name} (\S+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"{corner} timing report: found {len(found)} phase 2 {name} lines")
        values[name] = number(found[0], f"{corner} phase 2 {name}")
    # The report rounds each time to 0.1 ps.
    if abs(values["required"] - values["arrival"] - values["slack"]) > 0.001:
        raise MeasureError(f"{corner} phase 2 slack {values['slack']:g} is not the required time "
                           f"{values['required']:g} less the arrival {values['arrival']:g}")
    return values


def worst_phase2(by_corner):
    """Worst phase 2 slack and latest arrival over every corner, and the phase 2 start that
    both corners assumed, from {corner: read_phase2(...)}."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise MeasureError(f"no phase 2 timing at {', '.join(missing)}")
    starts = {by_corner[corner]["start"] for corner in CORNERS}
    if len(starts) != 1:
        raise MeasureError(f"the corners assume different phase 2 starts: {sorted(starts)}")
    return (min(by_corner[corner]["slack"] for corner in CORNERS),
            max(by_corner[corner]["arrival"] for corner in CORNERS),
            starts.pop())


def worst_slacks(by_corner):
    """Worst setup and hold slack over every corner, from {corner: (setup, hold)}."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise MeasureError(f"no timing at {', '.join(missing)}")
    return (min(by_corner[corner][0] for corner in CORNERS),
            min(by_corner[corner][1] for corner in CORNERS))


def check_derates(sdc_text):
    lines = {" ".join(line.split()) for line in sdc_text.splitlines()}
    for derate in DERATES:
        if derate not in lines:
            raise MeasureError(f"the SDC lacks '{derate}'")


def read_results(out):
    """Figures from a finished run of flow/run_flow.sh in out."""
    logs = out / "logs" / PLATFORM / DESIGN / VARIANT
    reports = out / "reports" / PLATFORM / DESIGN / VARIANT
    figures = {}

    route = read_metrics(read_text(logs / "5_2_route.json"),
                         ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
                         "5_2_route.json")
    drc, antenna = violations(route, read_text(reports / "5_route_drc.rpt", may_be_empty=True),
                              read_text(reports / "drt_antennas.log", may_be_empty=True))
    figures.update(violations=drc + antenna, drc_violations=drc, antenna_violations=antenna)

    by_corner = {}
    phase2 = {}
    for corner in CORNERS:
        text = read_text(reports / f"sta_{corner}.rpt")
        sdc = re.search(r"(?m)^sdc (\S+)\s*$", text)
        if not sdc:
            raise MeasureError(f"the {corner} timing report does not name its SDC")
        check_derates(read_text(Path(sdc.group(1))))
        by_corner[corner] = read_sta_report(text, corner)
        phase2[corner] = read_phase2(text, corner)
    setup, hold = worst_slacks(by_corner)
    figures.update(setup_slack_ns=setup, hold_slack_ns=hold)
    for corner, (corner_setup, corner_hold) in by_corner.items():
        figures[f"setup_slack_{corner}_ns"] = corner_setup
        figures[f"hold_slack_{corner}_ns"] = corner_hold

    slack, arrival, start = worst_phase2(phase2)
    figures.update(phase2_slack_ns=slack, code_arrival_ns=arrival, phase2_start_ns=start)
    for corner, values in phase2.items():
        figures[f"phase2_slack_{corner}_ns"] = values["slack"]
        figures[f"code_arrival_{corner}_ns"] = values["arrival"]

    finish = read_metrics(read_text(logs / "6_report.json"),
                          ["finish__design__instance__count__stdcell",
                           "finish__design__instance__count__class:sequential_cell",
                           "finish__design__die__area",
                           "finish__design__instance__utilization"],
                          "6_report.json")
    figures.update(instances=finish["finish__design__instance__count__stdcell"],
                   registers=finish["finish__design__instance__count__class:sequential_cell"],
                   die_area_um2=finish["finish__design__die__area"],
                   utilization_pct=100 * finish["finish__design__instance__utilization"])
    return figures


def run_flow(root, out):
    result = subprocess.run(["bash", str(root / "flow" / "run_flow.sh"), str(out)], cwd=root,
                            capture_output=True, text=True)
    if result.returncode != 0:
        tail = (out / "flow.log").read_text(errors="replace").splitlines()[-15:] if (out / "flow.log").is_file() else []
        detail = "\n".join(tail) or result.stderr.strip()
        raise MeasureError(f"the flow exited with {result.returncode}, see {out / 'flow.log'}:\n{detail}")


def main():
    parser = argparse.ArgumentParser(description="Runs the trim logic through the flow and prints its results.")
    parser.add_argument("--out", help="run folder, when not run by signoff (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("give --out or set SIGNOFF_DIR")
    out = Path(folder).resolve()

    run_flow(Path(__file__).resolve().parent.parent, out)
    figures = read_results(out)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["tool_cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
