"""Held bench: 1 dB point, supply currents and its deck."""

import os

import numpy as np
import pytest

from conftest import ROOT, write_record
from measure import MeasureError
from measure.cw import (ERRORS, HELD_RECORD, STAIRCASE_DECK, held_deck, held_figures, held_point, held_stops,
                        inline_includes, read_held)
from measure.netlist import Row
from measure.records import run_post

FREQUENCY = 135e9
FIRST = 0.3e-9
FOLLOWING = 0.2e-9
PERIODS = 20
VOLTS = {"output": 2.4, "driver": 1.45, "bias": 2.4}
GAIN_DB = 11.0
SATURATION_V = 4.0
SMOOTHNESS = 2.0
OUTPUT_MA = (20.0, 40.0, 60.0, 80.0, 100.0)
DRIVER_MA = (100.0, 105.0, 110.0, 115.0, 120.0)
BIAS_MA = 2.5


def output_amplitude(drive):
    """Rapp limiter of the differential output amplitude."""
    linear = 10 ** (GAIN_DB / 20) * drive
    return linear / (1 + (linear / SATURATION_V) ** (2 * SMOOTHNESS)) ** (1 / (2 * SMOOTHNESS))


def input_1db_dbm():
    """Available (and delivered) input power where the limiter is 1 dB down, by bisection."""
    low, high = 1e-3, 10.0
    for _ in range(100):
        middle = np.sqrt(low * high)
        if 20 * np.log10(output_amplitude(middle) / middle) > GAIN_DB - 1:
            low = middle
        else:
            high = middle
    # Matched 50 ohm sides: the differential input amplitude is half the open-circuit one
    return 10 * np.log10(middle ** 2 / 200) + 30


def stack_row(name, emitter, collector):
    """A stack row whose nodes carry these names a side, with the straps that the held record leaves out."""
    straps = {side: f"@r.xpa.r{emitter}{side}[i]" for side in "pn"}
    return Row(name=name, emitters=30, emitter_node={side: f"v(xpa.{emitter}{side})" for side in "pn"},
               collector_node={side: f"v(xpa.{collector}{side})" for side in "pn"}, emitter_strap=straps,
               collector_strap=straps, emitter_sign={"p": 1.0, "n": 1.0}, collector_sign={"p": 1.0, "n": 1.0},
               transport={"p": [], "n": []})


STACK = (stack_row("stack", "lowe", "lowc"), stack_row("stack_upper", "upe", "upc"))


def stack_columns(time, carrier, index, upper_over_lower):
    """Stack nodes whose upper swing is upper_over_lower[side] times the lower one, rising with the level."""
    columns = {}
    lower_swing = np.linspace(0.3, 0.7, 5)[index]
    for side, sign in (("p", 1.0), ("n", -1.0)):
        middle = 1.1 + sign * lower_swing * carrier
        columns[f"v(xpa.lowe{side})"] = np.full(time.size, 0.02)
        columns[f"v(xpa.lowc{side})"] = 0.02 + middle
        columns[f"v(xpa.upe{side})"] = 0.02 + middle
        columns[f"v(xpa.upc{side})"] = 0.02 + middle + 1.2 + sign * upper_over_lower[side] * lower_swing * carrier
    return columns


def held_record(folder, driver_scale=1.0, upper_over_lower=None):
    """Write a held record of five levels about the limiter's 1 dB point.

    upper_over_lower adds stack nodes with that swing ratio on each side.
    """
    point = input_1db_dbm()
    levels = point + np.array([-2.0, -1.25, -0.5, 0.25, 1.0])
    stops = held_stops(len(levels), FIRST, FOLLOWING)
    time = np.arange(0, stops[-1] + 1e-12, 1 / (32 * FREQUENCY))
    index = np.searchsorted(stops, time)
    index = np.minimum(index, len(levels) - 1)
    source = np.sqrt(200 * 10 ** ((levels - 30) / 10))[index]
    carrier = np.sin(2 * np.pi * FREQUENCY * time)
    output = output_amplitude(source) * carrier
    columns = {
        "v(sourcep)": source * carrier, "v(sourcen)": -source * carrier,
        "v(inp)": 0.5 * source * carrier, "v(inn)": -0.5 * source * carrier,
        "v(outp)": 0.5 * output, "v(outn)": -0.5 * output,
        "v(iref)": np.full(time.size, 0.8), "i(viref)": np.full(time.size, 1e-4),
        "i(vout)": -1e-3 * np.array(OUTPUT_MA)[index],
        "i(vdrive)": -1e-3 * driver_scale * np.array(DRIVER_MA)[index],
        "i(vbias)": np.full(time.size, -1e-3 * BIAS_MA),
    }
    if upper_over_lower is not None:
        columns.update(stack_columns(time, carrier, index, upper_over_lower))
    write_record(os.path.join(folder, HELD_RECORD), "time", columns, time)
    return point, levels


def figures_of(folder):
    table, available = read_held(folder, 5, VOLTS, FIRST, FOLLOWING, PERIODS)
    return held_figures(table, GAIN_DB), available


