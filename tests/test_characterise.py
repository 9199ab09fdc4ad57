# Tests of the characteriser

import itertools
import math
import os
import re
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from quelm import bench
from quelm import characterise
from quelm.characterise import CharacteriseError
from quelm.liberty_reader import Library
from quelm.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = {"tt": ROOT / "lib" / "quelm_tt_1p20V_25C.lib", "ss": ROOT / "lib" / "quelm_ss_1p08V_125C.lib"}
VDD = {"tt": 1.2, "ss": 1.08}

# Time step of the made-up runs, and the width of their vertical steps
GRID_S = 1e-12
JUMP_S = 1e-16


# Made-up edge runs

# Each output edge is a straight 0.4 V ramp that begins some time after the
# input edge begins, in ns. The input ramp lasts 0.08 / 0.6 ns, so A crosses
# VDD - 0.2 V 0.0666667 ns after it begins. The output crosses VDD - 0.2 V
# half way through its ramp and the slew thresholds at 20% and 80% of it.
OUTPUT_EDGES = {
    ("X", "rise"): (0.04, 0.10),
    ("X_N", "rise"): (0.05, 0.15),
    ("X", "fall"): (0.08, 0.20),
    ("X_N", "fall"): (0.06, 0.05),
}

# Hand values of those ramps, in ns
HAND_FIGURES = {
    ("X", "cell_rise"): 0.023333,        # 0.04 + 0.05 - 0.066667
    ("X", "rise_transition"): 0.06,      # 0.6 x 0.10
    ("X_N", "cell_fall"): 0.058333,      # 0.05 + 0.075 - 0.066667
    ("X_N", "fall_transition"): 0.09,    # 0.6 x 0.15
    ("X", "cell_fall"): 0.113333,        # 0.08 + 0.10 - 0.066667
    ("X", "fall_transition"): 0.12,      # 0.6 x 0.20
    ("X_N", "cell_rise"): 0.018333,      # 0.06 + 0.025 - 0.066667
    ("X_N", "rise_transition"): 0.03,    # 0.6 x 0.05
}

# Supply current pulses above the static current of the new state,
# (start after the input edge begins in ns, length in ps, height in A)
PULSES = {"rise": (0.05, 20, 50e-6), "fall": (0.10, 10, 30e-6)}
PULSE_CHARGE = {"rise": 1e-15, "fall": 3e-16}      # 50 uA x 20 ps, 30 uA x 10 ps
STATIC = {"A0": 100e-6, "A1": 97e-6}


def time_grid(stop, points):
    """A 1 ps grid up to stop with the breakpoints added."""
    grid = np.arange(0, stop + 1.5 * GRID_S, GRID_S)
    return np.unique(np.concatenate([grid, points]))


def ramp_points(low, high, start, length, rising):
    first, second = (low, high) if rising else (high, low)
    return [(start, first), (start + length, second)]


def edge_run(corner, slew_ns=0.08, edges=None, end_current=None, end_early_s=0.0, top=None, drop=()):
    """A made-up table of one edge run as characterise.table_deck would write it.

    top replaces the high level of X, end_current the supply current of the
    last 100 ps, end_early_s cuts the run short.
    """
    edges = {**OUTPUT_EDGES, **(edges or {})}
    vdd = VDD[corner]
    low = vdd - 0.4
    length, rise, fall, stop = characterise.window(slew_ns)
    starts = {"rise": rise, "fall": fall}

    # Build the breakpoints of A and of each output
    a_points = [(0, low)] + ramp_points(low, vdd, rise, length, True) + ramp_points(low, vdd, fall, length, False)
    outputs = {}
    for output in ("X", "X_N"):
        high = top if output == "X" and top is not None else vdd
        points = [(0, low if output == "X" else high)]
        for edge in ("rise", "fall"):
            offset, duration = edges[(output, edge)]
            rising = (edge == "rise") == (output == "X")
            points += ramp_points(low, high, starts[edge] + offset * 1e-9, duration * 1e-9, rising)
        outputs[output] = points

    # Build the supply current, static steps at the input edges and one pulse per edge
    supply = [(0, STATIC["A0"]), (rise, STATIC["A0"]), (rise + JUMP_S, STATIC["A1"]),
              (fall, STATIC["A1"]), (fall + JUMP_S, STATIC["A0"])]
    pulses = []
    for edge, (offset, width_ps, height) in PULSES.items():
        start = starts[edge] + offset * 1e-9
        pulses.append((start, start + width_ps * 1e-12, height))
    ending = stop - 100e-12

    # Sample everything on one grid that holds every breakpoint
    breakpoints = [moment for points in [a_points, *outputs.values(), supply] for moment, _ in points]
    breakpoints += [moment + shift for start, end, _ in pulses for moment in (start, end) for shift in (0, JUMP_S)]
    breakpoints += [ending, ending + JUMP_S]
    when = time_grid(stop, breakpoints)
    table = {"time": when}

    def sample(points):
        times, values = zip(*(points + [(stop + 10e-12, points[-1][1])]))
        return np.interp(when, times, values)

    table["v(a)"] = sample(a_points)
    table["v(a_n)"] = 2 * vdd - 0.4 - table["v(a)"]
    table["v(x)"] = sample(outputs["X"])
    table["v(x_n)"] = sample(outputs["X_N"])
    current = sample(supply)
    for start, end, height in pulses:
        current[(when > start) & (when <= end)] += height
    if end_current is not None:
        current[when > ending] = end_current
    table["i(vdd)"] = -current
    table["i(va)"] = np.zeros_like(when)
    table["i(van)"] = np.zeros_like(when)

    # Cut the run short and drop columns as asked
    keep = when <= stop - end_early_s
    table = {name: values[keep] for name, values in table.items() if name not in drop}
    return table


# edge_figures

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_edge_figures_of_straight_ramps_equal_the_hand_values(corner):
    figures = characterise.edge_figures(edge_run(corner), corner, 0.08)

    # Compare every delay and slew with its hand value
    for key, hand in HAND_FIGURES.items():
        found = figures[key]
        print(f"{corner} {key[0]} {key[1]}: {found:.6f} ns, by hand {hand:.6f} ns")
        assert found == pytest.approx(hand, abs=2e-6)

    # Check that nothing else was measured under an output's name
    measured = sorted(key for key in figures if isinstance(key, tuple) and key[0] in ("X", "X_N"))
    assert measured == sorted(HAND_FIGURES)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_edge_energy_is_vdd_times_the_pulse_charge(corner):
    figures = characterise.edge_figures(edge_run(corner), corner, 0.08)

    # Compare each edge's energy with VDD Q, in pJ
    for edge, charge in PULSE_CHARGE.items():
        hand = VDD[corner] * charge * 1e12
        print(f"{corner} {edge} edge: {figures[('energy', edge)]:.6e} pJ, VDD Q = {hand:.6e} pJ")
        assert figures[("energy", edge)] == pytest.approx(hand, rel=1e-6)

    # Check the static current of each state
    print(f"{corner} static: {figures['static_a']}")
    assert figures["static_a"]["A0"] == pytest.approx(STATIC["A0"], rel=1e-12)
    assert figures["static_a"]["A1"] == pytest.approx(STATIC["A1"], rel=1e-12)


def test_edge_figures_with_the_static_states_exchanged():
    # Swap the two static currents, so that an energy taken above the old state moves by 3 uA x 1.73 ns
    run = edge_run("tt")
    length, rise, fall, stop = characterise.window(0.08)
    when = run["time"]
    middle = (when > rise) & (when <= fall)
    run["i(vdd)"][middle] -= STATIC["A0"] - STATIC["A1"]
    run["i(vdd)"][~middle] += STATIC["A0"] - STATIC["A1"]
    figures = characterise.edge_figures(run, "tt", 0.08)
    print(f"static exchanged: {figures['static_a']}, energies {figures[('energy', 'rise')]:.6e} and {figures[('energy', 'fall')]:.6e} pJ")
    assert figures["static_a"] == pytest.approx({"A0": STATIC["A1"], "A1": STATIC["A0"]}, rel=1e-12)
    for edge, charge in PULSE_CHARGE.items():
        assert figures[("energy", edge)] == pytest.approx(1.2 * charge * 1e12, rel=1e-6)


def test_edge_figures_of_an_output_that_never_rises_fail():
    # Hold X low for the whole run
    run = edge_run("tt")
    run["v(x)"] = np.full_like(run["time"], 0.8)
    with pytest.raises(MeasureError, match="X goes from 0.8000 V to 0.8000 V, not a rising edge") as caught:
        characterise.edge_figures(run, "tt", 0.08)
    print(caught.value)


def test_edge_figures_of_an_output_short_of_the_delay_threshold_fail():
    # Let X rise to VDD - 0.21 V only, 10 mV short of the delay threshold
    with pytest.raises(MeasureError, match="no rising crossing of 1.0000 V") as caught:
        characterise.edge_figures(edge_run("tt", top=0.99), "tt", 0.08)
    print(caught.value)


def test_edge_figures_of_a_short_swing_read_the_slew_on_its_own_levels():
    # Let X swing 0.3 V, from VDD - 0.4 V to VDD - 0.1 V. Its 0.10 ns ramp crosses
    # VDD - 0.2 V two thirds of the way, 0.04 ns after A, and its own 20% and
    # 80% levels 0.06 ns apart, though it never reaches VDD - 0.08 V.
    figures = characterise.edge_figures(edge_run("tt", top=1.1), "tt", 0.08)
    hand = {("X", "cell_rise"): 0.04, ("X", "rise_transition"): 0.06,
            ("X", "cell_fall"): 0.08 + 0.20 / 3 - 0.066667, ("X", "fall_transition"): 0.12}
    for key, value in hand.items():
        print(f"0.3 V swing: {key[0]} {key[1]} {figures[key]:.6f} ns, by hand {value:.6f} ns")
        assert figures[key] == pytest.approx(value, abs=2e-6)


def test_edge_figures_of_an_output_late_past_the_next_input_edge_fail():
    # Begin the rise of X 1.7 ns after the input edge, so that it crosses after the fall of A begins
    run = edge_run("tt", edges={("X", "rise"): (1.70, 0.10)})
    with pytest.raises(MeasureError, match="X does not finish its edge") as caught:
        characterise.edge_figures(run, "tt", 0.08)
    print(caught.value)


@pytest.mark.parametrize("early_ps, fails", [(1.5, True), (0.5, False)])
def test_edge_figures_of_a_run_that_ends_early(early_ps, fails):
    # The run may end one step of 1 ps before its stop, not more
    run = edge_run("tt", end_early_s=early_ps * 1e-12)
    print(f"run ends {early_ps} ps early at {run['time'][-1] * 1e12:.1f} ps")
    if fails:
        with pytest.raises(MeasureError, match="the run ends at"):
            characterise.edge_figures(run, "tt", 0.08)
    else:
        characterise.edge_figures(run, "tt", 0.08)


@pytest.mark.parametrize("share, fails", [(1.0011, True), (0.9989, True), (1.0009, False), (0.9991, False)])
def test_edge_figures_of_a_run_that_has_not_settled(share, fails):
    # Move the current of the last 100 ps just past or just inside 1e-3 of the start
    run = edge_run("tt", end_current=STATIC["A0"] * share)
    print(f"end current {share:.4f} times the start")
    if fails:
        with pytest.raises(MeasureError, match="has not settled"):
            characterise.edge_figures(run, "tt", 0.08)
    else:
        characterise.edge_figures(run, "tt", 0.08)


@pytest.mark.parametrize("column", ["v(a)", "v(x)", "v(x_n)", "i(vdd)", "time"])
def test_edge_figures_of_a_run_without_a_column_fail(column):
    with pytest.raises(MeasureError, match=re.escape(f"no column {column}")) as caught:
        characterise.edge_figures(edge_run("tt", drop=(column,)), "tt", 0.08)
    print(caught.value)


# Slews on each edge's own levels

# Hand-made output edges of two straight pieces, a fast one and a slow tail,
# (time in ps, level in V). The window runs from 0 to 1000 ps, and the input
# crosses its delay threshold at 50 ps.
FALLING_EDGE = [(0, 1.2), (100, 1.2), (140, 0.88), (320, 0.79), (1000, 0.79)]
RISING_EDGE = [(0, 0.80), (100, 0.80), (130, 1.10), (310, 1.19), (1000, 1.19)]
EDGE_END_PS = 1000
INPUT_CROSSING_PS = 50

# Hand values at tt, in ps. The falling edge swings 0.41 V, so its 80% level
# 1.118 V lies on the fast piece at 100 + 82 / 8 = 110.25 ps, and its 20% level
# 0.872 V on the tail at 140 + 8 / 0.5 = 156 ps. The rising edge swings 0.39 V,
# so its 20% level 0.878 V lies at 100 + 78 / 10 = 107.8 ps and its 80% level
# 1.112 V on the tail at 130 + 12 / 0.5 = 154 ps. VDD - 320 mV and VDD - 80 mV
# would give 30 ps and 62 ps.
HAND_EDGES = {
    "fall": {"delay_ps": 125 - 50, "slew_ps": 156 - 110.25},
    "rise": {"delay_ps": 120 - 50, "slew_ps": 154 - 107.8},
}


def made_edge(points, drift=None):
    """Time in s and level in V of a hand-made edge on a 1 ps grid, drift (moment in ps, mV) added over the 100 ps before it."""
    times, levels = zip(*points)
    when = time_grid(EDGE_END_PS * 1e-12, [moment * 1e-12 for moment in times])
    value = np.interp(when, np.array(times) * 1e-12, levels)
    if drift is not None:
        moment, millivolts = drift
        inside = (when > (moment - 100) * 1e-12) & (when <= moment * 1e-12)
        value[inside] += np.interp(when[inside], [(moment - 100) * 1e-12, moment * 1e-12], [0, millivolts * 1e-3])
    return when, value


def read_edge(points, rising, drift=None, start_ps=0):
    """(delay, slew) in ns of a hand-made edge whose window runs from start_ps to EDGE_END_PS."""
    when, value = made_edge(points, drift)
    return characterise.output_edge(when, value, INPUT_CROSSING_PS * 1e-12, start_ps * 1e-12, EDGE_END_PS * 1e-12,
                                    rising, "tt", "X")


