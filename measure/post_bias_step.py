"""Post of the bias_step bench: how each bias loop rings after a load step."""

import os
import re
import sys

import numpy as np

from measure import MeasureError
from measure.records import print_figure, read_table, run_folder, run_post
from measure.tones import worst

# A step line of the deck: its name, the bias output it loads, and its start
STEP_LINE = re.compile(r"^(istep\w*)\s+(\S+)\s+0\s+pwl\(\s*0\s+0\s+([0-9.eE+-]+)n\s", re.IGNORECASE)
FINAL_WINDOW = 0.5e-9
SETTLED_VOLTS = 20e-6


def steps_of_deck(path):
    """Return (output, start in seconds) of every load step in the simulated deck."""
    if not os.path.isfile(path):
        raise MeasureError(f"deck {path} is missing")
    steps = []
    with open(path) as handle:
        for line in handle:
            found = STEP_LINE.match(line.strip())
            if found:
                steps.append((found.group(2).lower(), float(found.group(3)) * 1e-9))
    if not steps:
        raise MeasureError(f"{path}: no load step (istep... node 0 pwl(0 0 START n ...)) found")
    steps.sort(key=lambda step: step[1])
    return steps


def ring_ratio(time, value, start, stop):
    """Return the ring ratio and the final move of one node after its step.

    The ring ratio is the largest excursion past the final value on the side
    opposite the first peak, over that peak's excursion from the final value.
    For a second-order loop it is exp(-pi zeta / sqrt(1 - zeta^2)): 0.25 is a
    damping ratio of about 0.4.
    """
    before = value[(time >= start - FINAL_WINDOW) & (time < start)]
    window = (time >= start) & (time < stop)
    tail = (time >= stop - FINAL_WINDOW) & (time < stop)
    if before.size < 10 or tail.size < 10:
        raise MeasureError(f"the record holds too few points around the step at {start * 1e9:.1f} ns")
    move = value[window] - before.mean()
    final = value[tail].mean() - before.mean()
    if np.ptp(value[tail]) > SETTLED_VOLTS:
        raise MeasureError(
            f"the step at {start * 1e9:.1f} ns has not settled: its last {FINAL_WINDOW * 1e9:.1f} ns "
            f"still move {np.ptp(value[tail]) * 1e3:.3f} mV")
    # Find the first peak's excursion from the final value, then the largest
    # excursion after it on the other side
    excursion = move - final
    peak = int(np.argmax(np.abs(excursion)))
    if abs(excursion[peak]) == 0:
        raise MeasureError(f"the node does not move after the step at {start * 1e9:.1f} ns")
    side = np.sign(excursion[peak])
    past = max(0.0, float(np.max(-side * excursion[peak:])))
    return past / abs(excursion[peak]), final


def main(argv=None):
    folder = run_folder(argv or sys.argv)
    steps = steps_of_deck(os.path.join(folder, "run.sp"))
    names = [f"v({node})" for node, _ in steps]
    path = os.path.join(folder, "bias_step.txt")
    print(f"reading {path}", file=sys.stderr)
    time, columns = read_table(path, names)
    starts = [start for _, start in steps] + [time[-1]]
    ratios = []
    for index, (node, start) in enumerate(steps):
        ratio, final = ring_ratio(time, columns[names[index]], start, starts[index + 1])
        label = node.split(".")[-1]
        print_figure(f"ring_ratio_{label}", ratio)
        print_figure(f"final_move_{label}_mv", 1e3 * final)
        ratios.append(ratio)
    print_figure("ring_ratio", worst(ratios, "high"))


if __name__ == "__main__":
    run_post(main, "bias_step")
