"""psweep post: sizes from the netlist, saturation and the stage ledger."""

import os

import numpy as np
import pytest

from measure import MeasureError
from measure.netlist import parse, stages
from measure.post_psweep import HOLD, LEVELS, START, analyse, column_names, ledger, sweep_figures
from measure.records import read_table
from conftest import write_record
from measure.tones import compression

FREQUENCY = 135e9

CELLS = """
.subckt driver inp inn outp outn vb gnd gplatep gplaten devices=2 nx=5
xqp cp basep ep gnd npn13G2 nx={nx} m={devices}
xqn cn basen en gnd npn13G2 nx={nx} m={devices}
remitterp inp ep 10m
remittern inn en 10m
rcollectorp cp outp 10m
rcollectorn cn outn 10m
.ends driver
.subckt stack ep en cp cn ump umn ucp ucn vb_low vb_high gnd
xlowp cp bl ep gnd npn13G2 nx=10 m=3
xlown cn bl en gnd npn13G2 nx=10 m=3
xupp ucp bup ump gnd npn13G2 nx=10 m=3
xupn ucn bun umn gnd npn13G2 nx=10 m=3
.ends stack
"""

TOP = """
.subckt pa inp inn outp outn vcc_out vcc_drv vcc_bias iref gnd
xd0 e0p e0n c0p c0n vb0 gnd g1 g2 driver devices=2 nx={nx}
+ cdec=140f
xstack lowep lowen lowcp lowcn upep upen upcp upcn vbl vbh gnd stack
rstackemitterp c0p lowep 10m
rstackemittern c0n lowen 10m
rstackcollectorp lowcp midp 10m
rstackcollectorn lowcn midn 10m
rstackupperemitterp midp upep 10m
rstackupperemittern midn upen 10m
rstackuppercollectorp upcp outp 10m
rstackuppercollectorn upcn outn 10m
.ends pa
"""


def netlist_rows(nx=2, cells=CELLS, top=TOP):
    return stages(parse(cells + top.replace("{nx}", str(nx))))


def test_sizes_follow_the_netlist():
    print("the post must read each row's emitters from the netlist it simulated")
    rows = netlist_rows(nx=2)
    assert [row.name for row in rows] == ["d0", "stack", "stack_upper"]
    assert [row.emitters for row in rows] == [4, 30, 30]
    assert netlist_rows(nx=3)[0].emitters == 6
    assert rows[0].collector_strap["p"] == "@r.xpa.xd0.rcollectorp[i]"
    assert rows[0].transport["p"] == ["@q.xpa.xd0.xqp.qnpn13g2[ic]"]


def test_stack_rows_read_through_straps_on_its_ports():
    print("the stack's rows must come from the straps in pa on its ports, lower row first")
    rows = netlist_rows()
    lower, upper = rows[1], rows[2]
    assert lower.emitter_strap["p"] == "@r.xpa.rstackemitterp[i]"
    assert lower.emitter_node["p"] == "v(xpa.lowep)"
    assert lower.collector_node["n"] == "v(xpa.lowcn)"
    assert upper.emitter_node["n"] == "v(xpa.upen)"
    assert upper.collector_strap["p"] == "@r.xpa.rstackuppercollectorp[i]"
    assert upper.transport["n"] == ["@q.xpa.xstack.xupn.qnpn13g2[ic]"]
    # both straps at the mid node run from the lower collector to the upper emitter
    assert lower.collector_sign == {"p": 1.0, "n": 1.0}
    assert upper.emitter_sign == {"p": 1.0, "n": 1.0}


def test_strap_on_ports_reversed_turns_the_sign():
    rows = netlist_rows(top=TOP.replace("rstackupperemitterp midp upep", "rstackupperemitterp upep midp"))
    assert rows[2].emitter_sign == {"p": -1.0, "n": 1.0}


def test_strap_on_ports_must_name_its_instance():
    with pytest.raises(MeasureError, match="not named after"):
        netlist_rows(top=TOP.replace("rstackupperemittern", "rupperemittern"))


def test_strap_on_ports_missing_fails():
    with pytest.raises(MeasureError, match="lacks its n collector strap"):
        netlist_rows(top=TOP.replace("rstackuppercollectorn upcn outn 10m\n", ""))