@pytest.mark.parametrize("before, after, lower, upper", [(1.2, 0.79, 0.872, 1.118), (0.80, 1.19, 0.878, 1.112),
                                                         (0.8, 1.2, 0.88, 1.12)])
def test_slew_levels_by_hand(before, after, lower, upper):
    found = characterise.slew_levels(before, after)
    print(f"edge from {before} V to {after} V: slew thresholds {found[0]:.4f} V and {found[1]:.4f} V")
    assert found == pytest.approx((lower, upper), abs=1e-12)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_output_edge_reads_the_slew_on_the_edges_own_levels(edge):
    points, rising = (FALLING_EDGE, False) if edge == "fall" else (RISING_EDGE, True)
    delay, slew = read_edge(points, rising)
    hand = HAND_EDGES[edge]
    print(f"{edge}: delay {delay * 1000:.4f} ps, by hand {hand['delay_ps']:.4f} ps; "
          f"slew {slew * 1000:.4f} ps, by hand {hand['slew_ps']:.4f} ps")
    assert delay * 1000 == pytest.approx(hand["delay_ps"], abs=1e-6)
    assert slew * 1000 == pytest.approx(hand["slew_ps"], abs=1e-6)


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_output_edge_of_the_other_sense_fails(edge):
    points, rising = (FALLING_EDGE, True) if edge == "fall" else (RISING_EDGE, False)
    with pytest.raises(MeasureError, match="not a (rising|falling) edge") as caught:
        read_edge(points, rising)
    print(caught.value)


@pytest.mark.parametrize("edge, points, level", [
    ("fall", [(0, 1.2), (100, 1.2), (140, 1.01), (1000, 1.01)], "no falling crossing of 1.0000 V"),
    ("rise", [(0, 0.8), (100, 0.8), (140, 0.99), (1000, 0.99)], "no rising crossing of 1.0000 V"),
])
def test_output_edge_short_of_the_delay_threshold_fails(edge, points, level):
    # Stop the edge 10 mV short of VDD - 200 mV
    with pytest.raises(MeasureError, match=level) as caught:
        read_edge(points, edge == "rise")
    print(caught.value)


@pytest.mark.parametrize("edge", ["fall", "rise"])
@pytest.mark.parametrize("share, fails", [(0.0101, True), (0.0099, False)])
def test_output_edge_still_moving_at_its_end(edge, share, fails):
    # Let the level drift on over the last 100 ps by just past or just inside 1%
    # of the swing, which the drift widens to swing + drift
    points, rising = (FALLING_EDGE, False) if edge == "fall" else (RISING_EDGE, True)
    swing = abs(points[-1][1] - points[0][1])
    millivolts = share * swing / (1 - share) * 1000
    drift = (EDGE_END_PS, millivolts if rising else -millivolts)
    print(f"{edge}: {millivolts:.3f} mV of drift in the last 100 ps of a {swing * 1000 + millivolts:.3f} mV swing")
    if fails:
        with pytest.raises(MeasureError, match="X does not finish its edge before the next input edge") as caught:
            read_edge(points, rising, drift)
        print(caught.value)
    else:
        read_edge(points, rising, drift)


@pytest.mark.parametrize("edge", ["fall", "rise"])
@pytest.mark.parametrize("share, fails", [(0.0101, True), (0.0099, False)])
def test_output_edge_not_settled_before_its_input_edge(edge, share, fails):
    # Start the window at 100 ps, where the edge begins, and let the level drift
    # towards the edge over the 100 ps before it, by just past or just inside 1%
    # of the swing, which the drift narrows to swing - drift
    points, rising = (FALLING_EDGE, False) if edge == "fall" else (RISING_EDGE, True)
    swing = abs(points[-1][1] - points[0][1])
    millivolts = share * swing / (1 + share) * 1000
    drift = (100, millivolts if rising else -millivolts)
    print(f"{edge}: {millivolts:.3f} mV of drift before the window of a {swing * 1000 - millivolts:.3f} mV swing")
    if fails:
        with pytest.raises(MeasureError, match="X has not settled before its input edge") as caught:
            read_edge(points, rising, drift, start_ps=100)
        print(caught.value)
    else:
        read_edge(points, rising, drift, start_ps=100)


# pin_charge

# Charge into each input on each edge, made from these capacitances in fF
PIN_FF = {("A", "rise"): 5.0, ("A", "fall"): 6.0, ("A_N", "rise"): 7.0, ("A_N", "fall"): 9.0}


def pin_run(pin_ff=PIN_FF):
    """A made-up table of the input currents, one 20 ps pulse per pin and edge."""
    length, rise, fall, stop = characterise.window(0.08)
    starts = {"rise": rise, "fall": fall}
    points = [starts[edge] + offset for edge in starts for offset in (20e-12, 20e-12 + JUMP_S, 40e-12, 40e-12 + JUMP_S)]
    when = time_grid(stop, points)
    table = {"time": when}
    for pin, column in (("A", "i(va)"), ("A_N", "i(van)")):
        current = np.zeros_like(when)
        for edge, start in starts.items():
            # Push charge into a pin that rises, take it out of one that falls
            rising = (edge == "rise") == (pin == "A")
            charge = pin_ff[(pin, edge)] * 1e-15 * 0.4 * (1 if rising else -1)
            current[(when > start + 20e-12) & (when <= start + 40e-12)] += charge / 20e-12
        table[column] = -current
    return table


def test_pin_charge_gives_the_mean_of_both_edges():
    found = characterise.pin_charge(pin_run(), "tt", 0.08)
    print(f"A {found['A'] * 1000:.4f} fF (hand 5.5), A_N {found['A_N'] * 1000:.4f} fF (hand 8.0)")
    assert found["A"] == pytest.approx(0.0055, rel=1e-6)
    assert found["A_N"] == pytest.approx(0.0080, rel=1e-6)


@pytest.mark.parametrize("key", [("A", "fall"), ("A_N", "rise")])
def test_pin_charge_of_a_negative_capacitance_fails(key):
    with pytest.raises(MeasureError, match=f"{key[0]} takes .* not a positive capacitance") as caught:
        characterise.pin_charge(pin_run({**PIN_FF, key: -3.0}), "tt", 0.08)
    print(caught.value)


def test_pin_charge_without_a_column_fails():
    table = pin_run()
    del table["i(van)"]
    with pytest.raises(MeasureError, match=re.escape("no column i(van)")) as caught:
        characterise.pin_charge(table, "tt", 0.08)
    print(caught.value)


# step_capacitance

STEP_STOP_S = characterise.FIRST_EDGE_S + characterise.BIAS_SETTLE_S


def step_run(before_a, after_a, capacitance_f, tail_share=1.0, tail_offset_a=0.0):
    """A made-up step run: the DC current into the pin moves from before to after
    at the step, and a 20 ps pulse brings the charge of the capacitance over 20 mV.

    The column is i(vstep), which is the current into the pin with its sign turned.
    Around 0.5 ns before the end the current can sit off its final value.
    """
    step = characterise.FIRST_EDGE_S
    plateau = (STEP_STOP_S - 0.6e-9, STEP_STOP_S - 0.49e-9)
    points = [step, step + JUMP_S, step + 20e-12, step + 20e-12 + JUMP_S,
              plateau[0], plateau[0] + JUMP_S, plateau[1], plateau[1] + JUMP_S]
    when = time_grid(STEP_STOP_S, points)
    current = np.where(when <= step, float(before_a), float(after_a))
    current[(when > step) & (when <= step + 20e-12)] += capacitance_f * 0.02 / 20e-12
    off = (when > plateau[0]) & (when <= plateau[1])
    current[off] = after_a * tail_share + tail_offset_a
    return {"time": when, "i(vstep)": -current}


def test_step_capacitance_of_a_known_charge():
    # Like IREF, 95 uA before and 102 uA after the step, 54 fF
    capacitance, before, after = characterise.step_capacitance(step_run(95e-6, 102e-6, 54e-15), "i(vstep)", "IREF")
    print(f"IREF-like step: {capacitance * 1000:.4f} fF (hand 54), before {before:.4e} A, after {after:.4e} A")
    assert capacitance == pytest.approx(0.054, rel=1e-6)
    assert before == pytest.approx(-95e-6, rel=1e-12)
    assert after == pytest.approx(-102e-6, rel=1e-12)

    # Like VBN, no DC current, 12 fF
    capacitance, _, _ = characterise.step_capacitance(step_run(0, 0, 12e-15), "i(vstep)", "VBN")
    print(f"VBN-like step: {capacitance * 1000:.4f} fF (hand 12)")
    assert capacitance == pytest.approx(0.012, rel=1e-6)


def test_step_capacitance_of_a_negative_charge_fails():
    with pytest.raises(MeasureError, match="VBN: the step takes .* not a positive capacitance") as caught:
        characterise.step_capacitance(step_run(0, 0, -12e-15), "i(vstep)", "VBN")
    print(caught.value)


@pytest.mark.parametrize("share, fails", [(1.0011, True), (0.9989, True), (1.0009, False), (0.9991, False)])
def test_step_capacitance_of_an_unsettled_current(share, fails):
    # Hold the current 0.5 ns before the end just past or just inside 1e-3 of its final value
    table = step_run(95e-6, 102e-6, 54e-15, tail_share=share)
    print(f"current 0.5 ns before the end {share:.4f} times its final value")
    if fails:
        with pytest.raises(MeasureError, match="IREF: the current has not settled"):
            characterise.step_capacitance(table, "i(vstep)", "IREF")
    else:
        characterise.step_capacitance(table, "i(vstep)", "IREF")


@pytest.mark.parametrize("offset, fails", [(1.01e-12, True), (-1.01e-12, True), (0.99e-12, False), (-0.99e-12, False)])
def test_step_capacitance_without_dc_current_settles_to_1_pa(offset, fails):
    # With no DC current the limit is 1e-3 of 1 nA
    table = step_run(0, 0, 12e-15, tail_offset_a=offset)
    print(f"current 0.5 ns before the end {offset * 1e12:+.2f} pA off")
    if fails:
        with pytest.raises(MeasureError, match="VBN: the current has not settled"):
            characterise.step_capacitance(table, "i(vstep)", "VBN")
    else:
        characterise.step_capacitance(table, "i(vstep)", "VBN")


def test_step_capacitance_without_its_column_fails():
    with pytest.raises(MeasureError, match=re.escape("no column i(vstep)")) as caught:
        characterise.step_capacitance({"time": np.linspace(0, STEP_STOP_S, 100)}, "i(vstep)", "VBN")
    print(caught.value)


# internal_energy

@pytest.mark.parametrize("event_pj, load_pf, vdd, hand", [
    (0.0, 0.01, 1.2, -0.0072),          # (0 - 2 x 0.01 x 1.44 / 2) / 2
    (0.004, 0.02, 1.08, -0.009664),     # (0.004 - 2 x 0.02 x 1.1664 / 2) / 2
    (0.0144, 0.01, 1.2, 0.0),           # the event gives exactly C VDD squared
])
def test_internal_energy_by_hand(event_pj, load_pf, vdd, hand):
    found = characterise.internal_energy(event_pj, load_pf, vdd)
    print(f"event {event_pj} pJ, {load_pf} pF, {vdd} V: {found:.6f} pJ per output, by hand {hand}")
    assert found == pytest.approx(hand, abs=1e-12)


# bias_supply_nw

@pytest.mark.parametrize("current", [0.99e-12, -0.99e-12, 0.0])
def test_bias_supply_under_1_pa_is_zero(current):
    found = characterise.bias_supply_nw(current, 1.2)
    print(f"CML_BIAS supply {current * 1e12:+.2f} pA gives {found} nW")
    assert found == 0.0


@pytest.mark.parametrize("current", [1.01e-12, -1.01e-12, 1e-6])
def test_bias_supply_over_1_pa_fails(current):
    with pytest.raises(MeasureError, match="CML_BIAS draws .* from VDD") as caught:
        characterise.bias_supply_nw(current, 1.2)
    print(caught.value)


# fixture

def test_fixture_of_the_configuration():
    lines = characterise.fixture()
    print(f"fixture: {lines}")
    assert lines == ["xfixture_bias fixture_iref VBN VDD VSS CML_BIAS", "ifixture_iref 0 fixture_iref 100u"]

    # Compare with the configuration read here
    configuration = tomllib.loads((ROOT / "signoff" / "quelm.toml").read_text(encoding="utf-8"))
    entry = [cell for cell in configuration["cell"] if cell["name"] == "CML_BUF_X1"]
    assert lines == [line.strip() for line in entry[0]["fixture"].strip().splitlines()]


def test_fixture_of_a_case_configuration_drops_blank_lines_and_indent():
    lines = characterise.fixture(CASES / "fixture.toml")
    print(f"fixture: {lines}")
    assert lines == ["xcase_bias case_iref VBN VDD VSS CML_BIAS", "icase_iref 0 case_iref 90u"]


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "cannot read the fixture from .*missing.toml"),
    ("garbled.toml", "cannot read the fixture from .*garbled.toml"),
    ("no_fixture.toml", "no_fixture.toml gives CML_BUF_X1 no fixture"),
    ("fixture_from_vdd.toml", "ifixture_iref VDD fixture_iref 100u.* draws its current from VDD"),
    ("fixture_into_vdd.toml", "Ifixture_iref fixture_iref vdd -100u.* draws its current from VDD"),
])
def test_fixture_of_a_bad_configuration_fails(case, message):
    with pytest.raises(CharacteriseError, match=message) as caught:
        characterise.fixture(CASES / case)
    print(caught.value)


# netlists

def test_netlists_of_the_case_folder():
    paths = characterise.netlists(CASES / "extracted")
    print(f"netlists: {paths}")
    assert paths == {"CML_BUF_X1": (CASES / "extracted" / "CML_BUF_X1.spice").resolve(),
                     "CML_BIAS": (CASES / "extracted" / "CML_BIAS.spice").resolve()}


