#!/usr/bin/env python3
"""Table of the crossing runs (make crossings) for the design notes, misses included."""

import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CROSSINGS = ["ss_hot_lowv", "ff_hot_lowv", "ff_cold_highv", "ss_cold_lowrc", "ff_hot_highrc"]
BEGIN = ".. crossings table, written by make crossings (scripts/crossings_table.py)"
END = ".. end of crossings table"


def limits():
    """{row: (min, max, unit)} from the crossings configuration and the files it includes."""
    rows = {}
    pending = [ROOT / "benches" / "crossings.toml"]
    while pending:
        config = tomllib.loads(pending.pop().read_text())
        include = config.get("include", [])
        pending += [ROOT / path for path in ([include] if isinstance(include, str) else include)]
        for spec in config.get("spec", []):
            rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""))
    return rows


def read_values(folders):
    """{row: {crossing: [values]}}; runs with their own temp or vdd are not at the crossing."""
    values = defaultdict(lambda: defaultdict(list))
    for folder in folders:
        table = folder / "spec" / "values.csv"
        if not table.exists():
            raise SystemExit(f"crossings: {table} is missing")
        with table.open() as handle:
            for record in csv.DictReader(handle):
                where = record["where"].split()
                if where[0] not in CROSSINGS or re.search(r"\b(temp|vdd)=", record["where"]):
                    continue
                values[record["row"]][where[0]].append(float(record["value"]))
    return values


def worst(found, low, high):
    """The value that comes closest to failing, or fails by most."""
    if high is not None and low is None:
        return max(found)
    if low is not None and high is None:
        return min(found)
    return max(found, key=lambda value: max(low - value, value - high))


def meets(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def table(values, bounds):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {name}" for name in CROSSINGS]
    misses = []
    for row in sorted(values):
        low, high, unit = bounds.get(row, (None, None, ""))
        limit = " to ".join(part for part in (
            f">= {low:g}" if low is not None else "", f"<= {high:g}" if high is not None else "") if part)
        lines += [f"   * - {row}", f"     - {limit} {unit}".rstrip()]
        for name in CROSSINGS:
            found = values[row].get(name)
            if not found:
                lines.append("     - not run")
                continue
            value = worst(found, low, high)
            mark = "" if meets(value, low, high) else " (missed)"
            if mark:
                misses.append(f"{row} at {name}: {value:.4g}")
            lines.append(f"     - {value:.4g}{mark}")
    return lines, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--notes", type=Path, default=ROOT / "doc" / "design_notes.rst")
    parser.add_argument("--run", required=True, help="what made the values, for the notes")
    parser.add_argument("folders", nargs="+", type=Path)
    args = parser.parse_args()

    lines, misses = table(read_values(args.folders), limits())
    block = [BEGIN, "", f"Values from {args.run}. Each cell is the worst value of the row at that"
             " crossing, without mismatch.", ""] + lines + [""]
    block += [f"Missed at a crossing: {', '.join(misses)}." if misses else "No row is missed at a crossing.", "", END]
    notes = args.notes.read_text()
    if BEGIN in notes:
        notes = notes[:notes.index(BEGIN)] + "\n".join(block) + notes[notes.index(END) + len(END):]
    else:
        notes = notes.rstrip() + "\n\n" + "\n".join(block) + "\n"
    args.notes.write_text(notes)
    print("\n".join(block))
    return 0


if __name__ == "__main__":
    sys.exit(main())