def test_known_compression(case_folder):
    print("the 1 dB point of a Rapp limiter must be found within 0.05 dB")
    point, levels = held_record(case_folder)
    figures, available = figures_of(case_folder)
    assert available == pytest.approx(levels, abs=0.05)
    assert figures["ip1db_dbm"] == pytest.approx(point, abs=0.05)
    assert figures["op1db_dbm"] == pytest.approx(point + GAIN_DB - 1, abs=0.05)
    assert figures["i_bias_ma"] == pytest.approx(BIAS_MA, rel=1e-6)
    assert OUTPUT_MA[1] < figures["i_output_ma"] < OUTPUT_MA[3]
    assert figures["gain_1_db"] > GAIN_DB - 1 > figures["gain_5_db"]


def test_doubled_driver_current(case_folder):
    print("twice the driver current must read twice, with less PAE")
    held_record(case_folder)
    plain, _ = figures_of(case_folder)
    held_record(case_folder, driver_scale=2.0)
    doubled, _ = figures_of(case_folder)
    assert doubled["i_driver_ma"] == pytest.approx(2 * plain["i_driver_ma"], rel=1e-6)
    assert doubled["i_output_ma"] == pytest.approx(plain["i_output_ma"], rel=1e-6)
    assert doubled["pdc_op1db_mw"] - plain["pdc_op1db_mw"] == pytest.approx(
        VOLTS["driver"] * plain["i_driver_ma"], rel=1e-6)
    assert doubled["pae_op1db_pct"] < 0.8 * plain["pae_op1db_pct"]


def test_swing_ratio_at_the_held_point(case_folder):
    print("the held swing ratio must be the side farther from 1, in either order of the sides")
    for ratios, expected in (({"p": 1.2, "n": 0.9}, 1.2), ({"p": 0.9, "n": 1.2}, 1.2), ({"p": 1.2, "n": 0.75}, 0.75),
                             ({"p": 2.0, "n": 2.0}, 2.0)):
        held_record(case_folder, upper_over_lower=ratios)
        table, _ = read_held(case_folder, 5, VOLTS, FIRST, FOLLOWING, PERIODS, stack=STACK)
        figures = held_figures(table, GAIN_DB, stack=STACK)
        print(f"  sides {ratios}: {figures['swing_ratio']:.4f}")
        assert figures["swing_ratio"] == pytest.approx(expected, rel=1e-3)
        assert figures["swing_ratio_1"] == pytest.approx(expected, rel=1e-3)


def test_missing_stack_node_fails(case_folder):
    print("a held record without the stack's nodes must fail when the swing is asked for")
    held_record(case_folder)
    with pytest.raises(MeasureError, match="lowe"):
        read_held(case_folder, 5, VOLTS, FIRST, FOLLOWING, PERIODS, stack=STACK)


def test_garbled_record_fails(case_folder):
    held_record(case_folder)
    path = os.path.join(case_folder, HELD_RECORD)
    with open(path) as handle:
        lines = handle.readlines()
    lines[100] = lines[100].replace("e", "x", 1)
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(MeasureError, match="unparsed"):
        figures_of(case_folder)


def test_missing_record_exits_non_zero(case_folder):
    print("a missing record must end the bench with exit code 1")
    with pytest.raises(SystemExit) as raised:
        run_post(lambda: figures_of(case_folder), "cw")
    assert raised.value.code == 1


def test_unbracketed_levels_fail():
    pin = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError, match="already compressed"):
        held_point(pin, pin + 9.5, 11.0)
    with pytest.raises(MeasureError, match="never compress"):
        held_point(pin, pin + 10.5, 11.0)


def test_held_deck_from_the_staircase():
    print("the held deck must keep the staircase's circuit and change only its drive, length and saves")
    with open(os.path.join(ROOT, STAIRCASE_DECK)) as handle:
        staircase = inline_includes(handle.read(), ROOT)
    deck = held_deck(staircase, [0.0, 1.0, 2.0], nodes=["v(xpa.lowcp)"])
    assert "tran 0.1p 30.1n 0 0.1p" in deck
    assert "v(iref) i(viref) i(vout) i(vdrive) i(vbias) v(xpa.lowcp)" in deck
    assert "20100p 0.447214 20110p 0.501782" in deck
    assert f"wrdata {HELD_RECORD} " in deck
    assert "xpa.xd0" not in deck.split(".control")[-1]
    circuit = [line for line in staircase.split(".control")[0].splitlines() if not line.startswith(("*", "+"))]
    kept = [line for line in circuit if not line.startswith("venvelope")]
    assert all(line in deck for line in kept)
    with pytest.raises(MeasureError, match="venvelope"):
        held_deck(staircase.replace("venvelope", "vdrive2"), [0.0])


def test_stopped_simulation_is_an_error():
    print("a stopped transient must fail the bench, and the slow_hot NaN notice must not")
    assert ERRORS.search("doAnalyses: TRAN:  Timestep too small; time = 2.1e-08, timestep = 1.25e-22")
    assert ERRORS.search("Error: no such vector v(outp)")
    assert not ERRORS.search("The temperature limiting function received NaN.")
