# Tests of the spec benches buf_x1 and bias

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from quelm import bench
from quelm import design_points
from quelm import measure
from quelm.bench import BenchError

from bench_support import estimate_window, kit_subcircuits, run_deck, write_header

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench"

# Sheet resistance of rppd at tt, the kit's cornerRES.lib
RPPD_SHEET_TT = 260.0


# Inputs as signoff gives them

def schematic(cell):
    """The committed schematic of a cell."""
    return ROOT / "cells" / cell / f"{cell}.cdl"


def write_netlist(folder, cells=("CML_BUF_X1", "CML_BIAS"), sources=None):
    """The schematics as a SPICE netlist, each kit MOS called as the subcircuit it is.

    sources maps a cell to another netlist of it, a case file for example.
    """
    sources = sources or {}
    parts = []
    for cell in cells:
        text = Path(sources.get(cell, schematic(cell))).read_text(encoding="utf-8")
        parts.append(kit_subcircuits(text))
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(parts), encoding="utf-8")
    return path


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("buf_x1_tt")
    print(f"\nrunning buf_x1 on the schematics at tt in {folder}")
    figures, notes, shares = bench.buf_x1(folder, write_header(folder), write_netlist(folder))
    for name, value in figures.items():
        print(f"  {name} = {value:.6g}")
    return figures, notes, shares


@pytest.fixture(scope="module")
def typical_node(tmp_path_factory):
    """Load resistance and output node capacitance of CML_BUF_X1 at tt, by hand and by AC."""
    folder = tmp_path_factory.mktemp("node_tt")
    size = design_points.sizes("CML_BUF_X1")
    load = size["load"]
    resistance = design_points.rppd_ohms(load["w"], load["l"], load["b"], RPPD_SHEET_TT)

    # Measure the capacitance at X by AC, once with X high and once with X low.
    # It holds the 10 fF load, the pair device's drain junction and gate-drain
    # overlap (gate held, so without the Miller share) and the rppd's own
    # capacitance. Wiring adds nothing on the schematic.
    print(f"\nmeasuring the output node capacitance at tt in {folder}")
    header, netlist = write_header(folder), write_netlist(folder)
    deck = node_capacitance_deck(header, netlist, size["load_ff"], size["swing_mv"] / 1000)
    table = run_deck(folder, "node", deck, ["node.txt"])
    node = float((table["c_high"][0] + table["c_low"][0]) / 2)
    print(f"  node capacitance {table['c_high'][0] * 1e15:.2f} fF with X high, {table['c_low'][0] * 1e15:.2f} fF with X low, "
          f"{(node - size['load_ff'] * 1e-15) * 1e15:.2f} fF beside the load, load {resistance:.0f} ohm")
    return resistance, node


