#!/usr/bin/env python3
"""Capacitance that Magic extracts between the plates of each MIM unit as the layout draws it."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
NGSPICE = PDK / "libs.tech" / "ngspice"
DEVICE = "sky130_fd_pr__cap_mim_m3_1"

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)

# the model's form, as the kit writes it
MODEL_FORM = [
    ".param wc = 'w+m3_dw*1e6+tol_m3*1e6'",
    ".param lc = 'l+m3_dw*1e6+tol_m3*1e6'",
    ".param carea = 'camimc*(wc)*(lc)'",
    ".param cperim = 'cpmimc*((wc)+(lc))*2'",
]

# Magic's extraction, as the sign-off extraction runs it
EXTRACT = """crashbackups stop
drc off
gds read "{gds}"
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o {cell}.spice
quit -noprompt
"""


def number(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def parameters(path, names):
    """Values of .param entries in a kit model file, in SI units."""
    found = {}
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].strip().lstrip("+").strip()
        for name in names:
            match = re.match(rf"^(?:\.param\s+)?{name}\s*=\s*(\S+)$", line)
            if match:
                found[name] = number(match.group(1).strip("'\""))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path} holds no {', '.join(missing)}")
    return found


def model_coefficients(ngspice=NGSPICE):
    """Area and perimeter coefficients (fF/um2, fF/um) and the width bias (um) of
    cap_mim_m3_1 at the typical corner."""
    model = Path(ngspice).parents[1] / "libs.ref" / "sky130_fd_pr" / "spice" / f"{DEVICE}.model.spice"
    text = " ".join(model.read_text().split())
    for line in MODEL_FORM:
        if line not in text:
            raise ValueError(f"{model} no longer holds {line}")
    lin = parameters(Path(ngspice) / "r+c" / "res_typical__cap_typical__lin.spice", ["camimc", "cpmimc"])
    bias = parameters(Path(ngspice) / "sky130_fd_pr__model__r+c.model.spice", ["m3_dw"])
    tolerance = parameters(Path(ngspice) / "r+c" / "res_typical__cap_typical.spice", ["tol_m3"])
    return {"area": lin["camimc"] * 1e15, "perimeter": lin["cpmimc"] * 1e15,
            "bias": (bias["m3_dw"] + tolerance["tol_m3"]) * 1e6}


def model_value(w, l, coefficients):
    """cap_mim_m3_1 of w by l um, in fF."""
    wc, lc = w + coefficients["bias"], l + coefficients["bias"]
    return coefficients["area"] * wc * lc + coefficients["perimeter"] * 2 * (wc + lc)


def between_plates(text, top, bottom):
    """The MIM device and the capacitance (fF) between nets top and bottom in Magic's
    flat netlist of one unit. Returns (w, l, capacitance)."""
    devices, coupling, ended = [], 0.0, False
    for index, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt" and not devices and not ended:
            continue
        if head == ".ends":
            ended = True
            continue
        if head == ".end" and ended:
            continue
        if ended:
            raise ValueError(f"line {index} after .ends: {line!r}")
        if head.startswith("x") and DEVICE in fields:
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            if fields.index(DEVICE) != 3 or "w" not in values or "l" not in values:
                raise ValueError(f"line {index} is no two-terminal MIM with w and l: {line!r}")
            devices.append((fields[1], fields[2], number(values["w"]), number(values["l"])))
        elif head.startswith("c") and len(fields) >= 4 and (len(fields) == 4 or fields[4] == "$"):
            if {fields[1], fields[2]} == {top, bottom}:
                coupling += number(fields[3]) * 1e15
        else:
            raise ValueError(f"line {index} is not understood: {line!r}")
    if not ended:
        raise ValueError("the netlist has no .ends")
    if len(devices) != 1:
        raise ValueError(f"{len(devices)} MIM devices, one expected")
    first, second, w, l = devices[0]
    if (first, second) != (top, bottom):
        raise ValueError(f"the MIM lies between {first} and {second}, not {top} and {bottom}")
    return w, l, coupling


def draw_unit(w, l, path):
    """One unit through the layout's MIM helper, its plates labelled TOP and BOT."""
    sys.path.insert(0, str(ROOT / "layout"))
    import klayout.db as db
    from ridcav_layout import Sheet, mim

    layout = db.Layout()
    layout.dbu = 0.001
    sheet = Sheet(layout, "mim_unit")
    _, bottom, lead = mim(sheet, w, l, 0, 0)
    sheet.label("met4", "TOP", lead.x, lead.top - 0.1, 0.1)
    sheet.label("met3", "BOT", bottom.x, bottom.bottom + 0.1, 0.1)
    layout.write(str(path))


