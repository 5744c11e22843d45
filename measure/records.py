"""Reading ngspice wrdata records."""

import os
import sys

import numpy as np

from measure import MeasureError


def run_folder(argv=None):
    """Return the folder a post reads: its argument, else $SIGNOFF_DIR."""
    if argv and len(argv) > 1:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give one or set SIGNOFF_DIR")
    return folder


def read_header(path):
    """Return the vector names of a wrdata record, scale first."""
    if not os.path.isfile(path):
        raise MeasureError(f"record {path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
    if not header:
        raise MeasureError(f"record {path} is empty")
    return header


def read_table(path, names, complex_values=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Return the scale and a dict of the named columns. Complex vectors come as
    two columns of one name (real, imaginary).
    """
    if not os.path.isfile(path):
        raise MeasureError(f"record {path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: unparsed line") from error
    if not header or not rows:
        raise MeasureError(f"record {path} is empty")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows do not match the header's {width} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: the record holds nan or inf")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")

    columns = {}
    for name in names:
        places = [index for index, label in enumerate(header) if label.lower() == name.lower()]
        if complex_values:
            if len(places) != 2:
                raise MeasureError(f"{path}: complex column {name} is missing")
            columns[name] = data[:, places[0]] + 1j * data[:, places[1]]
        else:
            if len(places) != 1:
                raise MeasureError(f"{path}: column {name} is missing")
            columns[name] = data[:, places[0]]
    return scale, columns


def print_figure(name, value, digits=4):
    """Print one figure the way signoff reads it."""
    if value is None or not np.isfinite(value):
        raise MeasureError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def run_post(main, bench):
    """Run a post's main and turn a measurement error into a failed exit."""
    try:
        main()
    except MeasureError as error:
        print(f"{bench} post failed: {error}", file=sys.stderr)
        sys.exit(1)
