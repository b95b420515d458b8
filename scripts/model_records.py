#!/usr/bin/env python3
"""Records too long for the transistors, on the real-number model with each corner's
parameters from a model bench run: linearity in 1 fF steps, a trim at every rest, and the
phase 2 settling curve of both views at tt."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402
from trim import MeasureError, STEP_FF, nearest_code  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
RESTS_FF = (100.0, 600.0)
REST_RANGE_FF = (100.0, 600.0)
STEP_1FF = 1.0
INL_LIMIT_PCT = 0.5
BASELINE_LIMIT_FF = 20.0
CURVE_CORNER = "tt"
CURVE_REST_FF = 600.0
CURVE_STEP_NS = 0.25
SETTLE_LIMIT_PCT = 0.5
SIGNOFF_RUNS = ROOT / "build" / "signoff" / "ridcav" / "spec" / "model"
SIM_RUNS = ROOT / "build" / "signoff" / "ridcav.sim.model" / "spec" / "model"


def corner_folder(runs, corner):
    """The model bench's run folder of one corner: named after the corner, or after the
    corner and a row's parameters, and only one of them."""
    runs = Path(runs)
    if not runs.is_dir():
        raise MeasureError(f"{runs} is missing: run the model bench first")
    if (runs / corner).is_dir():
        return runs / corner
    found = sorted(path for path in runs.iterdir() if path.is_dir() and path.name.startswith(corner + "_"))
    if len(found) != 1:
        raise MeasureError(f"{runs}: {len(found)} run folders of corner {corner}, expected one")
    return found[0]


