"""Held (CW) bench: the 1 dB point of the amplifier held at each level."""

import argparse
import os
import re
import resource
import subprocess
import sys

import numpy as np

from measure import MeasureError
from measure.netlist import read_run_netlist, stages
from measure.post_psweep import (FREQUENCY, HOLD, LEVELS, START, analyse, column_names, stack_nodes, stack_rows,
                                 supply_volts_from_environment, sweep_figures, swing, swing_ratio)
from measure.records import print_figure, read_table, run_folder, run_post
from measure.tones import at_point, compression, crossing, dbm, level_windows, phasor

STAIRCASE_DECK = "benches/psweep.sp"
SOURCE_OHM = 50.0
FIRST_HOLD = 20e-9
NEXT_HOLD = 5e-9
EDGE = 10e-12
# About 1 ns, an even count so that the settling test's halves are whole periods
WINDOW_PERIODS = 134
HELD_RECORD = "held.txt"

# Held levels in dB of available power about the staircase's input 1 dB point
OFFSETS_DB = (-1.0, -0.25, 0.5, 1.25, 2.0)

ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|(?i:timestep too small)|simulation\(s\) aborted|"
                    r"interrupted due to error|no such command|Undefined parameter|Unable to open input file|"
                    r"is not a valid .* line")


def statements(text):
    """Split a deck into statements, each a first line with its continuation lines."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1].append(line)
        else:
            found.append([line])
    return found


def inline_includes(text, root):
    """Put the project files that a deck includes into its text, so that the post can read the netlist."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            path = os.path.join(root, match[1])
            if not os.path.isfile(path):
                raise MeasureError(f"{STAIRCASE_DECK} includes {match[1]}, which is missing")
            with open(path) as handle:
                lines += handle.read().splitlines()
        else:
            lines.append(line)
    return "\n".join(lines)


def with_setup(text, title, header, netlist):
    """Replace a deck's title with the corner's models and the simulated cells."""
    body = text.splitlines()[1:]
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"'] + body) + "\n"


def record_name(text):
    """Return the file that the deck's wrdata writes."""
    match = re.search(r"(?m)^\s*wrdata\s+(\S+)", text)
    if not match:
        raise MeasureError(f"{STAIRCASE_DECK} writes no wrdata record")
    return match[1]


def held_stops(count, first=FIRST_HOLD, following=NEXT_HOLD, start=START):
    """Return the end of each held level: the first held for first, each next for following."""
    return [start + first + index * following for index in range(count)]


def held_windows(count, first=FIRST_HOLD, following=NEXT_HOLD, periods=WINDOW_PERIODS):
    """Return the last whole periods of each held level."""
    return [(stop - periods / FREQUENCY, stop) for stop in held_stops(count, first, following)]


def amplitude(available_dbm):
    """Open-circuit amplitude of each source side for an available power."""
    return float(np.sqrt(4 * SOURCE_OHM * 10 ** ((available_dbm - 30) / 10)))


def envelope(available_dbm, first=FIRST_HOLD, following=NEXT_HOLD):
    """Return the envelope PWL points of the held levels."""
    stops = held_stops(len(available_dbm), first, following)
    points = [(0.0, 0.0), (START, amplitude(available_dbm[0]))]
    for index, level in enumerate(available_dbm[1:], start=1):
        points.append((stops[index - 1], amplitude(available_dbm[index - 1])))
        points.append((stops[index - 1] + EDGE, amplitude(level)))
    points.append((stops[-1], amplitude(available_dbm[-1])))
    return points


def held_deck(text, available_dbm, first=FIRST_HOLD, following=NEXT_HOLD, nodes=()):
    """Turn the staircase deck into a held one: new envelope, tran stop, saves and record.

    nodes are saved beside the ports and supplies (the stack's, for its swing).
    """
    stop = held_stops(len(available_dbm), first, following)[-1]
    vectors = " ".join(column_names([]) + list(nodes))
    pairs = [f"{time * 1e12:.6g}p {value:.6g}" for time, value in envelope(available_dbm, first, following)]
    found = {"envelope": 0, "tran": 0, "save": 0, "wrdata": 0}
    lines = []
    for statement in statements(text):
        head = statement[0].split()[0].lower() if statement[0].split() else ""
        if head == "venvelope":
            # Drop the staircase's comment above its envelope
            while lines and lines[-1].startswith("*"):
                lines.pop()
            lines.append(f"* {len(available_dbm)} held levels of available power from {available_dbm[0]:.2f} dBm, "
                         f"the first held {first * 1e9:g} ns, each next {following * 1e9:g} ns")
            lines.append("venvelope envelope 0 pwl(")
            lines += ["+ " + " ".join(pairs[index:index + 4]) for index in range(0, len(pairs), 4)]
            lines.append("+ )")
            found["envelope"] += 1
        elif head in ("tran", ".tran"):
            words = statement[0].split()
            words[2] = f"{stop * 1e9:.6g}n"
            lines.append(" ".join(words))
            found["tran"] += 1
        elif head == "save":
            while lines and lines[-1].startswith("*"):
                lines.pop()
            lines.append("* Save the ports, supplies and stack nodes" if nodes else "* Save the ports and supplies")
            lines.append(f"save {vectors}")
            found["save"] += 1
        elif head == "wrdata":
            lines.append(f"wrdata {HELD_RECORD} {vectors}")
            found["wrdata"] += 1
        else:
            lines += statement
    if any(count != 1 for count in found.values()):
        raise MeasureError(f"{STAIRCASE_DECK} must hold exactly one venvelope, tran, save and wrdata: {found}")
    return "\n".join(lines) + "\n"


