"""Post of the quiet_internal bench: ring-down at the outputs and every kicked node."""

import os
import sys

from measure import MeasureError
from measure.quiet import EARLY_PEAK_MIN, ring_about_rest
from measure.records import print_figure, read_header, read_table, run_folder, run_post

FIRST_KICK = 200e-12
MODES = ("differential", "common")


def node_pairs(header):
    """Return the p and n vectors of every node pair in a record, outputs first."""
    pairs = {}
    for name in header[1:]:
        lowered = name.lower()
        if lowered.startswith("v(") and lowered.endswith("p)"):
            partner = lowered[:-2] + "n)"
            if partner in [other.lower() for other in header]:
                label = lowered[2:-2].split(".")[-1]
                pairs[label] = (name, name[:-2] + "n)")
    if "out" not in pairs:
        raise MeasureError("the record lacks the outputs")
    if len(pairs) < 2:
        raise MeasureError("the record holds no kicked node besides the outputs")
    return pairs


def main(argv=None):
    folder = run_folder(argv or sys.argv)
    rings = []
    for mode in MODES:
        path = os.path.join(folder, f"quiet_internal_{mode}.txt")
        print(f"reading {path}", file=sys.stderr)
        pairs = node_pairs(read_header(path))
        time, columns = read_table(path, [name for pair in pairs.values() for name in pair])
        for label, (positive, negative) in pairs.items():
            if mode == "differential":
                value = columns[positive] - columns[negative]
            else:
                value = 0.5 * (columns[positive] + columns[negative])
            moved, late = ring_about_rest(time, value, FIRST_KICK)
            # Every kicked node must show its kick; the outputs may see little of a common-mode one
            if label != "out" and moved < EARLY_PEAK_MIN:
                raise MeasureError(f"the {mode} kick moved {label} by only {1e3 * moved:.2f} mV")
            print_figure(f"late_{label}_{mode}_mv", 1e3 * late)
            rings.append(late)
    print_figure("ring_mv", 1e3 * max(rings))


if __name__ == "__main__":
    run_post(main, "quiet_internal")