@pytest.mark.parametrize("missing", ["CML_BUF_X1", "CML_BIAS"])
def test_netlists_without_one_fails(tmp_path, missing):
    for cell in ("CML_BUF_X1", "CML_BIAS"):
        if cell != missing:
            shutil.copy(CASES / "extracted" / f"{cell}.spice", tmp_path)
    with pytest.raises(CharacteriseError, match=f"no extracted netlist .*{missing}.spice; run signoff extract") as caught:
        characterise.netlists(tmp_path)
    print(caught.value)


def test_netlists_with_ports_in_another_order_fail():
    with pytest.raises(CharacteriseError, match="CML_BUF_X1 in .* has ports A_N A X X_N VBN VDD VSS") as caught:
        characterise.netlists(CASES / "ports_swapped")
    print(caught.value)


# header

def case_header(corner, root):
    # Take the bench's tt header, which is signoff's, and this folder's ss one
    path = ROOT / "tests" / "cases" / "bench" / "header_tt.spice" if corner == "tt" else CASES / f"header_{corner}.spice"
    text = path.read_text(encoding="utf-8")
    return text.replace("${PDK_ROOT}", str(root)).splitlines()


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_header_takes_the_corner_models_as_signoff_does(corner):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    lines = characterise.header(corner).splitlines()
    print("\n".join(lines))

    # Compare everything below the title comment
    assert lines[1:] == case_header(corner, Path(root))[1:]


def test_header_of_an_unknown_corner_fails():
    with pytest.raises(CharacteriseError, match="unknown corner nokit") as caught:
        characterise.header("nokit")
    print(caught.value)


@pytest.mark.parametrize("layout", ["absent", "empty", "unset"])
def test_header_without_the_kit_fails(tmp_path, monkeypatch, layout):
    # Point PDK_ROOT at a made-up folder nokit, missing, empty or not set at all
    folder = tmp_path / "nokit"
    if layout == "empty":
        folder.mkdir()
    if layout == "unset":
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(folder))
    with pytest.raises(CharacteriseError, match="no kit models at .*; is PDK_ROOT set") as caught:
        characterise.header("tt")
    print(caught.value)


# assemble

SLEWS, LOADS = characterise.SLEWS_NS, characterise.LOADS_PF
MIDDLE = (SLEWS.index(0.08), LOADS.index(0.01))

# Made-up figures, each key with its own base, rows by slew and columns by load
BASES = {("X", "cell_rise"): 1.1, ("X", "cell_fall"): 1.2, ("X", "rise_transition"): 1.3, ("X", "fall_transition"): 1.4,
         ("X_N", "cell_rise"): 2.1, ("X_N", "cell_fall"): 2.2, ("X_N", "rise_transition"): 2.3,
         ("X_N", "fall_transition"): 2.4, ("energy", "rise"): 0.5, ("energy", "fall"): 0.7}
PINS = {"VBN": 0.0123, "IREF": 0.0456, "bias_supply_a": 2e-13}


def made_up_figures(row, column):
    figures = {key: base + row * 0.01 + column * 0.001 for key, base in BASES.items()}
    figures["static_a"] = {"A0": 90e-6 + row * 1e-6 + column * 1e-7, "A1": 80e-6 + row * 1e-6 + column * 1e-7}
    if (row, column) == MIDDLE:
        figures["pins"] = {"A": 0.0051, "A_N": 0.0062}
    return figures


def made_up_tables():
    return [[made_up_figures(row, column) for column in range(len(LOADS))] for row in range(len(SLEWS))]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_assemble_puts_each_figure_in_its_place(corner):
    vdd = VDD[corner]
    data = characterise.assemble(corner, made_up_tables(), PINS)
    assert data["slews"] == SLEWS and data["loads"] == LOADS
    buffer = data["cells"]["CML_BUF_X1"]

    # Check every table entry of both arcs, rows by slew
    for output, sense in (("X", "positive_unate"), ("X_N", "negative_unate")):
        arc, = buffer["arcs"][output]
        assert (arc["related_pin"], arc["type"], arc["sense"]) == ("A", "combinational", sense)
        for row in range(len(SLEWS)):
            for column in range(len(LOADS)):
                for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    assert arc[key][row][column] == BASES[(output, key)] + row * 0.01 + column * 0.001

                # Take the energy of the input edge on which this output rises or falls, less C VDD squared, halved
                rises_on = "rise" if output == "X" else "fall"
                falls_on = "fall" if output == "X" else "rise"
                for key, event in (("rise_power", rises_on), ("fall_power", falls_on)):
                    energy = BASES[("energy", event)] + row * 0.01 + column * 0.001
                    hand = (energy - LOADS[column] * vdd ** 2) / 2
                    assert arc[key][row][column] == pytest.approx(hand, abs=1e-12)
    print(f"{corner} X rise_power at the middle {buffer['arcs']['X'][0]['rise_power'][2][2]:.6f} pJ, "
          f"X_N rise_power {buffer['arcs']['X_N'][0]['rise_power'][2][2]:.6f} pJ")

    # Check capacitances, leakage at the middle point and the bias cell
    print(f"{corner} capacitance {buffer['capacitance']}, leakage {buffer['leakage']}, cell {buffer['cell_leakage']}")
    assert buffer["capacitance"] == {"A": 0.0051, "A_N": 0.0062, "VBN": 0.0123}
    a1, a0 = 82.2e-6, 92.2e-6
    assert buffer["leakage"] == pytest.approx({"A & !A_N": a1 * vdd * 1e9, "!A & A_N": a0 * vdd * 1e9}, rel=1e-12)
    assert buffer["cell_leakage"] == pytest.approx((a0 + a1) / 2 * vdd * 1e9, rel=1e-12)
    assert data["cells"]["CML_BIAS"] == {"capacitance": {"IREF": 0.0456}, "leakage": {}, "cell_leakage": 0.0, "arcs": {}}


@pytest.mark.parametrize("missing", [0, 2, 4])
def test_assemble_without_a_slew_row_fails(missing):
    tables = made_up_tables()
    tables[missing] = None
    with pytest.raises(CharacteriseError, match=re.escape(f"tt: no results for the slews [{missing}]")) as caught:
        characterise.assemble("tt", tables, PINS)
    print(caught.value)


def test_assemble_with_a_bias_supply_current_fails():
    with pytest.raises(MeasureError, match="CML_BIAS draws") as caught:
        characterise.assemble("tt", made_up_tables(), dict(PINS, bias_supply_a=-2e-12))
    print(caught.value)


# The latch's edges and states

def test_latch_edges_make_the_q_edges_that_their_states_show():
    # Each edge that names a Q edge moves Q that way, and every other edge leaves Q alone
    states = characterise.latch_states()
    for (name, pin, rising, made), before, after in zip(characterise.LATCH_EDGES, states, states[1:]):
        assert after[pin] == int(rising) and before[pin] == 1 - int(rising), name
        if made is None:
            assert after["Q"] == before["Q"], name
        else:
            assert (before["Q"], after["Q"]) == ((0, 1) if made == "rise" else (1, 0)), name
        print(f"{name}: {before} -> {after}, Q {made or 'holds'}")

    # Check that a run ends where it began, and visits two open and four holding states
    assert states[0] == states[-1] == {"D": 0, "GATE": 1, "Q": 0}
    whens = {characterise.state_when(levels) for levels in states}
    assert len(whens) == 6


@pytest.mark.parametrize("levels, when", [
    ({"D": 1, "GATE": 1, "Q": 1}, "GATE & !GATE_N & D & !D_N"),
    ({"D": 0, "GATE": 1, "Q": 0}, "GATE & !GATE_N & !D & D_N"),
    ({"D": 1, "GATE": 0, "Q": 0}, "!GATE & GATE_N & D & !D_N & !Q & Q_N"),
    ({"D": 0, "GATE": 0, "Q": 1}, "!GATE & GATE_N & !D & D_N & Q & !Q_N"),
])
def test_state_when_by_hand(levels, when):
    assert characterise.state_when(levels) == when


def test_latch_window_by_hand():
    # Ramps of 0.08 / 0.6 ns, then 2.4 ns after an edge of Q and 1.6 ns after any other edge
    edges, stop = characterise.latch_window(0.08)
    starts = [edge[4] for edge in edges]
    length = 0.08e-9 / 0.6
    hand = [0.3e-9]
    for _, _, _, made in characterise.LATCH_EDGES:
        hand.append(hand[-1] + length + (2.4e-9 if made else 1.6e-9))
    print(f"latch window: starts {[f'{start * 1e9:.4f}' for start in starts]} ns, stop {stop * 1e9:.4f} ns")
    assert starts == pytest.approx(hand[:-1], abs=1e-18)
    assert stop == pytest.approx(hand[-1], abs=1e-18)
    assert [edge[5] for edge in edges] == starts[1:] + [stop]


# Made-up latch runs

# Output edges after the start of each input edge that moves Q, (start in ns,
# length in ns) of a straight 0.4 V ramp, every one its own
LATCH_OUTPUT_EDGES = {
    ("d_rise", "Q"): (0.04, 0.12), ("d_rise", "Q_N"): (0.05, 0.06),
    ("d_fall", "Q"): (0.06, 0.07), ("d_fall", "Q_N"): (0.02, 0.13),
    ("open_onto_1", "Q"): (0.07, 0.15), ("open_onto_1", "Q_N"): (0.10, 0.11),
    ("open_onto_0", "Q"): (0.12, 0.09), ("open_onto_0", "Q_N"): (0.09, 0.16),
}

# Static supply current of each state after each edge, in A, and one pulse of
# supply current per edge that moves Q, (start in ns, length in ps, height in A)
LATCH_STATIC = {"GATE & !GATE_N & !D & D_N": 96.0e-6, "GATE & !GATE_N & D & !D_N": 96.5e-6,
                "!GATE & GATE_N & !D & D_N & !Q & Q_N": 95.1e-6, "!GATE & GATE_N & D & !D_N & !Q & Q_N": 95.2e-6,
                "!GATE & GATE_N & D & !D_N & Q & !Q_N": 95.3e-6, "!GATE & GATE_N & !D & D_N & Q & !Q_N": 95.4e-6}
LATCH_PULSES = {"d_rise": (0.05, 20, 50e-6), "d_fall": (0.10, 10, 30e-6),
                "open_onto_1": (0.06, 25, 40e-6), "open_onto_0": (0.07, 16, 25e-6)}

# Capacitance of each pin on each of its edges, in fF
LATCH_PIN_FF = {"D": [5.0, 6.0, 4.0, 4.5], "D_N": [5.5, 6.5, 4.2, 4.1],
                "GATE": [12.0, 13.0, 11.0, 12.5], "GATE_N": [13.5, 12.5, 14.0, 13.0]}

# The same for the flip-flop, whose run moves Q on two rises of CLK and visits
# eight states, and whose clock pins each see six edges
FLIP_FLOP_OUTPUT_EDGES = {
    ("rise_onto_1", "Q"): (0.08, 0.14), ("rise_onto_1", "Q_N"): (0.11, 0.09),
    ("rise_onto_0", "Q"): (0.13, 0.12), ("rise_onto_0", "Q_N"): (0.07, 0.18),
}
FLIP_FLOP_STATIC = {"!CLK & CLK_N & !D & D_N & !Q & Q_N": 197.1e-6, "!CLK & CLK_N & D & !D_N & !Q & Q_N": 197.2e-6,
                    "CLK & !CLK_N & D & !D_N & Q & !Q_N": 197.3e-6, "!CLK & CLK_N & D & !D_N & Q & !Q_N": 197.4e-6,
                    "CLK & !CLK_N & !D & D_N & Q & !Q_N": 196.5e-6, "!CLK & CLK_N & !D & D_N & Q & !Q_N": 196.6e-6,
                    "CLK & !CLK_N & !D & D_N & !Q & Q_N": 196.7e-6, "CLK & !CLK_N & D & !D_N & !Q & Q_N": 196.8e-6}
FLIP_FLOP_PULSES = {"rise_onto_1": (0.06, 22, 45e-6), "rise_onto_0": (0.08, 14, 35e-6)}
FLIP_FLOP_PIN_FF = {"D": [4.0, 4.5, 4.2, 4.6], "D_N": [4.1, 4.4, 4.3, 4.7],
                    "CLK": [26.0, 27.0, 25.5, 26.5, 28.0, 27.5], "CLK_N": [25.0, 26.2, 27.2, 25.8, 26.8, 28.2]}

# Made-up cases of each clocked cell, its clock and its clock's sources
RUN_CASES = {
    "CML_DLAT": {"outputs": LATCH_OUTPUT_EDGES, "static": LATCH_STATIC, "pulses": LATCH_PULSES, "pins": LATCH_PIN_FF,
                 "clock": "GATE", "sources": ("vg", "vgn")},
    "CML_DFF": {"outputs": FLIP_FLOP_OUTPUT_EDGES, "static": FLIP_FLOP_STATIC, "pulses": FLIP_FLOP_PULSES,
                "pins": FLIP_FLOP_PIN_FF, "clock": "CLK", "sources": ("vclk", "vclkn")},
}


