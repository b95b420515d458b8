#!/usr/bin/env python3
"""Model bench: the real-number model, with its parameters from block runs at this corner,
against the transistors over the Cx sweep at both ends of the rest range."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim as converter  # noqa: E402
from trim import MeasureError, PERIOD_NS, STEP_FF, ns, parse_measures, print_figures, run_ngspice  # noqa: E402

RESTS_FF = (100.0, 600.0)
POINTS = 11
POINT_STEP_FF = 104.0
CALIBRATION_CODE = 32

# SNS to ground besides Cx, CF and the array: the sensor lead's 0.5 pF and about 0.1 pF of
# switch junctions, wiring and op-amp input. It sets only the loop-gain and settling terms.
SNS_FF = 600.0

# calibration: code 0, code 32, code 32 with the step, then the same with the half unit
CODE_ZERO_PERIOD = 2
CODE_PERIOD = 3
STEP_PERIOD = 4
HALF_PERIOD = 5
CALIBRATION_PERIODS = 6

# each point of a sweep: two conversions to settle, the third sampled
SWEEP_PERIODS = 3


def calibration_deck(header, netlist, root):
    """Conversions at known codes. Cx sits 30 fF above the 32-unit CR from the kit's MIM
    values at this corner, so every conversion stays inside the output range."""
    lines = [converter.common_deck("Ridcav model calibration", header, netlist, root)]
    lines.append(".param unit_cr={sw_cap_mim_ca*pow(2.3+sw_cap_mim_dw*1e6, 2)}")
    lines.append(f".param csensor={{{CALIBRATION_CODE}*unit_cr+30f}}")
    lines.append("vcsensor csensor_flag 0 {csensor*1e15}")
    code_on = ns((CODE_PERIOD + 0.5) * PERIOD_NS)
    high = f"pwl(0 0 {code_on} 0 {ns((CODE_PERIOD + 0.5) * PERIOD_NS + 1)} {{vdd}})"
    for bit in range(6):
        source = high if (CALIBRATION_CODE >> bit) & 1 else "0"
        lines.append(f"vcode{bit} code{bit}_drv 0 {source}")
    # TRIM rises in the middle of the last phase 1, while the reset switch holds SNS. Raised
    # at CLK falling, as the logic does it, it adds part of the half unit to that conversion.
    trim_on = (HALF_PERIOD + 0.2) * PERIOD_NS
    lines.append(f"vtrim trim_drv 0 pwl(0 0 {ns(trim_on)} 0 {ns(trim_on + 1)} {{vdd}})")
    lines.append(converter.step_source(STEP_PERIOD))
    sample = converter.sample_time
    lines.append(f"""
.control
save v(adc_c) v(VR1) v(VR2) v(csensor_flag)
tran 1n {ns(CALIBRATION_PERIODS * PERIOD_NS + converter.RUN_TAIL_NS)}
meas tran c0 find v(csensor_flag) at={sample(CODE_ZERO_PERIOD)}
meas tran va find v(adc_c) at={sample(CODE_ZERO_PERIOD)}
meas tran vr1_a find v(VR1) at={sample(CODE_ZERO_PERIOD)}
meas tran vr2_a find v(VR2) at={sample(CODE_ZERO_PERIOD)}
meas tran vb find v(adc_c) at={sample(CODE_PERIOD)}
meas tran vc find v(adc_c) at={sample(STEP_PERIOD)}
meas tran vd find v(adc_c) at={sample(HALF_PERIOD)}
.endc
.end
""")
    return "\n".join(lines)


def block_deck(title, header, netlist, deck):
    """One of the project's block decks, with the corner's models and the cells added."""
    body = deck.read_text().split("\n", 1)[1]
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def sweep_deck(header, netlist, root, rest, code):
    """Conversions at Cx = rest + k x 104 fF with the code on the static pins."""
    lines = [converter.common_deck("Ridcav model sweep on transistors", header, netlist, root)]
    lines.append(f".param kstep=0\n.param csensor={{{rest:.4f}f+kstep*{POINT_STEP_FF:g}f}}")
    lines.append("vtrim trim_drv 0 0")
    for bit in range(6):
        lines.append(f"vcode{bit} code{bit}_drv 0 {'{vdd}' if (code >> bit) & 1 else '0'}")
    at = converter.sample_time(SWEEP_PERIODS - 1)
    stop = ns(SWEEP_PERIODS * PERIOD_NS + converter.RUN_TAIL_NS)
    lines.append(f"""
