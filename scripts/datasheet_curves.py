#!/usr/bin/env python3
"""The datasheet's curves (doc/curve_*.png), from signoff sim runs on the five extracted blocks."""

import argparse
import datetime
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ridcav.toml"
CORE = ["ridcav_bias", "ridcav_opamp", "ridcav_switches", "ridcav_trim_array", "ridcav_comparator"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

# bench: --corner and --at values of its runs. transfer and settle keep their rows' own corners
# (all three), because --corner would put span_typical, a row of tt alone, at every corner and
# fail the run.
RUNS = {
    "transfer": (None, {}),
    "settle": (None, {"rate": "2meg", "rest": "600f"}),
    "loop": ("tt", {}),
}
TRANSFER_RESTS = ["100f", "600f"]
# each end of Cx with the end of CR that keeps VOUT inside its range in phase 2
LOOP_CASES = [(1, "100f", 0), (1, "1640f", 63), (2, "100f", 0), (2, "1640f", 63)]
VR1_V = 0.35
SPAN_V = 0.8
SETTLE_LIMIT_PCT = 0.1

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class CurveError(Exception):
    pass


# data reading

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", str(text).strip().lower())
    if not match:
        raise CurveError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_columns(path, names, minimum=2):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != names:
        found = lines[0].split() if lines else "nothing"
        raise CurveError(f"{path}: expected the columns {' '.join(names)}, found {found}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}, line {number}: cannot read {line.strip()!r}")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns[names[0]]) < minimum:
        raise CurveError(f"{path}: {len(columns[names[0]])} rows, expected at least {minimum}")
    return columns


def run_folder(bench_folder, corner, params):
    """The run folder of one corner and parameter set. Its name is the corner and then
    name_value pairs, and values compare as numbers because signoff writes code=0 as 0.0."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise CurveError(f"{bench_folder} is missing")
    wanted = {name: spice_number(value) for name, value in params.items()}
    matches = []
    for path in sorted(bench_folder.iterdir()):
        if not path.is_dir() or not (path.name == corner or path.name.startswith(corner + "_")):
            continue
        fields = path.name[len(corner) + 1:].split("_") if path.name != corner else []
        if len(fields) % 2:
            continue
        try:
            found = {fields[index]: spice_number(fields[index + 1]) for index in range(0, len(fields), 2)}
        except CurveError:
            continue
        if found.keys() >= wanted.keys() and all(math.isclose(found[name], value, rel_tol=1e-9)
                                                  for name, value in wanted.items()):
            matches.append(path)
    where = " ".join([corner] + [f"{name}={value}" for name, value in params.items()])
    if len(matches) != 1:
        raise CurveError(f"{bench_folder}: {len(matches)} runs at {where}, expected one")
    return matches[0]


def check_extracted(folder):
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise CurveError(f"{cells} is missing")
    text = cells.read_text()
    schematic = [name for name in CORE if f"* {name}, extracted" not in text]
    if schematic:
        raise CurveError(f"{folder}: {', '.join(schematic)} not simulated from the extracted layout")


# measures on the curves

def crossover(frequency, gain_db, phase_deg):
    """First falling 0 dB crossing and the phase margin there, interpolated linearly in frequency
    as the bench's meas does."""
    for index in range(1, len(frequency)):
        if gain_db[index - 1] > 0 >= gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            fc = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
            phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            return fc, 180 + phase
    raise CurveError("the loop gain never falls through 0 dB")


def clock_low(time, clk):
    """Start and end of the first stretch of CLK below half its high level that follows a high one."""
    half = max(clk) / 2
    start = None
    for index in range(1, len(time)):
        if start is None and clk[index - 1] >= half > clk[index]:
            start = time[index]
        elif start is not None and clk[index - 1] < half <= clk[index]:
            return start, time[index]
    raise CurveError("no complete CLK low phase in the window")


def error_pct(values, final, span):
    if span <= 0:
        raise CurveError(f"span of {span} V")
    return [100 * abs(value - final) / span for value in values]


# simulation

def git_state():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode or status.returncode:
        raise CurveError(f"git failed: {commit.stderr.strip() or status.stderr.strip()}")
    dirty = " with uncommitted changes" if status.stdout.strip() else ""
    return commit.stdout.strip() + dirty


def simulate(runs):
    record = runs / "record.json"
    record.unlink(missing_ok=True)
    state = {"commit": git_state(), "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")}
    for bench, (corners, at) in RUNS.items():
        command = ["signoff", "sim", CONFIG, bench, "-j", "2", "--out", str(runs / bench)]
        if corners:
            command += ["--corner", corners]
        for name, value in at.items():
            command += ["--at", f"{name}={value}"]
        print(" ".join(command), flush=True)
        if subprocess.run(command, cwd=ROOT).returncode:
            raise CurveError(f"signoff sim failed on {bench}: a run failed or a row missed, see above")
    record.write_text(json.dumps(state) + "\n")
    return state


