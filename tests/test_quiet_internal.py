"""Ring-down at kicked internal nodes."""

import os

import numpy as np
import pytest

from conftest import write_record
from measure import MeasureError
from measure.post_quiet_internal import main as post_main, node_pairs
from measure.quiet import ring_about_rest

KICK = 200e-12


def tank(rate_per_ns, offset=1.2, frequency=170e9, amplitude=0.05):
    """A node resting at offset that is kicked at 0.2 ns and then rings."""
    time = np.arange(0, 2.2e-9, 0.1e-12)
    after = np.clip(time - KICK, 0, None)
    value = offset + np.where(time >= KICK, amplitude * np.exp(rate_per_ns * after / 1e-9)
                              * np.sin(2 * np.pi * frequency * after), 0.0)
    return time, value


def test_decaying_node_is_quiet():
    print("a node that rings down at 5 per ns from a 1.2 V rest must read quiet")
    time, value = tank(-5.0)
    moved, late = ring_about_rest(time, value, KICK)
    assert moved > 0.03
    assert late < 1e-3


def test_growing_node_is_loud():
    print("a node whose ring grows must read far over 1 mV")
    time, value = tank(+1.0)
    assert ring_about_rest(time, value, KICK)[1] > 0.05


def test_rest_level_is_not_a_ring():
    time, value = tank(-5.0, offset=2.4)
    assert ring_about_rest(time, value, KICK)[1] < 1e-3


def test_pairs_from_the_header():
    header = ["time", "v(outp)", "v(outn)", "v(xpa.e1p)", "v(xpa.e1n)", "v(xpa.midp)"]
    pairs = node_pairs(header)
    assert set(pairs) == {"out", "e1"}
    with pytest.raises(MeasureError):
        node_pairs(["time", "v(xpa.e1p)", "v(xpa.e1n)"])


def test_unkicked_node_fails(case_folder):
    print("a node that the kick never reached proves nothing and must fail")
    time, moving = tank(-5.0)
    still = np.full_like(time, 0.9)
    step = slice(None, None, 4)
    for mode in ("differential", "common"):
        columns = {"v(outp)": moving[step] - 1.2, "v(outn)": 1.2 - moving[step],
                   "v(xpa.e1p)": moving[step], "v(xpa.e1n)": 2.4 - moving[step],
                   "v(xpa.c1p)": still[step], "v(xpa.c1n)": still[step]}
        write_record(os.path.join(case_folder, f"quiet_internal_{mode}.txt"), "time", columns, time[step])
    with pytest.raises(MeasureError, match="c1"):
        post_main(["post", case_folder])
