#!/usr/bin/env python3
"""Trim bench: the SAR logic in Icarus drives the transistor-level converter through one trim."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

PERIOD_NS = 500.0
STEP_FF = 1040.0
VR1 = 0.35
VR2 = 1.25
SAMPLE_AFTER_NS = 2.0
RUN_TAIL_NS = 5.0
NOMINAL_UNIT_FF = 12.0


# trim run: the search, then one conversion at rest and one with the sensor stepped up
SEARCH_PERIODS = 8
REST_PERIOD = SEARCH_PERIODS
STEP_PERIOD = SEARCH_PERIODS + 1
TRIM_PERIODS = SEARCH_PERIODS + 2

# calibration run, TRIM low: code 0, code K, then code K with the step
CALIBRATION_PERIODS = 4

# stored code: reset, no search, one conversion at rest and one stepped
STORED_REST_PERIOD = 2
STORED_STEP_PERIOD = 3
STORED_PERIODS = 4


class MeasureError(Exception):
    pass


def parse_capacitance(text):
    """Reads a SPICE capacitance such as 315f or 3.15e-13 and returns fF."""
    match = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpn]?)F?\s*", text)
    if not match:
        raise MeasureError(f"cannot read capacitance {text!r}")
    scale = {"f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}[match.group(2)]
    return float(match.group(1)) * scale


def parse_measures(log, names):
    """Returns {name: value} from ngspice's meas lines, and fails on any missing or failed measure."""
    for line in log.splitlines():
        # Icarus cannot step back when ngspice rejects a time step, and says so, then waits
        # for ngspice to pass it again. The gap is below one time step, so it is no failure.
        if re.match(r"\s*Error: time reversal \(.*\) in Icarus Shim VPI!", line):
            continue
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise MeasureError(f"ngspice reported: {line.strip()}")
        if "failed" in line.lower() and "meas" in line.lower():
            raise MeasureError(f"ngspice reported: {line.strip()}")
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise MeasureError(f"measure {name}: found {len(found)} values")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"measure {name}: {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"measure {name}: {value}")
        values[name] = value
    return values


def read_code(values, vdd):
    """Code from the six CODE driver levels, with every level required to be a clean logic level."""
    code = 0
    for bit in range(6):
        level = values[f"code{bit}"]
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"CODE{bit} sits at {level:.3f} V")
        code |= (level > vdd / 2) << bit
    return code


def calibration(values, code, c0):
    """CR at the given code, its unit and the fixed offset referred to Cx, all in fF.

    va is code 0 at Cx = c0, vb the given code, vc the given code with the step. The
    converter gives VOUT = VR1 + (Cx + offset - CR) x gain, so the step sets the gain.
    """
    gain = (values["vc"] - values["vb"]) / STEP_FF
    if not gain > 0:
        raise MeasureError(f"step gives no gain: {gain:.4g} V/fF")
    cr = (values["va"] - values["vb"]) / gain
    unit = cr / code
    if not 0.5 * NOMINAL_UNIT_FF < unit < 2 * NOMINAL_UNIT_FF:
        raise MeasureError(f"CR unit of {unit:.3f} fF is out of any corner")
    offset = (values["va"] - values["vr1_a"]) / gain - c0
    return {"gain_v_per_ff": gain, "cr_ff": cr, "unit_ff": unit, "offset_ff": offset}


def nearest_code(rest_lsb):
    """The whole code next to a point given in LSBs; 31.9 gives 32, 20.45 gives 20."""
    if not 0 < rest_lsb < 63:
        raise MeasureError(f"rest of {rest_lsb} LSB is outside the array")
    return int(math.floor(rest_lsb + 0.5))


def case_rest(rest_lsb, cal):
    """Rest capacitance that puts the effective Cx (rest plus offset) at rest_lsb units.

    A point of 31.9 LSB lies just below the 32-unit carry: a search that keeps the half
    unit in the MSB trial ends at 32, one that misses it ends at 31.
    """
    fraction = rest_lsb - nearest_code(rest_lsb)
    return cal["cr_ff"] + fraction * cal["unit_ff"] - cal["offset_ff"]


def stored_code(rest, cal):
    """The code that a tester would store for this rest, from the calibration."""
    return nearest_code((rest + cal["offset_ff"]) / cal["unit_ff"])


def residue(values):
    """Signed residue after trim and the span, from the rest and stepped conversions."""
    span = values["v2"] - values["v1"]
    if not span > 0.1:
        raise MeasureError(f"span of {span:.4f} V: the stepped conversion failed")
    residue_ff = (values["v1"] - values["vr1_1"]) / span * STEP_FF
    return residue_ff, span


def check_search(values, vdd):
    if values["trim"] > 0.1 * vdd or values["done"] < 0.9 * vdd:
        raise MeasureError(
            f"search did not finish: TRIM {values['trim']:.3f} V, DONE {values['done']:.3f} V")


