"""Post of the bias_step bench on synthetic load-step records."""

import os

import numpy as np
import pytest

from conftest import write_record
from measure import MeasureError
from measure.post_bias_step import main as bias_step_main
from measure.post_bias_step import ring_ratio, steps_of_deck

START = 1e-9
STOP = 21e-9


def second_order(time, damping, natural_hertz, form):
    """Return a second-order response from START: a step of 1 mV or a dip back to zero."""
    omega = 2 * np.pi * natural_hertz
    damped = omega * np.sqrt(1 - damping ** 2)
    after = np.clip(time - START, 0, None)
    decay = np.exp(-damping * omega * after)
    if form == "step":
        response = 1 - decay * (np.cos(damped * after) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * after))
    else:
        response = -decay * np.sin(damped * after)
    return 0.8 + 1e-3 * np.where(time >= START, response, 0)


def expected_ratio(damping):
    return np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))


@pytest.mark.parametrize("damping", [0.3, 0.4, 0.6])
def test_step_ring_ratio_follows_damping(damping):
    print("a second-order step must read exp(-pi zeta / sqrt(1 - zeta^2))")
    time = np.arange(0, STOP, 2e-12)
    ratio, final = ring_ratio(time, second_order(time, damping, 500e6, "step"), START, STOP)
    assert ratio == pytest.approx(expected_ratio(damping), rel=0.02)
    assert final == pytest.approx(1e-3, rel=1e-3)


def test_dip_ring_ratio_follows_damping():
    print("a dip that returns to zero rings down by the same ratio per half period")
    time = np.arange(0, STOP, 2e-12)
    ratio, final = ring_ratio(time, second_order(time, 0.4, 500e6, "dip"), START, STOP)
    assert ratio == pytest.approx(expected_ratio(0.4), rel=0.02)
    assert abs(final) < 1e-7


def test_overdamped_step_reads_zero():
    time = np.arange(0, STOP, 2e-12)
    value = 0.8 + 1e-3 * np.clip(1 - np.exp(-(time - START) / 1e-9), 0, None)
    ratio, _ = ring_ratio(time, value, START, STOP)
    assert ratio == pytest.approx(0.0, abs=1e-6)


def test_unsettled_step_fails():
    print("a loop still ringing at the end of its window must fail, not pass")
    time = np.arange(0, STOP, 2e-12)
    with pytest.raises(MeasureError, match="not settled"):
        ring_ratio(time, second_order(time, 0.02, 500e6, "step"), START, STOP)


def test_deck_without_steps_fails(case_folder):
    path = os.path.join(case_folder, "run.sp")
    with open(path, "w") as handle:
        handle.write("* a deck with no load step\nr1 a 0 1k\n.end\n")
    with pytest.raises(MeasureError, match="no load step"):
        steps_of_deck(path)


def test_bias_step_round_trip(case_folder, capsys):
    print("the post must find each step in the deck and read its node's ring ratio")
    with open(os.path.join(case_folder, "run.sp"), "w") as handle:
        handle.write("* bias steps\n"
                     "istep0 xpa.vb0 0 pwl(0 0 1n 0 1.01n 10u)\n"
                     "istephigh xpa.vbhigh 0 pwl(0 0 21n 0 21.01n 10u)\n.end\n")
    time = np.arange(0, 41e-9, 20e-12)
    first = second_order(time, 0.4, 500e6, "dip")
    second = 0.8 + (second_order(time - 20e-9, 0.6, 300e6, "step") - 0.8)
    write_record(os.path.join(case_folder, "bias_step.txt"), "time",
                 {"v(xpa.vb0)": first, "v(xpa.vbhigh)": second}, time)
    bias_step_main(["post", case_folder])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["ring_ratio_vb0"]) == pytest.approx(expected_ratio(0.4), rel=0.03)
    assert float(printed["ring_ratio_vbhigh"]) == pytest.approx(expected_ratio(0.6), rel=0.03)
    assert float(printed["ring_ratio"]) == pytest.approx(expected_ratio(0.4), rel=0.03)
