# Tests of the spec bench dlat

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from quelm import bench
from quelm import design_points
from quelm import measure
from quelm.bench import BenchError
from quelm.measure import MeasureError

from bench_support import estimate_window, kit_subcircuits, run_deck, write_header

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench"
STANDIN = CASES / "CML_DLAT_standin.spice"

# Sheet resistance of rppd at tt, the kit's cornerRES.lib
RPPD_SHEET_TT = 260.0

NOMINAL = {"swing_mv": 400, "tail_ua": 100}


# Inputs as signoff gives them

def write_netlist(folder, latch=STANDIN):
    """The latch stand-in with the schematics of CML_BUF_X1 and CML_BIAS, each kit MOS called as the subcircuit it is."""
    parts = [Path(latch).read_text(encoding="utf-8")]
    for cell in ("CML_BUF_X1", "CML_BIAS"):
        text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text(encoding="utf-8")
        parts.append(kit_subcircuits(text))
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(parts), encoding="utf-8")
    return path


def standin_load_ohms():
    """Load resistance of the stand-in at tt, from its rppd line and the kit's sheet resistance."""
    text = STANDIN.read_text(encoding="utf-8")
    found = re.search(r"(?m)^X\d+ VDD Q VSS rppd l=(\S+)u w=(\S+)u b=(\d+)", text)
    assert found, f"no load of Q in {STANDIN.name}"
    return design_points.rppd_ohms(float(found[2]), float(found[1]), int(found[3]), RPPD_SHEET_TT)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dlat_tt")
    print(f"\nrunning dlat on the stand-in at tt in {folder}")
    figures, notes, points = bench.dlat(folder, write_header(folder), write_netlist(folder))
    for name, value in figures.items():
        print(f"  {name} = {value:.6g}")
    return figures, notes, points


@pytest.fixture(scope="module")
def typical_node(tmp_path_factory):
    """Differential output node capacitance of the stand-in with GATE high, by AC."""
    folder = tmp_path_factory.mktemp("dlat_node_tt")
    size = design_points.sizes("CML_DLAT")

    # Inject 1 A into Q and draw 1 A from Q_N with D and GATE held. The node
    # then holds the load, the drains of the track and hold devices, the hold
    # gates and the wiring, with every Q to Q_N capacitance counted twice as a
    # differential edge sees it.
    print(f"\nmeasuring the output node capacitance at tt in {folder}")
    deck = f"""* output node capacitance of CML_DLAT
.include "{write_header(folder)}"
.include "{write_netlist(folder)}"
vdd vdd 0 {{vdd}}
iref vdd iref 100u
xbias iref vbn vdd 0 CML_BIAS
vhigh high 0 {{vdd}}
vlow low 0 {{vdd - {size['swing_mv'] / 1000}}}
xdut high low high low q q_n vbn vdd 0 CML_DLAT
cq q 0 {size['load_ff']}f
cqn q_n 0 {size['load_ff']}f
iq 0 q dc 0 ac 1
iqn q_n 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
ac lin 1 1e9 1e9
let c_node = imag(2 / (v(q) - v(q_n))) / (2 * pi * real(frequency))
wrdata node.txt c_node
.endc
.end
"""
    node = float(run_deck(folder, "node", deck, ["node.txt"])["c_node"][0])
    resistance = standin_load_ohms()
    print(f"  node capacitance {node * 1e15:.2f} fF, {(node - size['load_ff'] * 1e-15) * 1e15:.2f} fF beside the load, "
          f"load {resistance:.0f} ohm")
    return resistance, node


@pytest.fixture(scope="module")
def lone_tail(tmp_path_factory, typical):
    """Drain sweep in 1 mV steps of the stand-in's tail device alone, at the bench's VBN."""
    figures, _, _ = typical
    folder = tmp_path_factory.mktemp("dlat_tail_tt")
    tail = bench.tail_size(STANDIN, "CML_DLAT")
    print(f"\nsweeping the tail device w {tail['w']:g} um, l {tail['l']:g} um, ng {tail['ng']} alone in {folder}")
    deck = f"""* tail device alone
.include "{write_header(folder)}"
vgate gate 0 {figures['vbn_mv'] / 1000:.6f}
vdrain drain 0 0
xtail drain gate 0 0 sg13_lv_nmos w={tail['w']:g}u l={tail['l']:g}u ng={tail['ng']}
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
dc vdrain 0 0.8 0.001
wrdata tail.txt i(vdrain)
.endc
.end
"""
    table = run_deck(folder, "tail", deck, ["tail.txt"])
    return table["v-sweep"], -table["i(vdrain)"]


# Swing and tail current

@pytest.mark.ngspice
def test_swing_is_tail_current_times_load(typical):
    figures, _, _ = typical
    resistance = standin_load_ohms()

    # Compare each output at each GATE level with I R of the state that pulls it low
    for output, state in (("swing_q_g1_mv", "d0_g1"), ("swing_qn_g1_mv", "d1_g1"),
                          ("swing_q_g0_mv", "d0_g0"), ("swing_qn_g0_mv", "d1_g0")):
        expected = figures[f"tail_{state}_ua"] * 1e-6 * resistance * 1000
        print(f"{output}: {figures[output]:.2f} mV against I R = {figures[f'tail_{state}_ua']:.2f} uA x {resistance:.0f} ohm "
              f"= {expected:.2f} mV")
        assert figures[output] == pytest.approx(expected, rel=0.05)


@pytest.mark.ngspice
def test_tail_current_matches_the_lone_tail_device(typical, lone_tail):
    # The track and hold states differ by about 1.1% in current, so hold each
    # state within 0.3% of the lone device at its own tail drain
    figures, _, _ = typical
    drain, current = lone_tail
    for state in bench.DLAT_STATES:
        volts = figures[f"tail_drain_{state}_mv"] / 1000
        alone = float(np.interp(volts, drain, current)) * 1e6
        print(f"tail_{state}_ua: {figures[f'tail_{state}_ua']:.3f} uA in the bench, {alone:.3f} uA from the lone device "
              f"at {volts * 1000:.1f} mV")
        assert figures[f"tail_{state}_ua"] == pytest.approx(alone, rel=0.003)
    states = [figures[f"tail_{state}_ua"] for state in bench.DLAT_STATES]
    assert figures["tail_ua"] == max(states, key=lambda value: abs(value - 100))


@pytest.mark.ngspice
def test_knee_and_headroom_match_the_lone_tail_device(typical, lone_tail):
    figures, _, _ = typical
    drain, current = lone_tail

    # Take the highest grid point below 0.5 V that is 5% short of the line
    at = {round(volts, 3): amps for volts, amps in zip(drain, current)}
    slope = (at[0.7] - at[0.5]) / 0.2
    short = [volts for volts, amps in zip(drain, current)
             if volts < 0.5 and amps <= 0.95 * (at[0.5] + slope * (volts - 0.5))]
    assert short, "the tail device never falls 5% short of the line"
    knee_mv = max(short) * 1000
    lowest = min(figures[f"tail_drain_{state}_mv"] for state in bench.DLAT_STATES)
    print(f"knee {figures['knee_mv']:.1f} mV in the bench, {knee_mv:.1f} mV from the sweep; "
          f"headroom {figures['headroom_mv']:.1f} mV, lowest tail drain {lowest:.1f} mV")
    assert figures["knee_mv"] == pytest.approx(knee_mv, abs=5)
    assert figures["tail_drain_mv"] == lowest
    assert figures["headroom_mv"] == pytest.approx(lowest - knee_mv, abs=5)