def test_row_with_straps_in_and_around_its_cell_fails():
    cells = CELLS.replace(".ends stack", "rupperemitterp mid ump 10m\n.ends stack")
    with pytest.raises(MeasureError, match="both in and around"):
        netlist_rows(cells=cells)


def test_strap_on_no_device_fails():
    with pytest.raises(MeasureError, match="touches no device"):
        netlist_rows(top=TOP.replace(".ends pa", "rstackupperemitterq midp outp 10m\nrstackextraemitterp midp outp 10m\n.ends pa"))


def test_reversed_strap_turns_the_sign():
    rows = netlist_rows(cells=CELLS.replace("rcollectorp cp outp", "rcollectorp outp cp"))
    assert rows[0].collector_sign["p"] == -1.0
    assert rows[0].collector_sign["n"] == 1.0


def test_missing_strap_fails():
    with pytest.raises(MeasureError, match="strap"):
        netlist_rows(cells=CELLS.replace("rcollectorn cn outn 10m\n", ""))


def test_sweep_still_rising_fails():
    print("a sweep whose output still rises at its last level must fail")
    pin = np.linspace(-30, 6, 20)
    # a soft limiter: 6 dB past its 1 dB point it still rises about 0.3 dB per dB
    linear = 10 ** ((pin + 20 - 12) / 20)
    pout = 12 + 20 * np.log10(linear / (1 + linear ** 1.0) ** 1.0) + 3 * np.log10(1 + linear)
    with pytest.raises(MeasureError, match="still rises"):
        compression(pin, pout)


def test_psat_is_the_highest_output():
    pin = np.linspace(-30, 10, 20)
    linear = 10 ** ((pin + 20 - 12) / 20)
    pout = 12 + 20 * np.log10(linear / (1 + linear ** 4) ** 0.25)
    # a droop past saturation must leave Psat at the peak
    pout[-3:] -= np.array([0.1, 0.3, 0.6])
    found = compression(pin, pout)
    assert found["psat_dbm"] == pytest.approx(np.max(pout))
    assert found["last_level"] == int(np.argmax(pout))


def rapp_squeeze_db(levels_dbm, knee_dbm=-8.0):
    """Gain reduction of a Rapp limiter of smoothness 2 on the input level."""
    ratio = 10 ** ((np.asarray(levels_dbm) - knee_dbm) / 20)
    return 10 * np.log10(1 + ratio ** 4) / 2


