#!/usr/bin/env python3
"""Model bench: the real-number model, with its parameters from block runs at this corner,
against the transistors over the Cx sweep at both ends of the rest range and through the
phase 2 of the sweep's full-scale point."""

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

# settling calibrations: the calibration step's charge at both ends of the code range, the
# second conversion kept, the run long enough past CLK rising for the hold
SETTLE_CODES = (0, 63)
SETTLE_PERIODS = 2
SETTLE_TAIL_NS = 30.0

# phase 2 loop runs at the ends of Cx, each with the code that keeps VOUT inside its range
LOOP_CASES = ((100.0, 0), (1640.0, 63))

# instants after CLK falling at which the settling is compared; 125.5 ns is the ADC's
# sample at 4 MS/s, 0.5 ns after CLK's rising 50% point
SETTLE_TIMES_NS = (30.0, 60.0, 120.0, 125.5)

# the hold row's band, 0.1% of the 0.8 V span
HOLD_BAND_V = 0.0008

# the settling fit: each settling calibration's full-scale step, sampled every 0.5 ns
FIT_WINDOW_NS = (20.0, 100.0)
FIT_STEP_NS = 0.5
FIT_STARTS = ((2.0, 0.7, 1.0, 1.0), (3.5, 0.5, 1.05, 2.0), (1.0, 0.9, 0.95, 0.5), (2.5, 0.8, 1.0, 3.0))
FIT_ITERATIONS = 800

# what the model takes at compile time, besides VDD_V and PERIOD_NS
MODEL_KEYS = ("CF_FF", "UNIT_FF", "HALF_FF", "OFFSET_FF", "SNS_FF", "GAIN_LOW_DB", "GAIN_HIGH_DB",
              "LOOP_CX_LOW_FF", "LOOP_FC_LOW_MHZ", "LOOP_CX_HIGH_FF", "LOOP_FC_HIGH_MHZ",
              "SETTLE_CX_LOW_FF", "SETTLE_CX_HIGH_FF", "TAU_SCALE_LOW", "TAU_SCALE_HIGH",
              "SLEW_LOW_V_PER_US", "SLEW_HIGH_V_PER_US", "SLEW_END_LOW", "SLEW_END_HIGH",
              "SETTLE_LAG_LOW_NS", "SETTLE_LAG_HIGH_NS", "CORNER_LOW_NS", "CORNER_HIGH_NS", "PHASE_DELAY_NS",
              "CMP_OFFSET_MV", "CMP_DELAY_NS", "HOLD_NS", "VR1_V", "VR2_V")

WAVE_COLUMNS = ["time", "v(vout)", "v(clk)", "v(xdut.xcore.ph2)", "v(xdut.xcore.ph2b)"]
SETTLE_COLUMNS = ["time", "v(vout)", "v(clk)"]


def calibration_deck(header, netlist, root):
    """Conversions at known codes. Cx sits 30 fF above the 32-unit CR from the kit's MIM
    values at this corner, so every conversion stays inside the output range. The step's
    conversion is a full-scale phase 2, kept as a waveform for the settling fit."""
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
save v(adc_c) v(VR1) v(VR2) v(csensor_flag) v(VOUT) v(CLK) v(xdut.xcore.PH2) v(xdut.xcore.PH2B)
tran 1n {ns(CALIBRATION_PERIODS * PERIOD_NS + converter.RUN_TAIL_NS)}
meas tran c0 find v(csensor_flag) at={sample(CODE_ZERO_PERIOD)}
meas tran va find v(adc_c) at={sample(CODE_ZERO_PERIOD)}
meas tran vr1_a find v(VR1) at={sample(CODE_ZERO_PERIOD)}
meas tran vr2_a find v(VR2) at={sample(CODE_ZERO_PERIOD)}
meas tran vb find v(adc_c) at={sample(CODE_PERIOD)}
meas tran vc find v(adc_c) at={sample(STEP_PERIOD)}
meas tran vd find v(adc_c) at={sample(HALF_PERIOD)}
set wr_singlescale
set wr_vecnames
wrdata calibration_wave.txt v(VOUT) v(CLK) v(xdut.xcore.PH2) v(xdut.xcore.PH2B)
.endc
.end
""")
    return "\n".join(lines)


def settle_calibration_deck(header, netlist, root, code):
    """A full-scale phase 2 with Cx = 1040 fF + 30 fF + code CR units from the kit's MIM
    values at this corner, the calibration step's charge at another code and Cx."""
    lines = [converter.common_deck(f"Ridcav model settling calibration, code {code}", header, netlist, root)]
    lines.append(".param unit_cr={sw_cap_mim_ca*pow(2.3+sw_cap_mim_dw*1e6, 2)}")
    lines.append(f".param csensor={{{code}*unit_cr+30f+{STEP_FF:g}f}}")
    lines.append("vcsensor csensor_flag 0 {csensor*1e15}")
    lines.append("vtrim trim_drv 0 0")
    for bit in range(6):
        lines.append(f"vcode{bit} code{bit}_drv 0 {'{vdd}' if (code >> bit) & 1 else '0'}")
    lines.append(f"""
.control
save v(csensor_flag) v(VOUT) v(CLK) v(xdut.xcore.PH2) v(xdut.xcore.PH2B)
tran 1n {ns(SETTLE_PERIODS * PERIOD_NS + SETTLE_TAIL_NS)}
meas tran cx find v(csensor_flag) at=1n
set wr_singlescale
set wr_vecnames
wrdata settle_calibration_{code}.txt v(VOUT) v(CLK) v(xdut.xcore.PH2) v(xdut.xcore.PH2B)
.endc
.end
""")
    return "\n".join(lines)