def read_record(runs):
    record = runs / "record.json"
    if not record.is_file():
        raise CurveError(f"{record} is missing: run without --replot first")
    try:
        state = json.loads(record.read_text())
    except ValueError:
        state = None
    if not isinstance(state, dict) or not {"commit", "date"} <= state.keys():
        raise CurveError(f"{record} is garbled")
    return state


def footnote(state, corners):
    return f"make curves, commit {state['commit']}, {state['date']}, extracted blocks, {'/'.join(corners)}"


def bench_folder(runs, bench):
    return runs / bench / "spec" / bench


def load_run(runs, bench, corner, params):
    folder = run_folder(bench_folder(runs, bench), corner, params)
    check_extracted(folder)
    return folder


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt


def render(figure, note):
    """The figure as PNG bytes with its footnote."""
    import io
    from PIL import Image

    figure.text(0.005, 0.005, note, fontsize=6.5, color="0.35", ha="left", va="bottom")

    # a 256-colour palette keeps each PNG near a third of its full-colour size
    plain, palette = io.BytesIO(), io.BytesIO()
    figure.savefig(plain, dpi=100, format="png")
    plain.seek(0)
    Image.open(plain).convert("RGB").quantize(256).save(palette, format="png", optimize=True)
    return palette.getvalue()


def plot_transfer(runs, state):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner in CORNERS:
        for rest, style in zip(TRANSFER_RESTS, ["-", "--"]):
            folder = load_run(runs, "transfer", corner, {"rest": rest})
            data = read_columns(folder / "transfer_curve.txt", ["cx", "vout"], minimum=11)
            cx = [1e15 * value for value in data["cx"]]
            span = data["vout"][-1] - data["vout"][0]
            axes.plot(cx, data["vout"], style, marker="o", markersize=3, color=COLORS[corner],
                      label=f"{corner}, rest {spice_number(rest) * 1e15:.0f} fF: span {span:.3f} V")
    axes.axhspan(VR1_V, VR1_V + SPAN_V, color="0.92", zorder=0, label=f"VR1 to VR1 + {SPAN_V} V")
    axes.set_xlabel("Cx (fF)")
    axes.set_ylabel("VOUT at the ADC sample (V)")
    axes.set_title("Transfer at the trimmed code, Cx from the rest to the rest plus 1040 fF")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    note = footnote(state, CORNERS)
    png = render(figure, note)
    plt.close(figure)
    return "curve_transfer.png", png, note


def settle_window(folder, name, period, first_period):
    data = read_columns(folder / f"settle_{name}.txt", [f"time_{name}", "vout", "clk", "adc"], minimum=100)
    time = data[f"time_{name}"]
    if not math.isclose(time[0], first_period * period, rel_tol=1e-6):
        raise CurveError(f"{folder}/settle_{name}.txt starts at {time[0]:g} s, not at period {first_period}")
    return data, [1e9 * (value - time[0]) for value in time]


