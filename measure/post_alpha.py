"""Post of the alpha bench: derived and simulated stack current gain."""

import os
import re
import sys

import numpy as np

from measure import MeasureError
from measure.alpha import derived, simulated
from measure.netlist import read_run_netlist, stages
from measure.records import print_figure, read_table, run_folder, run_post
from measure.tones import at_point, compression, dbm, level_windows, phasor

FREQUENCY = 135e9
LEVELS = 10
HOLD = 0.3e-9
START = 0.1e-9
SOURCE_OHM = 50.0
LOAD_OHM = 100.0
OPERATING_POINT = ("upper_cpi_ff", "upper_cmu_ff", "upper_rb_ohm", "upper_cb_ff")


def read_operating_point(log_path):
    """Read the upper device's small-signal values that the deck echoed."""
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path} is missing")
    values = {}
    with open(log_path) as handle:
        for line in handle:
            match = re.match(r"\s*(upper_\w+)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError as error:
                    raise MeasureError(f"unparsed value in {line.strip()}") from error
    missing = [name for name in OPERATING_POINT if name not in values]
    if missing:
        raise MeasureError(f"the run log lacks {', '.join(missing)}")
    return values


def upper_row(folder):
    """The upper row of the output stack, read from the run's netlist."""
    rows = stages(read_run_netlist(folder))
    return rows[-1]


def side_alpha(time, columns, upper, side, window):
    def tone(vector):
        return phasor(time, vector, window[0], window[1], FREQUENCY)

    # terminal currents into the upper emitter and out of its collector
    emitter = tone(upper.emitter_sign[side] * columns[upper.emitter_strap[side]])
    load = tone(upper.collector_sign[side] * columns[upper.collector_strap[side]])
    mid = tone(columns[upper.emitter_node[side]])
    collector = tone(columns[upper.collector_node[side]])
    alpha = simulated(emitter, mid, load, collector)
    in_phase = np.real(emitter * np.conj(mid)) / abs(mid)
    return alpha, abs(mid) / in_phase


def main(argv=None):
    folder = run_folder(argv or sys.argv)
    path = os.path.join(folder, "alpha.txt")
    print(f"reading {path}", file=sys.stderr)
    upper = upper_row(folder)
    names = ["v(sourcep)", "v(sourcen)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
    for side in "pn":
        names += [upper.emitter_node[side], upper.collector_node[side],
                  upper.emitter_strap[side], upper.collector_strap[side]]
    time, columns = read_table(path, names)
    point = read_operating_point(os.path.join(folder, "run.log"))
    if time[-1] < START + LEVELS * HOLD - 1e-12:
        raise MeasureError("the record ends before the last level")
    windows = level_windows(START, LEVELS, HOLD, FREQUENCY)

    pin = []
    pout = []
    alphas = []
    loads = []
    for window in windows:
        power_in = 0.0
        for side in "pn":
            voltage = phasor(time, columns[f"v(in{side})"], window[0], window[1], FREQUENCY)
            current = phasor(time, (columns[f"v(source{side})"] - columns[f"v(in{side})"]) / SOURCE_OHM,
                             window[0], window[1], FREQUENCY)
            power_in += 0.5 * np.real(voltage * np.conj(current))
        output = phasor(time, columns["v(outp)"] - columns["v(outn)"], window[0], window[1], FREQUENCY)
        pin.append(power_in)
        pout.append(abs(output) ** 2 / (2 * LOAD_OHM))
        per_side = [side_alpha(time, columns, upper, side, window) for side in "pn"]
        alphas.append(np.mean([value[0] for value in per_side]))
        loads.append(np.mean([value[1] for value in per_side]))

    found = compression(dbm(pin), dbm(pout), require_reach=False, require_saturation=False)
    index, fraction = found["index"], found["fraction"]
    at_op1db = at_point(alphas, index, fraction)

    small_signal_load = loads[0]
    alpha_derived = derived(point["upper_cb_ff"] * 1e-15, point["upper_cmu_ff"] * 1e-15,
                            point["upper_cpi_ff"] * 1e-15, point["upper_rb_ohm"], FREQUENCY,
                            small_signal_load)
    print_figure("alpha_derived", alpha_derived)
    print_figure("alpha_simulated", alphas[0])
    print_figure("alpha_simulated_op1db", at_op1db)
    print_figure("mid_node_load_ohm", small_signal_load)
    print_figure("op1db_dbm", found["op1db_dbm"])


if __name__ == "__main__":
    run_post(main, "alpha")
