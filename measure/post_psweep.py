"""Post of the psweep bench: compression, efficiency, device stress and the stage ledger."""

import os
import sys

import numpy as np

from measure import MeasureError
from measure.netlist import read_run_netlist, stages
from measure.records import print_figure, read_table, run_folder, run_post
from measure.tones import (at_point, compression, dbm, farther_from_one, halves, level_at_power,
                           level_windows, mean_value, phasor, settle_check, worst)

FREQUENCY = 135e9
LEVELS = 20
HOLD = 0.5e-9
START = 0.1e-9
SOURCE_OHM = 50.0
LOAD_OHM = 100.0
SUPPLIES = {"output": "i(vout)", "driver": "i(vdrive)", "bias": "i(vbias)"}


def column_names(rows):
    """Vectors that the deck must write for these device rows."""
    names = ["v(sourcep)", "v(sourcen)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(iref)", "i(viref)"]
    names += list(SUPPLIES.values())
    for row in rows:
        for side in "pn":
            names += [row.emitter_node[side], row.collector_node[side],
                      row.emitter_strap[side], row.collector_strap[side]]
            names += row.transport[side]
    return names


def stack_rows(rows):
    """Return the output stage's lower and upper rows: the rows of the last cell with device rows."""
    found = [row for row in rows if row.name.split("_")[0] == rows[-1].name.split("_")[0]]
    if len(found) != 2:
        raise MeasureError(f"the output stage has {len(found)} device rows, not a stack of two")
    return found


def stack_nodes(stack):
    """Vectors of the stack rows' emitter and collector nodes, which the swing is read from."""
    return [node for row in stack for side in "pn" for node in (row.emitter_node[side], row.collector_node[side])]


def swing(time, vce, window):
    """Half the peak-to-peak of a Vce record over a window."""
    mask = (time >= window[0]) & (time <= window[1])
    if not mask.any():
        raise MeasureError(f"no record point lies in the window {window[0]:.4g} to {window[1]:.4g} s")
    return 0.5 * float(vce[mask].max() - vce[mask].min())


def swing_ratio(upper_swings, lower_swings):
    """Upper over lower swing of each side, and the ratio farther from 1."""
    ratios = [upper / lower for upper, lower in zip(upper_swings, lower_swings)]
    return farther_from_one(ratios)


def terminal(columns, row, side):
    """Return a row's current into its emitter and out of its collector on one side."""
    emitter = row.emitter_sign[side] * columns[row.emitter_strap[side]]
    collector = row.collector_sign[side] * columns[row.collector_strap[side]]
    return emitter, collector


def transport(columns, row, side):
    """Return a row side's transport current into its collectors, all devices together."""
    vectors = row.transport[side]
    if not vectors:
        raise MeasureError(f"row {row.name} {side} has no device to read its transport current from")
    return sum(columns[vector] for vector in vectors)


def analyse(time, columns, rows, supply_volts, windows=None):
    """Turn a staircase record into a table of per-level figures, settled or failed.

    windows gives the (start, stop) read at each level, by default the last
    ten periods of each staircase level.
    """
    if windows is None:
        windows = level_windows(START, LEVELS, HOLD, FREQUENCY)
    if time[-1] < windows[-1][1] - 1e-12:
        raise MeasureError(f"the record ends at {time[-1]:.3e} s, before the last level")

    def tone(vector, window):
        return phasor(time, vector, window[0], window[1], FREQUENCY)

    def average(vector, window):
        return mean_value(time, vector, window[0], window[1], FREQUENCY)

    def power(voltage, current, window):
        return 0.5 * np.real(tone(voltage, window) * np.conj(tone(current, window)))

    output = columns["v(outp)"] - columns["v(outn)"]
    source_current = {side: (columns[f"v(source{side})"] - columns[f"v(in{side})"]) / SOURCE_OHM for side in "pn"}
    # DC into the collectors: the terminal current out of an npn collector is
    # negative on average
    collector_dc = {}
    for row in rows:
        collector_dc[row.name] = -sum(terminal(columns, row, side)[1] for side in "pn")

    # Check that each transport current carries its row side's DC at rest,
    # so that a vector of the wrong device or sign cannot pass
    for row in rows:
        for side in "pn":
            at_rest = average(-terminal(columns, row, side)[1], windows[0])
            transported = average(transport(columns, row, side), windows[0])
            if abs(transported - at_rest) > 0.02 * abs(at_rest):
                raise MeasureError(f"row {row.name} {side}: its transport current averages {transported:.4g} A "
                                   f"at rest against {at_rest:.4g} A at its collector strap")

    table = []
    power_halves = []
    current_halves = {name: [] for name in list(collector_dc) + ["bias supply"]}
    for window in windows:
        level = {"pin_w": sum(power(columns[f"v(in{side})"], source_current[side], window) for side in "pn"),
                 "pout_w": abs(tone(output, window)) ** 2 / (2 * LOAD_OHM)}
        level["pdc_w"] = sum(-supply_volts[name] * average(columns[vector], window)
                             for name, vector in SUPPLIES.items())
        level["pdc_w"] += average(columns["v(iref)"] * columns["i(viref)"], window)
        for name, vector in SUPPLIES.items():
            level[f"i_{name}_a"] = -average(columns[vector], window)
        for row in rows:
            level[f"i_{row.name}_a"] = average(collector_dc[row.name], window)
            level[f"p_in_{row.name}_w"] = 0.0
            level[f"p_out_{row.name}_w"] = 0.0
            emitter_amplitude = 0.0
            collector_amplitude = 0.0
            for side in "pn":
                emitter, collector = terminal(columns, row, side)
                level[f"p_in_{row.name}_w"] += power(columns[row.emitter_node[side]], emitter, window)
                level[f"p_out_{row.name}_w"] += power(columns[row.collector_node[side]], collector, window)
                emitter_tone = tone(emitter, window)
                collector_tone = tone(collector, window)
                emitter_amplitude += abs(emitter_tone)
                collector_amplitude += abs(collector_tone)
                if side == "p":
                    # Keep the p side's emitter resistance and the parallel
                    # resistance of its collector's network
                    level[f"r_in_{row.name}_ohm"] = float(np.real(
                        tone(columns[row.emitter_node[side]], window) / emitter_tone))
                    admittance = collector_tone / tone(columns[row.collector_node[side]], window)
                    if np.real(admittance) <= 0:
                        raise MeasureError(f"row {row.name}: its collector network takes no power")
                    level[f"load_line_{row.name}_ohm"] = float(1 / np.real(admittance))
                vce = columns[row.collector_node[side]] - columns[row.emitter_node[side]]
                level[f"vce_{row.name}_{side}_dc"] = average(vce, window)
                level[f"vce_{row.name}_{side}_swing"] = swing(time, vce, window)

            # Keep the row's own current transfer
            level[f"current_ratio_{row.name}"] = collector_amplitude / emitter_amplitude
        table.append(level)

        first, second = halves(window)
        power_halves.append((abs(tone(output, first)) ** 2, abs(tone(output, second)) ** 2))
        for name, current in collector_dc.items():
            current_halves[name].append((average(current, first), average(current, second)))
        bias = -columns[SUPPLIES["bias"]]
        current_halves["bias supply"].append((average(bias, first), average(bias, second)))

    settle_check(power_halves, current_halves)
    return table