@pytest.fixture(scope="module")
def typical_bias(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_tt")
    print(f"\nrunning bias on the schematic at tt in {folder}")
    figures = bench.bias(folder, write_header(folder), write_netlist(folder, ["CML_BIAS"]))
    for name, value in figures.items():
        print(f"  {name} = {value:.6g}")
    return figures


# Mirror ratio of the design points

@pytest.mark.ngspice
def test_committed_mirror_ratio_is_the_measured_one(typical):
    # R is set from mirror_tt, so it must be the tail current that tt really gives
    figures, _, _ = typical
    table = design_points.load()
    measured = figures["tail_ua"] / table["cells"]["CML_BUF_X1"]["tail_ua"]
    print(f"mirror ratio at tt: measured {measured:.4f}, committed {table['library']['mirror_tt']}")
    assert measured == pytest.approx(table["library"]["mirror_tt"], abs=0.005)


# Swing

@pytest.mark.ngspice
def test_swing_is_tail_current_times_load(typical):
    figures, _, _ = typical
    load = design_points.sizes("CML_BUF_X1")["load"]
    resistance = design_points.rppd_ohms(load["w"], load["l"], load["b"], RPPD_SHEET_TT)

    # Compare each output with I R of the state that pulls it low
    for output, state in (("swing_x_mv", "tail_a0_ua"), ("swing_xn_mv", "tail_a1_ua")):
        expected = figures[state] * 1e-6 * resistance * 1000
        print(f"{output}: {figures[output]:.2f} mV against I R = {figures[state]:.2f} uA x {resistance:.0f} ohm = {expected:.2f} mV")
        assert figures[output] == pytest.approx(expected, rel=0.05)


# Delay

def node_capacitance_deck(header, netlist, load_ff, swing_v):
    # Two buffers, one per held input state, each with its own bias, and 1 A of AC into X
    return f"""* output node capacitance of CML_BUF_X1
.include "{header}"
.include "{netlist}"
vdd vdd 0 {{vdd}}
irefh vdd irefh 100u
irefl vdd irefl 100u
xbiash irefh vbnh vdd 0 CML_BIAS
xbiasl irefl vbnl vdd 0 CML_BIAS
vhigh high 0 {{vdd}}
vlow low 0 {{vdd - {swing_v}}}
xhigh high low xh xhn vbnh vdd 0 CML_BUF_X1
xlow low high xl xln vbnl vdd 0 CML_BUF_X1
ch xh 0 {load_ff}f
chn xhn 0 {load_ff}f
cl xl 0 {load_ff}f
cln xln 0 {load_ff}f
iach 0 xh dc 0 ac 1
iacl 0 xl dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
ac lin 1 1e9 1e9
let c_high = imag(1 / v(xh)) / (2 * pi * real(frequency))
let c_low = imag(1 / v(xl)) / (2 * pi * real(frequency))
wrdata node.txt c_high c_low
.endc
.end
"""


# On the schematic at tt the delay is 1.16 times 0.69 R C and the toggle rate
# 0.89 times the single-pole estimate, with R from the kit's sheet resistance
# and C measured by AC. Hold each ratio within a factor of 1.25 of that value,
# so that a figure off by a factor of 2 lands 1.6 times (2 / 1.25) outside the
# window in either direction.
DELAY_RC_RATIO = 1.16
TOGGLE_RC_RATIO = 0.89


@pytest.mark.parametrize("ratio", [DELAY_RC_RATIO, TOGGLE_RC_RATIO], ids=["delay", "toggle"])
def test_estimate_window_catches_a_factor_of_two(ratio):
    low, high = estimate_window(ratio)
    print(f"window {low:.3f} to {high:.3f} around {ratio}")
    assert low < ratio < high

    # Check figures too short and too long by 1.9 and 2
    for factor in (1.9, 2.0):
        for wrong in (ratio / factor, ratio * factor):
            print(f"  off by {factor:g}: {wrong:.3f}")
            assert not low < wrong < high


@pytest.mark.ngspice
def test_delay_matches_the_rc_estimate(typical, typical_node):
    figures, _, _ = typical
    resistance, node = typical_node
    extra = node - design_points.sizes("CML_BUF_X1")["load_ff"] * 1e-15
    assert 0 < extra < 10e-15

    # Compare both edges with 0.69 R C
    estimate = 0.69 * resistance * node * 1e12
    low, high = estimate_window(DELAY_RC_RATIO)
    for edge in ("delay_rise_ps", "delay_fall_ps", "delay_ps"):
        ratio = figures[edge] / estimate
        print(f"{edge}: {figures[edge]:.2f} ps against 0.69 R C = {estimate:.2f} ps, ratio {ratio:.3f}, "
              f"window {low:.3f} to {high:.3f}")
        assert low < ratio < high


@pytest.mark.ngspice
@pytest.mark.parametrize("pulled, slower", [("dx_n", "delay_fall_ps"), ("dx", "delay_rise_ps")])
def test_delay_edges_are_not_exchanged(tmp_path, pulled, slower):
    # Pull one output of the delay DUT down by 30 uA, which moves its levels by
    # about 120 mV. With X_N pulled down, X - X_N crosses zero early when it rises
    # and late when it falls, and the other way round with X pulled down.
    header, netlist = write_header(tmp_path), write_netlist(tmp_path)
    figures, _, _ = bench.buf_x1(tmp_path, header, netlist, frequencies_ghz=[], extra=f"ioffset {pulled} 0 30u")
    faster = "delay_rise_ps" if slower == "delay_fall_ps" else "delay_fall_ps"
    print(f"{pulled} pulled down: rise {figures['delay_rise_ps']:.2f} ps, fall {figures['delay_fall_ps']:.2f} ps")
    assert figures[slower] > figures[faster] + 10
    assert figures["delay_ps"] == figures[slower]


# Headroom

@pytest.mark.ngspice
@pytest.mark.parametrize("source", [None, CASES / "CML_BUF_X1_tail_short.cdl"], ids=["schematic", "short tail"])
def test_knee_matches_a_sweep_of_the_tail_device(typical, tmp_path, source):
    # Run the bench again on a netlist whose tail is shorter than the design point
    if source is None:
        figures, _, _ = typical
        source = schematic("CML_BUF_X1")
    else:
        print(f"\nrunning buf_x1 with the tail of {source.name} in {tmp_path}")
        netlist = write_netlist(tmp_path, sources={"CML_BUF_X1": source})
        figures, _, _ = bench.buf_x1(tmp_path, write_header(tmp_path), netlist, frequencies_ghz=[])

    # Read the tail's size from the netlist the bench ran on
    cdl = source.read_text(encoding="utf-8")
    tail = re.search(r"(?m)^MT\s+\S+\s+VBN\s+.*\bw=(\S+)\s+l=(\S+)\s+ng=(\d+)", cdl)
    assert tail, f"no tail device MT on VBN in {source.name}"
    print(f"tail of {source.name}: w={tail[1]} l={tail[2]} ng={tail[3]}")

    # Sweep the drain in 1 mV steps at the bench's VBN
    deck = f"""* tail device alone
.include "{write_header(tmp_path)}"
vgate gate 0 {figures['vbn_mv'] / 1000:.6f}
vdrain drain 0 0
xtail drain gate 0 0 sg13_lv_nmos w={tail[1]} l={tail[2]} ng={tail[3]}
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
dc vdrain 0 0.8 0.001
wrdata tail.txt i(vdrain)
.endc
.end
"""
    table = run_deck(tmp_path, "tail", deck, ["tail.txt"])
    drain, current = table["v-sweep"], -table["i(vdrain)"]

    # Take the highest grid point below 0.5 V that is 5% short of the line
    at = {round(volts, 3): amps for volts, amps in zip(drain, current)}
    slope = (at[0.7] - at[0.5]) / 0.2
    short = [volts for volts, amps in zip(drain, current)
             if volts < 0.5 and amps <= 0.95 * (at[0.5] + slope * (volts - 0.5))]
    assert short, "the tail device never falls 5% short of the line"
    knee_mv = max(short) * 1000
    print(f"knee {figures['knee_mv']:.1f} mV in the bench, {knee_mv:.1f} mV from the sweep; "
          f"headroom {figures['headroom_mv']:.1f} mV, tail drain {figures['tail_drain_mv']:.1f} mV")
    assert figures["knee_mv"] == pytest.approx(knee_mv, abs=5)
    assert figures["headroom_mv"] == pytest.approx(figures["tail_drain_mv"] - knee_mv, abs=5)


# Toggle rate

@pytest.mark.ngspice
def test_toggle_matches_the_single_pole_estimate(typical, typical_node):
    figures, notes, shares = typical
    resistance, node = typical_node

    # Solve tanh(1 / (4 f tau)) = 0.5 with tau = R C, independent of the bench's delay
    tau = resistance * node
    estimate = 1 / (4 * tau * math.atanh(0.5)) / 1e9
    ratio = figures["toggle_ghz"] / estimate
    low, high = estimate_window(TOGGLE_RC_RATIO)
    print(f"toggle {figures['toggle_ghz']:.2f} GHz against {estimate:.2f} GHz for one pole of R C = {tau * 1e12:.1f} ps, "
          f"ratio {ratio:.3f}, window {low:.3f} to {high:.3f}")
    for ghz, (x, x_n) in zip(bench.TOGGLE_GHZ, shares):
        print(f"  {ghz:g} GHz: X {x:.3f}, X_N {x_n:.3f} of the DC swing")
    assert low < ratio < high
    assert not notes


# Mirror

@pytest.mark.ngspice
def test_iout_matches_a_direct_simulation_of_the_mirror(typical_bias, tmp_path):
    bias = design_points.sizes("CML_BIAS")
    tail = design_points.sizes("CML_BUF_X1")["tail"]
    diode, filter_, cap = bias["diode"], bias["filter"], bias["cap"]

    # Write the mirror device by device, without the cell
    deck = f"""* mirror of CML_BIAS into one X1 tail device
.include "{write_header(tmp_path)}"
vdd vdd 0 {{vdd}}
iref vdd diode {bias['iref_ua']}u
xdiode diode diode 0 0 sg13_lv_nmos w={diode['w']}u l={diode['l']}u ng={diode['ng']}
xfilter diode gate 0 rppd w={filter_['w']}u l={filter_['l']}u b={filter_['b']}
xcap 0 gate 0 0 sg13_lv_nmos w={cap['w']}u l={cap['l']}u ng={cap['ng']}
vdrain drain 0 0.35
xtail drain gate 0 0 sg13_lv_nmos w={tail['w']}u l={tail['l']}u ng={tail['ng']}
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
dc vdrain 0.35 0.35 0.01
wrdata mirror.txt i(vdrain)
.endc
.end
"""
    table = run_deck(tmp_path, "mirror", deck, ["mirror.txt"])
    direct = -table["i(vdrain)"][0] * 1e6
    print(f"iout {typical_bias['iout_ua']:.3f} uA in the bench, {direct:.3f} uA simulated directly")
    assert typical_bias["iout_ua"] == pytest.approx(direct, rel=0.01)


# Figures from made-up tables

DC_HEADER = " v-sweep  v(x)  v(x_n)  i(vdut)  v(xdut.tail)  v(vbn)  v(a)  v(a_n)\n"


def write_dc_states(folder, rows):
    (Path(folder) / "dc_states.txt").write_text(DC_HEADER + "".join(" ".join(map(str, row)) + "\n" for row in rows))


@pytest.mark.parametrize("low, high, expected", [(-95e-6, -104e-6, 95.0), (-104e-6, -95e-6, 95.0), (-103e-6, -108e-6, 108.0)])
def test_dc_figures_take_the_tail_current_furthest_from_nominal(tmp_path, low, high, expected):
    write_dc_states(tmp_path, [[0, 0.8, 1.2, low, 0.47, 0.55, 0.8, 1.2], [1, 1.2, 0.81, high, 0.46, 0.55, 1.2, 0.8]])
    figures = bench.dc_figures(tmp_path, {"swing_mv": 400, "tail_ua": 100})
    assert figures["tail_ua"] == pytest.approx(expected)
    assert figures["swing_x_mv"] == pytest.approx(400)
    assert figures["swing_xn_mv"] == pytest.approx(390)
    assert figures["swing_mv"] == pytest.approx(390)
    assert figures["tail_drain_mv"] == pytest.approx(460)


@pytest.mark.parametrize("x, x_n, drain, swing, lowest", [
    ((0.8, 1.2), (1.2, 0.81), (0.47, 0.46), 390.0, 460.0),
    ((0.78, 1.2), (1.2, 0.81), (0.45, 0.47), 420.0, 450.0),
], ids=["X_N further, lower drain second", "X further, lower drain first"])
def test_dc_figures_pick_in_either_order(tmp_path, x, x_n, drain, swing, lowest):
    # Rows are state 0 (A low) and state 1 (A high)
    write_dc_states(tmp_path, [[0, x[0], x_n[0], -1e-4, drain[0], 0.55, 0.8, 1.2],
                               [1, x[1], x_n[1], -1e-4, drain[1], 0.55, 1.2, 0.8]])
    figures = bench.dc_figures(tmp_path, {"swing_mv": 400, "tail_ua": 100})
    print(f"swings X {figures['swing_x_mv']:.1f} and X_N {figures['swing_xn_mv']:.1f} mV give {figures['swing_mv']:.1f} mV, "
          f"tail drains {drain} V give {figures['tail_drain_mv']:.1f} mV")
    assert figures["swing_mv"] == pytest.approx(swing)
    assert figures["tail_drain_mv"] == pytest.approx(lowest)


@pytest.mark.parametrize("state_0, state_1", [(1e-4, -1e-4), (-1e-4, 1e-4), (-1e-4, 0.0)])
def test_dc_figures_refuse_a_tail_current_of_the_wrong_sign(tmp_path, state_0, state_1):
    # i(vdut) is negative for a current that the DUT draws
    write_dc_states(tmp_path, [[0, 0.8, 1.2, state_0, 0.47, 0.55, 0.8, 1.2], [1, 1.2, 0.8, state_1, 0.46, 0.55, 1.2, 0.8]])
    with pytest.raises(measure.MeasureError, match="not a positive current"):
        bench.dc_figures(tmp_path, {"swing_mv": 400, "tail_ua": 100})


@pytest.mark.parametrize("x, x_n, message", [
    ((0.8, 1.2), (1.19, 1.19), "X_N does not follow A_N"),
    ((0.8, 1.2), (1.0, 1.0), "X_N does not follow A_N"),
    ((0.8, 1.2), (0.8, 1.2), "X_N does not follow A_N"),
    ((1.0, 1.0), (1.2, 0.8), "X does not follow A"),
    ((0.8, 0.85), (1.2, 1.15), "X does not follow A: X - X_N is"),
], ids=["X_N stuck high", "X_N stuck midway", "X_N follows A", "X stuck midway", "outputs never cross"])
def test_dc_figures_refuse_an_output_that_does_not_follow(tmp_path, x, x_n, message):
    write_dc_states(tmp_path, [[0, x[0], x_n[0], -1e-4, 0.47, 0.55, 0.8, 1.2],
                               [1, x[1], x_n[1], -1e-4, 0.47, 0.55, 1.2, 0.8]])
    with pytest.raises(measure.MeasureError, match=re.escape(message)) as caught:
        bench.dc_figures(tmp_path, {"swing_mv": 400, "tail_ua": 100})
    print(caught.value)


def test_dc_figures_refuse_outputs_that_do_not_follow_a(tmp_path):
    write_dc_states(tmp_path, [[0, 1.2, 0.8, -1e-4, 0.47, 0.55, 0.8, 1.2], [1, 0.8, 1.2, -1e-4, 0.47, 0.55, 1.2, 0.8]])
    with pytest.raises(measure.MeasureError, match="X does not follow A"):
        bench.dc_figures(tmp_path, {"swing_mv": 400, "tail_ua": 100})


def test_dc_figures_refuse_a_missing_state(tmp_path):
    write_dc_states(tmp_path, [[1, 1.2, 0.8, -1e-4, 0.47, 0.55, 1.2, 0.8]])
    with pytest.raises(measure.MeasureError, match="not 0 and 1"):
        bench.dc_figures(tmp_path, {"swing_mv": 400, "tail_ua": 100})


def test_toggle_amplitudes_refuse_a_run_cut_short(tmp_path):
    # One period of 1 GHz written where eight were asked for
    time = np.linspace(0, 1e-9, 101)
    rows = "".join(f" {moment:.6e}  {1.0 + 0.2 * math.sin(2e9 * math.pi * moment):.6e}  1.0\n" for moment in time)
    (tmp_path / "toggle_0.txt").write_text(" time  v(dx)  v(dx_n)\n" + rows)
    with pytest.raises(measure.MeasureError, match="before 8 periods"):
        bench.toggle_amplitudes(tmp_path, [1], 400, 400)


def write_toggle(folder, index, periods, ghz=1):
    # Sine of 0.4 V peak to peak on X and X_N, 100 points a period
    time = np.linspace(0, periods / (ghz * 1e9), periods * 100 + 1)
    rows = "".join(f" {moment:.9e}  {1.0 + 0.2 * math.sin(2e9 * ghz * math.pi * moment):.9e}  "
                   f"{1.0 - 0.2 * math.sin(2e9 * ghz * math.pi * moment):.9e}\n" for moment in time)
    (Path(folder) / f"toggle_{index}.txt").write_text(" time  v(dx)  v(dx_n)\n" + rows)


def test_toggle_amplitudes_of_a_full_run(tmp_path):
    write_toggle(tmp_path, 0, 8)
    shares = bench.toggle_amplitudes(tmp_path, [1], 400, 500)
    print(f"shares {shares}")
    assert shares[0] == (pytest.approx(1.0, abs=1e-3), pytest.approx(0.8, abs=1e-3))


@pytest.mark.parametrize("swing_x, swing_xn", [(0, 400), (400, 0), (-5, 400), (400, -5), (math.nan, 400), (400, math.nan)])
def test_toggle_amplitudes_refuse_a_dc_swing_of_zero_or_less(tmp_path, swing_x, swing_xn):
    write_toggle(tmp_path, 0, 8)
    with pytest.raises(measure.MeasureError, match="leave no toggle amplitude"):
        bench.toggle_amplitudes(tmp_path, [1], swing_x, swing_xn)


def write_delay(folder, out_edges):
    # Input rising at 100 ps and falling at 600 ps, output at out_edges, 0.4 V differential
    time = np.arange(0, 1.3e-9, 1e-12)
    into = 0.2 * (np.tanh((time - 100e-12) / 5e-12) - np.tanh((time - 600e-12) / 5e-12) - 1)
    out = 0.2 * (np.tanh((time - out_edges[0]) / 5e-12) - np.tanh((time - out_edges[1]) / 5e-12) - 1)
    rows = "".join(f" {moment:.9e}  {1.0 + a:.9e}  {1.0 - a:.9e}  {1.0 + x:.9e}  {1.0 - x:.9e}\n"
                   for moment, a, x in zip(time, into, out))
    (Path(folder) / "delay.txt").write_text(" time  v(da)  v(da_n)  v(dx)  v(dx_n)\n" + rows)


@pytest.mark.parametrize("out_edges, rise, fall", [
    ((135e-12, 630e-12), 35.0, 30.0),
    ((130e-12, 635e-12), 30.0, 35.0),
], ids=["slower edge first", "slower edge second"])
def test_delay_figures_take_the_slower_edge(tmp_path, out_edges, rise, fall):
    write_delay(tmp_path, out_edges)
    figures = bench.delay_figures(tmp_path)
    print(f"rise {figures['delay_rise_ps']:.3f} ps, fall {figures['delay_fall_ps']:.3f} ps, delay {figures['delay_ps']:.3f} ps")
    assert figures["delay_rise_ps"] == pytest.approx(rise, abs=0.01)
    assert figures["delay_fall_ps"] == pytest.approx(fall, abs=0.01)
    assert figures["delay_ps"] == pytest.approx(max(rise, fall), abs=0.01)


# Figures of bias from made-up tables

BIAS_HEADER = " v-sweep  v(mirror_d)  i(vmirror)  v(vbn)  v(iref)\n"


@pytest.mark.parametrize("rows, message", [
    ([[0.35, 0.35, -9e-5, 0.55, 0.55]], None),
    ([[0.35, 0.35 + 0.5e-9, -9e-5, 0.55, 0.55]], None),
    ([[0.35, 0.35 + 2e-9, -9e-5, 0.55, 0.55]], "not one point at 0.35 V"),
    ([[0.3, 0.3, -9e-5, 0.55, 0.55]], "not one point at 0.35 V"),
    ([[0.35, 0.35, -9e-5, 0.55, 0.55], [0.36, 0.36, -9e-5, 0.55, 0.55]], "not one point at 0.35 V"),
    ([[0.35, 0.35, 9e-5, 0.55, 0.55]], "not a positive current"),
    ([[0.35, 0.35, 0.0, 0.55, 0.55]], "not a positive current"),
], ids=["0.35 V", "0.5 nV over", "2 nV over", "0.3 V", "two points", "wrong sign", "no current"])
def test_bias_figures_from_a_made_up_table(tmp_path, monkeypatch, rows, message):
    # Skip ngspice and read the table written here
    monkeypatch.setattr(bench, "run_ngspice", lambda *arguments: None)
    (tmp_path / "bias.txt").write_text(BIAS_HEADER + "".join(" ".join(map(str, row)) + "\n" for row in rows))
    header, netlist = write_header(tmp_path), write_netlist(tmp_path, ["CML_BIAS"])
    if message is None:
        figures = bench.bias(tmp_path, header, netlist)
        assert figures["iout_ua"] == pytest.approx(90)
        return
    with pytest.raises(measure.MeasureError, match=message) as caught:
        bench.bias(tmp_path, header, netlist)
    print(caught.value)


# Tail of the netlist

@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("260n", 260e-9), ("0.26U", 0.26e-6), ("4e-6", 4e-6), ("1meg", 1e6), ("2", 2.0),
    ("2x", None), ("2um", None), ("u", None), ("", None),
])
def test_spice_numbers(text, value):
    found = bench.spice_number(text)
    assert found == (None if value is None else pytest.approx(value, rel=1e-12))