def simulate(folder, deck, netlist):
    """Run one deck in its own folder and fail on any ngspice error."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    link = os.path.join(folder, "cells.spice")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(os.path.abspath(netlist), link)
    log = os.path.join(folder, "run.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{os.path.basename(folder)}: ngspice took {seconds:.0f} s of CPU", file=sys.stderr, flush=True)
    with open(log, errors="replace") as handle:
        text = handle.read()
    problem = ERRORS.search(text)
    if done.returncode != 0 or problem:
        reason = problem[0].strip() if problem else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed in {folder}: {reason}; see {log}")


def available_dbm(time, columns, windows):
    """Return the available power of the source at each level."""
    drive = columns["v(sourcep)"] - columns["v(sourcen)"]
    return dbm([abs(phasor(time, drive, start, stop, FREQUENCY)) ** 2 / (16 * SOURCE_OHM)
                for start, stop in windows])


def held_point(pin_dbm, pout_dbm, small_signal_db):
    """Find the 1 dB point of held levels against the small-signal gain.

    Return the fractional level (index, fraction) and the input and output
    1 dB points. The levels must rise and bracket the point.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.size < 2:
        raise MeasureError("the held run needs at least two matching input and output levels")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError("held input levels do not rise")
    target = small_signal_db - 1.0
    gain = pout - pin
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasureError(f"the held levels never compress by 1 dB (at most {small_signal_db - gain.min():.2f} dB)")
    index = int(below[0])
    if index == 0:
        raise MeasureError(f"the first held level is already compressed by {small_signal_db - gain[0]:.2f} dB")
    input_point = crossing(pin, gain - target, index)
    fraction = (input_point - pin[index - 1]) / (pin[index] - pin[index - 1])
    return {"index": index, "fraction": float(fraction), "ip1db_dbm": float(input_point),
            "op1db_dbm": float(input_point + target)}


def level_lists(table):
    """Return input power, output power and PAE of each level of a table."""
    pin = dbm([level["pin_w"] for level in table])
    pout = dbm([level["pout_w"] for level in table])
    pae = [100 * (level["pout_w"] - level["pin_w"]) / level["pdc_w"] for level in table]
    return pin, pout, pae


def held_figures(table, small_signal_db, full=False, stack=None):
    """Figures of the held run at its 1 dB point, and of each level.

    stack, the lower and upper rows, adds the swing ratio at the 1 dB point.
    """
    pin, pout, pae = level_lists(table)
    if full:
        found = compression(pin, pout)
        figures = {"gain_db": found["gain_db"], "psat_dbm": found["psat_dbm"], "gap_db": found["gap_db"]}
    else:
        found = held_point(pin, pout, small_signal_db)
        figures = {}
    index, fraction = found["index"], found["fraction"]
    figures["ip1db_dbm"] = found["ip1db_dbm"]
    figures["op1db_dbm"] = found["op1db_dbm"]
    figures["pae_op1db_pct"] = at_point(pae, index, fraction)
    figures["pdc_op1db_mw"] = 1e3 * at_point([level["pdc_w"] for level in table], index, fraction)
    for supply in ("output", "driver", "bias"):
        figures[f"i_{supply}_ma"] = 1e3 * at_point([level[f"i_{supply}_a"] for level in table], index, fraction)
    if stack is not None:
        swings = {row.name: [at_point([level[f"vce_{row.name}_{side}_swing"] for level in table], index, fraction)
                             for side in "pn"] for row in stack}
        lower, upper = stack
        figures["swing_ratio"] = swing_ratio(swings[upper.name], swings[lower.name])
        for number, level in enumerate(table, start=1):
            figures[f"swing_ratio_{number}"] = swing_ratio(
                [level[f"vce_{upper.name}_{side}_swing"] for side in "pn"],
                [level[f"vce_{lower.name}_{side}_swing"] for side in "pn"])
    for number, level in enumerate(table, start=1):
        figures[f"gain_{number}_db"] = pout[number - 1] - pin[number - 1]
        figures[f"pae_{number}_pct"] = pae[number - 1]
    return figures