def block_deck(title, header, netlist, deck):
    """One of the project's block decks, with the corner's models and the cells added."""
    body = deck.read_text().split("\n", 1)[1]
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def loop_deck(header, netlist, root, cx, code):
    """The loop bench's deck in phase 2 at one Cx and code, its includes made absolute."""
    text = (root / "benches" / "loop.sp").read_text()
    cases = ".param phase=1 cx=1640f code=63"
    if text.count(cases) != 1:
        raise MeasureError(f"benches/loop.sp no longer sets its case with {cases!r}")
    text = text.replace(cases, f".param phase=2 cx={cx:g}f code={code}")
    text = re.sub(r"^\.include\s+(\S+)", lambda match: f".include {(root / 'benches' / match.group(1)).resolve()}",
                  text, flags=re.MULTILINE)
    body = text.split("\n", 1)[1]
    return f"Ridcav phase 2 loop for the model, Cx {cx:g} fF\n.include {header}\n.include {netlist}\n{body}"


def sweep_deck(header, netlist, root, rest, code):
    """Conversions at Cx = rest + k x 104 fF with the code on the static pins. The last
    point is a full-scale phase 2, kept as a waveform for the settling comparison."""
    lines = [converter.common_deck("Ridcav model sweep on transistors", header, netlist, root)]
    lines.append(f".param kstep=0\n.param csensor={{{rest:.4f}f+kstep*{POINT_STEP_FF:g}f}}")
    lines.append("vtrim trim_drv 0 0")
    for bit in range(6):
        lines.append(f"vcode{bit} code{bit}_drv 0 {'{vdd}' if (code >> bit) & 1 else '0'}")
    at = converter.sample_time(SWEEP_PERIODS - 1)
    stop = ns(SWEEP_PERIODS * PERIOD_NS + converter.RUN_TAIL_NS)
    lines.append(f"""
.control
save v(adc_c) v(VOUT) v(CLK)
set wr_singlescale
set wr_vecnames
let k = 0
dowhile k lt {POINTS}
  alterparam kstep = $&k
  reset
  tran 1n {stop}
  meas tran vsample find v(adc_c) at={at}
  echo "point $&k vout $&vsample"
  if k eq {POINTS - 1}
    wrdata settle_{rest:g}.txt v(VOUT) v(CLK)
  end
  let k = k+1
end
.endc
.end
""")
    return "\n".join(lines)


def read_wave(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    found = lines[0].lower().split() if lines else []
    if found != names:
        raise MeasureError(f"{path.name}: expected the columns {' '.join(names)}, found {' '.join(found) or 'nothing'}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path.name}, line {number}: cannot read {line.strip()!r}")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 10 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path.name}: {len(times)} rows, or time runs backwards")
    return columns


