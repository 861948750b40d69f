"""Reader of the sign-off value table (spec/values.csv of a signoff run)."""

import csv
import math
import re
from collections import defaultdict
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"\s*\bsample \d+$")


class ValuesError(Exception):
    pass


def corner_of(where):
    """Corner name and condition of a 'where' cell: 'slow temp=85, 3sigma of 30 samples' -> ('slow', 'temp=85').
    Samples of one corner ('fast sample 3') are values of that corner."""
    head = SAMPLE.sub("", where.split(",")[0].strip())
    if not head:
        raise ValuesError(f"empty corner in '{where}'")
    corner, _, condition = head.partition(" ")
    return corner, condition.strip()


def read(path):
    """Values of each row by (corner, condition), in the order the table gives them.

    Lines starting with '#' are notes of the copy and are skipped. A missing file, a missing
    column, an empty row name or a value that is not a finite number stops the read."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path}: no value table; run signoff run first, or give VALUES=")

    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise ValuesError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")

    table = defaultdict(lambda: defaultdict(list))
    units = {}
    for number, record in enumerate(reader, start=2):
        if None in record or any(record[name] is None for name in COLUMNS):
            raise ValuesError(f"{path}:{number}: wrong number of fields")
        name = record["row"].strip()
        if not name:
            raise ValuesError(f"{path}:{number}: no row name")
        try:
            value = float(record["value"])
        except ValueError:
            raise ValuesError(f"{path}:{number}: value '{record['value']}' is not a number") from None
        if not math.isfinite(value):
            raise ValuesError(f"{path}:{number}: value {value} of {name} is not finite")
        table[name][corner_of(record["where"])].append(value)
        units[name] = record["unit"].strip()

    if not table:
        raise ValuesError(f"{path}: no rows")
    return table, units


def single(table, row, corner, condition=""):
    """The one value of a row at a corner; more or fewer stops."""
    values = table.get(row, {}).get((corner, condition))
    if not values:
        raise ValuesError(f"no value of {row} at {corner} {condition}".strip())
    if len(values) != 1:
        raise ValuesError(f"{row} at {corner} has {len(values)} values, expected one")
    return values[0]


def spread(table, row, corner, condition=""):
    """Mean and sigma from the two ends (mean minus and plus 3 sigma) of a sampled row."""
    values = table.get(row, {}).get((corner, condition))
    if not values or len(values) != 2:
        raise ValuesError(f"{row} at {corner}: expected the two ends of mean and 3 sigma, got {values}")
    low, high = sorted(values)
    return (low + high) / 2, (high - low) / 6