def write_levels(path, table, available):
    """Write the held level table that the sweep target prints."""
    pin, pout, pae = level_lists(table)
    with open(path, "w") as handle:
        handle.write("level,pavail_dbm,pin_dbm,pout_dbm,gain_db,pae_pct,i_output_ma,i_driver_ma,i_bias_ma,pdc_mw\n")
        for index, level in enumerate(table):
            values = [f"{index + 1}", f"{available[index]:.2f}", f"{pin[index]:.2f}", f"{pout[index]:.2f}",
                      f"{pout[index] - pin[index]:.2f}", f"{pae[index]:.2f}"]
            values += [f"{1e3 * level[f'i_{supply}_a']:.2f}" for supply in ("output", "driver")]
            values += [f"{1e3 * level['i_bias_a']:.3f}", f"{1e3 * level['pdc_w']:.1f}"]
            handle.write(",".join(values) + "\n")


def read_held(folder, levels, volts, first=FIRST_HOLD, following=NEXT_HOLD, periods=WINDOW_PERIODS, stack=None):
    """Read a held record into its level table and the available power of each level.

    stack, the lower and upper rows, adds each level's Vce swing of each side.
    """
    nodes = [] if stack is None else stack_nodes(stack)
    time, columns = read_table(os.path.join(folder, HELD_RECORD), column_names([]) + nodes)
    windows = held_windows(levels, first, following, periods)
    table = analyse(time, columns, [], volts, windows)
    for row in stack or []:
        for side in "pn":
            vce = columns[row.collector_node[side]] - columns[row.emitter_node[side]]
            for level, window in zip(table, windows):
                level[f"vce_{row.name}_{side}_swing"] = swing(time, vce, window)
    return table, available_dbm(time, columns, windows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true", help="hold every staircase level")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    folder = run_folder()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and the cells") from error
    volts = supply_volts_from_environment()
    with open(STAIRCASE_DECK) as handle:
        staircase = inline_includes(handle.read(), os.getcwd())

    # Run the staircase
    print("running the staircase", file=sys.stderr, flush=True)
    staircase_folder = os.path.join(folder, "staircase")
    simulate(staircase_folder, with_setup(staircase, "JELPA staircase for the held bench", header, netlist), netlist)
    rows = stages(read_run_netlist(staircase_folder))
    time, columns = read_table(os.path.join(staircase_folder, record_name(staircase)), column_names(rows))
    table = analyse(time, columns, rows, volts)
    stair, pin, pout, _ = sweep_figures(time, columns, rows, table)
    found = compression(pin, pout)
    stair_available = available_dbm(time, columns, level_windows(START, LEVELS, HOLD, FREQUENCY))
    point_available = at_point(stair_available, found["index"], found["fraction"])
    print(f"staircase: input 1 dB point at {point_available:.2f} dBm available, "
          f"small-signal gain {stair['gain_db']:.2f} dB", file=sys.stderr, flush=True)

    # Hold the levels about it
    if options.full:
        levels = [float(level) for level in stair_available]
    else:
        levels = [point_available + offset for offset in OFFSETS_DB]
    print("holding " + ", ".join(f"{level:.2f}" for level in levels) + " dBm available", file=sys.stderr, flush=True)
    held_folder = os.path.join(folder, "held")
    stack = stack_rows(rows)
    deck = held_deck(staircase, levels, nodes=stack_nodes(stack))
    simulate(held_folder, with_setup(deck, "JELPA held levels", header, netlist), netlist)
    held, available = read_held(held_folder, len(levels), volts, stack=stack)
    figures = held_figures(held, stair["gain_db"], options.full, stack)
    write_levels(os.path.join(held_folder, "levels.csv"), held, available)

    for number, level in enumerate(available, start=1):
        figures[f"pavail_{number}_dbm"] = level
    figures["staircase_gain_db"] = stair["gain_db"]
    figures["staircase_op1db_dbm"] = stair["op1db_dbm"]
    figures["staircase_pae_op1db_pct"] = stair["pae_op1db_pct"]
    figures["staircase_pdc_op1db_mw"] = stair["pdc_op1db_mw"]
    figures["staircase_swing_ratio"] = stair["swing_ratio"]
    figures["op1db_shift_db"] = figures["op1db_dbm"] - stair["op1db_dbm"]
    for name, value in figures.items():
        print_figure(name, value)


if __name__ == "__main__":
    run_post(main, "cw")