def interpolate(times, values, at):
    """Linear interpolation, as ngspice's meas find at= does."""
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    if times[high] == times[low]:
        return values[high]
    share = (at - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def crossing(times, values, level, after, rising):
    """First time after the given one at which the values cross the level in that direction."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (before < level <= now) if rising else (before > level >= now):
            share = (level - before) / (now - before)
            return max(after, times[index - 1] + share * (times[index] - times[index - 1]))
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V after {after:.4g} s")


def leaves_band(times, values, start, band):
    """First time after start at which the values leave start's value by more than the band,
    either way."""
    centre = interpolate(times, values, start)
    upper = lower = None
    try:
        upper = crossing(times, values, centre + band, start, True)
    except MeasureError:
        pass
    try:
        lower = crossing(times, values, centre - band, start, False)
    except MeasureError:
        pass
    found = [time for time in (upper, lower) if time is not None]
    if not found:
        raise MeasureError(f"VOUT stays within {band * 1e3:.2f} mV after {start:.4g} s to the end of the run")
    return min(found)


def phase2_dynamics(wave, period, vdd):
    """CLK falling, the switches' delay after it, VOUT's slew rate towards its level and the
    hold after CLK rising, from one period of a waveform with the phase 2 gates.

    The delay is to the first of PH2 rising and PH2B falling at their 50% points, as the
    phases bench takes it. The slew rate is the steepest 0.5 ns of VOUT in the direction
    of its step, which leaves out the kick that the switches give VOUT the other way.
    """
    times, vout, clk = wave["time"], wave["v(vout)"], wave["v(clk)"]
    half = vdd / 2
    fall = crossing(times, clk, half, (period + 0.4) * PERIOD_NS * 1e-9, False)
    rise = crossing(times, clk, half, fall, True)
    switches = min(crossing(times, wave["v(xdut.xcore.ph2)"], half, fall, True),
                   crossing(times, wave["v(xdut.xcore.ph2b)"], half, fall, False))
    start = interpolate(times, vout, fall)
    level = interpolate(times, vout, rise)
    direction = 1.0 if level >= start else -1.0
    step = FIT_STEP_NS * 1e-9
    slopes = []
    at = switches
    while at + step <= rise:
        slopes.append(direction * (interpolate(times, vout, at + step) - interpolate(times, vout, at)) / step)
        at += step
    if not slopes or max(slopes) <= 0:
        raise MeasureError("VOUT does not move towards its level in phase 2")
    hold = leaves_band(times, vout, rise, HOLD_BAND_V) - rise
    return {"clk_fall_s": fall, "clk_rise_s": rise, "level_v": level,
            "phase_delay_ns": (switches - fall) * 1e9, "slew_v_per_us": max(slopes) * 1e-6,
            "hold_ns": hold * 1e9}


def phase2_samples(wave, fall, window_ns, step_ns):
    """(ns after CLK falling, VOUT) every step across the window."""
    first, last = window_ns
    count = int(round((last - first) / step_ns)) + 1
    instants = [first + index * step_ns for index in range(count)]
    return [(at, interpolate(wave["time"], wave["v(vout)"], fall + at * 1e-9)) for at in instants]


def feedback_factor(parameters, cx):
    array = 63 * parameters["UNIT_FF"] + parameters["HALF_FF"]
    return parameters["CF_FF"] / (parameters["CF_FF"] + cx + array + parameters["SNS_FF"])


def crossover_mhz(parameters, cx):
    """Phase 2 loop crossover at this Cx, linear in beta between the two loop runs, as the
    model takes it."""
    low = feedback_factor(parameters, parameters["LOOP_CX_LOW_FF"])
    high = feedback_factor(parameters, parameters["LOOP_CX_HIGH_FF"])
    share = (feedback_factor(parameters, cx) - low) / (high - low)
    return parameters["LOOP_FC_LOW_MHZ"] + share * (parameters["LOOP_FC_HIGH_MHZ"] - parameters["LOOP_FC_LOW_MHZ"])


def phase2_level(level, start, elapsed_ns, tau_ns, delay_ns, lag_ns, slew_v_per_us, slew_end, corner_ns):
    """VOUT at a time after CLK falling, as the model gives it: at its start until the
    switches close and the lag has passed, then slewing until the error is slew_end x
    slew rate x tau, then the sum of two exponentials, with tau and with the corner's time
    constant, that leaves the slew with its slope. A step too small to slew starts the same
    two exponentials from rest."""
    slew = slew_v_per_us * 1e-3
    error = level - start
    handover = slew_end * slew * tau_ns
    moving = elapsed_ns - delay_ns - lag_ns
    if moving <= 0:
        return start
    if abs(error) > handover:
        slewing = (abs(error) - handover) / slew
        if moving < slewing:
            return start + math.copysign(slew * moving, error)
        after = moving - slewing
        fast = (slew - handover / tau_ns) * tau_ns * corner_ns / (tau_ns - corner_ns)
        return level - math.copysign((handover - fast) * math.exp(-after / tau_ns)
                                     + fast * math.exp(-after / corner_ns), error)
    return level - error * (tau_ns * math.exp(-moving / tau_ns) - corner_ns * math.exp(-moving / corner_ns)) \
        / (tau_ns - corner_ns)


def nelder_mead(cost, start, steps, iterations):
    """Minimum of cost near start, by the simplex method with a fixed count of iterations."""
    points = [list(start)] + [[value + (step if index == axis else 0.0) for index, (value, step)
                               in enumerate(zip(start, steps))] for axis in range(len(start))]
    values = [cost(point) for point in points]
    size = len(start)
    for _ in range(iterations):
        order = sorted(range(size + 1), key=lambda index: values[index])
        points = [points[index] for index in order]
        values = [values[index] for index in order]
        centre = [sum(point[axis] for point in points[:-1]) / size for axis in range(size)]

        def toward(scale):
            return [centre[axis] + scale * (points[-1][axis] - centre[axis]) for axis in range(size)]

        reflected = toward(-1.0)
        reflected_cost = cost(reflected)
        if reflected_cost < values[0]:
            expanded = toward(-2.0)
            expanded_cost = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_cost) if expanded_cost < reflected_cost \
                else (reflected, reflected_cost)
        elif reflected_cost < values[-2]:
            points[-1], values[-1] = reflected, reflected_cost
        else:
            contracted = toward(0.5)
            contracted_cost = cost(contracted)
            if contracted_cost < values[-1]:
                points[-1], values[-1] = contracted, contracted_cost
            else:
                for index in range(1, size + 1):
                    points[index] = [points[0][axis] + 0.5 * (points[index][axis] - points[0][axis])
                                     for axis in range(size)]
                    values[index] = cost(points[index])
    best = min(range(size + 1), key=lambda index: values[index])
    return points[best], values[best]


def fit_settling(samples, level, start, tau_ns, delay_ns, slew_v_per_us):
    """Lag, end of slewing, time constant scale and corner time constant that bring the
    model's phase 2 onto a transistor waveform, by least squares over its samples. tau_ns
    is the time constant that the loop crossover gives at the waveform's Cx. Slewing ends
    no later than where the linear slope equals the slew rate, and the corner is at least
    twice as fast as the settling."""
    if len(samples) < 10:
        raise MeasureError(f"{len(samples)} samples to fit")

    def cost(point):
        lag, slew_end, scale, corner = point
        if not (0 < slew_end <= 1 and scale > 0 and 0 < corner < 0.5 * scale * tau_ns):
            return math.inf
        return sum((phase2_level(level, start, at, scale * tau_ns, delay_ns, lag, slew_v_per_us, slew_end, corner)
                    - value) ** 2 for at, value in samples)

    best = None
    for first in FIT_STARTS:
        point, value = nelder_mead(cost, first, (0.5, 0.1, 0.05, 0.3), FIT_ITERATIONS)
        if best is None or value < best[1]:
            best = (point, value)
    (lag, slew_end, scale, corner), value = best
    rms = math.sqrt(value / len(samples))
    if not (math.isfinite(rms) and 0.3 < scale < 3 and 0 < slew_end <= 1 and -10 < lag < 50):
        raise MeasureError(f"settling fit failed: lag {lag:.3g} ns, slew end {slew_end:.3g}, scale {scale:.3g}, "
                           f"corner {corner:.3g} ns")
    return {"SETTLE_LAG_NS": lag, "SLEW_END": slew_end, "TAU_SCALE": scale, "CORNER_NS": corner, "fit_rms_mv": rms * 1e3}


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


def parse_settle(output, count):
    """VOUT of the model at each instant of a phase 2, in order, from the testbench's lines."""
    if not re.search(r"^end of run$", output, re.MULTILINE):
        raise MeasureError("the model's settling run did not reach its end")
    found = re.findall(r"^settle (\S+) at_ns \S+ vout (\S+)\s*$", output, re.MULTILINE)
    return ordered_levels(found, count, "model settling")


def transistor_settle(wave, vdd, times_ns):
    """VOUT of the transistors at each instant after CLK falling in the sampled period."""
    fall = crossing(wave["time"], wave["v(clk)"], vdd / 2, (SWEEP_PERIODS - 0.6) * PERIOD_NS * 1e-9, False)
    return [interpolate(wave["time"], wave["v(vout)"], fall + at * 1e-9) for at in times_ns]


def settling_error_pct_fs(model, transistors, span):
    """Largest difference between the two phase 2 waveforms at the instants, as a share of
    the span."""
    if len(model) != len(transistors) or not model:
        raise MeasureError("model and transistor settling differ in length")
    if not span > 0.1:
        raise MeasureError(f"span of {span:.4f} V: the transistor sweep failed")
    return 100 * max(abs(a - b) for a, b in zip(model, transistors)) / span


def settling_parameters(parameters, cal, dynamics, steps, loops):
    """The model's settling terms from the two loop runs and the settling calibrations.

    dynamics is the calibration step's, for the switches' delay and the hold; steps holds
    (Cx, dynamics, samples) of the low and the high settling calibration, each fitted with
    the time constant that the loop crossover gives at its own Cx.
    """
    (low_cx, _), (high_cx, _) = LOOP_CASES
    settling = {"LOOP_CX_LOW_FF": low_cx, "LOOP_FC_LOW_MHZ": loops[0],
                "LOOP_CX_HIGH_FF": high_cx, "LOOP_FC_HIGH_MHZ": loops[1],
                "PHASE_DELAY_NS": dynamics["phase_delay_ns"], "HOLD_NS": dynamics["hold_ns"]}
    for end, (cx, step, _) in zip(("LOW", "HIGH"), steps):
        settling[f"SETTLE_CX_{end}_FF"] = cx
        settling[f"SLEW_{end}_V_PER_US"] = step["slew_v_per_us"]
    if not all(value > 0 for value in settling.values()):
        raise MeasureError(f"settling terms not all positive: {settling}")
    if not settling["SETTLE_CX_HIGH_FF"] > settling["SETTLE_CX_LOW_FF"] + 100:
        raise MeasureError(f"settling calibrations at {settling['SETTLE_CX_LOW_FF']:.4g} and "
                           f"{settling['SETTLE_CX_HIGH_FF']:.4g} fF")
    loop = dict(parameters, **settling)
    rms = []
    for end, (cx, step, samples) in zip(("LOW", "HIGH"), steps):
        tau = 1e3 / (2 * math.pi * crossover_mhz(loop, cx))
        fit = fit_settling(samples, step["level_v"], cal["vr1_a"], tau, dynamics["phase_delay_ns"],
                           step["slew_v_per_us"])
        settling.update({f"SETTLE_LAG_{end}_NS": fit["SETTLE_LAG_NS"], f"SLEW_END_{end}": fit["SLEW_END"],
                         f"TAU_SCALE_{end}": fit["TAU_SCALE"], f"CORNER_{end}_NS": fit["CORNER_NS"]})
        rms.append(fit["fit_rms_mv"])
    settling["fit_rms_mv"] = max(rms)
    return settling


def compile_model(root, run_dir, parameters, vdd):
    image = run_dir / "model_tb.vvp"
    missing = [name for name in MODEL_KEYS if name not in parameters]
    if missing:
        raise MeasureError(f"the model's parameters lack {', '.join(missing)}")
    settings = {name: parameters[name] for name in MODEL_KEYS}
    settings.update(VDD_V=vdd, PERIOD_NS=PERIOD_NS)
    overrides = [f"-Pmodel_tb.{name}={value:.9g}" for name, value in settings.items()]
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", str(image),
                    str(root / "rtl" / "ridcav_model.sv"), str(root / "rtl" / "ridcav_trim.sv"),
                    str(root / "benches" / "model_tb.sv")], check=True)
    return image


