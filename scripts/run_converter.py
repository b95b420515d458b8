#!/usr/bin/env python3
"""One trim at typical, then conversions across the Cx range at the trimmed code, on the
five extracted blocks."""

import argparse
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["ridcav_bias", "ridcav_opamp", "ridcav_switches", "ridcav_trim_array", "ridcav_comparator"]
STEPS = 11
STEP_FF = 104.0

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)


def typical_header(folder):
    """The kit's typical models at 1.8 V and 27 C, loaded as a plain ngspice deck would."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    path = folder / "header.spice"
    path.write_text(f".lib {library} tt\n.temp 27\n.param vdd=1.8\n")
    return path


def block_netlist(folder):
    """The five drawn blocks as extracted (make extract)."""
    texts = []
    for name in BLOCKS:
        extracted = ROOT / "build" / "extracted" / f"{name}.spice"
        if not extracted.exists():
            raise trim.MeasureError(f"{extracted} is missing: run make extract")
        texts.append(extracted.read_text())
    path = folder / "cells.spice"
    path.write_text("\n".join(texts))
    return path


def sweep_deck(header, netlist, rest, code):
    """Cx = rest + k x 104 fF for k = 0 to 10, each sampled at the end of its third period."""
    lines = [trim.common_deck("Ridcav transfer at the trimmed code", header, netlist, ROOT)]
    lines.append(f".param kstep=0\n.param csensor={{{rest:.4f}f+kstep*{STEP_FF:g}f}}")
    lines.append("vtrim trim_drv 0 0")
    lines += [f"vcode{bit} code{bit}_drv 0 {'{vdd}' if (code >> bit) & 1 else '0'}" for bit in range(6)]
    lines.append(".control\nsave v(adc_c)")
    for step in range(STEPS):
        lines.append(f"alterparam kstep={step}\nreset\ntran 1n 1.505u\n"
                     f"meas tran vout{step} find v(adc_c) at={trim.sample_time(2)}")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def spice_init(folder):
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def plot(points, code, rest, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(4.5, 3.2), dpi=110)
    axes.plot([cx for cx, _ in points], [vout for _, vout in points], "o-", markersize=3)
    axes.set_xlabel("Cx (fF)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(f"tt, extracted blocks: rest {rest:g} fF, code {code}", fontsize=9)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rest", type=float, default=315.0, help="rest capacitance in fF")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "run")
    args = parser.parse_args()
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    header, netlist = typical_header(folder), block_netlist(folder)

    os.chdir(ROOT)
    trim.compile_logic(ROOT, folder)
    say(f"trim at tt, rest {args.rest:g} fF: eight search periods and two conversions on the transistors...")
    log = trim.run_ngspice(trim.trim_deck(header, netlist, ROOT, args.rest), "trim", folder)
    values = trim.parse_measures(log, ["v1", "vr1_1", "v2", "trim", "done"] + [f"code{bit}" for bit in range(6)])
    trim.check_search(values, 1.8)
    code = trim.read_code(values, 1.8)
    residue_ff, span = trim.residue(values)
    say(f"  code {code}, residue {residue_ff:+.2f} fF, span {span:.4f} V")

    say(f"conversions at code {code}, Cx from {args.rest:g} fF in steps of {STEP_FF:g} fF:")
    say(f"{'Cx (fF)':>8}  {'VOUT (V)':>9}")
    log = run_streaming(sweep_deck(header, netlist, args.rest, code), "sweep", folder,
                        lambda step, vout: say(f"{args.rest + step * STEP_FF:8.1f}  {vout:9.5f}"))
    levels = trim.parse_measures(log, [f"vout{step}" for step in range(STEPS)])
    points = [(args.rest + step * STEP_FF, levels[f"vout{step}"]) for step in range(STEPS)]
    plot(points, code, args.rest, folder / "vout_vs_cx.png")
    say(f"plot: {folder / 'vout_vs_cx.png'}")


def say(text):
    print(text, flush=True)


def run_streaming(deck_text, name, folder, report):
    """ngspice on one deck, reporting each conversion's measure as its line appears. stdbuf
    keeps ngspice's output line-buffered into the pipe."""
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text)
    lines = []
    with subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            match = re.match(r"\s*vout(\d+)\s*=\s*(\S+)", line)
            if match:
                report(int(match.group(1)), float(match.group(2)))
    log = "".join(lines)
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0:
        raise trim.MeasureError(f"ngspice exited with {process.returncode} on {name}, see {name}.log")
    return log


if __name__ == "__main__":
    try:
        main()
    except trim.MeasureError as error:
        print(f"run failed: {error}", file=sys.stderr)
        sys.exit(1)