# Held state with D turned over, against a second simulation

def held_op(folder, name, stored, data):
    """Q - Q_N and the DUT's current of the stand-in with GATE low, from an operating point seeded with the stored bit."""
    swing = design_points.sizes("CML_DLAT")["swing_mv"] / 1000
    high, low = "{vdd}", f"{{vdd - {swing}}}"
    d, d_n = (high, low) if data else (low, high)
    q, q_n = (high, low) if stored else (low, high)
    deck = f"""* CML_DLAT held with D = {int(data)} on a stored {int(stored)}
.include "{write_header(folder)}"
.include "{write_netlist(folder)}"
vdd vdd 0 {{vdd}}
vdut vdd_dut 0 {{vdd}}
iref vdd iref {design_points.sizes("CML_BIAS")["iref_ua"]}u
xbias iref vbn vdd 0 CML_BIAS
vd d 0 {d}
vdn d_n 0 {d_n}
vg g 0 {low}
vgn g_n 0 {high}
xdut d d_n g g_n q q_n vbn vdd_dut 0 CML_DLAT
.nodeset v(q)={q} v(q_n)={q_n}
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
op
let held = v(q) - v(q_n)
wrdata {name}.txt held i(vdut)
.endc
.end
"""
    table = run_deck(folder, name, deck, [f"{name}.txt"])
    return float(table["held"][0]), float(-table["i(vdut)"][0] * 1e6)


@pytest.mark.ngspice
@pytest.mark.parametrize("bit", ["1", "0"])
def test_held_share_matches_operating_points_seeded_with_the_bit(tmp_path, typical, bit):
    # Seed each hold state with the stored bit instead of reaching it through a track phase
    figures, _, _ = typical
    stored = bit == "1"
    kept, _ = held_op(tmp_path, f"held_{bit}", stored, stored)
    turned, current = held_op(tmp_path, f"turned_{bit}", stored, not stored)
    share = turned / kept
    print(f"stored {bit}: {kept * 1000:+.2f} mV with D equal, {turned * 1000:+.2f} mV with D turned over, share {share:.4f} "
          f"against {figures[f'held_share_{bit}']:.4f} in the bench; {current:.3f} uA against "
          f"{figures[f'tail_d{bit}_g0x_ua']:.3f} uA")
    assert figures[f"held_share_{bit}"] == pytest.approx(share, abs=0.002)
    assert figures[f"tail_d{bit}_g0x_ua"] == pytest.approx(current, rel=0.001)


# Delay and toggle rate against hand estimates

# On the stand-in at tt the clock-to-Q delay is 1.50 times 0.69 R C and the
# toggle rate 0.72 times the single-pole estimate, with R from the kit's sheet
# resistance and C measured by AC. The delay holds the clock pair's switching
# beside the output's RC, and the toggle rate holds that delay once a period.
# Hold each ratio within a factor of 1.25 of that value, so that a figure off
# by a factor of 2 lands 1.6 times (2 / 1.25) outside the window.
DELAY_RC_RATIO = 1.50
TOGGLE_RC_RATIO = 0.72


@pytest.mark.parametrize("ratio", [DELAY_RC_RATIO, TOGGLE_RC_RATIO], ids=["delay", "toggle"])
def test_estimate_window_catches_a_factor_of_two(ratio):
    low, high = estimate_window(ratio)
    print(f"window {low:.3f} to {high:.3f} around {ratio}")
    assert low < ratio < high

    # Check figures too short and too long by 1.9 and 2
    for factor in (1.9, 2.0):
        for wrong in (ratio / factor, ratio * factor):
            assert not low < wrong < high


@pytest.mark.ngspice
def test_delay_matches_the_rc_estimate(typical, typical_node):
    figures, _, _ = typical
    resistance, node = typical_node
    extra = node - design_points.sizes("CML_DLAT")["load_ff"] * 1e-15
    assert 0 < extra < 20e-15

    # Compare both edges with 0.69 R C
    estimate = 0.69 * resistance * node * 1e12
    low, high = estimate_window(DELAY_RC_RATIO)
    for edge in ("delay_rise_ps", "delay_fall_ps", "delay_ps"):
        ratio = figures[edge] / estimate
        print(f"{edge}: {figures[edge]:.2f} ps against 0.69 R C = {estimate:.2f} ps, ratio {ratio:.3f}, "
              f"window {low:.3f} to {high:.3f}")
        assert low < ratio < high


@pytest.mark.ngspice
def test_toggle_matches_the_single_pole_estimate(typical, typical_node):
    figures, notes, points = typical
    resistance, node = typical_node

    # Solve tanh(1 / (4 f tau)) = 0.5 with tau = R C, independent of the bench's delay
    tau = resistance * node
    estimate = 1 / (4 * tau * math.atanh(0.5)) / 1e9
    ratio = figures["toggle_ghz"] / estimate
    low, high = estimate_window(TOGGLE_RC_RATIO)
    print(f"toggle {figures['toggle_ghz']:.3f} GHz against {estimate:.2f} GHz for one pole of R C = {tau * 1e12:.1f} ps, "
          f"ratio {ratio:.3f}, window {low:.3f} to {high:.3f}")
    for ghz, q, q_n in points:
        print(f"  {ghz:.4g} GHz: Q {q:.3f}, Q_N {q_n:.3f} of the DC swing")
    assert low < ratio < high
    assert not notes

    # Check that the result passed and the bracket's other end failed
    passed = [ghz for ghz, q, q_n in points if min(q, q_n) >= 0.5]
    failed = [ghz for ghz, q, q_n in points if min(q, q_n) < 0.5]
    assert figures["toggle_ghz"] == max(passed)
    assert min(failed) - figures["toggle_ghz"] == pytest.approx(1 / 2 ** bench.DLAT_TOGGLE_BISECTIONS)


@pytest.mark.ngspice
@pytest.mark.parametrize("pulled, slower", [("lq_n", "delay_fall_ps"), ("lq", "delay_rise_ps")])
def test_delay_edges_are_not_exchanged(tmp_path, pulled, slower):
    # Pull one output of the clocked latch down by 10 uA, which moves its levels
    # by about 40 mV. With Q_N pulled down, Q - Q_N crosses zero early when it
    # rises and late when it falls, and the other way round with Q pulled down.
    # Keep the pull this small, because 30 uA makes the hold pair lose its bit.
    header, netlist = write_header(tmp_path), write_netlist(tmp_path)
    figures, _, _ = bench.dlat(tmp_path, header, netlist, frequencies_ghz=[], extra=f"ioffset {pulled} 0 10u")
    faster = "delay_rise_ps" if slower == "delay_fall_ps" else "delay_fall_ps"
    print(f"{pulled} pulled down: rise {figures['delay_rise_ps']:.2f} ps, fall {figures['delay_fall_ps']:.2f} ps")
    assert figures[slower] > figures[faster] + 10
    assert figures["delay_ps"] == figures[slower]