def latch_run(corner, slew_ns=0.08, edges=None, pin_ff=None, static=None, end_share=1.0, end_early_s=0.0, glitch=None, drop=(),
              cell="CML_DLAT"):
    """A made-up table of one run of a clocked cell as characterise.latch_table_deck would write it.

    end_share scales the supply current of the last 100 ps, glitch is (edge
    name, output) of an output that crosses mid-swing and back after a holding
    edge, end_early_s cuts the run short.
    """
    case = RUN_CASES[cell]
    clock = case["clock"]
    edges = {**case["outputs"], **(edges or {})}
    static = {**case["static"], **(static or {})}
    vdd = VDD[corner]
    low = vdd - 0.4
    length = slew_ns * 1e-9 / 0.6
    window, stop = characterise.latch_window(slew_ns, cell)
    states = characterise.latch_states(cell)

    # Build the inputs' breakpoints, and the outputs' ramps at each edge that moves Q
    inputs = {"D": [(0, low)], clock: [(0, vdd if cell == "CML_DLAT" else low)]}
    outputs = {"Q": [(0, low)], "Q_N": [(0, vdd)]}
    for (name, pin, rising, made, start, end) in window:
        inputs[pin] += ramp_points(low, vdd, start, length, rising)
        if made:
            for output in ("Q", "Q_N"):
                offset, duration = edges[(name, output)]
                up = (made == "rise") == (output == "Q")
                outputs[output] += ramp_points(low, vdd, start + offset * 1e-9, duration * 1e-9, up)

    # Build the supply current, a step to each state's current at each edge and one pulse per Q edge
    supply = [(0, static[characterise.state_when(states[0], cell)])]
    pulses = []
    for (name, pin, rising, made, start, end), after in zip(window, states[1:]):
        supply += [(start, supply[-1][1]), (start + JUMP_S, static[characterise.state_when(after, cell)])]
        if made:
            offset, width_ps, height = case["pulses"][name]
            pulses.append((start + offset * 1e-9, start + offset * 1e-9 + width_ps * 1e-12, height))
    ending = stop - 100e-12

    # Push each pin's charge in a 20 ps pulse 20 ps into each of its edges
    pin_ff = pin_ff or case["pins"]
    charges = {pin: [] for pin in pin_ff}
    for pin in pin_ff:
        moved = [edge for edge in window if edge[1] == pin.removesuffix("_N")]
        for (name, _, rising, _, start, _), farads in zip(moved, pin_ff[pin]):
            up = rising == (not pin.endswith("_N"))
            charges[pin].append((start + 20e-12, farads * 1e-15 * 0.4 * (1 if up else -1)))

    # Sample everything on one grid that holds every breakpoint
    breakpoints = [moment for points in [*inputs.values(), *outputs.values(), supply] for moment, _ in points]
    breakpoints += [moment + shift for start, end, _ in pulses for moment in (start, end) for shift in (0, JUMP_S)]
    breakpoints += [moment + shift for pin in charges for start, _ in charges[pin]
                    for moment in (start, start + 20e-12) for shift in (0, JUMP_S)]
    breakpoints += [ending, ending + JUMP_S, stop - end_early_s]
    when = time_grid(stop, breakpoints)

    def sample(points):
        times, values = zip(*(points + [(stop + 10e-12, points[-1][1])]))
        return np.interp(when, times, values)

    table = {"time": when, "v(d)": sample(inputs["D"]), f"v({clock.lower()})": sample(inputs[clock]),
             "v(q)": sample(outputs["Q"]), "v(q_n)": sample(outputs["Q_N"])}
    current = sample(supply)
    for start, end, height in pulses:
        current[(when > start) & (when <= end)] += height
    current[when > ending] *= end_share
    table["i(vdd)"] = -current
    positive, negative = case["sources"]
    for pin, column in (("D", "i(vd)"), ("D_N", "i(vdn)"), (clock, f"i({positive})"), (f"{clock}_N", f"i({negative})")):
        flow = np.zeros_like(when)
        for start, charge in charges[pin]:
            flow[(when > start) & (when <= start + 20e-12)] += charge / 20e-12
        table[column] = -flow

    # Let an output cross mid-swing and come back 0.3 ns after a holding edge
    if glitch:
        name, output = glitch
        start = next(edge[4] for edge in window if edge[0] == name)
        value = table[f"v({output.lower()})"]
        inside = (when > start + 0.3e-9) & (when < start + 0.35e-9)
        value[inside] = np.where(value[inside] > vdd - 0.2, vdd - 0.25, vdd - 0.15)

    keep = when <= stop - end_early_s
    return {name: values[keep] for name, values in table.items() if name not in drop}


def latch_hand(slew_ns=0.08, cell="CML_DLAT"):
    """{(input, output, table): ns} of the made-up ramps, the input crossing mid-swing half way through its ramp."""
    half = slew_ns / 0.6 / 2
    found = {}
    for name, pin, _, made in characterise.SEQUENTIAL[cell]["edges"]:
        if not made:
            continue
        for output in ("Q", "Q_N"):
            offset, duration = RUN_CASES[cell]["outputs"][(name, output)]
            direction = made if output == "Q" else ("fall" if made == "rise" else "rise")
            found[(pin, output, f"cell_{direction}")] = offset + duration / 2 - half
            found[(pin, output, f"{direction}_transition")] = 0.6 * duration
    return found


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_latch_figures_of_straight_ramps_equal_the_hand_values(corner):
    figures = characterise.latch_figures(latch_run(corner), corner, 0.08)

    # Compare every delay and slew, both outputs of both arcs and both edges
    hand = latch_hand()
    for key, value in hand.items():
        print(f"{corner} {key[0]} -> {key[1]} {key[2]}: {figures[key]:.6f} ns, by hand {value:.6f} ns")
        assert figures[key] == pytest.approx(value, abs=2e-6)
    assert sorted(key for key in figures if isinstance(key, tuple) and key[0] != "energy") == sorted(hand)
    assert len(set(round(value, 6) for value in hand.values())) == len(hand)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_latch_energy_and_static_currents(corner):
    figures = characterise.latch_figures(latch_run(corner), corner, 0.08)

    # Compare each Q edge's energy with VDD times its pulse's charge
    for name, (_, width_ps, height) in LATCH_PULSES.items():
        hand = VDD[corner] * height * width_ps * 1e-12 * 1e12
        print(f"{corner} {name}: {figures[('energy', name)]:.6e} pJ, VDD Q = {hand:.6e} pJ")
        assert figures[("energy", name)] == pytest.approx(hand, rel=1e-6)
    assert sorted(key[1] for key in figures if key[0] == "energy") == sorted(LATCH_PULSES)

    # Check the static current of each of the six states
    print(f"{corner} static: {figures['static_a']}")
    assert figures["static_a"] == pytest.approx(LATCH_STATIC, rel=1e-12)


def test_latch_figures_with_the_states_exchanged():
    # Give the open states the holding states' currents and back, which a figure taken from the wrong state shows
    exchanged = dict(zip(LATCH_STATIC, [95.1e-6, 95.2e-6, 96.0e-6, 96.5e-6, 96.3e-6, 96.4e-6]))
    figures = characterise.latch_figures(latch_run("tt", static=exchanged), "tt", 0.08)
    assert figures["static_a"] == pytest.approx(exchanged, rel=1e-12)
    for name, (_, width_ps, height) in LATCH_PULSES.items():
        assert figures[("energy", name)] == pytest.approx(1.2 * height * width_ps * 1e-12 * 1e12, rel=1e-6)
    print(f"exchanged states: {figures['static_a']}")


@pytest.mark.parametrize("share, fails", [(1.0011, True), (0.9989, True), (1.0009, False), (0.9991, False)])
def test_latch_state_that_differs_between_visits(share, fails):
    # Move the current of the last 100 ps, the third visit of the open state on D = 0, just past or inside 1e-3
    run = latch_run("tt", end_share=share)
    print(f"end current {share:.4f} times the start")
    if fails:
        with pytest.raises(MeasureError, match="the supply current of the state GATE & !GATE_N & !D & D_N differs between its visits"):
            characterise.latch_figures(run, "tt", 0.08)
    else:
        characterise.latch_figures(run, "tt", 0.08)


@pytest.mark.parametrize("edge, output", [("close_on_0", "Q"), ("d_rise_closed", "Q_N"), ("d_fall_closed", "Q")])
def test_latch_output_that_moves_while_it_holds_fails(edge, output):
    with pytest.raises(MeasureError, match=f"{output} crosses 1.0000 V at .* after {edge}, where the latch holds") as caught:
        characterise.latch_figures(latch_run("tt", glitch=(edge, output)), "tt", 0.08)
    print(caught.value)


def test_latch_output_late_past_the_next_input_edge_fails():
    # Begin the rise of Q 2.5 ns after D rises, past the 2.4 ns that the run gives it
    run = latch_run("tt", edges={("d_rise", "Q"): (2.5, 0.10)})
    with pytest.raises(MeasureError, match="Q after d_rise does not finish its edge before the next input edge") as caught:
        characterise.latch_figures(run, "tt", 0.08)
    print(caught.value)


@pytest.mark.parametrize("early_ps, fails", [(1.5, True), (0.5, False)])
def test_latch_run_that_ends_early(early_ps, fails):
    run = latch_run("tt", end_early_s=early_ps * 1e-12)
    if fails:
        with pytest.raises(MeasureError, match="the run ends at"):
            characterise.latch_figures(run, "tt", 0.08)
    else:
        characterise.latch_figures(run, "tt", 0.08)


@pytest.mark.parametrize("column", ["v(d)", "v(gate)", "v(q)", "v(q_n)", "i(vdd)", "time"])
def test_latch_run_without_a_column_fails(column):
    with pytest.raises(MeasureError, match=re.escape(f"no column {column}")) as caught:
        characterise.latch_figures(latch_run("tt", drop=(column,)), "tt", 0.08)
    print(caught.value)


def test_latch_pin_charge_gives_the_mean_of_each_pins_edges():
    found = characterise.latch_pin_charge(latch_run("tt"), "tt", 0.08)
    for pin, values in LATCH_PIN_FF.items():
        hand = sum(values) / len(values)
        print(f"{pin}: {found[pin] * 1000:.4f} fF, by hand {hand:.4f} fF")
        assert found[pin] == pytest.approx(hand / 1000, rel=1e-5)


@pytest.mark.parametrize("pin, index", [("D", 2), ("GATE_N", 1)])
def test_latch_pin_charge_of_a_negative_capacitance_fails(pin, index):
    values = {name: list(farads) for name, farads in LATCH_PIN_FF.items()}
    values[pin][index] = -2.0
    with pytest.raises(MeasureError, match=f"{pin} takes .* on the edge .*, not a positive capacitance") as caught:
        characterise.latch_pin_charge(latch_run("tt", pin_ff=values), "tt", 0.08)
    print(caught.value)


# Setup and hold

def test_constraint_run_times_by_hand():
    # Data slew 0.08 ns, clock slew 0.32 ns: ramps of 0.1333 and 0.5333 ns, bracket +-(0.3333 + 0.15) ns
    trial = characterise.Trial(0.08, 0.32, True, 0.01, -0.05e-9)
    earliest, latest = characterise.constraint_bracket(0.08, 0.32)
    closing, stop = characterise.constraint_times(trial)
    print(f"bracket {earliest * 1e12:.2f} to {latest * 1e12:.2f} ps, closing {closing * 1e12:.2f} ps, stop {stop * 1e12:.2f} ps")
    assert (earliest, latest) == pytest.approx((-0.483333e-9, 0.483333e-9), abs=1e-15)
    assert closing == pytest.approx(0.65e-9, abs=1e-15)     # 0.1 + 0.0667 + 0.4833
    assert stop == pytest.approx(0.95e-9, abs=1e-15)        # closing + 0.3, the data edge being earlier

    # Check the ramps, D crossing mid-swing 50 ps before GATE
    sources = characterise.constraint_sources("tt", trial)
    hand = {"vd": [(0, 0.8), (0.533333e-9, 0.8), (0.666667e-9, 1.2)], "vdn": [(0, 1.2), (0.533333e-9, 1.2), (0.666667e-9, 0.8)],
            "vg": [(0, 1.2), (0.383333e-9, 1.2), (0.916667e-9, 0.8)], "vgn": [(0, 0.8), (0.383333e-9, 0.8), (0.916667e-9, 1.2)]}
    for name, points in hand.items():
        print(f"{name}: {sources[name]}")
        assert [moment for moment, _ in sources[name]] == pytest.approx([moment for moment, _ in points], abs=1e-15)
        assert [level for _, level in sources[name]] == pytest.approx([level for _, level in points], abs=1e-12)

    # Keep the run going 0.3 ns past a data edge that comes after the clock
    late = trial._replace(offset_s=0.2e-9, data_rising=False)
    assert characterise.constraint_times(late)[1] == pytest.approx(1.15e-9, abs=1e-15)
    assert characterise.constraint_sources("tt", late)["vd"][0] == (0, 1.2)


def constraint_run(corner, data_rising, offset_ps, shape, closing_ns=0.5, stop_ns=None, cell="CML_DLAT", clock_rising=None):
    """A made-up constraint run: the clock's closing edge crosses mid-swing at closing_ns, D at offset_ps after it.

    The closing edge is the fall of GATE or the rise of CLK unless
    clock_rising says otherwise. shape gives Q - Q_N in shares of the 0.4 V
    swing, the old state being -1, as [(ns after closing, share)].
    """
    if clock_rising is None:
        clock_rising = cell == "CML_DFF"
    vdd = VDD[corner]
    low = vdd - 0.4
    closing = closing_ns * 1e-9
    data = closing + offset_ps * 1e-12
    stop = stop_ns * 1e-9 if stop_ns else max(closing, data) + 0.3e-9
    new = 1 if data_rising else -1
    points = [(0, -new * 0.4), (closing - 20e-12, -new * 0.4)]
    points += [(closing + moment * 1e-9, new * share * 0.4) for moment, share in shape]
    gate = ramp_points(low, vdd, closing - 10e-12, 20e-12, clock_rising)
    level = ramp_points(low, vdd, data - 10e-12, 20e-12, data_rising)
    when = time_grid(stop, [moment for moment, _ in points + gate + level])

    def sample(start, points):
        times, values = zip(*([(0, start)] + points + [(stop + 10e-12, points[-1][1])]))
        return np.interp(when, times, values)

    difference = sample(-new * 0.4, points[1:])
    clock = RUN_CASES[cell]["clock"].lower()
    return {"time": when, f"v({clock})": sample(low if clock_rising else vdd, gate), "v(d)": sample(low if data_rising else vdd, level),
            "v(q)": vdd - 0.2 + difference / 2, "v(q_n)": vdd - 0.2 - difference / 2}