def extract(gds, workdir):
    script = workdir / "extract.tcl"
    script.write_text(EXTRACT.format(gds=gds, cell="mim_unit"))
    rcfile = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=workdir, capture_output=True, text=True, timeout=300)
    netlist = workdir / "mim_unit.spice"
    if result.returncode != 0 or not netlist.exists():
        raise RuntimeError(f"magic failed on {gds}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return netlist.read_text()


def unit_sizes():
    """Each MIM unit type of the drawn blocks, with its size from the block's script."""
    sys.path.insert(0, str(ROOT / "layout"))
    import ridcav_comparator
    import ridcav_opamp
    import ridcav_switches
    import ridcav_trim_array

    units = [("CF unit", ridcav_switches.CF_UNIT, ridcav_switches.CF_UNIT),
             ("Cc unit", ridcav_opamp.CC_UNIT, ridcav_opamp.CC_UNIT)]
    for name, size in ridcav_switches.DELAY_CAPS.items():
        units.append((f"delay {name}", size, size))
    units += [("CR unit", ridcav_trim_array.UNIT, ridcav_trim_array.UNIT),
              ("half unit", ridcav_trim_array.HALF, ridcav_trim_array.HALF),
              ("kick xc1, xc2", ridcav_comparator.KICK_CAP, ridcav_comparator.KICK_CAP)]
    return units


def size_argument(text):
    match = re.match(r"^([^=]+)=([\d.]+)x([\d.]+)$", text)
    if not match:
        raise argparse.ArgumentTypeError(f"expected NAME=WxL in um, got {text!r}")
    return match.group(1), float(match.group(2)), float(match.group(3))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--unit", type=size_argument, action="append", default=[],
                        help="a further unit, NAME=WxL in um (repeatable)")
    args = parser.parse_args()
    coefficients = model_coefficients()
    print(f"cap_mim_m3_1 at tt: {coefficients['area']:g} fF/um2, {coefficients['perimeter']:g} fF/um, "
          f"width bias {coefficients['bias']:+g} um")
    print(f"{'unit':<14} {'w x l (um)':>13} {'model fF':>9} {'extracted fF':>13} {'excess fF':>10} {'excess %':>9}")
    failed = False
    for name, w, l in unit_sizes() + args.unit:
        with tempfile.TemporaryDirectory() as scratch:
            workdir = Path(scratch)
            draw_unit(w, l, workdir / "mim_unit.gds")
            try:
                drawn_w, drawn_l, excess = between_plates(extract(workdir / "mim_unit.gds", workdir), "TOP", "BOT")
            except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
                print(f"{name:<14} failed: {error}")
                failed = True
                continue
        if abs(drawn_w - w) > 1e-3 or abs(drawn_l - l) > 1e-3:
            print(f"{name:<14} failed: drawn {w:g} x {l:g} um, extracted as {drawn_w:g} x {drawn_l:g} um")
            failed = True
            continue
        model = model_value(w, l, coefficients)
        print(f"{name:<14} {f'{w:g} x {l:g}':>13} {model:9.2f} {model + excess:13.2f} {excess:10.3f} "
              f"{100 * excess / model:9.2f}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