def device_size(deck, name):
    """w, l in um and ng of one instance line of a deck."""
    line = re.search(rf"(?m)^{name} .*$", deck)
    assert line, f"no instance {name} in the deck"
    found = dict(re.findall(r"\b(w|l|ng)=([0-9.eE+-]+)u?\b", line[0]))
    return float(found["w"]), float(found["l"]), int(found["ng"])


@pytest.mark.parametrize("source, size", [
    (schematic("CML_BUF_X1"), (12.0, 0.26, 5)),
    (CASES / "CML_BUF_X1_extracted.spice", (4.0, 0.26, 2)),
    (CASES / "CML_BUF_X1_tail_three_fingers.spice", (6.0, 0.26, 3)),
    (CASES / "CML_BUF_X1_tail_short.cdl", (4.0, 0.13, 2)),
    (CASES / "CML_BUF_X1_tail_with_capacitor.spice", (4.0, 0.26, 2)),
], ids=lambda value: value.name if isinstance(value, Path) else None)
def test_knee_device_is_the_netlist_tail(tmp_path, source, size):
    header = write_header(tmp_path)
    netlist = write_netlist(tmp_path, sources={"CML_BUF_X1": source})
    found = device_size(bench.buf_x1_deck(header, netlist), "xknee")
    print(f"{source.name}: knee device w {found[0]:g} um, l {found[1]:g} um, ng {found[2]}")
    assert found == pytest.approx(size)