@pytest.mark.parametrize("data_rising", [True, False], ids=["D rising", "D falling"])
@pytest.mark.parametrize("share, passes", [(0.501, True), (0.499, False)])
def test_setup_just_past_and_inside_half_the_swing(data_rising, share, passes):
    # Bring the new state to share of the swing 0.3 ns after closing, and beyond it later
    run = constraint_run("tt", data_rising, -20, [(0.05, -0.9), (0.3, share), (0.35, 1.0)])
    passed, offset, found = characterise.constraint_outcome(run, "tt", "setup", data_rising)
    print(f"setup, new state at {share} of the swing 0.3 ns after closing: passed {passed}, offset {offset * 1e12:.2f} ps, share {found:.4f}")
    assert passed is passes
    assert found == pytest.approx(share, abs=1e-6)
    assert offset == pytest.approx(-20e-12, abs=1e-15)


@pytest.mark.parametrize("data_rising", [True, False], ids=["D rising", "D falling"])
@pytest.mark.parametrize("share, passes", [(0.501, True), (0.499, False)])
def test_hold_just_past_and_inside_half_the_swing(data_rising, share, passes):
    # Let the old state dip to share of the swing 0.1 ns after closing and come back
    run = constraint_run("tt", data_rising, 15, [(0.08, -1.0), (0.1, -share), (0.12, -1.0)])
    passed, offset, found = characterise.constraint_outcome(run, "tt", "hold", data_rising)
    print(f"hold, old state down to {share} of the swing: passed {passed}, offset {offset * 1e12:.2f} ps, share {found:.4f}")
    assert passed is passes
    assert found == pytest.approx(share, abs=1e-6)
    assert offset == pytest.approx(15e-12, abs=1e-15)


@pytest.mark.parametrize("after_ps, passes", [(1, True), (-1, False)])
def test_hold_reads_until_0_3_ns_after_the_later_edge(after_ps, passes):
    # Drop to a tenth of the swing just after or just before the end of the reading, 0.3 ns after the data edge at +40 ps
    start = (40 + 300 + after_ps) * 1e-3
    shape = [(start, -1.0), (start + 0.0001, -0.1), (start + 0.004, -0.1), (start + 0.0041, -1.0)]
    run = constraint_run("tt", True, 40, shape, stop_ns=1.5)
    passed, _, found = characterise.constraint_outcome(run, "tt", "hold", True)
    print(f"hold, dip {after_ps:+d} ps after the end of the reading: passed {passed}, share {found:.4f}")
    assert passed is passes


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("early_ps, fails", [(1.5, True), (0.5, False)])
def test_constraint_run_that_ends_before_its_reading(kind, early_ps, fails):
    # The run may end one step of 1 ps before the time it is read at, not more
    run = constraint_run("tt", True, -20, [(0.3, 1.0)])
    keep = run["time"] <= 0.8e-9 - early_ps * 1e-12
    run = {name: values[keep] for name, values in run.items()}
    print(f"{kind}: run ends {early_ps} ps before 0.8 ns")
    if fails:
        with pytest.raises(MeasureError, match="the run ends at .* before 800.0 ps") as caught:
            characterise.constraint_outcome(run, "tt", kind, True)
        print(caught.value)
    else:
        characterise.constraint_outcome(run, "tt", kind, True)


def test_constraint_run_that_starts_in_the_new_state_fails():
    # Tell the reader that D falls where the made-up run has D rising
    run = constraint_run("tt", True, -20, [(0.3, 1.0)])
    run["v(d)"] = run["v(d)"][::-1].copy()
    with pytest.raises(MeasureError, match="the latch does not start in the state before the data edge") as caught:
        characterise.constraint_outcome(run, "tt", "setup", False)
    print(caught.value)


def test_constraint_of_an_unknown_kind_fails():
    with pytest.raises(CharacteriseError, match="unknown constraint recovery"):
        characterise.constraint_outcome(constraint_run("tt", True, -20, [(0.3, 1.0)]), "tt", "recovery", True)


@pytest.mark.parametrize("column", ["v(gate)", "v(d)", "v(q)", "v(q_n)", "time"])
def test_constraint_run_without_a_column_fails(column):
    run = constraint_run("tt", True, -20, [(0.3, 1.0)])
    del run[column]
    with pytest.raises(MeasureError, match=re.escape(f"no column {column}")):
        characterise.constraint_outcome(run, "tt", "setup", True)


# Bisection

def limit_simulator(limits, calls):
    """A made-up simulation: each search passes on one side of its limit, and measures 0.01 ps late."""
    def simulate(pairs):
        calls.append(len(pairs))
        return [((offset <= limits[key][0]) if limits[key][1] == "early" else (offset >= limits[key][0]), offset + 1e-14)
                for key, offset in pairs]
    return simulate


def test_bisect_finds_each_limit_from_its_passing_side():
    # One search passes with the data early, as setup does, the other with it late, as hold does
    limits = {"setup": (37.3e-12, "early"), "hold": (-12.1e-12, "late")}
    searches = {"setup": (-100e-12, 200e-12), "hold": (200e-12, -100e-12)}
    calls = []
    found = characterise.bisect(searches, limit_simulator(limits, calls), steps=11)

    # Check the bracket, the side and the measured offset of each
    width = 300e-12 / 2 ** 11
    for key, (limit, side) in limits.items():
        offset, bracket = found[key]
        print(f"{key}: limit {limit * 1e12:.3f} ps, found {offset * 1e12:.3f} ps within {bracket * 1e12:.3f} ps")
        assert bracket == pytest.approx(width, rel=1e-9)
        inside = offset - 1e-14
        assert (limit - width <= inside <= limit) if side == "early" else (limit <= inside <= limit + width)
    assert calls == [4] + [2] * 11


@pytest.mark.parametrize("limit, message", [(-150e-12, "the bracket's passing end, -100.0 ps, fails"),
                                            (250e-12, "the bracket's failing end, 200.0 ps, passes")])
def test_bisect_with_a_bracket_that_misses_the_limit_fails(limit, message):
    calls = []
    with pytest.raises(CharacteriseError, match=re.escape(f"point: {message}")) as caught:
        characterise.bisect({"point": (-100e-12, 200e-12)}, limit_simulator({"point": (limit, "early")}, calls), steps=11)
    print(caught.value)
    assert calls == [2]


@pytest.mark.parametrize("results", [1, 3])
def test_bisect_with_a_simulation_that_gives_another_count_fails(results):
    with pytest.raises(CharacteriseError, match=f"the simulation gave {results} results for 2 runs"):
        characterise.bisect({"point": (-100e-12, 200e-12)}, lambda pairs: [(True, 0.0)] * results)


# Assembly of the latch

def made_up_latch_figures(row, column):
    figures = {}
    for pin_index, (name, pin, rising, made) in enumerate(characterise.LATCH_EDGES):
        if not made:
            continue
        figures[("energy", name)] = 0.3 + pin_index * 0.1 + row * 0.01 + column * 0.001
    for base, (related, output) in enumerate(itertools.product(("D", "GATE"), ("Q", "Q_N"))):
        for offset, key in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
            figures[(related, output, key)] = 3 + base + offset * 0.1 + row * 0.01 + column * 0.001
    figures["static_a"] = {when: current + row * 1e-6 + column * 1e-7 for when, current in LATCH_STATIC.items()}
    if (row, column) == MIDDLE:
        figures["pins"] = {"D": 0.0051, "D_N": 0.0052, "GATE": 0.0121, "GATE_N": 0.0132}
    return figures


def made_up_constraints():
    return {(kind, rising): {"values": [[base + rising * 0.5 + row * 0.01 + column * 0.001 for column in range(3)] for row in range(3)]}
            for kind, base in (("setup", 1.0), ("hold", 2.0)) for rising in (True, False)}


def made_up_latch():
    return {"tables": [[made_up_latch_figures(row, column) for column in range(len(LOADS))] for row in range(len(SLEWS))],
            "constraints": made_up_constraints()}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_assemble_puts_each_latch_figure_in_its_place(corner):
    vdd = VDD[corner]
    data = characterise.assemble(corner, made_up_tables(), dict(PINS, latch_VBN=0.0124), made_up_latch())
    latch = data["cells"]["CML_DLAT"]
    assert data["constraint_slews"] == [0.01, 0.08, 0.32]

    # Check each arc's type, sense and every table entry
    energies = {name: 0.3 + index * 0.1 for index, (name, _, _, made) in enumerate(characterise.LATCH_EDGES) if made}
    events = {("D", "Q"): ("d_rise", "d_fall"), ("D", "Q_N"): ("d_fall", "d_rise"),
              ("GATE", "Q"): ("open_onto_1", "open_onto_0"), ("GATE", "Q_N"): ("open_onto_0", "open_onto_1")}
    kinds = {"D": ("combinational", {"Q": "positive_unate", "Q_N": "negative_unate"}), "GATE": ("rising_edge", {"Q": "non_unate", "Q_N": "non_unate"})}
    for output in ("Q", "Q_N"):
        assert [arc["related_pin"] for arc in latch["arcs"][output]] == ["D", "GATE"]
        for arc in latch["arcs"][output]:
            related = arc["related_pin"]
            assert (arc["type"], arc["sense"]) == (kinds[related][0], kinds[related][1][output])
            base = 3 + ["D", "GATE"].index(related) * 2 + ["Q", "Q_N"].index(output)
            for row, column in itertools.product(range(len(SLEWS)), range(len(LOADS))):
                for offset, key in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
                    assert arc[key][row][column] == pytest.approx(base + offset * 0.1 + row * 0.01 + column * 0.001, abs=1e-12)
                for key, event in zip(("rise_power", "fall_power"), events[(related, output)]):
                    energy = energies[event] + row * 0.01 + column * 0.001
                    assert arc[key][row][column] == pytest.approx((energy - LOADS[column] * vdd ** 2) / 2, abs=1e-12)
            print(f"{corner} {related} -> {output}: rise_power from {events[(related, output)][0]}, fall_power from {events[(related, output)][1]}")

    # Check setup and hold, rise_constraint for a rising D
    constraints = latch["constraints"]["D"]
    assert [(entry["related_pin"], entry["type"]) for entry in constraints] == [("GATE", "setup_falling"), ("GATE", "hold_falling")]
    for entry, kind in zip(constraints, ("setup", "hold")):
        assert entry["rise_constraint"] == made_up_constraints()[(kind, True)]["values"]
        assert entry["fall_constraint"] == made_up_constraints()[(kind, False)]["values"]

    # Check capacitances, leakage of each state at the middle point and the notes
    assert latch["capacitance"] == {"D": 0.0051, "D_N": 0.0052, "GATE": 0.0121, "GATE_N": 0.0132, "VBN": 0.0124}
    middle = {when: (current + 2.2e-6) * vdd * 1e9 for when, current in LATCH_STATIC.items()}
    assert latch["leakage"] == pytest.approx(middle, rel=1e-12)
    assert latch["cell_leakage"] == pytest.approx(sum(middle.values()) / 6, rel=1e-12)
    assert any("Setup and hold of CML_DLAT" in note for note in latch["notes"])
    print(f"{corner} latch leakage {latch['leakage']}")


def test_assemble_without_a_latch_constraint_fails():
    latch = made_up_latch()
    del latch["constraints"][("hold", False)]
    with pytest.raises(CharacteriseError, match="tt: no hold of D falling") as caught:
        characterise.assemble("tt", made_up_tables(), dict(PINS, latch_VBN=0.0124), latch)
    print(caught.value)


def test_assemble_without_a_latch_slew_row_fails():
    latch = made_up_latch()
    latch["tables"][3] = None
    with pytest.raises(CharacteriseError, match=re.escape("tt: no latch results for the slews [3]")):
        characterise.assemble("tt", made_up_tables(), dict(PINS, latch_VBN=0.0124), latch)


# The flip-flop's edges and states

def test_flip_flop_edges_make_the_q_edges_that_their_states_show():
    # Q moves only at a rise of CLK, onto D, and each edge that names a Q edge makes it
    states = characterise.latch_states("CML_DFF")
    for (name, pin, rising, made), before, after in zip(characterise.FLIP_FLOP_EDGES, states, states[1:]):
        assert after[pin] == int(rising) and before[pin] == 1 - int(rising), name
        if made is None:
            assert after["Q"] == before["Q"], name
        else:
            assert (pin, rising) == ("CLK", True), name
            assert (before["Q"], after["Q"]) == ((0, 1) if made == "rise" else (1, 0)), name
        if pin == "CLK" and rising:
            assert after["Q"] == before["D"], name
        print(f"{name}: {before} -> {after}, Q {made or 'holds'}")

    # Check that a run ends where it began and visits all eight states of CLK, D and Q
    assert states[0] == states[-1] == {"D": 0, "CLK": 0, "Q": 0}
    assert {(levels["CLK"], levels["D"], levels["Q"]) for levels in states} == set(itertools.product((0, 1), repeat=3))
    whens = {characterise.state_when(levels, "CML_DFF") for levels in states}
    assert whens == set(FLIP_FLOP_STATIC)


@pytest.mark.parametrize("levels, when", [
    ({"D": 1, "CLK": 1, "Q": 1}, "CLK & !CLK_N & D & !D_N & Q & !Q_N"),
    ({"D": 0, "CLK": 1, "Q": 1}, "CLK & !CLK_N & !D & D_N & Q & !Q_N"),
    ({"D": 1, "CLK": 0, "Q": 0}, "!CLK & CLK_N & D & !D_N & !Q & Q_N"),
    ({"D": 0, "CLK": 0, "Q": 1}, "!CLK & CLK_N & !D & D_N & Q & !Q_N"),
])
def test_flip_flop_state_when_by_hand(levels, when):
    # Q is in every state of the flip-flop, the slave following the master and not D while CLK = 1
    assert characterise.state_when(levels, "CML_DFF") == when


def test_flip_flop_window_by_hand():
    # Ramps of 0.08 / 0.6 ns, then 2.4 ns after every edge, whether it moves Q or not
    edges, stop = characterise.latch_window(0.08, "CML_DFF")
    starts = [edge[4] for edge in edges]
    hand = [0.3e-9 + index * (0.08e-9 / 0.6 + 2.4e-9) for index in range(11)]
    print(f"flip-flop window: starts {[f'{start * 1e9:.4f}' for start in starts]} ns, stop {stop * 1e9:.4f} ns")
    assert starts == pytest.approx(hand[:-1], abs=1e-18)
    assert stop == pytest.approx(hand[-1], abs=1e-18)
    assert stop == pytest.approx(25.633333e-9, abs=1e-15)      # 0.3 + 10 x (0.133333 + 2.4)