@pytest.mark.ngspice
def test_command_fails_when_the_lowest_toggle_frequency_fails(tmp_path, monkeypatch, capsys):
    # Start the sweep at 10 GHz, far above what the latch reaches
    monkeypatch.setattr(bench, "DLAT_TOGGLE_GHZ", [10, 12])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write_netlist(tmp_path)))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code = bench.main(["dlat"])
    out, err = capsys.readouterr()
    print(out, err)
    assert code == 1
    assert "already at 10 GHz, the lowest frequency run" in err
    assert " = " not in out

    # Check that the sweep stopped at its first failure
    assert (tmp_path / "toggle_0.txt").is_file()
    assert not (tmp_path / "toggle_1.txt").exists()


# DC figures from made-up tables

DC_HEADER = " v-sweep  v(q)  v(q_n)  i(vdut)  v(xdut.tail)  v(vbn)  v(d)  v(d_n)  v(g)  v(g_n)\n"


def dc_rows(q, q_n, tail_a, drain, high, shut=(0.0, 0.5, 1.0)):
    """Rows of one made-up sweep. q, q_n, tail_a and drain give the open and the shut value."""
    rows = []
    for share in shut:
        pick = 0 if share < 1 else 1
        d, d_n = (1.2, 0.8) if high else (0.8, 1.2)
        g, g_n = 1.2 - 0.4 * share, 0.8 + 0.4 * share
        rows.append([share, q[pick], q_n[pick], -tail_a[pick], drain[pick], 0.55, d, d_n, g, g_n])
    return rows


def turn_rows(q, q_n, tail_a, drain, high, phases=(0.0, 0.5, 1.0, 1.5, 2.0)):
    """Rows of one made-up sweep that turns D over. q, q_n, tail_a and drain give the open, the shut and the turned value."""
    rows = []
    for phase in phases:
        pick = 0 if phase < 1 else 1 if phase < 2 else 2
        turn = min(max(phase - 1, 0.0), 1.0)
        bit = 1 - turn if high else turn
        d, d_n = 1.2 - 0.4 * (1 - bit), 1.2 - 0.4 * bit
        shut = min(phase, 1.0)
        g, g_n = 1.2 - 0.4 * shut, 0.8 + 0.4 * shut
        rows.append([phase, q[pick], q_n[pick], -tail_a[pick], drain[pick], 0.55, d, d_n, g, g_n])
    return rows


def turn_from(rows, high):
    """A turn sweep that keeps the shut row of a made-up sweep after D turns over."""
    first, last = rows[0], rows[-1]
    return turn_rows((first[1], last[1], last[1]), (first[2], last[2], last[2]), (-first[3], -last[3], -last[3]),
                     (first[4], last[4], last[4]), high)


def write_rows(folder, name, rows, header=DC_HEADER):
    (Path(folder) / name).write_text(header + "".join(" ".join(map(str, row)) + "\n" for row in rows))


def write_dc(folder, high_rows, low_rows, header=DC_HEADER, high_turn=None, low_turn=None):
    """Both sweeps and both turn sweeps. A turn sweep not given keeps its sweep's shut row."""
    for name, rows in (("dc_high.txt", high_rows), ("dc_low.txt", low_rows)):
        if rows is not None:
            write_rows(folder, name, rows, header)
    for name, rows, turn, high in (("dc_high_then_low.txt", high_rows, high_turn, True),
                                   ("dc_low_then_high.txt", low_rows, low_turn, False)):
        if turn is None and rows:
            turn = turn_from(rows, high)
        if turn is not None:
            write_rows(folder, name, turn, header)


def plain_dc(folder, **changes):
    """A made-up pair of sweeps, Q at 1.2 and 0.8 V, 100 uA, with the given values changed."""
    values = {"q_high": (1.2, 1.2), "qn_high": (0.8, 0.8), "q_low": (0.8, 0.8), "qn_low": (1.2, 1.2),
              "tail_high": (1e-4, 1e-4), "tail_low": (1e-4, 1e-4), "drain_high": (0.47, 0.45), "drain_low": (0.47, 0.45)}
    values |= changes
    write_dc(folder,
             dc_rows(values["q_high"], values["qn_high"], values["tail_high"], values["drain_high"], True),
             dc_rows(values["q_low"], values["qn_low"], values["tail_low"], values["drain_low"], False))


def test_dc_figures_of_a_plain_latch(tmp_path):
    plain_dc(tmp_path, q_low=(0.81, 0.82), qn_high=(0.79, 0.805))
    figures = bench.dlat_dc_figures(tmp_path, NOMINAL)
    print({name: round(value, 3) for name, value in figures.items()})
    assert figures["swing_q_g1_mv"] == pytest.approx(390)
    assert figures["swing_q_g0_mv"] == pytest.approx(380)
    assert figures["swing_qn_g1_mv"] == pytest.approx(410)
    assert figures["swing_qn_g0_mv"] == pytest.approx(395)
    assert figures["swing_q_mv"] == pytest.approx(380)
    assert figures["swing_qn_mv"] == pytest.approx(410)
    assert figures["swing_mv"] == pytest.approx(380)
    assert figures["tail_ua"] == pytest.approx(100)
    assert figures["tail_drain_mv"] == pytest.approx(450)
    assert figures["vbn_mv"] == pytest.approx(550)


@pytest.mark.parametrize("changes, figure, expected", [
    ({"q_low": (0.78, 0.81)}, "swing_q_mv", 420.0),
    ({"q_low": (0.81, 0.78)}, "swing_q_mv", 420.0),
    ({"q_low": (0.78, 0.81)}, "swing_mv", 420.0),
    ({"q_low": (0.81, 0.79), "qn_high": (0.77, 0.8)}, "swing_mv", 430.0),
    ({"q_low": (0.77, 0.79), "qn_high": (0.81, 0.8)}, "swing_mv", 430.0),
    ({"qn_high": (0.81, 0.83)}, "swing_qn_mv", 370.0),
    ({"qn_high": (0.83, 0.81)}, "swing_qn_mv", 370.0),
], ids=["Q open further", "Q shut further", "Q furthest of all", "Q_N furthest of all", "Q furthest, Q_N second",
        "Q_N shut further", "Q_N open further"])
def test_dc_figures_take_the_swing_furthest_from_nominal(tmp_path, changes, figure, expected):
    plain_dc(tmp_path, **changes)
    figures = bench.dlat_dc_figures(tmp_path, NOMINAL)
    print(f"{changes}: {figure} = {figures[figure]:.1f} mV")
    assert figures[figure] == pytest.approx(expected)


@pytest.mark.parametrize("high, low, expected", [
    ((95e-6, 104e-6), (100e-6, 100e-6), 95.0),
    ((104e-6, 95e-6), (100e-6, 100e-6), 95.0),
    ((100e-6, 100e-6), (103e-6, 108e-6), 108.0),
    ((100e-6, 100e-6), (108e-6, 103e-6), 108.0),
    ((93e-6, 100e-6), (100e-6, 106e-6), 93.0),
    ((106e-6, 100e-6), (100e-6, 93e-6), 93.0),
], ids=["low first", "low second", "high in D low shut", "high in D low open", "low before high", "low after high"])
def test_dc_figures_take_the_tail_current_furthest_from_nominal(tmp_path, high, low, expected):
    plain_dc(tmp_path, tail_high=high, tail_low=low)
    figures = bench.dlat_dc_figures(tmp_path, NOMINAL)
    print(f"tail currents {high} and {low} A give {figures['tail_ua']:.1f} uA")
    assert figures["tail_ua"] == pytest.approx(expected)
    assert figures["tail_d1_g1_ua"] == pytest.approx(high[0] * 1e6)
    assert figures["tail_d1_g0_ua"] == pytest.approx(high[1] * 1e6)
    assert figures["tail_d0_g1_ua"] == pytest.approx(low[0] * 1e6)
    assert figures["tail_d0_g0_ua"] == pytest.approx(low[1] * 1e6)