@pytest.mark.parametrize("source, size", [
    (CASES / "CML_BUF_X1_extracted.spice", (4.0, 0.26, 2)),
    (CASES / "CML_BUF_X1_tail_three_fingers.spice", (6.0, 0.26, 3)),
], ids=lambda value: value.name if isinstance(value, Path) else None)
def test_mirror_device_is_the_netlist_tail(tmp_path, source, size):
    header = write_header(tmp_path)
    netlist = write_netlist(tmp_path, ["CML_BIAS", "CML_BUF_X1"], sources={"CML_BUF_X1": source})
    found = device_size(bench.bias_deck(header, netlist), "xmirror")
    print(f"{source.name}: mirror device w {found[0]:g} um, l {found[1]:g} um, ng {found[2]}")
    assert found == pytest.approx(size)


def test_mirror_device_without_a_buffer_in_the_netlist_is_the_design_point(tmp_path):
    header, netlist = write_header(tmp_path), write_netlist(tmp_path, ["CML_BIAS"])
    tail = design_points.sizes("CML_BUF_X1")["tail"]
    found = device_size(bench.bias_deck(header, netlist), "xmirror")
    assert found == pytest.approx((tail["w"], tail["l"], tail["ng"]))


@pytest.mark.parametrize("source, message", [
    ("CML_BUF_X1_no_tail.spice", "no tail device"),
    ("CML_BUF_X1_tail_lengths.spice", "differ in length"),
    ("CML_BUF_X1_tail_widths.spice", "differ in width"),
    ("CML_BUF_X1_tail_garbled.spice", "w=2x, which is not a number"),
    ("CML_BUF_X1_tail_bulk.spice", "bulk on sub"),
    ("CML_BUF_X1_tail_spaced.spice", "the word 'w' among its parameters"),
    ("CML_BUF_X1_tail_no_length.spice", "X6 of CML_BUF_X1 .* has no l"),
    ("CML_BUF_X1_tail_zero_width.spice", "w=0u, which is not positive"),
    ("CML_BUF_X1_tail_half_finger.spice", "ng=1.5, which is not a whole number"),
    ("CML_BUF_X1_no_ends.spice", "has no .ends"),
])
def test_knee_device_refuses_a_tail_it_cannot_copy(tmp_path, source, message):
    header = write_header(tmp_path)
    netlist = write_netlist(tmp_path, sources={"CML_BUF_X1": CASES / source})
    with pytest.raises(BenchError, match=message) as caught:
        bench.buf_x1_deck(header, netlist)
    print(caught.value)