# Made-up flip-flop runs

# Hand values of FLIP_FLOP_OUTPUT_EDGES at a slew of 0.08 ns, in ns. CLK
# crosses mid-swing 0.066667 ns after its ramp begins, each output half way
# through its ramp, and the slew is 0.6 of the ramp.
FLIP_FLOP_HAND = {
    ("CLK", "Q", "cell_rise"): 0.083333,         # 0.08 + 0.07 - 0.066667
    ("CLK", "Q", "rise_transition"): 0.084,      # 0.6 x 0.14
    ("CLK", "Q_N", "cell_fall"): 0.088333,       # 0.11 + 0.045 - 0.066667
    ("CLK", "Q_N", "fall_transition"): 0.054,    # 0.6 x 0.09
    ("CLK", "Q", "cell_fall"): 0.123333,         # 0.13 + 0.06 - 0.066667
    ("CLK", "Q", "fall_transition"): 0.072,      # 0.6 x 0.12
    ("CLK", "Q_N", "cell_rise"): 0.093333,       # 0.07 + 0.09 - 0.066667
    ("CLK", "Q_N", "rise_transition"): 0.108,    # 0.6 x 0.18
}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_flip_flop_figures_of_straight_ramps_equal_the_hand_values(corner):
    figures = characterise.latch_figures(latch_run(corner, cell="CML_DFF"), corner, 0.08, "CML_DFF")

    # Compare every delay and slew of both outputs on both rises of CLK
    for key, value in FLIP_FLOP_HAND.items():
        print(f"{corner} {key[0]} -> {key[1]} {key[2]}: {figures[key]:.6f} ns, by hand {value:.6f} ns")
        assert figures[key] == pytest.approx(value, abs=2e-6)
    assert sorted(key for key in figures if isinstance(key, tuple) and key[0] != "energy") == sorted(FLIP_FLOP_HAND)
    assert len(set(FLIP_FLOP_HAND.values())) == len(FLIP_FLOP_HAND)
    assert FLIP_FLOP_HAND == pytest.approx(latch_hand(cell="CML_DFF"), abs=1e-6)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_flip_flop_energy_and_static_currents(corner):
    figures = characterise.latch_figures(latch_run(corner, cell="CML_DFF"), corner, 0.08, "CML_DFF")

    # Compare each Q edge's energy with VDD times its pulse's charge, 0.99 fC and 0.49 fC
    for name, charge in (("rise_onto_1", 0.99e-15), ("rise_onto_0", 0.49e-15)):
        hand = VDD[corner] * charge * 1e12
        print(f"{corner} {name}: {figures[('energy', name)]:.6e} pJ, VDD Q = {hand:.6e} pJ")
        assert figures[("energy", name)] == pytest.approx(hand, rel=1e-6)
    assert sorted(key[1] for key in figures if key[0] == "energy") == sorted(FLIP_FLOP_PULSES)

    # Check the static current of each of the eight states
    print(f"{corner} static: {figures['static_a']}")
    assert figures["static_a"] == pytest.approx(FLIP_FLOP_STATIC, rel=1e-12)


def test_flip_flop_figures_with_the_states_exchanged():
    # Give the states with CLK = 1 the currents of those with CLK = 0 and back
    low = [when for when in FLIP_FLOP_STATIC if when.startswith("!CLK")]
    high = [when for when in FLIP_FLOP_STATIC if not when.startswith("!CLK")]
    exchanged = {**{when: FLIP_FLOP_STATIC[other] for when, other in zip(low, high)},
                 **{when: FLIP_FLOP_STATIC[other] for when, other in zip(high, low)}}
    figures = characterise.latch_figures(latch_run("tt", static=exchanged, cell="CML_DFF"), "tt", 0.08, "CML_DFF")
    assert figures["static_a"] == pytest.approx(exchanged, rel=1e-12)
    assert figures["static_a"] != pytest.approx(FLIP_FLOP_STATIC, rel=1e-6)
    for name, (_, width_ps, height) in FLIP_FLOP_PULSES.items():
        assert figures[("energy", name)] == pytest.approx(1.2 * height * width_ps * 1e-12 * 1e12, rel=1e-6)
    print(f"exchanged states: {figures['static_a']}")


@pytest.mark.parametrize("share, fails", [(1.0011, True), (0.9989, True), (1.0009, False), (0.9991, False)])
def test_flip_flop_state_that_differs_between_visits(share, fails):
    # Move the current of the last 100 ps, the second visit of the state it starts in, just past or inside 1e-3
    run = latch_run("tt", end_share=share, cell="CML_DFF")
    print(f"end current {share:.4f} times the start")
    if fails:
        with pytest.raises(MeasureError, match="the supply current of the state !CLK & CLK_N & !D & D_N & !Q & Q_N differs"):
            characterise.latch_figures(run, "tt", 0.08, "CML_DFF")
    else:
        characterise.latch_figures(run, "tt", 0.08, "CML_DFF")


@pytest.mark.parametrize("edge, output", [("rise_keeping_1", "Q"), ("d_rise_while_high", "Q_N"),
                                          ("fall_master_to_0", "Q"), ("d_rise_while_low", "Q_N")])
def test_flip_flop_output_that_moves_while_it_holds_fails(edge, output):
    with pytest.raises(MeasureError, match=f"{output} crosses 1.0000 V at .* after {edge}, where the flip-flop holds") as caught:
        characterise.latch_figures(latch_run("tt", glitch=(edge, output), cell="CML_DFF"), "tt", 0.08, "CML_DFF")
    print(caught.value)


def test_flip_flop_output_late_past_the_next_input_edge_fails():
    # Begin the rise of Q 2.5 ns after CLK rises, past the 2.4 ns that the run gives it. The edge
    # then crosses mid-swing after the fall of CLK that follows, where the flip-flop holds.
    run = latch_run("tt", edges={("rise_onto_1", "Q"): (2.5, 0.10)}, cell="CML_DFF")
    with pytest.raises(MeasureError, match="Q crosses 1.0000 V at .* after fall_keeping_1, where the flip-flop holds") as caught:
        characterise.latch_figures(run, "tt", 0.08, "CML_DFF")
    print(caught.value)


def test_flip_flop_output_that_ends_late_in_its_own_window_fails():
    # Let the rise of Q cross mid-swing inside its window, which ends 2.5333 ns after CLK, and still move at its end (2.3 ns plus a 0.2334 ns ramp)
    run = latch_run("tt", edges={("rise_onto_1", "Q"): (2.3, 0.2334)}, cell="CML_DFF")
    with pytest.raises(MeasureError, match="Q after rise_onto_1 does not finish its edge before the next input edge") as caught:
        characterise.latch_figures(run, "tt", 0.08, "CML_DFF")
    print(caught.value)


@pytest.mark.parametrize("early_ps, fails", [(2.5, True), (1.5, False)])
def test_flip_flop_run_that_ends_early(early_ps, fails):
    # The flip-flop's runs step by up to 2 ps, so a run may end one such step early, not more
    run = latch_run("tt", end_early_s=early_ps * 1e-12, cell="CML_DFF")
    print(f"flip-flop run ends {early_ps} ps early")
    if fails:
        with pytest.raises(MeasureError, match="the run ends at"):
            characterise.latch_figures(run, "tt", 0.08, "CML_DFF")
    else:
        characterise.latch_figures(run, "tt", 0.08, "CML_DFF")


@pytest.mark.parametrize("column", ["v(d)", "v(clk)", "v(q)", "v(q_n)", "i(vdd)", "time"])
def test_flip_flop_run_without_a_column_fails(column):
    with pytest.raises(MeasureError, match=re.escape(f"no column {column}")) as caught:
        characterise.latch_figures(latch_run("tt", drop=(column,), cell="CML_DFF"), "tt", 0.08, "CML_DFF")
    print(caught.value)


def test_flip_flop_run_read_as_a_latch_fails():
    # A flip-flop's run holds CLK, not GATE, and its edges do not fit the latch's window
    with pytest.raises(MeasureError, match=re.escape("no column v(gate)")) as caught:
        characterise.latch_figures(latch_run("tt", cell="CML_DFF"), "tt", 0.08)
    print(caught.value)


def test_flip_flop_pin_charge_gives_the_mean_of_each_pins_edges():
    # D and D_N move four times, CLK and CLK_N six times
    found = characterise.latch_pin_charge(latch_run("tt", cell="CML_DFF"), "tt", 0.08, "CML_DFF")
    hand = {"D": 4.325, "D_N": 4.375, "CLK": 26.75, "CLK_N": 26.533333}
    for pin, value in hand.items():
        print(f"{pin}: {found[pin] * 1000:.4f} fF, by hand {value:.4f} fF")
        assert found[pin] == pytest.approx(value / 1000, rel=1e-5)
    assert sorted(found) == sorted(hand)


@pytest.mark.parametrize("pin, index", [("CLK", 4), ("D_N", 0)])
def test_flip_flop_pin_charge_of_a_negative_capacitance_fails(pin, index):
    values = {name: list(farads) for name, farads in FLIP_FLOP_PIN_FF.items()}
    values[pin][index] = -2.0
    with pytest.raises(MeasureError, match=f"{pin} takes .* on the edge .*, not a positive capacitance") as caught:
        characterise.latch_pin_charge(latch_run("tt", pin_ff=values, cell="CML_DFF"), "tt", 0.08, "CML_DFF")
    print(caught.value)


# Decks of the flip-flop

def test_start_lines_by_hand():
    # The flip-flop's slave starts on the level asked for, the latch needs no hint
    assert characterise.start_lines("CML_DFF", 1.08, 0) == [".nodeset v(q)=0.680000 v(q_n)=1.080000"]
    assert characterise.start_lines("CML_DFF", 1.2, 1) == [".nodeset v(q)=1.200000 v(q_n)=0.800000"]
    assert characterise.start_lines("CML_DLAT", 1.2, 1) == []


def test_flip_flop_decks_wire_its_clock_and_start_its_slave():
    paths = characterise.netlists(CASES / "extracted", ("CML_DFF", "CML_BIAS"))

    # Start the table run with CLK low and Q on 0
    table = characterise.latch_table_deck("tt", paths, 0.08, characterise.LOADS_PF, "CML_DFF").splitlines()
    assert "xdut d d_n clk clk_n q q_n vbn vdd vss CML_DFF" in table
    assert ".nodeset v(q)=0.800000 v(q_n)=1.200000" in table
    assert any(line.startswith("vclk clk 0 pwl(0.000000e+00 0.800000 ") for line in table)
    assert any(line.startswith("vclkn clk_n 0 pwl(0.000000e+00 1.200000 ") for line in table)
    assert any("wrdata flip_flop_4.txt v(d) v(clk) v(q) v(q_n) i(vdd) i(vd) i(vdn) i(vclk) i(vclkn)" in line for line in table)
    assert sum("tran 2.000e-12 2.563333e-08 0 2.000e-12" in line for line in table) == 5

    # Start a constraint run of a falling D on Q = 1, and the VBN step with CLK low on Q = 1
    trial = characterise.Trial(0.08, 0.08, False, 0.001, 0.02e-9)
    constraint = characterise.constraint_deck("tt", paths, [trial], "CML_DFF").splitlines()
    assert ".nodeset v(q)=1.200000 v(q_n)=0.800000" in constraint
    assert "wrdata run_0.txt v(d) v(clk) v(q) v(q_n)" in constraint
    assert any(line.startswith("tran 2.000e-12 ") for line in constraint)
    vbn = characterise.latch_vbn_deck("tt", paths, "CML_DFF").splitlines()
    levels = {line.split()[0]: float(line.split()[3]) for line in vbn if line.split()[:1] in (["vclk"], ["vclkn"])}
    assert levels == pytest.approx({"vclk": 0.8, "vclkn": 1.2}, abs=1e-9)
    assert "xdut d d_n clk clk_n q q_n vbn_pin vdd vss CML_DFF" in vbn
    assert ".nodeset v(q)=1.200000 v(q_n)=0.800000" in vbn

    # Keep the latch's decks free of any hint and on 1 ps steps
    latch_paths = characterise.netlists(CASES / "extracted", ("CML_DLAT", "CML_BIAS"))
    latch = characterise.latch_table_deck("tt", latch_paths, 0.08, characterise.LOADS_PF)
    assert ".nodeset" not in latch
    assert "tran 1.000e-12 " in latch and "tran 2.000e-12 " not in latch
    print("flip-flop decks wire CLK and CLK_N and start the slave on the old Q")


def test_constraint_deck_of_both_data_edges_fails():
    paths = characterise.netlists(CASES / "extracted", ("CML_DFF", "CML_BIAS"))
    trials = [characterise.Trial(0.08, 0.08, rising, 0.001, 0.0) for rising in (True, False)]
    with pytest.raises(CharacteriseError, match="one session mixes rising and falling data edges") as caught:
        characterise.constraint_deck("tt", paths, trials, "CML_DFF")
    print(caught.value)


# Setup and hold of the flip-flop

def test_flip_flop_constraint_sources_by_hand():
    # As for the latch, but CLK rises where GATE falls, mid-swing at 0.65 ns
    trial = characterise.Trial(0.08, 0.32, True, 0.01, -0.05e-9)
    sources = characterise.constraint_sources("tt", trial, "CML_DFF")
    hand = {"vd": [(0, 0.8), (0.533333e-9, 0.8), (0.666667e-9, 1.2)], "vdn": [(0, 1.2), (0.533333e-9, 1.2), (0.666667e-9, 0.8)],
            "vclk": [(0, 0.8), (0.383333e-9, 0.8), (0.916667e-9, 1.2)], "vclkn": [(0, 1.2), (0.383333e-9, 1.2), (0.916667e-9, 0.8)]}
    assert sorted(sources) == sorted(hand)
    for name, points in hand.items():
        print(f"{name}: {sources[name]}")
        assert [moment for moment, _ in sources[name]] == pytest.approx([moment for moment, _ in points], abs=1e-15)
        assert [level for _, level in sources[name]] == pytest.approx([level for _, level in points], abs=1e-12)