def check_stored(values, vdd, code, stored):
    """After a reset with no search, TRIM and DONE stay low and CODE is the stored code."""
    if values["trim"] > 0.1 * vdd or values["done"] > 0.1 * vdd:
        raise MeasureError(
            f"a search ran: TRIM {values['trim']:.3f} V, DONE {values['done']:.3f} V")
    if code != stored:
        raise MeasureError(f"CODE is {code} after reset, not the stored {stored}")


def ns(value):
    return f"{value:.3f}n"


def common_deck(title, header, netlist, root):
    return f"""{title}
.include {header}
.include {netlist}
.include {root / 'ip' / 'ridcav.spice'}
.include {root / 'benches' / 'fixture.spice'}

* The default reltol of 1e-3 left 0.5 fF between the same conversion in two decks. At
* 3e-4 with 5 ns steps a trim at tt reads within 0.01 fF of reltol 1e-4 with 1 ns
* steps, in two thirds of the time.
.options reltol=3e-4

xdut VDD 0 VR1 VR2 CLK EXC SNS VOUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM CMP ridcav

vdd vdd_drv 0 {{vdd}}
vr1 vr1_drv 0 {VR1}
vr2 vr2_drv 0 {VR2}
vclk clk_drv 0 pulse({{vdd}} 0 {ns(PERIOD_NS / 2)} 1n 1n {ns(PERIOD_NS / 2 - 1)} {ns(PERIOD_NS)})
.param tick={ns(PERIOD_NS)}
"""


def step_source(period):
    """Bench capacitor of 1040 fF on the sensor. Bench switches move its drive plate from VR1
    to the sensor lead's drive side as the given period starts, while EXC is still at VR1,
    so that EXC and the reference pins carry the whole Cx from then on."""
    start = period * PERIOD_NS + 0.5
    return f"""
* sensor step
.model step_sw sw vt=0.5 vh=0.05 ron=1 roff=1e12
vstep_on step_on 0 pwl(0 0 {ns(start)} 0 {ns(start + 1)} 1)
vstep_off step_off 0 pwl(0 1 {ns(start)} 1 {ns(start + 1)} 0)
sstep_lead step_plate exc_s step_on 0 step_sw
sstep_rest step_plate VR1 step_off 0 step_sw
cstep step_plate sns_s {STEP_FF:g}f
"""


def sample_time(period):
    """The ADC's sample of a period's conversion, taken after CLK rises."""
    return ns((period + 1) * PERIOD_NS + SAMPLE_AFTER_NS)


def calibration_deck(header, netlist, root, code, c0):
    """Conversions at known codes with TRIM low, the code pins driven by the bench."""
    lines = [common_deck("Ridcav trim calibration", header, netlist, root)]
    lines.append(f".param csensor={c0:.4f}f")
    lines.append("vtrim trim_drv 0 0")
    # code K in the phase 2 of periods 2 and 3, applied at CLK falling
    high = f"pwl(0 0 {ns(2.5 * PERIOD_NS)} 0 {ns(2.5 * PERIOD_NS + 1)} {{vdd}})"
    for bit in range(6):
        source = high if (code >> bit) & 1 else "0"
        lines.append(f"vcode{bit} code{bit}_drv 0 {source}")
    lines.append(step_source(3))
    lines.append(f"""
.control
save v(adc_c) v(VR1)
tran 5n {ns(CALIBRATION_PERIODS * PERIOD_NS + RUN_TAIL_NS)}
meas tran va find v(adc_c) at={sample_time(1)}
meas tran vr1_a find v(VR1) at={sample_time(1)}
meas tran vb find v(adc_c) at={sample_time(2)}
meas tran vc find v(adc_c) at={sample_time(3)}
.endc
.end
""")
    return "\n".join(lines)


def logic_deck(title, header, netlist, root, rest, stored=None):
    """The logic in the loop. With a stored code there is no search: after the reset pulse
    the code_static pins alone set CODE, as after a power cycle in the field."""
    lines = [common_deck(title, header, netlist, root)]
    lines.append(f".param csensor={rest:.4f}f")
    start = "0" if stored is not None else "pwl(0 0 100n 0 101n {vdd})"
    stored_bits = " ".join(f"static{bit}_a" for bit in (5, 4, 3, 2, 1, 0))
    static_sources = "\n".join(
        f"vstatic{bit} static{bit}_a 0 {'{vdd}' if stored is not None and (stored >> bit) & 1 else '0'}"
        for bit in range(6))
    lines.append(f"""
* logic: reset pulse, then start ahead of the first CLK falling edge (never with a stored code)
vrst rst_a 0 pwl(0 {{vdd}} 20n {{vdd}} 21n 0 60n 0 61n {{vdd}})
vstart start_a 0 {start}
{static_sources}
* One threshold for both levels: a band between them reads as unknown, and 1-x-0 is two
* falling edges to the logic.
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={{vdd}} out_undef=0 t_rise=1n t_fall=1n
.model trim_logic d_cosim simulation="ivlng" sim_args=["ridcav_trim.vvp"] delay=1e-12
abridge_in [CLK rst_a start_a CMP {stored_bits}]
+ [d_clk d_rst_n d_start d_cmp d_cs5 d_cs4 d_cs3 d_cs2 d_cs1 d_cs0] to_logic
alogic [d_clk d_rst_n d_start d_cmp d_cs5 d_cs4 d_cs3 d_cs2 d_cs1 d_cs0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_trim d_done] trim_logic
abridge_out [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_trim d_done]
+ [code0_drv code1_drv code2_drv code3_drv code4_drv code5_drv trim_drv done_a] from_logic
""")
    return lines


