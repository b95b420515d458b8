#!/usr/bin/env python3
"""Results table for the README, from the values that a signoff run leaves behind."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]
# A bench whose every cell is drawn reads "configured". "schematic" would mean a cell of
# the bench still simulated from its schematic beside the extracted ones.
VIEWS = {"schematic": "mixed", "configured": "extracted", "layout": "extracted"}
# Benches that judge no analog netlist of their own
BENCH_VIEWS = {"logic": "RTL and gates", "flow": "routed gates", "model": "model against extracted"}


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of the configuration and the file that it includes."""
    data = tomllib.loads(config.read_text())
    rows = list(data.get("spec", []))
    if "include" in data:
        rows = tomllib.loads((config.parent.parent / data["include"]).read_text()).get("spec", []) + rows
    return rows


def margin(row, value):
    found = [value - row["min"]] if "min" in row else []
    found += [row["max"] - value] if "max" in row else []
    return min(found)


def limit_text(row):
    parts = [f">= {row['min']:g}"] if "min" in row else []
    parts += [f"<= {row['max']:g}"] if "max" in row else []
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def read_values(path):
    """{row: [(corner, where, value, view)]}; a garbled line fails."""
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}: row {line['row']} has the value {line['value']!r}") from None
            corner = line["where"].split()[0]
            if line["netlist"] not in VIEWS:
                raise TableError(f"{path}: unknown netlist {line['netlist']!r}")
            found.setdefault(line["row"], []).append((corner, line["where"], value, VIEWS[line["netlist"]]))
    return found


def table(rows, values):
    lines = ["| Row | Figure | Limit | tt | ss_cold | ff_hot | Worst at | View | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        measured = values.get(row["name"], [])
        cells = []
        for corner in CORNERS:
            here = [value for where_corner, _, value, _ in measured if where_corner == corner]
            cells.append(f"{min(here, key=lambda value: margin(row, value)):.4g}" if here else "")
        if measured:
            _, where, worst, view = min(measured, key=lambda entry: margin(row, entry[2]))
            view = BENCH_VIEWS.get(row["figure"].split(".")[0], view)
            status = "met" if margin(row, worst) >= 0 else "missed"
        else:
            where, view, status = "", "", "not measured"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {where} | {view} | {status} |")
    return "\n".join(lines)


# The datasheet's electrical characteristics: parameter, conditions and the rows behind it
DATASHEET = [
    ("Output span for 1040 fF", "rests 100 and 600 fF", ["span"]),
    ("Nonlinearity, end-point line", "11 points over the full change", ["nonlinearity"]),
    ("Settling error, full-scale step, 2 MS/s", "rests 100 and 600 fF", ["settling_error"]),
    ("Settling error, full-scale step, 4 MS/s", "rests 100 and 600 fF", ["settling_error_4msps"]),
    ("Baseline error after trim, referred to Cx", "rests 100, 315 and 600 fF, 16 samples", ["baseline_error"]),
    ("Input-referred noise, estimate from .noise", "Cx 100 and 1640 fF", ["input_noise"]),
    ("Supply power", "2 MS/s, mid-scale Cx", ["supply_power_corners"]),
    ("Bias start-up after a 10 us supply ramp", "", ["startup_time"]),
    ("Op-amp DC gain", "VOUT 0.35 and 1.29 V", ["opamp_dc_gain"]),
    ("Loop-gain phase margin in the converter", "each phase, Cx 100 and 1640 fF, code 0 and 63", ["phase_margin"]),
    ("VOUT hold after CLK rising", "both ends of the output range, supply and temperature ends",
     ["vout_hold", "vout_hold_extremes"]),
    ("Phase non-overlap", "16 samples, supply and temperature ends", ["phase_nonoverlap", "phase_nonoverlap_extremes"]),
    ("Comparator offset", "16 samples", ["comparator_offset"]),
    ("Comparator decision after CLK rising", "overdrive below 0.5 mV, 16 samples", ["comparator_decision"]),
    ("CF switch on-resistance", "worst over VOUT 0.34 to 1.29 V", ["cf_switch_ron"]),
    ("Stored code residue", "600 fF rest, code on code_static after reset", ["stored_code"]),
    ("Model against transistors", "Cx sweep at rests 100 and 600 fF, tt only", ["model_error"]),
    ("Model against transistors in phase 2", "full-scale step, 30 to 125.5 ns after CLK falling",
     ["model_settling"]),
]


def datasheet_table(rows, values):
    """Minimum, typical and maximum of each datasheet parameter over the corners, conditions
    and samples of its rows; typical is the worst value at tt."""
    by_name = {row["name"]: row for row in rows}
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View |",
             "|---|---|---|---|---|---|---|---|"]
    for label, conditions, names in DATASHEET:
        missing = [name for name in names if name not in by_name or not values.get(name)]
        if missing:
            raise TableError(f"no values for {', '.join(missing)}")
        row = by_name[names[0]]
        measured = [entry for name in names for entry in values[name]]
        every = [value for _, _, value, _ in measured]
        typical = [value for corner, _, value, _ in measured if corner == "tt"]
        typ = f"{min(typical, key=lambda value: margin(row, value)):.4g}" if typical else ""
        bench = row["figure"].split(".")[0]
        views = [BENCH_VIEWS[bench]] if bench in BENCH_VIEWS else sorted({view for _, _, _, view in measured})
        limit = limit_text(row)
        if row.get("unit"):
            limit = limit.replace(f" {row['unit']}", "")
        if row.get("stretch"):
            limit += " (stretch)"
        lines.append(f"| {label} | {conditions} | {min(every):.4g} | {typ} | {max(every):.4g} | "
                     f"{row.get('unit', '')} | {limit} | {', '.join(views)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "ridcav.toml")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "ridcav" / "spec" / "values.csv")
    parser.add_argument("--datasheet", action="store_true", help="minimum, typical and maximum of each row")
    args = parser.parse_args()
    if not args.values.is_file():
        raise TableError(f"{args.values} is missing: run make test first")
    make = datasheet_table if args.datasheet else table
    print(make(rows_of(args.config), read_values(args.values)))


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"results table: {error}", file=sys.stderr)
        sys.exit(1)