def plot_settling(runs, state):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex="col")
    at = RUNS["settle"][1]
    period = 1 / spice_number(at["rate"])
    period_ns = 1e9 * period
    steps = [("up", 3, "Step up, 1040 fF added in period 3"), ("down", 6, "Step down, removed in period 6")]
    for corner in CORNERS:
        folder = load_run(runs, "settle", corner, at)
        samples = read_columns(folder / "settle_samples.txt", ["period_number", "fast_v", "slow_v"], minimum=9)
        slow = samples["slow_v"]
        span = slow[5] - slow[2]
        color = COLORS[corner]
        for column, (name, first_period, _) in enumerate(steps):
            data, time_ns = settle_window(folder, name, period, first_period)
            final = slow[first_period]
            sampled = samples["fast_v"][first_period]
            sampled_error = error_pct([sampled], final, span)[0]

            # the bench samples 2 ns after the period ends
            sample_ns = period_ns + 2
            top, bottom = axes[0][column], axes[1][column]
            top.plot(time_ns, data["vout"], color=color, linewidth=1, label=f"{corner} VOUT")
            top.plot([sample_ns], [sampled], "o", color=color, markersize=4)
            errors = error_pct(data["vout"], final, span)
            bottom.semilogy(time_ns, [max(value, 1e-5) for value in errors], color=color, linewidth=1)
            # the bench's samples carry 7 digits, so a zero error means below 1 uV
            shown = f"{sampled_error:.1e} % FS" if sampled_error else "below 1 uV"
            bottom.semilogy([sample_ns], [max(sampled_error, 1e-5)], "o", color=color, markersize=4,
                            label=f"{corner} ADC sample: {shown}")

            if corner == CORNERS[0]:
                start, end = clock_low(time_ns, data["clk"])
                for axis in (top, bottom):
                    axis.axvspan(start, end, color="0.93", zorder=0)
                    axis.axvline(sample_ns, color="0.3", linestyle="--", linewidth=0.8)
                    axis.axvline(0.25 * period_ns, color="0.3", linestyle=":", linewidth=0.8)
                top.text(sample_ns - 4, 0.75, "ADC sample", rotation=90, ha="right", va="center", fontsize=7,
                         color="0.3")
                top.text(0.25 * period_ns + 4, 0.6, "Cx step", fontsize=7, color="0.3")
                top.text((start + end) / 2, 0.6, "phase 2 (CLK low)", ha="center", fontsize=7, color="0.3")
                bottom.axhline(SETTLE_LIMIT_PCT, color="0.3", linewidth=0.8)
                bottom.text(sample_ns - 6, SETTLE_LIMIT_PCT * 1.4, f"limit {SETTLE_LIMIT_PCT} % FS", ha="right",
                            fontsize=7, color="0.3")

    for column, (_, _, title) in enumerate(steps):
        axes[0][column].set_title(title)
        axes[0][column].set_ylabel("VOUT (V)")
        axes[0][column].set_ylim(0.25, 1.35)
        axes[1][column].set_ylabel("error from settled value (% FS)")
        axes[1][column].set_ylim(1e-5, 300)
        axes[1][column].set_xlabel("time from the start of the period (ns)")
        axes[1][column].legend(loc="lower left")
        for row in axes:
            row[column].grid(True, linewidth=0.4)
            row[column].set_xlim(0, 1.1 * period_ns)
    axes[0][0].legend(loc="center left")
    rest = spice_number(at["rest"]) * 1e15
    figure.suptitle(f"Settling after a full-scale step at {1e-6 / period:g} MS/s, rest {rest:.0f} fF", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    note = footnote(state, CORNERS)
    png = render(figure, note)
    plt.close(figure)
    return "curve_settling.png", png, note


def plot_loop_gain(runs, state):
    plt = pyplot()
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    corners = [RUNS["loop"][0]]
    styles = {1: "tab:blue", 2: "tab:orange"}
    for corner in corners:
        for number, cx, code in LOOP_CASES:
            folder = load_run(runs, "loop", corner, {"phase": number, "cx": cx, "code": code})
            data = read_columns(folder / "loop_gain.txt", ["frequency", "gain_db", "phase_deg"], minimum=20)
            fc, margin = crossover(data["frequency"], data["gain_db"], data["phase_deg"])
            style = "-" if cx == LOOP_CASES[0][1] else "--"
            label = (f"phase {number}, Cx {spice_number(cx) * 1e15:.0f} fF, code {code}: "
                     f"crossover {fc / 1e6:.1f} MHz, margin {margin:.1f} deg")
            magnitude.semilogx(data["frequency"], data["gain_db"], style, color=styles[number], linewidth=1,
                               label=label)
            phase.semilogx(data["frequency"], data["phase_deg"], style, color=styles[number], linewidth=1)
            magnitude.plot([fc], [0], "o", color=styles[number], markersize=4)
            phase.plot([fc, fc], [-180, margin - 180], color=styles[number], linewidth=2, alpha=0.6)
            phase.plot([fc], [margin - 180], "o", color=styles[number], markersize=4)
    magnitude.axhline(0, color="0.3", linewidth=0.8)
    phase.axhline(-180, color="0.3", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gain inside the converter, CLK held in each phase")
    phase.set_ylim(-380, 20)
    phase.text(1.5e3, -170, "bars: phase margin at the crossover", fontsize=7, color="0.3")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.legend(loc="upper right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    note = footnote(state, corners)
    png = render(figure, note)
    plt.close(figure)
    return "curve_loop_gain.png", png, note


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--replot", action="store_true", help="plot from the existing runs, simulate nothing")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "curves", help="folder of the signoff sim runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    args = parser.parse_args()
    runs, out = args.runs.resolve(), args.out.resolve()
    runs.mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)

    state = read_record(runs) if args.replot else simulate(runs)

    # every plot is made before any file is written, so a failure leaves doc/ as it was
    plots = [plot(runs, state) for plot in (plot_transfer, plot_settling, plot_loop_gain)]
    for name, png, note in plots:
        (out / name).write_bytes(png)
        shown = out / name
        print(f"{shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown}: {note}")


if __name__ == "__main__":
    try:
        main()
    except CurveError as error:
        print(f"curves failed: {error}", file=sys.stderr)
        sys.exit(1)
