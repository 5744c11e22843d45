"""Post of the overdrive bench: bias node drift after 30 ns of drive."""

import os
import sys

from measure import MeasureError
from measure.records import print_figure, read_table, run_folder, run_post
from measure.tones import mean_value, worst

FREQUENCY = 135e9
DRIVE_START = 1e-9
HELD = 30e-9
BIAS_NODES = ["v(xpa.vb0)", "v(xpa.vb1)", "v(xpa.vb2)", "v(xpa.vb3)", "v(xpa.vblow)", "v(xpa.vbhigh)"]


def drift(time, columns):
    """Return each bias node's move from before the drive to its end, in volts."""
    if time[-1] < DRIVE_START + HELD:
        raise MeasureError("the record ends before 30 ns of drive")
    before = (DRIVE_START - 20 / FREQUENCY, DRIVE_START)
    stop = DRIVE_START + HELD + 0.1e-9
    after = (stop - 20 / FREQUENCY, stop)
    moves = {}
    for name in BIAS_NODES:
        moves[name] = (mean_value(time, columns[name], *after, FREQUENCY)
                       - mean_value(time, columns[name], *before, FREQUENCY))
    return moves


def main(argv=None):
    folder = run_folder(argv or sys.argv)
    path = os.path.join(folder, "overdrive.txt")
    print(f"reading {path}", file=sys.stderr)
    time, columns = read_table(path, BIAS_NODES)
    moves = drift(time, columns)
    for name, move in moves.items():
        print_figure("drift_" + name[6:-1] + "_mv", 1e3 * move)
    print_figure("bias_drift_mv", 1e3 * worst([abs(move) for move in moves.values()], "high"))


if __name__ == "__main__":
    run_post(main, "overdrive")
