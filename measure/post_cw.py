"""Post of the CW bench: output power after one staircase level and after 30 ns."""

import os
import sys

from measure import MeasureError
from measure.post_psweep import HOLD as STAIRCASE_HOLD
from measure.records import print_figure, read_table, run_folder, run_post
from measure.tones import dbm, phasor

FREQUENCY = 135e9
LOAD_OHM = 100.0
START = 0.1e-9


def output_dbm(time, output, stop):
    start = stop - 10 / FREQUENCY
    return float(dbm(abs(phasor(time, output, start, stop, FREQUENCY)) ** 2 / (2 * LOAD_OHM)))


def main(argv=None):
    folder = run_folder(argv or sys.argv)
    time, columns = read_table(os.path.join(folder, "cw.txt"), ["v(outp)", "v(outn)"])
    if time[-1] < 30e-9:
        raise MeasureError("the record ends before 30 ns")
    output = columns["v(outp)"] - columns["v(outn)"]
    staircase = output_dbm(time, output, START + STAIRCASE_HOLD)
    held = output_dbm(time, output, time[-1])
    print_figure("pout_staircase_dbm", staircase)
    print_figure("pout_cw_dbm", held)
    print_figure("cw_difference_db", held - staircase)


if __name__ == "__main__":
    run_post(main, "cw")