@pytest.mark.parametrize("high, low, expected", [
    ((0.47, 0.44), (0.46, 0.45), 440.0),
    ((0.46, 0.45), (0.47, 0.44), 440.0),
    ((0.43, 0.45), (0.46, 0.45), 430.0),
    ((0.46, 0.45), (0.43, 0.45), 430.0),
], ids=["D high shut", "D low shut", "D high open", "D low open"])
def test_dc_figures_take_the_lowest_tail_drain(tmp_path, high, low, expected):
    plain_dc(tmp_path, drain_high=high, drain_low=low)
    figures = bench.dlat_dc_figures(tmp_path, NOMINAL)
    assert figures["tail_drain_mv"] == pytest.approx(expected)


@pytest.mark.parametrize("changes, message", [
    ({"q_high": (1.2, 0.8), "qn_high": (0.8, 1.2)}, "Q does not keep D with GATE low"),
    ({"q_low": (0.8, 1.2), "qn_low": (1.2, 0.8)}, "Q does not keep D with GATE low"),
    ({"q_high": (1.2, 1.0), "qn_high": (0.8, 1.0)}, "Q does not keep D with GATE low"),
    ({"q_high": (0.8, 0.8), "qn_high": (1.2, 1.2)}, "Q does not follow D with GATE high"),
    ({"qn_high": (1.2, 0.8)}, "Q_N does not follow D with GATE high"),
    ({"q_high": (0.9, 1.2), "qn_high": (0.95, 0.8)}, "Q does not follow D with GATE high: Q - Q_N"),
    ({"tail_high": (-1e-4, 1e-4)}, "not a positive current"),
    ({"tail_low": (1e-4, 0.0)}, "not a positive current"),
], ids=["D high lost in hold", "D low lost in hold", "hold collapsed", "Q inverted", "Q_N stuck high",
        "outputs never cross", "tail current reversed", "no tail current"])
def test_dc_figures_refuse_a_latch_that_does_not_work(tmp_path, changes, message):
    plain_dc(tmp_path, **changes)
    with pytest.raises(MeasureError, match=re.escape(message)) as caught:
        bench.dlat_dc_figures(tmp_path, NOMINAL)
    print(caught.value)


def test_dc_figures_refuse_a_missing_sweep(tmp_path):
    write_dc(tmp_path, dc_rows((1.2, 1.2), (0.8, 0.8), (1e-4, 1e-4), (0.47, 0.45), True), None)
    with pytest.raises(MeasureError, match="dc_low.txt: cannot read"):
        bench.dlat_dc_figures(tmp_path, NOMINAL)


@pytest.mark.parametrize("shut, message", [
    ((0.0, 0.5, 0.95), "not from open"),
    ((0.0, 0.5, 1.0 - 1e-6), "not from open"),
    ((0.05, 0.5, 1.0), "not from open"),
    ((0.0, 1.0, 1.0), "not from open"),
    ((0.0,), "no data rows|not from open"),
], ids=["no shut state", "just short of shut", "no open state", "repeated point", "one row"])
def test_dc_figures_refuse_a_sweep_without_both_states(tmp_path, shut, message):
    write_dc(tmp_path, dc_rows((1.2, 1.2), (0.8, 0.8), (1e-4, 1e-4), (0.47, 0.45), True, shut),
             dc_rows((0.8, 0.8), (1.2, 1.2), (1e-4, 1e-4), (0.47, 0.45), False))
    with pytest.raises(MeasureError, match=message) as caught:
        bench.dlat_dc_figures(tmp_path, NOMINAL)
    print(caught.value)


def test_dc_figures_pass_a_sweep_that_ends_within_a_nanovolt_of_shut(tmp_path):
    write_dc(tmp_path, dc_rows((1.2, 1.2), (0.8, 0.8), (1e-4, 1e-4), (0.47, 0.45), True, (0.0, 0.5, 1.0 + 5e-10)),
             dc_rows((0.8, 0.8), (1.2, 1.2), (1e-4, 1e-4), (0.47, 0.45), False))
    assert bench.dlat_dc_figures(tmp_path, NOMINAL)["swing_q_g0_mv"] == pytest.approx(400)


def test_dc_figures_refuse_sweeps_that_are_exchanged(tmp_path):
    write_dc(tmp_path, dc_rows((0.8, 0.8), (1.2, 1.2), (1e-4, 1e-4), (0.47, 0.45), False),
             dc_rows((1.2, 1.2), (0.8, 0.8), (1e-4, 1e-4), (0.47, 0.45), True))
    with pytest.raises(MeasureError, match="does not hold D high"):
        bench.dlat_dc_figures(tmp_path, NOMINAL)


def test_dc_figures_refuse_a_gate_that_never_shuts(tmp_path):
    rows = dc_rows((1.2, 1.2), (0.8, 0.8), (1e-4, 1e-4), (0.47, 0.45), True)
    rows[-1][8], rows[-1][9] = 1.2, 0.8
    write_dc(tmp_path, rows, dc_rows((0.8, 0.8), (1.2, 1.2), (1e-4, 1e-4), (0.47, 0.45), False))
    with pytest.raises(MeasureError, match="does not run from GATE high to GATE low"):
        bench.dlat_dc_figures(tmp_path, NOMINAL)


def test_dc_figures_refuse_a_garbled_table(tmp_path):
    plain_dc(tmp_path)
    path = tmp_path / "dc_low.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("0.47", "0.4#7")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 3 is not all numbers"):
        bench.dlat_dc_figures(tmp_path, NOMINAL)


def test_dc_figures_refuse_a_table_without_the_tail_net(tmp_path):
    plain_dc(tmp_path)
    with pytest.raises(MeasureError, match=re.escape("no column v(xdut.tail_1)")):
        bench.dlat_dc_figures(tmp_path, NOMINAL, "TAIL_1")


# Held state with D turned over, from hand-written tables

HELD = CASES / "dlat_held"


def held_case(folder, case):
    """Copy one hand-written case of four DC tables into folder."""
    print(f"reading the case {case}")
    for table in sorted((HELD / case).glob("*.txt")):
        shutil.copy(table, Path(folder) / table.name)