@pytest.mark.parametrize("data_rising", [True, False], ids=["D rising", "D falling"])
@pytest.mark.parametrize("share, passes", [(0.501, True), (0.499, False)])
def test_flip_flop_setup_just_past_and_inside_half_the_swing(data_rising, share, passes):
    # Bring the new state to share of the swing 0.3 ns after the rise of CLK
    run = constraint_run("tt", data_rising, -20, [(0.05, -0.9), (0.3, share), (0.35, 1.0)], cell="CML_DFF")
    passed, offset, found = characterise.constraint_outcome(run, "tt", "setup", data_rising, "CML_DFF")
    print(f"flip-flop setup at {share} of the swing: passed {passed}, offset {offset * 1e12:.2f} ps, share {found:.4f}")
    assert passed is passes
    assert found == pytest.approx(share, abs=1e-6)
    assert offset == pytest.approx(-20e-12, abs=1e-15)


@pytest.mark.parametrize("data_rising", [True, False], ids=["D rising", "D falling"])
@pytest.mark.parametrize("share, passes", [(0.501, True), (0.499, False)])
def test_flip_flop_hold_just_past_and_inside_half_the_swing(data_rising, share, passes):
    # Let the old state dip to share of the swing 0.1 ns after the rise of CLK and come back
    run = constraint_run("tt", data_rising, 15, [(0.08, -1.0), (0.1, -share), (0.12, -1.0)], cell="CML_DFF")
    passed, offset, found = characterise.constraint_outcome(run, "tt", "hold", data_rising, "CML_DFF")
    print(f"flip-flop hold down to {share} of the swing: passed {passed}, offset {offset * 1e12:.2f} ps, share {found:.4f}")
    assert passed is passes
    assert found == pytest.approx(share, abs=1e-6)
    assert offset == pytest.approx(15e-12, abs=1e-15)


def test_flip_flop_constraint_timed_from_the_rise_of_clk():
    # Let CLK fall at 0.5 ns and rise again at 0.7 ns, so that only the rise gives an offset of -220 ps
    run = constraint_run("tt", True, -20, [(0.3, 1.0)], cell="CML_DFF", stop_ns=1.2)
    when = run["time"]
    clock = np.interp(when, [0, 0.49e-9, 0.51e-9, 0.69e-9, 0.71e-9], [1.2, 1.2, 0.8, 0.8, 1.2])
    run["v(clk)"] = clock
    _, offset, _ = characterise.constraint_outcome(run, "tt", "setup", True, "CML_DFF")
    print(f"offset from the rise of CLK: {offset * 1e12:.2f} ps")
    assert offset == pytest.approx(-220e-12, abs=1e-15)


def test_flip_flop_constraint_run_whose_clock_only_falls_fails():
    run = constraint_run("tt", True, -20, [(0.3, 1.0)], cell="CML_DFF", clock_rising=False)
    with pytest.raises(MeasureError, match="no rising crossing of 1.0000 V") as caught:
        characterise.constraint_outcome(run, "tt", "setup", True, "CML_DFF")
    print(caught.value)


def test_flip_flop_constraint_run_that_starts_in_the_new_state_fails():
    run = constraint_run("tt", True, -20, [(0.3, 1.0)], cell="CML_DFF")
    run["v(d)"] = run["v(d)"][::-1].copy()
    with pytest.raises(MeasureError, match="the flip-flop does not start in the state before the data edge") as caught:
        characterise.constraint_outcome(run, "tt", "hold", False, "CML_DFF")
    print(caught.value)


@pytest.mark.parametrize("early_ps, fails", [(2.5, True), (1.5, False)])
def test_flip_flop_constraint_run_that_ends_before_its_reading(early_ps, fails):
    # Read setup 0.3 ns after the rise of CLK at 0.5 ns, from a run that ends up to one 2 ps step before
    run = constraint_run("tt", True, -20, [(0.3, 1.0)], cell="CML_DFF")
    end = 0.8e-9 - early_ps * 1e-12
    keep = run["time"] < end
    run = {name: np.append(values[keep], np.interp(end, run["time"], values)) for name, values in run.items()}
    print(f"flip-flop setup: run ends {early_ps} ps before 0.8 ns, at {run['time'][-1] * 1e12:.1f} ps")
    if fails:
        with pytest.raises(MeasureError, match="the run ends at .* before 800.0 ps") as caught:
            characterise.constraint_outcome(run, "tt", "setup", True, "CML_DFF")
        print(caught.value)
    else:
        characterise.constraint_outcome(run, "tt", "setup", True, "CML_DFF")


@pytest.mark.parametrize("column", ["v(clk)", "v(d)", "v(q)", "v(q_n)", "time"])
def test_flip_flop_constraint_run_without_a_column_fails(column):
    run = constraint_run("tt", True, -20, [(0.3, 1.0)], cell="CML_DFF")
    del run[column]
    with pytest.raises(MeasureError, match=re.escape(f"no column {column}")):
        characterise.constraint_outcome(run, "tt", "setup", True, "CML_DFF")


# Assembly of the flip-flop

def made_up_flip_flop_figures(row, column):
    figures = {("energy", "rise_onto_1"): 0.61 + row * 0.01 + column * 0.001,
               ("energy", "rise_onto_0"): 0.72 + row * 0.01 + column * 0.001}
    for base, output in enumerate(("Q", "Q_N")):
        for offset, key in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
            figures[("CLK", output, key)] = 6 + base + offset * 0.1 + row * 0.01 + column * 0.001
    figures["static_a"] = {when: current + row * 1e-6 + column * 1e-7 for when, current in FLIP_FLOP_STATIC.items()}
    if (row, column) == MIDDLE:
        figures["pins"] = {"D": 0.0043, "D_N": 0.0044, "CLK": 0.0265, "CLK_N": 0.0266}
    return figures


def made_up_flip_flop():
    constraints = {(kind, rising): {"values": [[base + rising * 0.5 + row * 0.01 + column * 0.001 for column in range(3)]
                                               for row in range(3)]}
                   for kind, base in (("setup", 5.0), ("hold", 7.0)) for rising in (True, False)}
    return {"tables": [[made_up_flip_flop_figures(row, column) for column in range(len(LOADS))] for row in range(len(SLEWS))],
            "constraints": constraints}


FLIP_FLOP_PINS = dict(PINS, latch_VBN=0.0124, flip_flop_VBN=0.0247)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_assemble_puts_each_flip_flop_figure_in_its_place(corner):
    vdd = VDD[corner]
    flip_flop = made_up_flip_flop()
    data = characterise.assemble(corner, made_up_tables(), FLIP_FLOP_PINS, made_up_latch(), flip_flop)
    cell = data["cells"]["CML_DFF"]
    assert data["constraint_slews"] == [0.01, 0.08, 0.32]
    assert "CML_DLAT" in data["cells"]

    # Check the one arc into each output, from the rise of CLK, with Q rising on rise_onto_1
    events = {"Q": ("rise_onto_1", "rise_onto_0"), "Q_N": ("rise_onto_0", "rise_onto_1")}
    energies = {"rise_onto_1": 0.61, "rise_onto_0": 0.72}
    for output in ("Q", "Q_N"):
        arc, = cell["arcs"][output]
        assert (arc["related_pin"], arc["type"], arc["sense"]) == ("CLK", "rising_edge", "non_unate")
        base = 6 + ["Q", "Q_N"].index(output)
        for row, column in itertools.product(range(len(SLEWS)), range(len(LOADS))):
            for offset, key in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition")):
                assert arc[key][row][column] == pytest.approx(base + offset * 0.1 + row * 0.01 + column * 0.001, abs=1e-12)
            for key, event in zip(("rise_power", "fall_power"), events[output]):
                energy = energies[event] + row * 0.01 + column * 0.001
                assert arc[key][row][column] == pytest.approx((energy - LOADS[column] * vdd ** 2) / 2, abs=1e-12)
        print(f"{corner} CLK -> {output}: rise_power from {events[output][0]}, fall_power from {events[output][1]}")

    # Check setup and hold against the rise of CLK, rise_constraint for a rising D
    constraints = cell["constraints"]["D"]
    assert [(entry["related_pin"], entry["type"]) for entry in constraints] == [("CLK", "setup_rising"), ("CLK", "hold_rising")]
    for entry, kind in zip(constraints, ("setup", "hold")):
        assert entry["rise_constraint"] == flip_flop["constraints"][(kind, True)]["values"]
        assert entry["fall_constraint"] == flip_flop["constraints"][(kind, False)]["values"]
    assert sorted(cell["constraints"]) == ["D"]

    # Check capacitances, the eight leakage states at the middle point and the notes
    assert cell["capacitance"] == {"D": 0.0043, "D_N": 0.0044, "CLK": 0.0265, "CLK_N": 0.0266, "VBN": 0.0247}
    middle = {when: (current + 2.2e-6) * vdd * 1e9 for when, current in FLIP_FLOP_STATIC.items()}
    assert cell["leakage"] == pytest.approx(middle, rel=1e-12)
    assert cell["cell_leakage"] == pytest.approx(sum(middle.values()) / 8, rel=1e-12)
    assert cell["notes"][0] == "Setup and hold of CML_DFF come from a bisection of the data edge against the rise"
    assert cell["notes"][1].startswith("of CLK, 11 halvings")
    print(f"{corner} flip-flop leakage {cell['leakage']}")


def test_assemble_without_a_flip_flop_constraint_fails():
    flip_flop = made_up_flip_flop()
    del flip_flop["constraints"][("setup", True)]
    with pytest.raises(CharacteriseError, match="tt: no setup of D rising of CML_DFF") as caught:
        characterise.assemble("tt", made_up_tables(), FLIP_FLOP_PINS, None, flip_flop)
    print(caught.value)


def test_assemble_without_a_flip_flop_slew_row_fails():
    flip_flop = made_up_flip_flop()
    flip_flop["tables"][1] = None
    with pytest.raises(CharacteriseError, match=re.escape("tt: no flip-flop results for the slews [1]")) as caught:
        characterise.assemble("tt", made_up_tables(), FLIP_FLOP_PINS, None, flip_flop)
    print(caught.value)


@pytest.mark.parametrize("missing, cell", [("flip_flop_VBN", "CML_DFF"), ("latch_VBN", "CML_DLAT")])
def test_assemble_without_a_vbn_capacitance_fails(missing, cell):
    pins = {key: value for key, value in FLIP_FLOP_PINS.items() if key != missing}
    with pytest.raises(CharacteriseError, match=f"tt: no VBN capacitance of {cell}") as caught:
        characterise.assemble("tt", made_up_tables(), pins, made_up_latch(), made_up_flip_flop())
    print(caught.value)


def test_characterise_checks_every_netlist_before_any_job(tmp_path):
    # Leave CML_DFF out of an extracted folder, as before its layout is drawn, with the cells of make lib
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    for cell in ("CML_BUF_X1", "CML_BIAS", "CML_DLAT"):
        shutil.copy(CASES / "extracted" / f"{cell}.spice", extracted)
    work = tmp_path / "work"
    assert "CML_DFF" in characterise.liberty.CELLS
    with pytest.raises(CharacteriseError, match="no extracted netlist .*CML_DFF.spice; run signoff extract signoff/quelm.toml CML_DFF") as caught:
        characterise.characterise(["tt", "ss"], extracted, work, 2)
    print(caught.value)
    assert not work.exists()


@pytest.mark.parametrize("cells", [["CML_BUF_X1"], ["CML_BIAS", "CML_DLAT"], ["CML_BUF_X1", "CML_BIAS", "CML_BUF_X4"]],
                         ids=["no bias cell", "no buffer", "unknown cell"])
def test_characterise_refuses_a_cell_list_it_cannot_run(tmp_path, cells):
    with pytest.raises(CharacteriseError, match="quelm.characterise runs CML_BUF_X1 and CML_BIAS") as caught:
        characterise.characterise(["tt"], CASES / "extracted", tmp_path, 1, cells)
    print(caught.value)
    assert not any(tmp_path.iterdir())


def test_characterise_runs_the_cells_of_quelm_liberty(tmp_path, monkeypatch):
    # List a cell that it cannot run in quelm.liberty alone, which the run must refuse before any job
    listed = {**characterise.liberty.CELLS, "CML_BUF_X4": {}}
    monkeypatch.setattr(characterise.liberty, "CELLS", listed)
    with pytest.raises(CharacteriseError, match=f"not {', '.join(listed)}$") as caught:
        characterise.characterise(["tt"], CASES / "extracted", tmp_path, 1)
    print(caught.value)


# Netlists of the latch

def test_latch_netlists_of_the_case_folder():
    paths = characterise.netlists(CASES / "extracted", ("CML_DLAT", "CML_BIAS"))
    assert paths == {"CML_DLAT": (CASES / "extracted" / "CML_DLAT.spice").resolve(),
                     "CML_BIAS": (CASES / "extracted" / "CML_BIAS.spice").resolve()}


@pytest.mark.parametrize("folder, message", [
    ("ports_swapped", "CML_DLAT in .* has ports GATE GATE_N D D_N Q Q_N VBN VDD VSS, the decks wire D D_N GATE GATE_N"),
    ("garbled", "the .subckt CML_DLAT in .* has no .ends"),
    ("no_latch", "no extracted netlist .*CML_DLAT.spice; run signoff extract signoff/quelm.toml CML_DLAT"),
])
def test_bad_latch_netlist_fails(tmp_path, folder, message):
    path = CASES / folder if folder != "no_latch" else tmp_path
    if folder == "no_latch":
        shutil.copy(CASES / "extracted" / "CML_BIAS.spice", tmp_path)
    with pytest.raises(CharacteriseError, match=message) as caught:
        characterise.netlists(path, ("CML_DLAT", "CML_BIAS"))
    print(caught.value)