.control
save v(adc_c)
let k = 0
dowhile k lt {POINTS}
  alterparam kstep = $&k
  reset
  tran 1n {stop}
  meas tran vsample find v(adc_c) at={at}
  echo "point $&k vout $&vsample"
  let k = k+1
end
.endc
.end
""")
    return "\n".join(lines)


def model_parameters(cal, opamp, comparator):
    """The model's parameters from the three block runs.

    The step between the calibration's code 32 conversions gives VOUT/Cx, which is
    (VR2 - VR1) / CF reduced by the loop gain 1 / (1 + 1 / (A beta)); CF follows once
    beta is known, and beta needs CF, so two passes are enough.
    """
    for name in ("vb", "vc", "vd", "va", "vr1_a", "vr2_a", "c0"):
        if name not in cal:
            raise MeasureError(f"calibration lacks {name}")
    gain = (cal["vc"] - cal["vb"]) / STEP_FF
    if not gain > 0:
        raise MeasureError(f"step gives no gain: {gain:.4g} V/fF")
    reference = cal["vr2_a"] - cal["vr1_a"]
    if not reference > 0.5:
        raise MeasureError(f"VR2 - VR1 is {reference:.4f} V")
    unit = (cal["va"] - cal["vb"]) / gain / CALIBRATION_CODE
    if not 0.5 * converter.NOMINAL_UNIT_FF < unit < 2 * converter.NOMINAL_UNIT_FF:
        raise MeasureError(f"CR unit of {unit:.3f} fF is out of any corner")
    half = (cal["vd"] - cal["vc"]) / gain
    offset = (cal["va"] - cal["vr1_a"]) / gain - cal["c0"]
    open_loop = 10 ** (opamp["gain_db_low"] / 20)
    cf = reference / gain
    step_cx = cal["c0"] + STEP_FF
    for _ in (1, 2):
        beta = cf / (cf + step_cx + 63 * unit + half + SNS_FF)
        cf = reference / gain / (1 + 1 / (open_loop * beta))
    return {
        "CF_FF": cf,
        "UNIT_FF": unit,
        "HALF_FF": half,
        "OFFSET_FF": offset,
        "SNS_FF": SNS_FF,
        "GAIN_LOW_DB": opamp["gain_db_low"],
        "GAIN_HIGH_DB": opamp["gain_db_high"],
        "GBW_MHZ": opamp["ugf_hz"] / 1e6,
        "CMP_OFFSET_MV": comparator["signed_offset_mv"],
        "CMP_DELAY_NS": comparator["decision_ns"],
        "VR1_V": cal["vr1_a"],
        "VR2_V": cal["vr2_a"],
    }


def sweep_code(rest, parameters):
    """The code that a trim gives at this rest: the nearest, from the calibration."""
    return converter.nearest_code((rest + parameters["OFFSET_FF"]) / parameters["UNIT_FF"])


def sweep_points(rest):
    return [rest + k * POINT_STEP_FF for k in range(POINTS)]


def parse_sweep(log, count):
    """VOUT of each point of a transistor sweep, in order."""
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or (
                "failed" in line.lower() and "meas" in line.lower()):
            raise MeasureError(f"ngspice reported: {line.strip()}")
    found = re.findall(r"^point (\S+) vout (\S+)\s*$", log, re.MULTILINE)
    return ordered_levels(found, count, "transistor sweep")


def parse_model(output, count):
    """VOUT of each point of a model sweep, in order, from the testbench's lines."""
    if not re.search(r"^end of run$", output, re.MULTILINE):
        raise MeasureError("the model run did not reach its end")
    found = re.findall(r"^point (\S+) cx_ff \S+ code \S+ vout (\S+)\s*$", output, re.MULTILINE)
    return ordered_levels(found, count, "model sweep")