def test_held_share_of_a_known_droop(tmp_path):
    held_case(tmp_path, "droop_one")
    figures = bench.dlat_dc_figures(tmp_path, NOMINAL)

    # Work out each share from the shut and the turned rows
    share_1 = (1.16 - 0.848) / (1.19 - 0.80)
    share_0 = (1.18 - 0.83) / (1.20 - 0.81)
    print(f"held_share_1 {figures['held_share_1']:.4f} against {share_1:.4f}, "
          f"held_share_0 {figures['held_share_0']:.4f} against {share_0:.4f}")
    assert share_1 == pytest.approx(0.8)
    assert figures["held_share_1"] == pytest.approx(share_1)
    assert figures["held_share_0"] == pytest.approx(share_0)
    assert figures["held_share"] == pytest.approx(share_1)

    # Check that the turned levels count in swing, tail current and tail drain
    assert figures["swing_q_g0x_mv"] == pytest.approx(1160 - 830)
    assert figures["swing_qn_g0x_mv"] == pytest.approx(1180 - 848)
    assert figures["swing_q_g0_mv"] == pytest.approx(380)
    assert figures["swing_q_mv"] == pytest.approx(330)
    assert figures["swing_qn_mv"] == pytest.approx(332)
    assert figures["swing_mv"] == pytest.approx(330)
    assert figures["tail_d1_g0x_ua"] == pytest.approx(97)
    assert figures["tail_d0_g0x_ua"] == pytest.approx(98)
    assert figures["tail_d1_g0_ua"] == pytest.approx(100)
    assert figures["tail_ua"] == pytest.approx(97)
    assert figures["tail_drain_d1_g0x_mv"] == pytest.approx(430)
    assert figures["tail_drain_d0_g0x_mv"] == pytest.approx(440)
    assert figures["tail_drain_mv"] == pytest.approx(430)


@pytest.mark.parametrize("case, share_1, share_0, drain_1, drain_0", [
    ("droop_one", 0.312 / 0.39, 0.35 / 0.39, 430, 440),
    ("droop_zero", 0.34 / 0.39, 0.312 / 0.39, 440, 430),
], ids=["stored 1 weaker", "stored 0 weaker"])
def test_held_share_takes_the_weaker_stored_bit(tmp_path, case, share_1, share_0, drain_1, drain_0):
    held_case(tmp_path, case)
    figures = bench.dlat_dc_figures(tmp_path, NOMINAL)
    print(f"{case}: held_share_1 {figures['held_share_1']:.4f}, held_share_0 {figures['held_share_0']:.4f}, "
          f"held_share {figures['held_share']:.4f}, tail_drain_mv {figures['tail_drain_mv']:.1f}")
    assert figures["held_share_1"] == pytest.approx(share_1)
    assert figures["held_share_0"] == pytest.approx(share_0)
    assert figures["held_share"] == pytest.approx(min(share_1, share_0))
    assert figures["held_share"] == pytest.approx(0.8)
    assert figures["tail_drain_mv"] == pytest.approx(min(drain_1, drain_0))
    assert figures["tail_ua"] == pytest.approx(97)


@pytest.mark.parametrize("case, message", [
    ("never_stored", "the track phase in dc_high_then_low.txt never stored a 1, for Q - Q_N is +0.010 V"),
    ("lost", "the stored 0 in dc_low_then_high.txt flipped when D turned over, which loses the held state: "
             "Q - Q_N is +0.390 V at phase 2"),
    ("no_column", "dc_low_then_high.txt has no column v(q_n)"),
], ids=["never stored", "held state lost", "missing column"])
def test_held_share_refuses_a_broken_case(tmp_path, case, message):
    held_case(tmp_path, case)
    with pytest.raises(MeasureError, match=re.escape(message)) as caught:
        bench.dlat_dc_figures(tmp_path, NOMINAL)
    print(caught.value)


def plain_turn(folder, bit, q, q_n):
    """Plain sweeps, with one bit's turn sweep given its open, shut and turned levels."""
    plain_dc(folder)
    high = bit == "1"
    name = "dc_high_then_low.txt" if high else "dc_low_then_high.txt"
    write_rows(folder, name, turn_rows(q, q_n, (1e-4, 1e-4, 1e-4), (0.47, 0.45, 0.45), high))


@pytest.mark.parametrize("bit", ["1", "0"])
@pytest.mark.parametrize("stored, passes", [(0.199, False), (0.201, True)], ids=["just under", "just over"])
def test_stored_bit_needs_half_the_nominal_swing(tmp_path, bit, stored, passes):
    # Close on the given differential and keep all of it
    sign = 1 if bit == "1" else -1
    high, low = 1.0 + stored / 2, 1.0 - stored / 2
    level_q, level_qn = (high, low) if sign > 0 else (low, high)
    open_q, open_qn = (1.2, 0.8) if sign > 0 else (0.8, 1.2)
    plain_turn(tmp_path, bit, (open_q, level_q, level_q), (open_qn, level_qn, level_qn))
    print(f"stored {bit} on {stored * 1000:.0f} mV, half the nominal swing is 200 mV")
    if passes:
        figures = bench.dlat_dc_figures(tmp_path, NOMINAL)
        assert figures[f"held_share_{bit}"] == pytest.approx(1.0)
    else:
        with pytest.raises(MeasureError, match=f"never stored a {bit}"):
            bench.dlat_dc_figures(tmp_path, NOMINAL)


@pytest.mark.parametrize("bit", ["1", "0"])
@pytest.mark.parametrize("turned, share", [(-0.001, None), (0.0, None), (0.001, 0.001 / 0.4)],
                         ids=["just reversed", "collapsed", "just kept"])
def test_held_state_lost_fails_and_a_small_share_is_a_figure(tmp_path, bit, turned, share):
    # Keep 0.4 V at the close, then turn to the given differential
    sign = 1 if bit == "1" else -1
    shut_q, shut_qn = (1.2, 0.8) if sign > 0 else (0.8, 1.2)
    end_q, end_qn = 1.0 + sign * turned / 2, 1.0 - sign * turned / 2
    plain_turn(tmp_path, bit, (shut_q, shut_q, end_q), (shut_qn, shut_qn, end_qn))
    print(f"stored {bit} turned to {turned * 1000:+.0f} mV")
    if share is None:
        with pytest.raises(MeasureError, match=f"the stored {bit} in .* flipped when D turned over"):
            bench.dlat_dc_figures(tmp_path, NOMINAL)
    else:
        figures = bench.dlat_dc_figures(tmp_path, NOMINAL)
        assert figures[f"held_share_{bit}"] == pytest.approx(share)
        assert figures["held_share"] == pytest.approx(share)


def edit_turn(folder, name, edit):
    """Rewrite one turn sweep of the plain latch, row by row."""
    rows = [line.split() for line in (Path(folder) / name).read_text().splitlines()[1:]]
    rows = [row for row in (edit([float(word) for word in row]) for row in rows) if row is not None]
    write_rows(folder, name, rows)


def never_turns(row):
    # Hold D high to the end
    return row[:6] + [1.2, 0.8] + row[8:]


def turns_halfway(row):
    # Stop D halfway to low
    return row[:6] + [max(row[6], 0.9), min(row[7], 1.1)] + row[8:]


def turns_early(row):
    # Take D low from phase 0.5 on
    return row[:6] + [0.8, 1.2] + row[8:] if row[0] >= 0.5 else row


def opens_again(row):
    # Open GATE again at phase 1.5
    return row[:8] + [1.2, 0.8] if row[0] == 1.5 else row