# Failures

def test_fill_refuses_a_missing_or_unused_value():
    with pytest.raises(BenchError, match="does not give"):
        bench.fill("v1 a 0 @{level}", {})
    with pytest.raises(BenchError, match="no place for"):
        bench.fill("v1 a 0 1", {"level": 1})


def test_ports_in_another_order_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt CML_BUF_X1 A_N A X X_N VBN VDD VSS\n.ends\n.subckt CML_BIAS IREF VBN VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="has ports A_N A X"):
        bench.check_ports(netlist, ["CML_BUF_X1", "CML_BIAS"])
    bench.check_ports(netlist, ["CML_BIAS"])


def test_ports_on_continuation_lines_are_read(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT CML_BIAS IREF VBN\n+ VDD VSS\n.ENDS\n")
    assert bench.subckt_ports(netlist, "CML_BIAS") == ["IREF", "VBN", "VDD", "VSS"]


def test_a_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt OTHER A B\n.ends\n")
    with pytest.raises(BenchError, match="no .subckt CML_BIAS"):
        bench.check_ports(netlist, ["CML_BIAS"])


def test_command_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "quelm.bench", "bias"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert " = " not in done.stdout


@pytest.mark.ngspice
def test_command_prints_the_bias_figures(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(write_header(tmp_path)),
                       SIGNOFF_NETLIST=str(write_netlist(tmp_path, ["CML_BIAS"])), SIGNOFF_CORNER="tt",
                       HOME="")
    done = subprocess.run([sys.executable, "-m", "quelm.bench", "bias"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stdout.strip())
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert set(printed) == {"iout_ua", "vbn_mv", "iref_mv"}
    assert 50 < float(printed["iout_ua"]) < 150

    # Say that the mirror device is the design point's, for want of a CML_BUF_X1
    assert "note: the netlist holds no CML_BUF_X1" in done.stdout


@pytest.mark.ngspice
def test_command_fails_when_the_lowest_toggle_frequency_fails(tmp_path, monkeypatch, capsys):
    # Run the bench at 40 GHz alone, far above what the buffer reaches
    original = bench.buf_x1
    monkeypatch.setattr(bench, "TOGGLE_GHZ", [40])
    monkeypatch.setattr(bench, "buf_x1", lambda folder, header, netlist, *rest, **keywords:
                        original(folder, header, netlist, frequencies_ghz=[40]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write_netlist(tmp_path)))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code = bench.main(["buf_x1"])
    out, err = capsys.readouterr()
    print(out, err)
    assert code == 1
    assert "already at 40 GHz, the lowest frequency run" in err
    assert " = " not in out


@pytest.mark.ngspice
def test_command_fails_when_ngspice_fails(tmp_path):
    # Call an rppd model that the kit does not have
    netlist = write_netlist(tmp_path, ["CML_BIAS"])
    netlist.write_text(netlist.read_text().replace(" rppd ", " rppd_nokit "))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(write_header(tmp_path)),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, "-m", "quelm.bench", "bias"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert " = " not in done.stdout
