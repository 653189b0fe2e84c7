#!/usr/bin/env python3
"""Table of every binding row of the DAC at every corner and temperature, with its margin to the limit.

Usage: spec_table.py VALUES LIMITS RUN > doc/dac3/spec.rst, where VALUES is the spec/values.csv of a signoff run,
LIMITS the locked limits file and RUN the words that name the run in the table's note.
"""
import csv
import sys
import tomllib
from pathlib import Path


class TableError(Exception):
    pass


def read_limits(path):
    """{row: (limit, 'max' or 'min', unit)} of the binding rows of a limits file."""
    rows = {}
    for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
        if spec.get("stretch"):
            continue
        bounds = [(spec[key], key) for key in ("max", "min") if key in spec]
        if len(bounds) != 1:
            raise TableError(f"row {spec['name']} has {len(bounds)} bounds where the table takes one")
        rows[spec["name"]] = (*bounds[0], spec.get("unit", ""))
    if not rows:
        raise TableError(f"{path} holds no binding row")
    return rows


def margin(value, limit, sense):
    """Distance to the limit on the safe side; negative where the row is not met."""
    return limit - value if sense == "max" else value - limit


def read_values(path, limits):
    """(row, where, value) of every binding row in signoff's values.csv, in the order of the file."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    found = []
    with path.open(newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") not in limits:
                continue
            try:
                found.append((entry["row"], entry["where"], float(entry["value"])))
            except (TypeError, ValueError):
                raise TableError(f"{path}: unreadable value of {entry.get('row')} at {entry.get('where')}") from None
    missing = sorted(set(limits) - {row for row, _, _ in found})
    if missing:
        raise TableError(f"{path} has no value of {', '.join(missing)}")
    return found


def rst(values, limits, run):
    lines = [f".. Written by doc/dac3/spec_table.py from {run}.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Where", "     - Value", "     - Limit", "     - Margin", "     - Met"]
    for row, where, value in values:
        limit, sense, unit = limits[row]
        left = margin(value, limit, sense)
        lines += [f"   * - {row}", f"     - {where}", f"     - {value:.4g} {unit}",
                  f"     - {'at most' if sense == 'max' else 'at least'} {limit:g} {unit}",
                  f"     - {left:.4g} {unit} ({100 * left / limit:.1f} %)", f"     - {'yes' if left >= 0 else 'no'}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        limits = read_limits(argv[2])
        values = read_values(argv[1], limits)
    except TableError as error:
        print(f"spec_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(rst(values, limits, argv[3]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