@pytest.mark.parametrize("edit, message", [
    (never_turns, "dc_high_then_low.txt does not end with D turned low"),
    (turns_halfway, "dc_high_then_low.txt does not end with D turned low"),
    (turns_early, "dc_high_then_low.txt does not hold D high from the track phase up to phase 1"),
    (opens_again, "dc_high_then_low.txt does not run from GATE high to GATE low from phase 1 on"),
], ids=["D never turns", "D turns halfway", "D turns before the close", "GATE opens again"])
def test_turn_sweep_refuses_data_that_differ_from_its_name(tmp_path, edit, message):
    plain_dc(tmp_path)
    edit_turn(tmp_path, "dc_high_then_low.txt", edit)
    with pytest.raises(MeasureError, match=re.escape(message)) as caught:
        bench.dlat_dc_figures(tmp_path, NOMINAL)
    print(caught.value)


def test_turn_sweeps_that_are_exchanged_fail(tmp_path):
    plain_dc(tmp_path)
    high, low = tmp_path / "dc_high_then_low.txt", tmp_path / "dc_low_then_high.txt"
    text = high.read_text()
    high.write_text(low.read_text())
    low.write_text(text)
    with pytest.raises(MeasureError, match="dc_high_then_low.txt does not hold D high"):
        bench.dlat_dc_figures(tmp_path, NOMINAL)


@pytest.mark.parametrize("edit, message", [
    (lambda row: None if row[0] == 1.0 else row, "has no row at phase 1"),
    (lambda row: None if row[0] == 2.0 else row, "not from open (0) through shut (1) to D turned over (2)"),
    (lambda row: None if row[0] == 0.0 else row, "not from open (0) through shut (1) to D turned over (2)"),
], ids=["no shut row", "no turned row", "no open row"])
def test_turn_sweep_refuses_a_missing_row(tmp_path, edit, message):
    plain_dc(tmp_path)
    edit_turn(tmp_path, "dc_low_then_high.txt", edit)
    with pytest.raises(MeasureError, match=re.escape(message)) as caught:
        bench.dlat_dc_figures(tmp_path, NOMINAL)
    print(caught.value)


def test_turn_sweep_refuses_a_missing_table(tmp_path):
    plain_dc(tmp_path)
    (tmp_path / "dc_high_then_low.txt").unlink()
    with pytest.raises(MeasureError, match="dc_high_then_low.txt: cannot read"):
        bench.dlat_dc_figures(tmp_path, NOMINAL)


def test_turn_sweep_refuses_a_table_without_the_tail_net(tmp_path):
    plain_dc(tmp_path)
    path = tmp_path / "dc_low_then_high.txt"
    path.write_text(path.read_text().replace("v(xdut.tail)", "v(xdut.tail2)", 1))
    with pytest.raises(MeasureError, match=re.escape("dc_low_then_high.txt has no column v(xdut.tail)")):
        bench.dlat_dc_figures(tmp_path, NOMINAL)


def test_command_prints_every_dc_figure(tmp_path):
    held_case(tmp_path, "droop_one")
    figures = bench.dlat_dc_figures(tmp_path, NOMINAL)
    later = {"headroom_mv", "knee_mv", "delay_ps", "delay_rise_ps", "delay_fall_ps", "toggle_ghz"}
    missing = [name for name in bench.ORDER["dlat"] if name not in later and name not in figures]
    print(f"{len(bench.ORDER['dlat'])} printed figures, none missing: {not missing}")
    assert not missing


# Delay from made-up tables

def smooth_square(time, edges, start_high=False, width=5e-12):
    """0.4 V differential that steps at each edge, alternately up and down."""
    value = np.full_like(time, 0.4 if start_high else -0.4)
    for number, moment in enumerate(edges):
        up = (number % 2 == 0) != start_high
        value = value + (0.4 if up else -0.4) * (1 + np.tanh((time - moment) / width))
    return value


def write_delay(folder, out_edges, clock_edges=(100e-12, 600e-12, 1100e-12, 1600e-12)):
    # GATE starts high and shuts at 100 ps, opens at 600 ps, shuts again and opens at 1600 ps
    time = np.arange(0, 2.1e-9, 1e-12)
    gate = smooth_square(time, clock_edges, start_high=True)
    data = smooth_square(time, [350e-12, 1350e-12])
    out = smooth_square(time, out_edges)
    rows = "".join(f" {moment:.9e}  {1.0 + g / 2:.9e}  {1.0 - g / 2:.9e}  {1.0 + d / 2:.9e}  {1.0 - d / 2:.9e}  "
                   f"{1.0 + x / 2:.9e}  {1.0 - x / 2:.9e}\n" for moment, g, d, x in zip(time, gate, data, out))
    (Path(folder) / "delay.txt").write_text(" time  v(lg)  v(lg_n)  v(ld)  v(ld_n)  v(lq)  v(lq_n)\n" + rows)


@pytest.mark.parametrize("out_edges, rise, fall", [
    ((700e-12, 1690e-12), 100.0, 90.0),
    ((690e-12, 1700e-12), 90.0, 100.0),
], ids=["slower edge first", "slower edge second"])
def test_delay_figures_take_the_slower_edge(tmp_path, out_edges, rise, fall):
    write_delay(tmp_path, out_edges)
    figures = bench.dlat_delay_figures(tmp_path)
    print(f"rise {figures['delay_rise_ps']:.3f} ps, fall {figures['delay_fall_ps']:.3f} ps, delay {figures['delay_ps']:.3f} ps")
    assert figures["delay_rise_ps"] == pytest.approx(rise, abs=0.01)
    assert figures["delay_fall_ps"] == pytest.approx(fall, abs=0.01)
    assert figures["delay_ps"] == pytest.approx(max(rise, fall), abs=0.01)


@pytest.mark.parametrize("out_edges, message", [
    ((700e-12,), "crosses zero 0 times in the open phase after the opening edge at 1600"),
    ((400e-12, 1700e-12), "in the hold phase after the closing edge at 100"),
    ((700e-12, 1200e-12), "in the hold phase after the closing edge at 1100"),
    ((650e-12, 700e-12, 750e-12, 1700e-12), "crosses zero 3 times in the open phase"),
    ((), "crosses zero 0 times in the open phase after the opening edge at 600"),
], ids=["no fall", "Q moves in the first hold", "Q falls at the closing edge", "Q rings", "Q never moves"])
def test_delay_figures_refuse_a_latch_that_does_not_switch_once(tmp_path, out_edges, message):
    write_delay(tmp_path, out_edges)
    with pytest.raises(MeasureError, match=message) as caught:
        bench.dlat_delay_figures(tmp_path)
    print(caught.value)


def test_delay_figures_refuse_a_clock_that_never_opens(tmp_path):
    write_delay(tmp_path, (700e-12, 1700e-12), clock_edges=(100e-12,))
    with pytest.raises(MeasureError, match="never opens"):
        bench.dlat_delay_figures(tmp_path)