def read_parameters(path):
    """{NAME: value} from a model bench run's model_parameters.txt."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run the model bench at that corner first")
    parameters = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"([A-Z0-9_]+) = (\S+)", line.strip())
        if not match:
            raise MeasureError(f"{path}: cannot read {line!r}")
        parameters[match.group(1)] = float(match.group(2))
    needed = {"CF_FF", "UNIT_FF", "HALF_FF", "OFFSET_FF", "VR1_V", "VR2_V"}
    if not needed <= set(parameters):
        raise MeasureError(f"{path} lacks {sorted(needed - set(parameters))}")
    return parameters


def inl_pct_fs(levels):
    """Largest deviation from the end-point line, as a share of the span."""
    span = levels[-1] - levels[0]
    if not span > 0.1:
        raise MeasureError(f"span of {span:.4f} V")
    last = len(levels) - 1
    return 100 * max(abs(level - (levels[0] + span * k / last)) for k, level in enumerate(levels)) / span


def parse_trims(output, count):
    """(rest, code, done, vout) of each trim, in order."""
    if not re.search(r"^end of run$", output, re.MULTILINE):
        raise MeasureError("the trim run did not reach its end")
    found = re.findall(r"^trim (\d+) rest_ff (\S+) code (\d+) done (\S+) vout (\S+)\s*$", output, re.MULTILINE)
    if [int(item[0]) for item in found] != list(range(count)):
        raise MeasureError(f"{len(found)} trims read, expected {count}")
    return [(float(rest), int(code), done == "1", float(vout)) for _, rest, code, done, vout in found]


def run(image, run_dir, arguments, log_name):
    return bench.run_vvp(image, run_dir, arguments, log_name)


def corner_records(corner, parameters, run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    image = bench.compile_model(ROOT, run_dir, parameters, parameters.get("VDD_V", 1.8))
    gain = (parameters["VR2_V"] - parameters["VR1_V"]) / parameters["CF_FF"]
    record = {"corner": corner, "unit_ff": parameters["UNIT_FF"], "offset_ff": parameters["OFFSET_FF"]}
    for name in ("LOOP_FC_LOW_MHZ", "LOOP_FC_HIGH_MHZ", "TAU_SCALE_LOW", "TAU_SCALE_HIGH", "PHASE_DELAY_NS",
                 "SETTLE_LAG_LOW_NS", "SETTLE_LAG_HIGH_NS", "SLEW_LOW_V_PER_US", "SLEW_HIGH_V_PER_US",
                 "SLEW_END_LOW", "SLEW_END_HIGH", "CORNER_LOW_NS", "CORNER_HIGH_NS", "HOLD_NS"):
        if name not in parameters:
            raise MeasureError(f"the parameters of {corner} lack {name}: run the model bench again")
        record[name.lower()] = parameters[name]

    # linearity over the full change in 1 fF steps
    inl = []
    for rest in RESTS_FF:
        points = [rest + k * STEP_1FF for k in range(int(STEP_FF / STEP_1FF) + 1)]
        cx_file = run_dir / f"cx_{rest:g}.txt"
        cx_file.write_text("".join(f"{cx:.6f}\n" for cx in points))
        code = bench.sweep_code(rest, parameters)
        output = run(image, run_dir, [f"+cx_list={cx_file}", f"+code={code}"], f"linearity_{rest:g}.log")
        inl.append(inl_pct_fs(bench.parse_model(output, len(points))))
    record["inl_pct_fs"] = max(inl)

    # a trim at every rest
    first, last = REST_RANGE_FF
    count = int(round((last - first) / STEP_1FF)) + 1
    output = run(image, run_dir, [f"+rest_from={first}", f"+rest_to={last}", f"+rest_step={STEP_1FF}"],
                 "trims.log")
    trims = parse_trims(output, count)
    not_done = [rest for rest, _, done, _ in trims if not done]
    off_nearest = [(rest, code) for rest, code, _, _ in trims
                   if code != nearest_code((rest + parameters["OFFSET_FF"]) / parameters["UNIT_FF"])]
    residues = [abs(vout - parameters["VR1_V"]) / gain for _, _, _, vout in trims]
    record.update(trims=count, not_done=len(not_done), off_nearest=len(off_nearest),
                  off_nearest_rests=[rest for rest, _ in off_nearest[:4]],
                  baseline_ff=max(residues),
                  baseline_rest=trims[residues.index(max(residues))][0])
    return record


def settle_curve(parameters, folder, work, out, run_label):
    """VOUT of both views through the phase 2 of the full-scale point at the 600 fF rest:
    the model run here with the corner's parameters, the transistors from the model
    bench's own waveform in the same run folder."""
    sys.path.insert(0, str(ROOT / "scripts"))
    from datasheet_curves import pyplot, render

    work.mkdir(parents=True, exist_ok=True)
    vdd = parameters.get("VDD_V", 1.8)
    image = bench.compile_model(ROOT, work, parameters, vdd)
    code = bench.sweep_code(CURVE_REST_FF, parameters)
    cx = bench.sweep_points(CURVE_REST_FF)[-1]
    half_period = bench.PERIOD_NS / 2
    times = [index * CURVE_STEP_NS for index in range(int(half_period / CURVE_STEP_NS))]
    model = bench.run_model_settle(image, work, cx, code, times, "settle_curve")
    wave = bench.read_wave(folder / f"settle_{CURVE_REST_FF:g}.txt", bench.SETTLE_COLUMNS)
    transistors = bench.transistor_settle(wave, vdd, times)
    marks = bench.transistor_settle(wave, vdd, bench.SETTLE_TIMES_NS)
    span = transistors[-1] - transistors[0]
    if not span > 0.1:
        raise MeasureError(f"{folder}: the full-scale phase 2 moves VOUT by {span:.4f} V only")
    differences = [100 * (a - b) / span for a, b in zip(model, transistors)]

    plt = pyplot()
    figure, (levels, errors) = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                            gridspec_kw={"height_ratios": [3, 2]})
    levels.plot(times, transistors, color="tab:blue", linewidth=1.2, label="transistors, five blocks extracted")
    levels.plot(times, model, color="tab:orange", linewidth=1, linestyle="--", label="real-number model")
    levels.plot(bench.SETTLE_TIMES_NS, marks, "o", color="tab:blue", markersize=3,
                label="instants of the model_settling row")
    levels.set_ylabel("VOUT (V)")
    levels.set_title(f"Phase 2 of a full-scale step at {CURVE_CORNER}, rest {CURVE_REST_FF:g} fF, Cx {cx:g} fF, code {code}")
    errors.plot(times, differences, color="tab:red", linewidth=1)
    errors.axhline(SETTLE_LIMIT_PCT, color="0.3", linewidth=0.8)
    errors.axhline(-SETTLE_LIMIT_PCT, color="0.3", linewidth=0.8)
    errors.text(times[-1], SETTLE_LIMIT_PCT + 0.15, f"row limit +-{SETTLE_LIMIT_PCT:g} % FS", ha="right",
                fontsize=7, color="0.3")
    errors.set_ylim(-3, 3)
    errors.set_ylabel("model - transistors (% FS)")
    errors.set_xlabel("time after CLK falling (ns)")
    for axis in (levels, errors):
        axis.grid(True, linewidth=0.4)
        for at in bench.SETTLE_TIMES_NS:
            axis.axvline(at, color="0.6", linestyle=":", linewidth=0.8)
    levels.legend(loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    out.write_bytes(render(figure, f"{run_label}; transistor waveform from the model bench at {CURVE_CORNER}"))
    plt.close(figure)


def write_rst(records, run_label, out, curve):
    lines = [
        ".. Generated by scripts/model_records.py (make records); do not edit by hand.",
        "",
        "Model records",
        "=============",
        "",
        f"Run: {run_label}. Each corner's parameters come from the model bench at that corner,",
        "on the transistors with the five blocks extracted. The linearity runs Cx over the full",
        f"1040 fF change in {STEP_1FF:g} fF steps at rests of 100 and 600 fF, with the code that a",
        f"trim gives there. The trims run the logic and the model at every rest from {REST_RANGE_FF[0]:g}",
        f"to {REST_RANGE_FF[1]:g} fF in {STEP_1FF:g} fF steps. The baseline is the residue of the conversion",
        "after the trim, referred to Cx. A code off the nearest one comes from the half unit and the",
        "comparator offset moving the rounding point by a fraction of an LSB.",
        "The settling terms are those that the model bench took at that corner: the phase 2",
        "loop crossovers at Cx of 100 and 1640 fF, the delay from CLK falling to the phase 2",
        "switches and the hold after CLK rising, and from the fits to two full-scale steps at",
        "codes 0 and 63 (low and high Cx), the slew rate, the lag, the end of slewing, the time",
        "constant's scale and the time constant of the turn from slewing to linear settling.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Unit (fF)",
        "     - Offset (fF)",
        f"     - Nonlinearity (% FS, limit {INL_LIMIT_PCT:g})",
        "     - Trims",
        "     - Not done",
        "     - Off the nearest code",
        f"     - Worst baseline (fF, limit {BASELINE_LIMIT_FF:g})",
        "     - Status",
    ]
    for record in records:
        met = (record["inl_pct_fs"] <= INL_LIMIT_PCT and record["baseline_ff"] <= BASELINE_LIMIT_FF
               and record["not_done"] == 0)
        where = ", ".join(f"{rest:g}" for rest in record["off_nearest_rests"])
        off = f"{record['off_nearest']}" + (f" (first at {where} fF)" if where else "")
        lines += [
            f"   * - {record['corner']}",
            f"     - {record['unit_ff']:.3f}",
            f"     - {record['offset_ff']:.2f}",
            f"     - {record['inl_pct_fs']:.4f}",
            f"     - {record['trims']}",
            f"     - {record['not_done']}",
            f"     - {off}",
            f"     - {record['baseline_ff']:.2f} at {record['baseline_rest']:g} fF",
            f"     - {'met' if met else 'missed'}",
        ]
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Loop crossover at 100 / 1640 fF (MHz)",
        "     - Time constant scale, low / high Cx",
        "     - Delay to phase 2 (ns)",
        "     - Lag, low / high Cx (ns)",
        "     - Slew rate, low / high Cx (V/us)",
        "     - Slewing ends at, low / high Cx (x slew rate x tau)",
        "     - Turn, low / high Cx (ns)",
        "     - Hold (ns)",
    ]
    for record in records:
        lines += [
            f"   * - {record['corner']}",
            f"     - {record['loop_fc_low_mhz']:.2f} / {record['loop_fc_high_mhz']:.2f}",
            f"     - {record['tau_scale_low']:.3f} / {record['tau_scale_high']:.3f}",
            f"     - {record['phase_delay_ns']:.2f}",
            f"     - {record['settle_lag_low_ns']:.2f} / {record['settle_lag_high_ns']:.2f}",
            f"     - {record['slew_low_v_per_us']:.1f} / {record['slew_high_v_per_us']:.1f}",
            f"     - {record['slew_end_low']:.3f} / {record['slew_end_high']:.3f}",
            f"     - {record['corner_low_ns']:.2f} / {record['corner_high_ns']:.2f}",
            f"     - {record['hold_ns']:.2f}",
        ]
    if curve:
        lines += [
            "",
            f".. figure:: {curve.name}",
            "",
            f"   VOUT of the model and of the transistors through phase 2 of the full-scale point",
            f"   at {CURVE_CORNER} with the {CURVE_REST_FF:g} fF rest, and their difference. The dotted lines are",
            "   the instants that the model_settling row compares.",
        ]
    out.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--runs", type=Path, default=SIM_RUNS,
                        help="the model bench's folder of signoff sim runs, one folder a corner")
    source.add_argument("--from-signoff", action="store_true",
                        help=f"take the folders that a whole signoff run left in {SIGNOFF_RUNS.relative_to(ROOT)}")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "model_records.rst")
    parser.add_argument("--curve", type=Path, default=ROOT / "doc" / "curve_model_settling.png")
    parser.add_argument("--run", required=True, help="the run that made the parameters, for the record")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()
    runs = SIGNOFF_RUNS if args.from_signoff else args.runs
    records = []
    curve = None
    for corner in args.corners.split(","):
        folder = corner_folder(runs, corner)
        parameters = read_parameters(folder / "model_parameters.txt")
        record = corner_records(corner, parameters, args.work.resolve() / corner)
        print(" ".join(f"{name}={value}" for name, value in record.items()))
        records.append(record)
        if corner == CURVE_CORNER:
            settle_curve(parameters, folder, args.work.resolve() / corner, args.curve, args.run)
            curve = args.curve
            print(f"wrote {args.curve}")
    write_rst(records, args.run, args.out, curve)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError, OSError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