def ledger(table, rows, level):
    """Return the gain in dB of every device row and every network between them at one level.

    level may be fractional (index, fraction) to interpolate at the 1 dB point.
    """
    def value(key):
        if isinstance(level, tuple):
            return at_point([entry[key] for entry in table], *level)
        return table[level][key]

    def ratio_db(numerator, denominator, what):
        if numerator <= 0 or denominator <= 0:
            raise MeasureError(f"{what}: a power is not positive ({numerator:.3g} W over {denominator:.3g} W)")
        return 10 * np.log10(numerator / denominator)

    gains = {}
    previous_name, previous_power = "input", value("pin_w")
    for row in rows:
        into = value(f"p_in_{row.name}_w")
        out_of = value(f"p_out_{row.name}_w")
        gains[f"{previous_name}_to_{row.name}"] = ratio_db(into, previous_power, f"network before {row.name}")
        gains[row.name] = ratio_db(out_of, into, f"row {row.name}")
        previous_name, previous_power = row.name, out_of
    gains[f"{previous_name}_to_output"] = ratio_db(value("pout_w"), previous_power, "output network")
    return gains


def sweep_figures(time, columns, rows, table):
    """Figures of the whole sweep from its level table."""
    pin = dbm([level["pin_w"] for level in table])
    pout = dbm([level["pout_w"] for level in table])
    found = compression(pin, pout)
    index, fraction = found["index"], found["fraction"]
    saturation_level = found["last_level"]

    def at_op1db(key):
        return at_point([level[key] for level in table], index, fraction)

    figures = {
        "gain_db": found["gain_db"],
        "ip1db_dbm": found["ip1db_dbm"],
        "op1db_dbm": found["op1db_dbm"],
        "psat_dbm": found["psat_dbm"],
        "gap_db": found["gap_db"],
        "final_slope_db_per_db": found["final_slope"],
    }
    pae = [100 * (level["pout_w"] - level["pin_w"]) / level["pdc_w"] for level in table]
    figures["pae_op1db_pct"] = at_point(pae, index, fraction)
    figures["pdc_op1db_mw"] = 1e3 * at_op1db("pdc_w")

    # Output stage: the rows of the last cell with device rows, lower row first
    lower, upper = stack_rows(rows)
    figures["pout_collector_op1db_dbm"] = float(dbm(at_op1db(f"p_out_{upper.name}_w")))
    figures["pout_pad_op1db_dbm"] = found["op1db_dbm"]

    # Back-off current: the output stage at 6 dB below Psat over its value at Psat
    currents = [level[f"i_{upper.name}_a"] for level in table]
    back_index, back_fraction = level_at_power(pout, found["psat_dbm"] - 6.0, saturation_level)
    figures["backoff_current_ratio"] = at_point(currents, back_index, back_fraction) / currents[saturation_level]

    # Stack swing and DC balance at oP1dB
    imbalances = []
    for side in "pn":
        imbalances.append(abs(at_op1db(f"vce_{upper.name}_{side}_dc") - at_op1db(f"vce_{lower.name}_{side}_dc")))
    figures["swing_ratio"] = swing_ratio([at_op1db(f"vce_{upper.name}_{side}_swing") for side in "pn"],
                                         [at_op1db(f"vce_{lower.name}_{side}_swing") for side in "pn"])
    figures["vce_imbalance_v"] = worst(imbalances, "high")

    # Device stress up to the end of the Psat level
    # The peak current is the transport current, which the card's ikf bounds.
    # The collector terminal also carries the displacement current of the
    # device's own collector capacitance, so its peak is printed beside it.
    mask = time <= START + (saturation_level + 1) * HOLD
    peaks = []
    terminal_peaks = []
    vce_peaks = []
    for row in rows:
        for side in "pn":
            peak = 1e3 * transport(columns, row, side)[mask].max() / row.emitters
            terminal_peak = 1e3 * (-terminal(columns, row, side)[1])[mask].max() / row.emitters
            vce = (columns[row.collector_node[side]] - columns[row.emitter_node[side]])[mask].max()
            figures[f"peak_ma_per_emitter_{row.name}_{side}"] = peak
            figures[f"peak_terminal_ma_per_emitter_{row.name}_{side}"] = terminal_peak
            figures[f"peak_vce_{row.name}_{side}_v"] = float(vce)
            peaks.append(peak)
            terminal_peaks.append(terminal_peak)
            vce_peaks.append(vce)
    figures["peak_current_per_emitter_ma"] = worst(peaks, "high")
    figures["peak_terminal_current_per_emitter_ma"] = worst(terminal_peaks, "high")
    figures["peak_vce_v"] = worst(vce_peaks, "high")

    # Stage ledger at small signal, oP1dB and Psat
    points = {"ss": 0, "op1db": (index, fraction), "psat": saturation_level}
    ledgers = {name: ledger(table, rows, point) for name, point in points.items()}
    for name, gains in ledgers.items():
        for element, gain in gains.items():
            figures[f"ledger_{element}_{name}_db"] = gain
    for row in rows:
        for quantity, unit in (("current_ratio", ""), ("r_in", "_ohm"), ("load_line", "_ohm")):
            key = f"{quantity}_{row.name}{unit}"
            figures[f"{quantity}_{row.name}_ss{unit}"] = table[0][key]
            figures[f"{quantity}_{row.name}_op1db{unit}"] = at_op1db(key)
    drops = {row.name: ledgers["op1db"][row.name] - ledgers["ss"][row.name] for row in rows}
    first = min(drops, key=drops.get)
    print(f"first to compress: {first} ({drops[first]:+.2f} dB at oP1dB against small signal)", file=sys.stderr)
    return figures, pin, pout, pae