def synthetic_record(rows, gains_db, losses_db, compress_row=None):
    """A staircase in which every row and network has a known power gain.

    Each node carries a tone whose current is in phase with its voltage, so
    the power into a node is half their product. compress_row's gain falls by
    1.5 dB over the top levels, so the sweep compresses there.
    """
    time = np.arange(0, START + LEVELS * HOLD + 2e-12, 0.25e-12)
    levels_dbm = np.linspace(-40, 5, LEVELS)
    level_of_time = np.clip(((time - START) // HOLD).astype(int), 0, LEVELS - 1)
    power_in = 10 ** ((levels_dbm[level_of_time] - 30) / 10)
    squeeze = rapp_squeeze_db(levels_dbm)
    carrier = np.sin(2 * np.pi * FREQUENCY * time)
    columns = {}

    def drive(voltage_name, current_name, sign, watts, ohms, side_sign, dc):
        # half the power on each side
        amplitude = np.sqrt(2 * (watts / 2) * ohms)
        columns[voltage_name] = side_sign * amplitude * carrier + 1.0
        columns[current_name] = sign * (side_sign * amplitude / ohms * carrier + dc)

    # source and input port: 50 ohm source, matched input
    amplitude = np.sqrt(2 * power_in / 2 * 50)
    for side, side_sign in (("p", 1), ("n", -1)):
        columns[f"v(in{side})"] = side_sign * amplitude * carrier
        columns[f"v(source{side})"] = 2 * side_sign * amplitude * carrier
    watts = power_in
    for row in rows:
        watts = watts * 10 ** (losses_db[row.name] / 10)
        gain = gains_db[row.name] - (squeeze[level_of_time] if row.name == compress_row else 0.0)
        out = watts * 10 ** (gain / 10)
        for side, side_sign in (("p", 1), ("n", -1)):
            drive(row.emitter_node[side], row.emitter_strap[side], row.emitter_sign[side], watts, 5.0, side_sign, 0.004)
            drive(row.collector_node[side], row.collector_strap[side], row.collector_sign[side], out, 40.0, side_sign,
                  -0.004)
        watts = out
    pout = watts * 10 ** (losses_db["output"] / 10)
    amplitude = np.sqrt(2 * pout * 100)
    columns["v(outp)"] = 0.5 * amplitude * carrier
    columns["v(outn)"] = -0.5 * amplitude * carrier
    columns["v(iref)"] = np.full_like(time, 1.0)
    columns["i(viref)"] = np.full_like(time, 1e-4)
    for name in ("i(vout)", "i(vdrive)", "i(vbias)"):
        columns[name] = np.full_like(time, -0.01)
    # transport current: the terminal current into each collector, no displacement
    for row in rows:
        for side in "pn":
            columns[row.transport[side][0]] = -row.collector_sign[side] * columns[row.collector_strap[side]]
    missing = [name for name in column_names(rows) if name not in columns]
    assert not missing
    return time, columns


def test_ledger_of_known_stage_gains():
    print("a ledger of known row and network gains must read them back within 0.02 dB")
    rows = netlist_rows()
    gains = {"d0": 6.0, "stack": 3.0, "stack_upper": 4.5}
    losses = {"d0": -0.5, "stack": -1.2, "stack_upper": -0.1, "output": -1.9}
    time, columns = synthetic_record(rows, gains, losses, compress_row="stack")
    table = analyse(time, columns, rows, {"output": 2.5, "driver": 1.5, "bias": 2.5})
    read = ledger(table, rows, 0)
    # 4 mA into each collector, both sides
    assert table[0]["i_d0_a"] == pytest.approx(8e-3, rel=1e-3)
    # emitters at 5 ohm; collector over emitter current from the powers and resistances
    assert table[0]["r_in_d0_ohm"] == pytest.approx(5.0, rel=1e-3)
    expected_ratio = np.sqrt(10 ** (6.0 / 10) * 5.0 / 40.0)
    assert table[0]["current_ratio_d0"] == pytest.approx(expected_ratio, rel=1e-3)
    # each collector drives 40 ohm, which its load line must read back
    assert table[0]["load_line_d0_ohm"] == pytest.approx(40.0, rel=1e-3)
    assert table[0]["load_line_stack_upper_ohm"] == pytest.approx(40.0, rel=1e-3)
    assert read["d0"] == pytest.approx(6.0, abs=0.02)
    assert read["stack"] == pytest.approx(3.0, abs=0.02)
    assert read["stack_upper"] == pytest.approx(4.5, abs=0.02)
    assert read["input_to_d0"] == pytest.approx(-0.5, abs=0.02)
    assert read["d0_to_stack"] == pytest.approx(-1.2, abs=0.02)
    assert read["stack_upper_to_output"] == pytest.approx(-1.9, abs=0.02)
    # the compressing row loses its gain at the top, the others keep theirs
    top = ledger(table, rows, LEVELS - 1)
    assert top["stack"] == pytest.approx(3.0 - rapp_squeeze_db(5.0), abs=0.05)
    assert top["d0"] == pytest.approx(6.0, abs=0.02)


def test_ledger_catches_a_doubled_power():
    rows = netlist_rows()
    gains = {"d0": 6.0, "stack": 3.0, "stack_upper": 4.5}
    losses = {"d0": -0.5, "stack": -1.2, "stack_upper": -0.1, "output": -1.9}
    time, columns = synthetic_record(rows, gains, losses)
    columns[rows[0].collector_strap["p"]] = 2 * columns[rows[0].collector_strap["p"]]
    columns[rows[0].transport["p"][0]] = 2 * columns[rows[0].transport["p"][0]]
    table = analyse(time, columns, rows, {"output": 2.5, "driver": 1.5, "bias": 2.5})
    assert abs(ledger(table, rows, 0)["d0"] - 6.0) > 1.0


def test_peak_current_follows_the_emitter_count():
    print("the peak current per emitter must halve when the netlist doubles nx")
    gains = {"d0": 6.0, "stack": 3.0, "stack_upper": 4.5}
    losses = {"d0": -0.5, "stack": -1.2, "stack_upper": -0.1, "output": -1.9}
    peaks = []
    for nx in (2, 4):
        rows = netlist_rows(nx=nx)
        time, columns = synthetic_record(rows, gains, losses, compress_row="stack")
        table = analyse(time, columns, rows, {"output": 2.5, "driver": 1.5, "bias": 2.5})
        figures = sweep_figures(time, columns, rows, table)[0]
        peaks.append(figures["peak_ma_per_emitter_d0_p"])
    assert peaks[0] == pytest.approx(2 * peaks[1], rel=1e-6)


def displaced_record(rows, transport_peak_a, capacitance_f, swing_v):
    """A record whose d0 p collector carries the displacement current of a known capacitance.

    The collector swings swing_v against a transport current of 4 mA DC and a
    tone in phase with the collector's power, whose peak falls on a sample.
    """
    gains = {"d0": 6.0, "stack": 3.0, "stack_upper": 4.5}
    losses = {"d0": -0.5, "stack": -1.2, "stack_upper": -0.1, "output": -1.9}
    time, columns = synthetic_record(rows, gains, losses, compress_row="stack")
    row = rows[0]
    omega = 2 * np.pi * FREQUENCY
    tone = transport_peak_a - 0.004
    transport = 0.004 + tone * np.cos(omega * time)
    displacement = capacitance_f * swing_v * omega * np.sin(omega * time)
    columns[row.collector_node["p"]] = 1.0 - swing_v * np.cos(omega * time)
    columns[row.transport["p"][0]] = transport
    columns[row.collector_strap["p"]] = -(transport + displacement) / row.collector_sign["p"]
    return time, columns


def test_peak_current_reads_the_transport_current():
    print("the peak per emitter must follow the transport current, not the displacement current at the terminal")
    rows = netlist_rows()
    emitters = rows[0].emitters
    # 2.7 fF per emitter swung 1.2 V at 135 GHz adds 11 mA on 4 emitters
    capacitance = 2.7e-15 * emitters
    swing = 1.2
    time, columns = displaced_record(rows, 9e-3, capacitance, swing)
    table = analyse(time, columns, rows, {"output": 2.5, "driver": 1.5, "bias": 2.5})
    figures = sweep_figures(time, columns, rows, table)[0]
    assert figures["peak_ma_per_emitter_d0_p"] == pytest.approx(9.0 / emitters, rel=1e-9)
    displacement_ma = 1e3 * capacitance * swing * 2 * np.pi * FREQUENCY
    terminal_ma = 4.0 + np.hypot(5.0, displacement_ma)
    assert figures["peak_terminal_ma_per_emitter_d0_p"] == pytest.approx(terminal_ma / emitters, rel=5e-3)
    assert figures["peak_terminal_ma_per_emitter_d0_p"] > 1.7 * figures["peak_ma_per_emitter_d0_p"]


def test_transport_current_of_the_wrong_sign_fails():
    rows = netlist_rows()
    time, columns = displaced_record(rows, 9e-3, 10.8e-15, 1.2)
    columns[rows[0].transport["p"][0]] *= -1
    with pytest.raises(MeasureError, match="transport current"):
        analyse(time, columns, rows, {"output": 2.5, "driver": 1.5, "bias": 2.5})


def test_missing_transport_column_fails(case_folder):
    print("a record without a row's transport current must fail")
    rows = netlist_rows()
    time, columns = displaced_record(rows, 9e-3, 10.8e-15, 1.2)
    del columns[rows[2].transport["n"][0]]
    path = os.path.join(case_folder, "psweep.txt")
    step = slice(0, 2000, 40)
    write_record(path, "time", {name: values[step] for name, values in columns.items()}, time[step])
    with pytest.raises(MeasureError, match="missing"):
        read_table(path, column_names(rows))
