"""Posts of the overdrive and sweep table on synthetic records."""

import os

import numpy as np
import pytest

from conftest import write_record
from measure import MeasureError
from measure.post_overdrive import BIAS_NODES, drift
from measure.records import read_table
from measure.table import main as print_table

FREQUENCY = 135e9


def bias_record(move_volts, moving):
    time = np.arange(0, 31.2e-9, 1e-12)
    columns = {}
    for name in BIAS_NODES:
        value = 0.9 + 1e-3 * np.sin(2 * np.pi * FREQUENCY * time)
        if name == moving:
            value = value + move_volts * np.clip((time - 1e-9) / 30e-9, 0, 1)
        columns[name] = value
    return time, columns


def test_drift_of_one_node():
    print("a 15 mV drift on vb_low must read 15 mV there and none elsewhere")
    time, columns = bias_record(15e-3, "v(xpa.vblow)")
    moves = drift(time, columns)
    assert moves["v(xpa.vblow)"] == pytest.approx(15e-3, abs=2e-4)
    assert abs(moves["v(xpa.vb1)"]) < 1e-5


def test_drift_sign_is_kept():
    time, columns = bias_record(-30e-3, "v(xpa.vb1)")
    moves = drift(time, columns)
    assert moves["v(xpa.vb1)"] == pytest.approx(-30e-3, abs=3e-4)


def test_short_overdrive_record_fails():
    time, columns = bias_record(0.0, "v(xpa.vb1)")
    keep = time < 20e-9
    with pytest.raises(MeasureError, match="30 ns"):
        drift(time[keep], {name: value[keep] for name, value in columns.items()})


def test_overdrive_record_round_trip(case_folder):
    time, columns = bias_record(5e-3, "v(xpa.vbhigh)")
    step = slice(None, None, 10)
    path = os.path.join(case_folder, "overdrive.txt")
    write_record(path, "time", {name: value[step] for name, value in columns.items()}, time[step])
    read_time, read_columns = read_table(path, BIAS_NODES)
    assert drift(read_time, read_columns)["v(xpa.vbhigh)"] == pytest.approx(5e-3, abs=3e-4)


def test_table_of_missing_file_fails(case_folder):
    with pytest.raises(MeasureError):
        print_table(os.path.join(case_folder, "absent.csv"))
