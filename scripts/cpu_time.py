#!/usr/bin/env python3
"""Simulator time of a signoff run, by bench and the rows that each bench serves.

A command bench prints the CPU time of its simulations (simulator_cpu_s), or of the tools
that it runs (tool_cpu_s, the flow). A deck prints none, because ngspice's own counters
restart at every reset, so its time is the span from the deck's file to the end of its log.
Every ngspice run has one thread, so on a machine that runs no more decks than it has cores
the span is close to the CPU time."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from results_table import rows_of  # noqa: E402

COMMAND = re.compile(r"^(?:simulator|tool)_cpu_s = (\S+)\s*$", re.MULTILINE)


class TimeError(Exception):
    pass


def run_seconds(folder):
    """Seconds of one run folder: a command's own figure, or a deck's span."""
    if (folder / "command.log").is_file():
        found = COMMAND.findall((folder / "command.log").read_text())
    elif (folder / "run.log").is_file() and (folder / "run.sp").is_file():
        span = (folder / "run.log").stat().st_mtime - (folder / "run.sp").stat().st_mtime
        if span < 0:
            raise TimeError(f"{folder}: its log is older than its deck")
        return span
    else:
        raise TimeError(f"{folder} holds no run log")
    if len(found) != 1:
        raise TimeError(f"{folder}: no single CPU time in its log")
    try:
        return float(found[0])
    except ValueError:
        raise TimeError(f"{folder}: CPU time {found[0]!r} is not a number") from None


def by_bench(spec_folder):
    """{bench: (runs, seconds)} over every run folder of the run."""
    totals = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise TimeError(f"{bench} holds no run")
        totals[bench.name] = (len(runs), sum(run_seconds(run) for run in runs))
    return totals


def wall_seconds(status_file):
    """Wall time of one configuration's run, as scripts/signoff_all.sh records it."""
    try:
        fields = status_file.read_text().split()
    except OSError:
        raise TimeError(f"{status_file}: no record of the run") from None
    if len(fields) != 2 or not all(field.isdigit() for field in fields):
        raise TimeError(f"{status_file}: not an exit status and a time")
    return int(fields[1])


def by_config(names, signoff_folder, ci_folder):
    """{name: (wall seconds, row seconds)} for each configuration of a CI run."""
    totals = {}
    for name in names:
        benches = by_bench(signoff_folder / name / "spec")
        totals[name] = (wall_seconds(ci_folder / f"{name}.status"),
                        sum(seconds for _, seconds in benches.values()))
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=ROOT / "build" / "signoff" / "ridcav" / "spec")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "ridcav.toml")
    parser.add_argument("--configs", nargs="+", metavar="NAME",
                        help="instead, wall and row time of each configuration of the last CI run")
    args = parser.parse_args()
    if args.configs:
        totals = by_config(args.configs, ROOT / "build" / "signoff", ROOT / "build" / "ci")
        print("| Configuration | Wall time (min) | Row time (CPU min) |\n|---|---|---|")
        for name, (wall, rows) in totals.items():
            print(f"| {name} | {wall / 60:.1f} | {rows / 60:.0f} |")
        return
    served = {}
    for row in rows_of(args.config):
        served.setdefault(row["figure"].split(".")[0], []).append(row["name"])
    totals = by_bench(args.spec)
    print("| Bench | Rows | Runs | Time (s) |\n|---|---|---|---|")
    for bench, (runs, seconds) in totals.items():
        print(f"| {bench} | {', '.join(served.get(bench, []))} | {runs} | {seconds:.0f} |")
    print(f"| all | | {sum(runs for runs, _ in totals.values())} | {sum(seconds for _, seconds in totals.values()):.0f} |")


if __name__ == "__main__":
    try:
        main()
    except TimeError as error:
        print(f"cpu time: {error}", file=sys.stderr)
        sys.exit(1)