def ordered_levels(found, count, what):
    levels = {}
    for index_text, value_text in found:
        try:
            index = int(float(index_text))
            value = float(value_text)
        except ValueError:
            raise MeasureError(f"{what}: cannot read point {index_text!r} = {value_text!r}") from None
        if not math.isfinite(value) or index in levels:
            raise MeasureError(f"{what}: point {index} is {value_text} or repeated")
        levels[index] = value
    if sorted(levels) != list(range(count)):
        raise MeasureError(f"{what}: points {sorted(levels)}, expected 0 to {count - 1}")
    return [levels[index] for index in range(count)]


def error_pct_fs(model, transistors):
    """Largest difference between model and transistors as a share of the transistors' span."""
    if len(model) != len(transistors) or len(model) < 2:
        raise MeasureError("model and transistor sweeps differ in length")
    span = transistors[-1] - transistors[0]
    if not span > 0.1:
        raise MeasureError(f"span of {span:.4f} V: the transistor sweep failed")
    return 100 * max(abs(a - b) for a, b in zip(model, transistors)) / span


def compile_model(root, run_dir, parameters, vdd):
    image = run_dir / "model_tb.vvp"
    settings = dict(parameters, VDD_V=vdd, PERIOD_NS=PERIOD_NS)
    overrides = [f"-Pmodel_tb.{name}={value:.9g}" for name, value in settings.items()]
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(image),
                    str(root / "rtl" / "ridcav_model.sv"), str(root / "rtl" / "ridcav_trim.sv"),
                    str(root / "benches" / "model_tb.sv")], check=True)
    return image


def run_model(image, run_dir, rest, code):
    points = run_dir / f"model_cx_{rest:g}.txt"
    points.write_text("".join(f"{cx:.6f}\n" for cx in sweep_points(rest)))
    result = subprocess.run(["vvp", "-n", str(image), f"+cx_list={points}", f"+code={code}"],
                            cwd=run_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run_dir / f"model_{rest:g}.log").write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode}, see model_{rest:g}.log")
    return parse_model(output, POINTS)


def main():
    root = Path.cwd()
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block runs at this corner
    cal = parse_measures(run_ngspice(calibration_deck(header, netlist, root), "calibration", run_dir),
                         ["c0", "va", "vr1_a", "vr2_a", "vb", "vc", "vd"])
    opamp = parse_measures(
        run_ngspice(block_deck("Ridcav op-amp for the model", header, netlist, root / "benches" / "opamp.sp"),
                    "opamp", run_dir), ["gain_db_low", "gain_db_high", "ugf_hz"])
    comparator = parse_measures(
        run_ngspice(block_deck("Ridcav comparator for the model", header, netlist,
                               root / "benches" / "comparator.sp"), "comparator", run_dir),
        ["signed_offset_mv", "decision_ns"])
    parameters = model_parameters(cal, opamp, comparator)
    (run_dir / "model_parameters.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in dict(parameters, VDD_V=vdd).items()))

    # the same sweeps on the model and on the transistors
    image = compile_model(root, run_dir, parameters, vdd)
    figures = {name.lower(): value for name, value in parameters.items()}
    errors = []
    for rest in RESTS_FF:
        code = sweep_code(rest, parameters)
        model = run_model(image, run_dir, rest, code)
        log = run_ngspice(sweep_deck(header, netlist, root, rest, code), f"sweep_{rest:g}", run_dir)
        transistors = parse_sweep(log, POINTS)
        error = error_pct_fs(model, transistors)
        errors.append(error)
        figures[f"code_rest_{rest:g}"] = code
        figures[f"error_pct_fs_rest_{rest:g}"] = error
        figures[f"span_v_rest_{rest:g}"] = transistors[-1] - transistors[0]

    figures["error_pct_fs"] = max(errors)
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