def run_vvp(image, run_dir, arguments, log_name):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=run_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run_dir / log_name).write_text(output)
    if result.returncode != 0:
        raise MeasureError(f"vvp exited with {result.returncode}, see {log_name}")
    return output


def run_model(image, run_dir, rest, code):
    points = run_dir / f"model_cx_{rest:g}.txt"
    points.write_text("".join(f"{cx:.6f}\n" for cx in sweep_points(rest)))
    output = run_vvp(image, run_dir, [f"+cx_list={points}", f"+code={code}"], f"model_{rest:g}.log")
    return parse_model(output, POINTS)


def run_model_settle(image, run_dir, cx, code, times_ns, name):
    """The model's VOUT at each instant after CLK falling, Cx and code held."""
    instants = run_dir / f"{name}_times.txt"
    instants.write_text("".join(f"{at:.4f}\n" for at in times_ns))
    output = run_vvp(image, run_dir, [f"+settle_cx={cx:.6f}", f"+code={code}", f"+settle_list={instants}"],
                     f"{name}.log")
    return parse_settle(output, len(times_ns))


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in parameters.items()))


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
    loops = [parse_measures(run_ngspice(loop_deck(header, netlist, root, cx, code), f"loop_{cx:g}", run_dir),
                            ["crossover_mhz"])["crossover_mhz"] for cx, code in LOOP_CASES]

    steps = []
    for code in SETTLE_CODES:
        log = run_ngspice(settle_calibration_deck(header, netlist, root, code), f"settle_calibration_{code}", run_dir)
        cx = parse_measures(log, ["cx"])["cx"]
        wave = read_wave(run_dir / f"settle_calibration_{code}.txt", WAVE_COLUMNS)
        step = phase2_dynamics(wave, SETTLE_PERIODS - 1, vdd)
        steps.append((cx, step, phase2_samples(wave, step["clk_fall_s"], FIT_WINDOW_NS, FIT_STEP_NS)))

    # settling terms at both ends of the code range, the switches' delay and the hold from
    # the calibration's step
    parameters = model_parameters(cal, opamp, comparator)
    dynamics = phase2_dynamics(read_wave(run_dir / "calibration_wave.txt", WAVE_COLUMNS), STEP_PERIOD, vdd)
    settling = settling_parameters(parameters, cal, dynamics, steps, loops)
    fit_rms_mv = settling.pop("fit_rms_mv")
    parameters.update(settling)
    write_parameters(run_dir / "model_parameters.txt", dict(parameters, VDD_V=vdd))

    # the same sweeps on the model and on the transistors, and the full-scale point's phase 2
    image = compile_model(root, run_dir, parameters, vdd)
    figures = {name.lower(): value for name, value in parameters.items()}
    figures["settle_fit_rms_mv"] = fit_rms_mv
    errors = []
    settle_errors = []
    for rest in RESTS_FF:
        code = sweep_code(rest, parameters)
        model = run_model(image, run_dir, rest, code)
        log = run_ngspice(sweep_deck(header, netlist, root, rest, code), f"sweep_{rest:g}", run_dir)
        transistors = parse_sweep(log, POINTS)
        span = transistors[-1] - transistors[0]
        error = error_pct_fs(model, transistors)
        errors.append(error)
        figures[f"code_rest_{rest:g}"] = code
        figures[f"error_pct_fs_rest_{rest:g}"] = error
        figures[f"span_v_rest_{rest:g}"] = span

        full_scale = sweep_points(rest)[-1]
        model_settle = run_model_settle(image, run_dir, full_scale, code, SETTLE_TIMES_NS, f"settle_model_{rest:g}")
        transistor_levels = transistor_settle(read_wave(run_dir / f"settle_{rest:g}.txt", SETTLE_COLUMNS),
                                              vdd, SETTLE_TIMES_NS)
        settle_error = settling_error_pct_fs(model_settle, transistor_levels, span)
        settle_errors.append(settle_error)
        figures[f"settling_error_pct_fs_rest_{rest:g}"] = settle_error
        for at, a, b in zip(SETTLE_TIMES_NS, model_settle, transistor_levels):
            figures[f"settle_diff_pct_fs_rest_{rest:g}_at_{at:g}ns".replace(".", "p")] = 100 * abs(a - b) / span

    figures["error_pct_fs"] = max(errors)
    figures["settling_error_pct_fs"] = max(settle_errors)
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
