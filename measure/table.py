"""Print a psweep level table."""

import csv
import sys

from measure import MeasureError

UNITS = {"_dbm": " dBm", "_db": " dB", "_pct": " %", "_ma": " mA", "_mw": " mW"}


def read_levels(path):
    """Read the level table that the psweep post writes."""
    try:
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} holds no levels")
    for number, row in enumerate(rows, start=2):
        if None in row or any(value is None or value == "" for value in row.values()):
            raise MeasureError(f"{path}:{number}: the row does not match the header")
    return rows


def title(column):
    """Turn a column name such as i_stack_upper_ma into a heading."""
    for ending, unit in UNITS.items():
        if column.endswith(ending):
            return column[: -len(ending)].replace("_", " ") + unit
    return column.replace("_", " ")


def main(path):
    rows = read_levels(path)
    columns = list(rows[0])
    widths = [max(len(title(column)), 7) for column in columns]
    print("  ".join(title(column).rjust(width) for column, width in zip(columns, widths)))
    for row in rows:
        print("  ".join(row[column].rjust(width) for column, width in zip(columns, widths)))


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (MeasureError, IndexError, KeyError) as error:
        print(f"table failed: {error}", file=sys.stderr)
        sys.exit(1)