def write_table(path, table, rows, pin, pout, pae):
    """Write the level table that the sweep target prints."""
    currents = [f"i_{row.name}_a" for row in rows if row.name.split("_")[0] != rows[-1].name.split("_")[0]]
    currents = [f"i_{rows[-1].name}_a"] + currents[::-1]
    with open(path, "w") as handle:
        names = ["level", "pin_dbm", "pout_dbm", "gain_db", "pae_pct"]
        names += [name[:-2] + "_ma" for name in currents] + ["i_bias_ma", "pdc_mw"]
        handle.write(",".join(names) + "\n")
        for index, level in enumerate(table):
            values = [f"{index + 1}", f"{pin[index]:.2f}", f"{pout[index]:.2f}", f"{pout[index] - pin[index]:.2f}",
                      f"{pae[index]:.2f}"]
            values += [f"{1e3 * level[name]:.2f}" for name in currents]
            values += [f"{1e3 * level['i_bias_a']:.3f}", f"{1e3 * level['pdc_w']:.1f}"]
            handle.write(",".join(values) + "\n")


def supply_volts_from_environment():
    """The bench supplies: vdd for the output stage and bias, vdrv for the drivers."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdrv = float(os.environ["SIGNOFF_VDRV"])
    except (KeyError, ValueError) as error:
        raise MeasureError("SIGNOFF_VDD and SIGNOFF_VDRV must hold the corner's supplies") from error
    return {"output": vdd, "driver": vdrv, "bias": vdd}


def main(argv=None):
    folder = run_folder(argv or sys.argv)
    rows = stages(read_run_netlist(folder))
    print("device rows: " + ", ".join(f"{row.name} ({row.emitters} emitters a side)" for row in rows), file=sys.stderr)
    path = os.path.join(folder, "psweep.txt")
    print(f"reading {path}", file=sys.stderr)
    time, columns = read_table(path, column_names(rows))
    table = analyse(time, columns, rows, supply_volts_from_environment())
    figures, pin, pout, pae = sweep_figures(time, columns, rows, table)
    write_table(os.path.join(folder, "levels.csv"), table, rows, pin, pout, pae)
    for name, value in figures.items():
        print_figure(name, value)


if __name__ == "__main__":
    run_post(main, "psweep")