def test_delay_figures_refuse_a_garbled_table(tmp_path):
    write_delay(tmp_path, (700e-12, 1690e-12))
    path = tmp_path / "delay.txt"
    lines = path.read_text().splitlines()
    lines[500] = " ".join(lines[500].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 501 has 6 values for 7 columns"):
        bench.dlat_delay_figures(tmp_path)


# Capture from made-up tables

def write_toggle(folder, name="toggle_0.txt", ghz=1.0, q=None, q_n=None, periods=None, steps=1000):
    """A made-up toggle run of six periods, one held level of Q and Q_N for each hold phase.

    GATE shuts at T/8 and opens at 5T/8 of each period, the data change in the
    middle of each hold phase, and each output steps to its next level a
    quarter period into each open phase. Phase k holds the bit k % 2.
    """
    periods = periods or bench.DLAT_TOGGLE_PERIODS
    count = bench.DLAT_TOGGLE_PERIODS
    period = 1e-9 / ghz
    q = q or [1.2 if phase % 2 else 0.8 for phase in range(count)]
    q_n = q_n or [0.8 if phase % 2 else 1.2 for phase in range(count)]
    time = np.arange(periods * steps + 1) * period / steps

    # Build the clock, the data and the outputs from the phase of each point
    gate = np.where(((time / period) % 1 >= 1 / 8) & ((time / period) % 1 < 5 / 8), -0.4, 0.4)
    data_bit = (np.floor((time - 3 * period / 8) / period) + 1) % 2
    data = np.where(data_bit == 1, 0.4, -0.4)
    step = np.clip(np.floor((time - 3 * period / 4) / period) + 1, 0, count - 1).astype(int)
    level_q, level_qn = np.array(q)[step], np.array(q_n)[step]
    rows = "".join(f" {moment:.9e}  {1.0 + g / 2:.9e}  {1.0 - g / 2:.9e}  {1.0 + d / 2:.9e}  {1.0 - d / 2:.9e}  "
                   f"{x:.9e}  {x_n:.9e}\n" for moment, g, d, x, x_n in zip(time, gate, data, level_q, level_qn))
    (Path(folder) / name).write_text(" time  v(lg)  v(lg_n)  v(ld)  v(ld_n)  v(lq)  v(lq_n)\n" + rows)


def test_capture_of_a_full_swing(tmp_path):
    write_toggle(tmp_path)
    shares = bench.dlat_capture(tmp_path, "toggle_0.txt", 1.0, 400, 500)
    print(f"shares {shares}")
    assert shares == (pytest.approx(1.0, abs=1e-6), pytest.approx(0.8, abs=1e-6))


@pytest.mark.parametrize("q, expected", [
    ([0.8, 1.2, 0.8, 1.1, 0.8, 1.2], 0.75),
    ([0.8, 1.2, 0.8, 1.2, 0.8, 1.1], 0.75),
    ([0.8, 1.2, 0.9, 1.2, 0.8, 1.2], 0.75),
    ([0.8, 1.2, 0.8, 1.2, 0.9, 1.2], 0.75),
    ([0.8, 1.2, 0.9, 1.1, 0.8, 1.2], 0.5),
    ([0.8, 1.2, 0.8, 1.2, 1.2, 1.2], 0.0),
], ids=["weak 1 early", "weak 1 last", "weak 0 early", "weak 0 late", "weak pair", "1 lost"])
def test_capture_takes_the_least_held_gap(tmp_path, q, expected):
    # The first two phases settle and are not read
    write_toggle(tmp_path, q=q)
    share_q, share_qn = bench.dlat_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)
    print(f"Q held at {q}: share {share_q:.4f}, Q_N {share_qn:.4f}")
    assert share_q == pytest.approx(expected, abs=1e-6)
    assert share_qn == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("q, q_n, least", [
    ([0.8, 1.2, 0.8, 1.1, 0.8, 1.2], [1.2, 0.8, 1.2, 0.8, 1.15, 0.8], "Q"),
    ([0.8, 1.2, 0.8, 1.15, 0.8, 1.2], [1.2, 0.8, 1.2, 0.8, 1.1, 0.8], "Q_N"),
], ids=["Q weaker", "Q_N weaker"])
def test_capture_reads_each_output_on_its_own(tmp_path, q, q_n, least):
    write_toggle(tmp_path, q=q, q_n=q_n)
    share_q, share_qn = bench.dlat_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)
    print(f"Q {share_q:.4f}, Q_N {share_qn:.4f}, {least} weaker")
    weaker, stronger = (share_q, share_qn) if least == "Q" else (share_qn, share_q)
    assert weaker == pytest.approx(0.75, abs=1e-6)
    assert stronger == pytest.approx(0.875, abs=1e-6)


def test_capture_of_a_wrong_bit_is_negative(tmp_path):
    # Q and Q_N hold the opposite of the data in the last phase
    write_toggle(tmp_path, q=[0.8, 1.2, 0.8, 1.2, 0.8, 0.8], q_n=[1.2, 0.8, 1.2, 0.8, 1.2, 1.2])
    share_q, share_qn = bench.dlat_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)
    print(f"Q {share_q:.4f}, Q_N {share_qn:.4f}")
    assert share_q == pytest.approx(0.0, abs=1e-6)
    assert share_qn == pytest.approx(0.0, abs=1e-6)
    write_toggle(tmp_path, q=[0.8, 1.2, 0.8, 1.2, 0.8, 0.7], q_n=[1.2, 0.8, 1.2, 0.8, 1.2, 1.3])
    share_q, share_qn = bench.dlat_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)
    assert share_q == pytest.approx(-0.25, abs=1e-6)
    assert share_qn == pytest.approx(-0.25, abs=1e-6)


def test_capture_refuses_a_run_cut_short(tmp_path):
    write_toggle(tmp_path, periods=bench.DLAT_TOGGLE_PERIODS - 1)
    with pytest.raises(MeasureError, match=f"before {bench.DLAT_TOGGLE_PERIODS} periods"):
        bench.dlat_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)


def test_capture_refuses_data_that_do_not_toggle(tmp_path):
    write_toggle(tmp_path)
    path = tmp_path / "toggle_0.txt"
    table = measure.read_table(path)
    rows = "".join(f" {t:.9e}  {g:.9e}  {g_n:.9e}  1.2  0.8  {x:.9e}  {x_n:.9e}\n" for t, g, g_n, x, x_n in
                   zip(table["time"], table["v(lg)"], table["v(lg_n)"], table["v(lq)"], table["v(lq_n)"]))
    path.write_text(" time  v(lg)  v(lg_n)  v(ld)  v(ld_n)  v(lq)  v(lq_n)\n" + rows)
    with pytest.raises(MeasureError, match="did not toggle every cycle"):
        bench.dlat_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)


def test_capture_refuses_a_clock_with_too_few_hold_phases(tmp_path):
    write_toggle(tmp_path)
    path = tmp_path / "toggle_0.txt"
    table = measure.read_table(path)
    gate = np.where(table["time"] < 2.5e-9, table["v(lg)"], 1.2)
    gate_n = np.where(table["time"] < 2.5e-9, table["v(lg_n)"], 0.8)
    rows = "".join(f" {t:.9e}  {g:.9e}  {g_n:.9e}  {d:.9e}  {d_n:.9e}  {x:.9e}  {x_n:.9e}\n" for t, g, g_n, d, d_n, x, x_n in
                   zip(table["time"], gate, gate_n, table["v(ld)"], table["v(ld_n)"], table["v(lq)"], table["v(lq_n)"]))
    path.write_text(" time  v(lg)  v(lg_n)  v(ld)  v(ld_n)  v(lq)  v(lq_n)\n" + rows)
    with pytest.raises(MeasureError, match="complete hold phases, fewer than the 4"):
        bench.dlat_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)


