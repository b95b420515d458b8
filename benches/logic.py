#!/usr/bin/env python3
"""Logic bench: the trim logic's self-checking testbench around the converter model, and its reset test on the RTL and on the synthesised netlist."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TRIM_RTL = "rtl/ridcav_trim.sv"
MODEL_RTL = "rtl/ridcav_model.sv"
LOGIC_TB = "benches/logic_tb.sv"
RESET_TB = "benches/logic_reset_tb.sv"
GATES = "ridcav_trim_gates.v"


class MeasureError(Exception):
    pass


FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def count_name(line, names):
    """The count that a line gives, or None."""
    for name in names:
        if re.match(rf"{re.escape(name)}\s*=", line):
            return name
    return None


def parse_counts(log, names, end_line, notes=()):
    """Returns {name: count} from a testbench's log. Each count must be printed exactly
    once, as a whole number, before the end line, and the end line exactly once. Any
    other line must start with one of the notes or be Icarus's $finish line."""
    lines = [line.strip() for line in log.splitlines()]
    found = {name: [] for name in names}
    ends = []
    for index, line in enumerate(lines):
        name = count_name(line, names)
        if name:
            found[name].append(index)
        elif line == end_line:
            ends.append(index)
        elif line and not FINISH.fullmatch(line) and not line.startswith(notes):
            raise MeasureError(f"unexpected line in the testbench's log: {line!r}")
    if not ends:
        raise MeasureError(f"the testbench stopped before its end line {end_line!r}")
    if len(ends) > 1:
        raise MeasureError(f"the end line {end_line!r} was printed {len(ends)} times")

    counts = {}
    for name, places in found.items():
        if len(places) != 1:
            raise MeasureError(f"count {name}: found {len(places)} values")
        if places[0] > ends[0]:
            raise MeasureError(f"count {name} was printed after the end line")
        match = re.fullmatch(rf"{re.escape(name)}\s*=\s*(\d+)", lines[places[0]])
        if not match:
            raise MeasureError(f"count {name}: {lines[places[0]]!r} is not a whole number")
        counts[name] = int(match.group(1))
    return counts


def failed_checks(log):
    return [line.strip() for line in log.splitlines() if line.startswith("FAIL ")]


def logic_counts(log):
    """failures and checks of logic_tb, with a FAIL line for every failure."""
    counts = parse_counts(log, ["failures", "checks"], "end of logic_tb", ("FAIL ",))
    if counts["checks"] == 0:
        raise MeasureError("the testbench made no check")
    if counts["failures"] > counts["checks"]:
        raise MeasureError(f"{counts['failures']} failures in {counts['checks']} checks")
    listed = len(failed_checks(log))
    if listed != counts["failures"]:
        raise MeasureError(f"{counts['failures']} failures counted, {listed} FAIL lines printed")
    return counts


def reset_counts(log):
    """unknown_outputs and samples of logic_reset_tb."""
    counts = parse_counts(log, ["unknown_outputs", "samples"], "end of logic_reset_tb",
                          ("UNKNOWN at ", "trim ended with code "))
    if counts["samples"] == 0:
        raise MeasureError("the reset test took no sample")
    return counts


def run_tool(command, name, run_dir):
    """Runs a tool in the run folder and keeps its output in NAME.log."""
    try:
        result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not installed") from None
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {result.returncode} on {name}, see {name}.log")
    return log


def simulate(top, sources, name, run_dir, libraries=(), includes=()):
    image = f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", image]
    for folder in includes:
        command += ["-I", str(folder)]
    for library in libraries:
        command += ["-l", str(library)]
    run_tool(command + [str(source) for source in sources], f"{name}_compile", run_dir)
    return run_tool(["vvp", "-n", image], name, run_dir)


def synthesise(root, run_dir):
    """A generic Yosys netlist of the trim logic and the simulation models of its cells."""
    gates = run_dir / GATES
    script = f"read_slang {root / TRIM_RTL}; synth -top ridcav_trim; write_verilog -noattr {gates}"
    run_tool(["yosys", "-q", "-p", script], "synthesis", run_dir)
    if not gates.is_file():
        raise MeasureError(f"yosys wrote no {GATES}")
    try:
        data = subprocess.run(["yosys-config", "--datdir"], capture_output=True, text=True, check=True)
    except (FileNotFoundError, subprocess.CalledProcessError):
        raise MeasureError("yosys-config cannot give the folder of the cell models") from None
    models = [Path(data.stdout.strip()) / name for name in ("simcells.v", "simlib.v")]
    for model in models:
        if not model.is_file():
            raise MeasureError(f"{model} is missing")
    return gates, models


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args()
    if args.out:
        run_dir = args.out.resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
    elif os.environ.get("SIGNOFF_DIR"):
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    else:
        raise MeasureError("give --out or set SIGNOFF_DIR")

    # self-checking testbench around the model
    log = simulate("logic_tb", [ROOT / LOGIC_TB, ROOT / MODEL_RTL, ROOT / TRIM_RTL], "logic_tb", run_dir,
                   includes=[ROOT / "benches"])
    logic = logic_counts(log)
    for line in failed_checks(log):
        print(line, file=sys.stderr)

    # reset test, RTL then gates
    rtl = reset_counts(simulate("logic_reset_tb", [ROOT / RESET_TB, ROOT / TRIM_RTL], "reset_rtl", run_dir))
    gates, models = synthesise(ROOT, run_dir)
    gate = reset_counts(simulate("logic_reset_tb", [ROOT / RESET_TB, gates], "reset_gates", run_dir, models))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "failures": logic["failures"],
        "checks": logic["checks"],
        "unknown_outputs": rtl["unknown_outputs"] + gate["unknown_outputs"],
        "unknown_outputs_rtl": rtl["unknown_outputs"],
        "unknown_outputs_gates": gate["unknown_outputs"],
        "samples_rtl": rtl["samples"],
        "samples_gates": gate["samples"],
    }
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"simulator_cpu_s = {used.ru_utime + used.ru_stime:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