def test_latch_netlist_without_its_subckt_fails(tmp_path):
    (tmp_path / "CML_DLAT.spice").write_text((CASES / "extracted" / "CML_BIAS.spice").read_text())
    shutil.copy(CASES / "extracted" / "CML_BIAS.spice", tmp_path)
    with pytest.raises(CharacteriseError, match="holds no .subckt CML_DLAT") as caught:
        characterise.netlists(tmp_path, ("CML_DLAT", "CML_BIAS"))
    print(caught.value)


# Netlists of the flip-flop

def test_flip_flop_netlists_of_the_case_folder():
    paths = characterise.netlists(CASES / "extracted", ("CML_DFF", "CML_BIAS"))
    assert paths == {"CML_DFF": (CASES / "extracted" / "CML_DFF.spice").resolve(),
                     "CML_BIAS": (CASES / "extracted" / "CML_BIAS.spice").resolve()}


@pytest.mark.parametrize("folder, message", [
    ("ports_swapped", "CML_DFF in .* has ports CLK CLK_N D D_N Q Q_N VBN VDD VSS, the decks wire D D_N CLK CLK_N"),
    ("no_flip_flop", "no extracted netlist .*CML_DFF.spice; run signoff extract signoff/quelm.toml CML_DFF"),
])
def test_bad_flip_flop_netlist_fails(tmp_path, folder, message):
    path = CASES / folder if folder != "no_flip_flop" else tmp_path
    if folder == "no_flip_flop":
        shutil.copy(CASES / "extracted" / "CML_BIAS.spice", tmp_path)
    with pytest.raises(CharacteriseError, match=message) as caught:
        characterise.netlists(path, ("CML_DFF", "CML_BIAS"))
    print(caught.value)


def test_flip_flop_netlist_of_the_latch_fails(tmp_path):
    # Hand the latch's netlist over as the flip-flop's, as a wrong copy would
    (tmp_path / "CML_DFF.spice").write_text((CASES / "extracted" / "CML_DLAT.spice").read_text())
    shutil.copy(CASES / "extracted" / "CML_BIAS.spice", tmp_path)
    with pytest.raises(CharacteriseError, match="holds no .subckt CML_DFF") as caught:
        characterise.netlists(tmp_path, ("CML_DFF", "CML_BIAS"))
    print(caught.value)


# Slow tests on the extracted netlists

# signoff's arcs check re-simulates the delays, slews, setup, hold, input pin
# capacitances, leakage states and energies of the tables, so these tests keep
# to what it leaves out: the bias pins and the loads of the constraint runs.

LOAD_FF = 10.0


def extracted_netlists():
    """The netlists that make lib characterised, or a failure that says so."""
    paths = {cell: EXTRACTED / f"{cell}.spice" for cell in ("CML_BUF_X1", "CML_BIAS")}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        pytest.fail(f"no extracted netlist {', '.join(missing)}; run make lib first")
    return paths


def test_missing_extracted_netlists_fail_with_a_hint(tmp_path, monkeypatch):
    # Point the slow tests at an empty build folder, which must fail them, not skip them
    monkeypatch.setattr(sys.modules[__name__], "EXTRACTED", tmp_path)
    with pytest.raises(pytest.fail.Exception, match="run make lib first") as caught:
        extracted_netlists()
    print(caught.value)


def committed_liberty(corner):
    path = LIBERTY[corner]
    if not path.is_file():
        pytest.fail(f"no committed Liberty {path}; run make lib and make views first")
    return Library(path)


def spice_header(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be found")
    return "\n".join(case_header(corner, root))


def fixture_lines():
    """The fixture of CML_BUF_X1, read here from the sign-off configuration."""
    configuration = tomllib.loads((ROOT / "signoff" / "quelm.toml").read_text(encoding="utf-8"))
    found = [cell.get("fixture") for cell in configuration["cell"] if cell["name"] == "CML_BUF_X1"]
    if len(found) != 1 or not found[0]:
        pytest.fail("signoff/quelm.toml gives CML_BUF_X1 no fixture")
    return found[0].strip()


def opening(title, corner):
    paths = extracted_netlists()
    lines = [f"* {title}", spice_header(corner)]
    lines += [f'.include "{path}"' for path in paths.values()]
    return "\n".join(lines)


def run_prints(folder, name, deck, output):
    """Run a deck whose control block prints scalars to output, and read them."""
    bench.run_ngspice(folder, name, deck, [output])
    found = {}
    for line in (Path(folder) / output).read_text(encoding="utf-8").splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        assert match, f"{output}: line {line!r} is no 'name = value'"
        value = float(match[2])
        assert math.isfinite(value), f"{output}: {match[1]} is {match[2]}"
        found[match[1]] = value
    return found


# Bias pins by AC

@pytest.mark.ngspice
def test_bias_pin_capacitances_match_an_ac_analysis(tmp_path):
    corner, vdd = "tt", VDD["tt"]
    library = committed_liberty(corner)

    # Hold the buffer's VBN at the fixture's level through a source with an AC part,
    # and feed CML_BIAS its 100 uA with an AC current on top
    deck = f"""{opening("VBN and IREF by AC at tt", corner)}
vdd vdd 0 {vdd}
vvss vss 0 0
{fixture_lines()}
evbn vbn_level 0 vbn 0 1
vpin vbn_pin vbn_level dc 0 ac 1
va a 0 {vdd}
van a_n 0 {vdd - 0.4:.4f}
xdut a a_n x x_n vbn_pin vdd vss CML_BUF_X1
cx x 0 {LOAD_FF:g}f
cxn x_n 0 {LOAD_FF:g}f
iiref 0 iref dc 100u ac 1
xbias iref vbn_out vdd vss CML_BIAS
.control
ac lin 1 100meg 100meg
let c_vbn = imag(-i(vpin)) / (2 * pi * 1e8)
let c_iref = imag(1 / v(iref)) / (2 * pi * 1e8)
print c_vbn c_iref > ac.txt
.endc
.end
"""
    print(f"\nAC analysis of VBN and IREF at 100 MHz in {tmp_path}")
    found = run_prints(tmp_path, "ac", deck, "ac.txt")

    # Compare within 15%, which a factor of 2 misses
    misses = []
    for cell, pin, name in (("CML_BUF_X1", "VBN", "c_vbn"), ("CML_BIAS", "IREF", "c_iref")):
        table = library.pin_capacitance(cell, pin)
        share = table / found[name] - 1
        print(f"{cell} {pin}: Liberty {table * 1e15:.3f} fF, AC {found[name] * 1e15:.3f} fF, {share:+.1%}")
        if abs(share) > 0.15:
            misses.append(f"{cell} {pin} {share:+.1%}")
    assert not misses, f"pin capacitances differ from the AC analysis: {', '.join(misses)}"


# Netlists of the latch

def latch_netlists():
    """The folder of the extracted latch and bias cell, or a failure that says so."""
    path = EXTRACTED / "CML_DLAT.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist {path}; run make lib first")
    extracted_netlists()
    return EXTRACTED


def latch_opening(title, corner, folder):
    lines = [f"* {title}", spice_header(corner)]
    lines += [f'.include "{folder / name}.spice"' for name in ("CML_DLAT", "CML_BIAS")]
    return "\n".join(lines)


@pytest.mark.ngspice
def test_latch_netlist_of_an_unknown_device_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="ngspice failed on latch") as caught:
        characterise.latch_table_job("tt", CASES / "unknown_device", tmp_path, 2)
    print(caught.value)


@pytest.mark.ngspice
def test_flip_flop_netlist_of_an_unknown_device_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="ngspice failed on flip_flop") as caught:
        characterise.latch_table_job("tt", CASES / "unknown_device", tmp_path, 2, "CML_DFF")
    print(caught.value)


# Loads of the constraint runs

LIMIT_SLEW_NS = 0.08
SETUP_LOAD_FF, HOLD_LOAD_FF = 10.0, 1.0


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", ["CML_DLAT", "CML_DFF"])
def test_setup_grows_and_hold_shrinks_with_the_load(tmp_path, cell):
    # The tables take setup at 10 fF and hold at 1 fF, each the larger over that range
    corner = "tt"
    netlists = latch_netlists() if cell == "CML_DLAT" else flip_flop_netlists()
    found = {}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "CONSTRAINT_SLEWS_NS", [LIMIT_SLEW_NS])
        for loads, folder in (((SETUP_LOAD_FF, HOLD_LOAD_FF), "tables"), ((HOLD_LOAD_FF, SETUP_LOAD_FF), "swapped")):
            patch.setattr(characterise, "SETUP_LOAD_PF", loads[0] / 1000)
            patch.setattr(characterise, "HOLD_LOAD_PF", loads[1] / 1000)
            for kind, load in zip(("setup", "hold"), loads):
                _, _, _, limit = characterise.constraint_job(corner, netlists, tmp_path / folder, kind, True, cell)
                found[(kind, load)] = limit["values"][0][0] * 1e-9
                print(f"{corner} {cell} {kind} of D rising at {load:g} fF: {found[(kind, load)] * 1e12:.2f} ps, "
                      f"bracket {limit['bracket_ps']:.2f} ps")
    assert found[("setup", HOLD_LOAD_FF)] < found[("setup", SETUP_LOAD_FF)]
    assert found[("hold", SETUP_LOAD_FF)] < found[("hold", HOLD_LOAD_FF)]


@pytest.mark.ngspice
def test_latch_vbn_capacitance_matches_an_ac_analysis(tmp_path):
    corner, vdd = "tt", VDD["tt"]
    netlists = latch_netlists()
    paths = characterise.netlists(netlists, ("CML_DLAT", "CML_BIAS"))

    # Step VBN as the characteriser does
    characterise.run(tmp_path / "step", "latch_vbn", characterise.latch_vbn_deck(corner, paths), ["latch_vbn_step.txt"])
    table = characterise.measure.read_table(tmp_path / "step" / "latch_vbn_step.txt")
    stepped, _, _ = characterise.step_capacitance(table, "i(vstep)", "VBN of the latch", characterise.LATCH_BIAS_SETTLE_S)

    # Hold VBN at the fixture's level through a source with an AC part, the latch open on D = 1
    deck = f"""{latch_opening("CML_DLAT VBN by AC at tt", corner, netlists)}
vdd vdd 0 {vdd}
vvss vss 0 0
{fixture_lines()}
evbn vbn_level 0 vbn 0 1
vpin vbn_pin vbn_level dc 0 ac 1
vd d 0 {vdd}
vdn d_n 0 {vdd - 0.4:.4f}
vg gate 0 {vdd}
vgn gate_n 0 {vdd - 0.4:.4f}
xdut d d_n gate gate_n q q_n vbn_pin vdd vss CML_DLAT
cq q 0 {LOAD_FF:g}f
cqn q_n 0 {LOAD_FF:g}f
.control
ac lin 1 100meg 100meg
let c_vbn = imag(-i(vpin)) / (2 * pi * 1e8)
print c_vbn > ac.txt
.endc
.end
"""
    found = run_prints(tmp_path, "ac", deck, "ac.txt")
    share = stepped * 1e-12 / found["c_vbn"] - 1
    print(f"CML_DLAT VBN: step {stepped * 1000:.3f} fF, AC {found['c_vbn'] * 1e15:.3f} fF, {share:+.1%}")
    assert abs(share) <= 0.15
    library = committed_liberty(corner)
    assert library.pin_capacitance("CML_DLAT", "VBN") == pytest.approx(stepped * 1e-12, rel=1e-3)


# VBN of the flip-flop

def flip_flop_netlists():
    """The folder of the extracted flip-flop and bias cell, or a failure that says so."""
    path = EXTRACTED / "CML_DFF.spice"
    if not path.is_file():
        pytest.fail(f"no extracted netlist {path}; run make lib first")
    extracted_netlists()
    return EXTRACTED


@pytest.mark.ngspice
def test_flip_flop_vbn_capacitance_matches_an_ac_analysis(tmp_path):
    corner, vdd = "tt", VDD["tt"]
    netlists = flip_flop_netlists()
    paths = characterise.netlists(netlists, ("CML_DFF", "CML_BIAS"))

    # Step VBN as the characteriser does
    characterise.run(tmp_path / "step", "flip_flop_vbn", characterise.latch_vbn_deck(corner, paths, "CML_DFF"),
                     ["flip_flop_vbn_step.txt"])
    table = characterise.measure.read_table(tmp_path / "step" / "flip_flop_vbn_step.txt")
    stepped, _, _ = characterise.step_capacitance(table, "i(vstep)", "VBN of the flip-flop", characterise.LATCH_BIAS_SETTLE_S)

    # Hold VBN at the fixture's level through a source with an AC part, CLK low, D = 1 and the slave on Q = 1
    includes = "\n".join(f'.include "{netlists / name}.spice"' for name in ("CML_DFF", "CML_BIAS"))
    deck = f"""* CML_DFF VBN by AC at tt
{spice_header(corner)}
{includes}
vdd vdd 0 {vdd}
vvss vss 0 0
{fixture_lines()}
evbn vbn_level 0 vbn 0 1
vpin vbn_pin vbn_level dc 0 ac 1
vd d 0 {vdd}
vdn d_n 0 {vdd - 0.4:.4f}
vclk clk 0 {vdd - 0.4:.4f}
vclkn clk_n 0 {vdd}
xdut d d_n clk clk_n q q_n vbn_pin vdd vss CML_DFF
cq q 0 {LOAD_FF:g}f
cqn q_n 0 {LOAD_FF:g}f
.nodeset v(q)={vdd} v(q_n)={vdd - 0.4:.4f}
.control
ac lin 1 100meg 100meg
let c_vbn = imag(-i(vpin)) / (2 * pi * 1e8)
print c_vbn > ac.txt
.endc
.end
"""
    found = run_prints(tmp_path, "ac", deck, "ac.txt")
    share = stepped * 1e-12 / found["c_vbn"] - 1
    print(f"CML_DFF VBN: step {stepped * 1000:.3f} fF, AC {found['c_vbn'] * 1e15:.3f} fF, {share:+.1%}")
    assert abs(share) <= 0.15
    library = committed_liberty(corner)
    assert library.pin_capacitance("CML_DFF", "VBN") == pytest.approx(stepped * 1e-12, rel=1e-3)