@pytest.mark.parametrize("swing_q, swing_qn", [(0, 400), (400, 0), (-5, 400), (math.nan, 400)])
def test_capture_refuses_a_dc_swing_of_zero_or_less(tmp_path, swing_q, swing_qn):
    write_toggle(tmp_path)
    with pytest.raises(MeasureError, match="is not positive"):
        bench.dlat_capture(tmp_path, "toggle_0.txt", 1.0, swing_q, swing_qn)


# Search of the toggle rate

@pytest.mark.parametrize("shares, first", [
    ([0.9, 0.5, 0.49], 2),
    ([0.9, 0.4999, 0.6], 1),
    ([0.9, 0.7, 0.5], None),
], ids=["half passes", "just short fails", "all pass"])
def test_first_failure_of_a_sweep(shares, first):
    assert measure.first_failure([1e9, 2e9, 3e9], shares, 0.5) == first


def test_first_failure_at_the_lowest_frequency_is_an_error():
    with pytest.raises(MeasureError, match="already at 1 GHz, the lowest frequency run"):
        measure.first_failure([1e9, 2e9], [0.4999, 0.3], 0.5)


@pytest.mark.parametrize("frequencies, shares, message", [
    ([2e9, 1e9], [0.9, 0.4], "not positive and rising"),
    ([1e9, 2e9], [0.9], "differ in length"),
    ([1e9, 2e9], [0.9, math.nan], "not finite"),
])
def test_first_failure_refuses_a_broken_sweep(frequencies, shares, message):
    with pytest.raises(MeasureError, match=message):
        measure.first_failure(frequencies, shares, 0.5)


@pytest.mark.parametrize("threshold", [3.01, 3.3, 3.99])
def test_bisect_closes_on_the_threshold(threshold):
    calls = []

    def passes(ghz):
        calls.append(ghz)
        return ghz <= threshold

    passing, failing = measure.bisect(3.0, 4.0, passes, 5)
    print(f"threshold {threshold} GHz: bracket {passing:.5f} to {failing:.5f} GHz after {calls}")
    assert len(calls) == 5
    assert passing <= threshold < failing
    assert failing - passing == pytest.approx(1 / 32)


@pytest.mark.parametrize("passing, failing, steps", [(4.0, 3.0, 5), (0.0, 1.0, 5), (1.0, 2.0, 0), (1.0, 2.0, 2.5)])
def test_bisect_refuses_a_broken_bracket(passing, failing, steps):
    with pytest.raises(MeasureError):
        measure.bisect(passing, failing, lambda ghz: True, steps)


def fake_toggle(monkeypatch, threshold_ghz):
    """Replace the toggle runs by a share that falls linearly through 0.5 at threshold_ghz."""
    runs = []
    monkeypatch.setattr(bench, "run_ngspice", lambda folder, name, deck, outputs: runs.append(name))

    def capture(folder, name, ghz, swing_q, swing_qn):
        share = 0.5 + 0.1 * (threshold_ghz - ghz)
        return share, share + 0.01

    monkeypatch.setattr(bench, "dlat_capture", capture)
    return runs


def test_toggle_search_stops_at_the_first_failure_and_bisects(tmp_path, monkeypatch):
    runs = fake_toggle(monkeypatch, 4.3)
    header, netlist = write_header(tmp_path), write_netlist(tmp_path)
    found, notes, points = bench.dlat_toggle(tmp_path, header, netlist, [1, 2, 3, 4, 5, 6, 8], 400, 400, bisections=5)
    print(f"toggle {found} GHz, runs {runs}, points {[round(point[0], 4) for point in points]}")
    assert [point[0] for point in points[:5]] == [1, 2, 3, 4, 5]
    assert len(runs) == 5 + 5
    assert 4.3 - 1 / 32 <= found <= 4.3
    assert not notes


def test_toggle_search_that_passes_everywhere_is_a_lower_bound(tmp_path, monkeypatch):
    fake_toggle(monkeypatch, 20)
    header, netlist = write_header(tmp_path), write_netlist(tmp_path)
    found, notes, _ = bench.dlat_toggle(tmp_path, header, netlist, [1, 2, 4], 400, 400, bisections=5)
    assert found == 4
    assert "lower bound" in notes[0]


def test_toggle_search_that_fails_at_once_is_an_error(tmp_path, monkeypatch):
    runs = fake_toggle(monkeypatch, 0.5)
    header, netlist = write_header(tmp_path), write_netlist(tmp_path)
    with pytest.raises(MeasureError, match="already at 1 GHz"):
        bench.dlat_toggle(tmp_path, header, netlist, [1, 2, 4], 400, 400, bisections=5)
    assert len(runs) == 1


# Netlist and deck

@pytest.mark.parametrize("source, size, node", [
    (STANDIN, (12.0, 0.26, 5), "tail"),
    (ROOT / "cells" / "CML_DLAT" / "CML_DLAT.cdl", None, "TAIL"),
], ids=["stand-in", "schematic"])
def test_knee_device_and_tail_net_are_the_netlists(tmp_path, source, size, node):
    header, netlist = write_header(tmp_path), write_netlist(tmp_path, latch=source)
    if source.suffix == ".cdl":
        netlist.write_text(kit_subcircuits(netlist.read_text()))
    tail = bench.tail_size(netlist, "CML_DLAT")
    deck = bench.dlat_deck(header, netlist)
    line = re.search(r"(?m)^xknee .*$", deck)[0]
    print(f"{source.name}: {line}, tail net {tail['node']}")
    assert tail["node"] == node
    assert f"v(xdut.{node.lower()})" in deck
    if size:
        found = dict(re.findall(r"\b(w|l|ng)=([0-9.]+)u?\b", line))
        assert (float(found["w"]), float(found["l"]), int(found["ng"])) == pytest.approx(size)


def test_tail_fingers_on_two_nets_fail(tmp_path):
    netlist = write_netlist(tmp_path, latch=CASES / "CML_DLAT_tail_split.spice")
    with pytest.raises(BenchError, match="drain into TAIL, TAIL2, not one tail net"):
        bench.dlat_deck(write_header(tmp_path), netlist)


def test_deck_of_a_toggle_run_leaves_out_the_fixed_runs(tmp_path):
    header, netlist = write_header(tmp_path), write_netlist(tmp_path)
    fixed = bench.dlat_deck(header, netlist)
    toggle = bench.dlat_deck(header, netlist, 3.5, "toggle_2.txt")
    assert "if 1\n" in fixed and "wrdata toggle" not in fixed
    assert "if 0\n" in toggle and "wrdata toggle_2.txt v(lg)" in toggle
    period = 1e-9 / 3.5
    assert f"tran {period / bench.DLAT_TOGGLE_STEPS_PER_PERIOD:.6e} {bench.DLAT_TOGGLE_PERIODS * period:.6e}" in toggle


def test_latch_ports_in_another_order_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt CML_DLAT D D_N GATE_N GATE Q Q_N VBN VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="has ports D D_N GATE_N GATE"):
        bench.check_ports(netlist, ["CML_DLAT"])


def test_command_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "quelm.bench", "dlat"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert " = " not in done.stdout


def test_command_without_the_latch_in_the_netlist_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "CML_BIAS" / "CML_BIAS.cdl").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code = bench.main(["dlat"])
    out, err = capsys.readouterr()
    print(err)
    assert code == 1
    assert "holds no .subckt CML_DLAT" in err
    assert " = " not in out
