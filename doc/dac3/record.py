#!/usr/bin/env python3
"""Holds a signoff run's figures to the recorded ones, or records them.

Usage: record.py check VALUES RECORD, or record.py write VALUES RECORD RUN. VALUES is the spec/values.csv of a
signoff run and RECORD the committed runs/dac3_sky130.values.csv. signoff records figures only for digital blocks,
so this stands in for its record check on the DAC (signoff/pending, record:dac3_sky130).
"""
import csv
import io
import sys
from pathlib import Path

PERCENT = 2.0  # as signoff's record_percent


class RecordError(Exception):
    pass


def read(path):
    """{(row, where): value} of a values.csv; comment lines start with #."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    found = {}
    for entry in csv.DictReader(io.StringIO("\n".join(lines))):
        try:
            found[(entry["row"], entry["where"])] = float(entry["value"])
        except (KeyError, TypeError, ValueError):
            raise RecordError(f"{path}: unreadable entry {entry}") from None
    if not found:
        raise RecordError(f"{path} holds no figure")
    return found


def compare(values, record, percent=PERCENT):
    """Every recorded figure that the run lacks or moved by more than percent, as lines."""
    misses = []
    for key, recorded in record.items():
        if key not in values:
            misses.append(f"{key[0]} at {key[1]}: recorded {recorded:.6g}, not in the run")
        elif abs(values[key] - recorded) > percent / 100 * abs(recorded):
            misses.append(f"{key[0]} at {key[1]}: {values[key]:.6g} against the recorded {recorded:.6g}")
    return misses


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "check":
            misses = compare(read(argv[2]), read(argv[3]))
            for miss in misses:
                print(f"record: {miss}", file=sys.stderr)
            print(f"record: {len(misses)} figures off the record by more than {PERCENT:g} %")
            return 1 if misses else 0
        if len(argv) == 5 and argv[1] == "write":
            read(argv[2])
            text = Path(argv[2]).read_text()
            Path(argv[3]).write_text(f"# Written by doc/dac3/record.py from {argv[4]}\n" + text)
            return 0
    except RecordError as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    print(__doc__.strip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