def trim_deck(header, netlist, root, rest):
    lines = logic_deck("Ridcav trim search", header, netlist, root, rest)
    return measured_deck(lines, REST_PERIOD, STEP_PERIOD, TRIM_PERIODS)


def stored_deck(header, netlist, root, rest, code):
    lines = logic_deck("Ridcav conversion with a stored code", header, netlist, root, rest, code)
    return measured_deck(lines, STORED_REST_PERIOD, STORED_STEP_PERIOD, STORED_PERIODS)


def measured_deck(lines, rest_period, step_period, periods):
    lines.append(step_source(step_period))
    end = sample_time(rest_period)
    code_measures = "\n".join(
        f"meas tran code{bit} find v(code{bit}_drv) at={end}" for bit in range(6))
    lines.append(f"""
.control
save v(adc_c) v(VR1) v(trim_drv) v(done_a) {' '.join(f'v(code{bit}_drv)' for bit in range(6))}
tran 5n {ns(periods * PERIOD_NS + RUN_TAIL_NS)}
meas tran v1 find v(adc_c) at={sample_time(rest_period)}
meas tran vr1_1 find v(VR1) at={sample_time(rest_period)}
meas tran v2 find v(adc_c) at={sample_time(step_period)}
meas tran trim find v(trim_drv) at={end}
meas tran done find v(done_a) at={end}
{code_measures}
.endc
.end
""")
    return "\n".join(lines)


def run_ngspice(deck_text, name, run_dir):
    deck = run_dir / f"{name}.spice"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {name}, see {name}.log")
    return log


def compile_logic(root, run_dir):
    # d_cosim lowercases sim_args, so the image sits in the run folder under a lower-case name
    subprocess.run(["iverilog", "-g2012", "-o", str(run_dir / "ridcav_trim.vvp"),
                    str(root / "rtl" / "ridcav_trim.sv")], check=True)


def calibrate(header, netlist, root, rest, code, run_dir):
    """Unit and offset at this corner and sample. The reset switch's injection moves a
    little with Cx, so a second pass calibrates at the rest found by the first."""
    values = parse_measures(run_ngspice(calibration_deck(header, netlist, root, code, rest),
                                        "calibration", run_dir), ["va", "vr1_a", "vb", "vc"])
    return calibration(values, code, rest)


def main():
    root = Path.cwd()
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    given = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in ("rest", "rest_lsb", "stored_rest")}
    given = {name: value for name, value in given.items() if value}
    if len(given) != 1:
        raise MeasureError("give exactly one of SIGNOFF_REST, SIGNOFF_REST_LSB and SIGNOFF_STORED_REST")

    figures = {}
    cal = None
    compile_logic(root, run_dir)
    if "rest_lsb" in given:
        rest_lsb = float(given["rest_lsb"])
        code = nearest_code(rest_lsb)
        rest = code * NOMINAL_UNIT_FF + 20.0
        for _ in (1, 2):
            cal = calibrate(header, netlist, root, rest, code, run_dir)
            rest = case_rest(rest_lsb, cal)
        figures.update(unit_ff=cal["unit_ff"], offset_ff=cal["offset_ff"], rest_ff=rest,
                       expected_code=code)
        log = run_ngspice(trim_deck(header, netlist, root, rest), "trim", run_dir)
    elif "stored_rest" in given:
        rest = parse_capacitance(given["stored_rest"])
        cal = calibrate(header, netlist, root, rest, nearest_code(rest / NOMINAL_UNIT_FF), run_dir)
        stored = stored_code(rest, cal)
        figures.update(unit_ff=cal["unit_ff"], offset_ff=cal["offset_ff"], stored_code=stored)
        log = run_ngspice(stored_deck(header, netlist, root, rest, stored), "stored", run_dir)
    else:
        rest = parse_capacitance(given["rest"])
        log = run_ngspice(trim_deck(header, netlist, root, rest), "trim", run_dir)

    names = ["v1", "vr1_1", "v2", "trim", "done"] + [f"code{bit}" for bit in range(6)]
    values = parse_measures(log, names)
    code = read_code(values, vdd)
    if "stored_rest" in given:
        check_stored(values, vdd, code, figures["stored_code"])
    else:
        check_search(values, vdd)
    residue_ff, span = residue(values)

    figures.update(code=code, span_v=span, residue_ff=residue_ff)
    if "expected_code" in figures:
        figures["code_error"] = abs(code - figures["expected_code"])
    if cal:
        figures["residue_lsb"] = abs(residue_ff) / cal["unit_ff"]
    else:
        figures["baseline_error_ff"] = abs(residue_ff)
    print_figures(figures)


def print_figures(figures):
    """The bench's figures, then the CPU time of the simulations that it ran."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["simulator_cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
