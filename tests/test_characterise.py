# Tests of the characteriser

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
    with pytest.raises(MeasureError, match="no rising crossing of 1.0000 V") as caught:
        characterise.edge_figures(run, "tt", 0.08)
    print(caught.value)


def test_edge_figures_of_an_output_short_of_the_upper_slew_threshold_fail():
    # Let X rise to VDD - 0.1 V only, past the delay threshold but short of VDD - 0.08 V
    with pytest.raises(MeasureError, match="no rising crossing of 1.1200 V") as caught:
        characterise.edge_figures(edge_run("tt", top=1.1), "tt", 0.08)
    print(caught.value)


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
        arc = buffer["arcs"][output]
        assert (arc["related_pin"], arc["sense"]) == ("A", sense)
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
    print(f"{corner} X rise_power at the middle {buffer['arcs']['X']['rise_power'][2][2]:.6f} pJ, "
          f"X_N rise_power {buffer['arcs']['X_N']['rise_power'][2][2]:.6f} pJ")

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


# Second simulation on the extracted netlists

SLEW_NS = 0.08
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


def input_ramps(vdd, slew_ns):
    """Straight ramps of A and A_N between VDD - 0.4 and VDD, and the times of the run."""
    length = slew_ns * 1e-9 / 0.6
    first = 0.3e-9
    second = first + length + 1.6e-9
    stop = second + length + 1.6e-9
    low = vdd - 0.4

    def pwl(start, end):
        return (f"pwl(0 {start:.4f} {first:.6e} {start:.4f} {first + length:.6e} {end:.4f} "
                f"{second:.6e} {end:.4f} {second + length:.6e} {start:.4f})")

    lines = f"va a 0 {pwl(low, vdd)}\nvan a_n 0 {pwl(vdd, low)}"
    return lines, first, second, stop


def edge_deck(corner):
    """One CML_BUF_X1 with 10 fF on each output, measured by ngspice's own .meas."""
    vdd = VDD[corner]
    ramps, first, second, stop = input_ramps(vdd, SLEW_NS)
    middle, low, high = vdd - 0.2, vdd - 0.32, vdd - 0.08
    measures = []
    for output, name in (("x", "x"), ("x_n", "xn")):
        for edge, start, sense in (("rise", first, "rise"), ("fall", second, "fall")):
            # The output rises with A for X and against it for X_N
            out = sense if output == "x" else ("fall" if sense == "rise" else "rise")
            measures.append(f"meas tran d_{name}_{out} trig v(a) val={middle:.4f} td={start:.6e} {sense}=1 "
                            f"targ v({output}) val={middle:.4f} td={start:.6e} {out}=1")
            begin, end = (low, high) if out == "rise" else (high, low)
            measures.append(f"meas tran s_{name}_{out} trig v({output}) val={begin:.4f} td={start:.6e} {out}=1 "
                            f"targ v({output}) val={end:.4f} td={start:.6e} {out}=1")

    # Measure the charge of each input and the supply over each edge window
    for window, start, end in (("rise", first, second), ("fall", second, stop)):
        for source in ("va", "van", "vdd"):
            measures.append(f"meas tran q_{source}_{window} integ i({source}) from={start:.6e} to={end:.6e}")
        measures.append(f"meas tran i_vdd_{window} avg i(vdd) from={end - 50e-12:.6e} to={end:.6e}")
    names = [line.split()[2] for line in measures]
    deck = f"""{opening(f"CML_BUF_X1 edges at {corner}, slew {SLEW_NS} ns, {LOAD_FF:g} fF", corner)}
vdd vdd 0 {vdd}
vvss vss 0 0
{fixture_lines()}
{ramps}
xdut a a_n x x_n vbn vdd vss CML_BUF_X1
cx x 0 {LOAD_FF:g}f
cxn x_n 0 {LOAD_FF:g}f
.control
tran 1p {stop:.6e} 0 1p
{chr(10).join(measures)}
print {' '.join(names)} > edges.txt
.endc
.end
"""
    return deck, {"rise": second - first, "fall": stop - second}


@pytest.fixture(scope="module", params=["tt", "ss"])
def second_simulation(request, tmp_path_factory):
    corner = request.param
    folder = tmp_path_factory.mktemp(f"edges_{corner}")
    print(f"\nsimulating CML_BUF_X1 at {corner}, slew {SLEW_NS} ns, {LOAD_FF:g} fF, in {folder}")
    deck, spans = edge_deck(corner)
    found = run_prints(folder, "edges", deck, "edges.txt")
    return corner, found, spans


def within(table, simulated, share=0.05, floor=2e-12):
    return abs(table - simulated) <= max(share * abs(simulated), floor)


@pytest.mark.ngspice
def test_delays_and_slews_match_a_second_simulation(second_simulation):
    corner, found, _ = second_simulation
    library = committed_liberty(corner)
    slew, load = SLEW_NS * 1e-9, LOAD_FF * 1e-15

    # Compare each table with its own .meas, both edges of both outputs
    pairs = {("X", "cell_rise"): "d_x_rise", ("X", "cell_fall"): "d_x_fall",
             ("X", "rise_transition"): "s_x_rise", ("X", "fall_transition"): "s_x_fall",
             ("X_N", "cell_rise"): "d_xn_rise", ("X_N", "cell_fall"): "d_xn_fall",
             ("X_N", "rise_transition"): "s_xn_rise", ("X_N", "fall_transition"): "s_xn_fall"}
    misses = []
    for (pin, kind), name in pairs.items():
        timing = library.arc("CML_BUF_X1", pin, "A")
        table = library.table(timing, kind, library.time).at(slew=slew, load=load)
        simulated = found[name]
        good = within(table, simulated)
        print(f"{corner} {pin} {kind}: Liberty {table * 1e12:.2f} ps, ngspice .meas {simulated * 1e12:.2f} ps, "
              f"{'within' if good else 'NOT within'} 5% or 2 ps")
        if not good:
            misses.append(f"{pin} {kind}")
    assert not misses, f"{corner}: {', '.join(misses)} differ from the second simulation"


@pytest.mark.ngspice
def test_input_capacitance_matches_a_second_simulation(second_simulation):
    corner, found, _ = second_simulation
    library = committed_liberty(corner)

    # Take the charge each input gets over 0.4 V, A rising first and A_N falling first
    for pin, source, sign in (("A", "va", 1), ("A_N", "van", -1)):
        rise = -sign * found[f"q_{source}_rise"] / 0.4
        fall = sign * found[f"q_{source}_fall"] / 0.4
        simulated = (rise + fall) / 2
        table = library.pin_capacitance("CML_BUF_X1", pin)
        print(f"{corner} {pin}: Liberty {table * 1e15:.3f} fF, ngspice {simulated * 1e15:.3f} fF "
              f"({rise * 1e15:.3f} fF on the first edge, {fall * 1e15:.3f} fF on the second)")
        assert within(table, simulated, floor=0)


@pytest.mark.ngspice
def test_internal_energy_matches_a_second_simulation(second_simulation):
    corner, found, spans = second_simulation
    library = committed_liberty(corner)
    vdd = VDD[corner]

    # Take the supply charge above the new state's static current, then halve what is left after C VDD squared
    events = {}
    for edge, span in spans.items():
        charge = -found[f"q_vdd_{edge}"] + found[f"i_vdd_{edge}"] * span
        events[edge] = vdd * charge
    load = LOAD_FF * 1e-15
    for pin, kind, edge in (("X", "rise_power", "rise"), ("X", "fall_power", "fall"),
                            ("X_N", "rise_power", "fall"), ("X_N", "fall_power", "rise")):
        simulated = (events[edge] - load * vdd ** 2) / 2
        power = library.internal_power("CML_BUF_X1", pin, "A")
        table = library.table(power, kind, library.energy).at(slew=SLEW_NS * 1e-9, load=load)
        print(f"{corner} {pin} {kind}: Liberty {table * 1e15:.4f} fJ, ngspice {simulated * 1e15:.4f} fJ "
              f"(event energy of the {edge} edge {events[edge] * 1e15:.4f} fJ)")
        assert within(table, simulated, floor=0)

        # Compare the event energy itself, which half C VDD squared would hide.
        # It is a few tenths of a fJ beside 7 fJ, so only this catches a swapped edge or sign.
        event = 2 * table + load * vdd ** 2
        print(f"{corner} {pin} {kind}: event energy in the Liberty {event * 1e15:.4f} fJ, "
              f"ngspice {events[edge] * 1e15:.4f} fJ")
        assert within(event, events[edge], floor=0.02e-15)


# Chain of two buffers

@pytest.mark.ngspice
def test_slews_and_delays_compose_through_a_chain(tmp_path):
    corner, vdd = "tt", VDD["tt"]
    library = committed_liberty(corner)
    ramps, first, second, stop = input_ramps(vdd, SLEW_NS)
    middle, low, high = vdd - 0.2, vdd - 0.32, vdd - 0.08

    # Drive the second buffer with the first, which carries nothing else
    measures = []
    for edge, start, other in (("rise", first, "fall"), ("fall", second, "rise")):
        begin, end = (low, high) if edge == "rise" else (high, low)
        measures.append(f"meas tran slew_{edge} trig v(x1) val={begin:.4f} td={start:.6e} {edge}=1 "
                        f"targ v(x1) val={end:.4f} td={start:.6e} {edge}=1")
        measures.append(f"meas tran delay_{edge} trig v(x1) val={middle:.4f} td={start:.6e} {edge}=1 "
                        f"targ v(x2) val={middle:.4f} td={start:.6e} {edge}=1")
    deck = f"""{opening("two CML_BUF_X1 in a chain at tt", corner)}
vdd vdd 0 {vdd}
vvss vss 0 0
{fixture_lines()}
{ramps}
xfirst a a_n x1 x_n1 vbn vdd vss CML_BUF_X1
xsecond x1 x_n1 x2 x_n2 vbn vdd vss CML_BUF_X1
cx2 x2 0 {LOAD_FF:g}f
cxn2 x_n2 0 {LOAD_FF:g}f
.control
tran 1p {stop:.6e} 0 1p
{chr(10).join(measures)}
print slew_rise slew_fall delay_rise delay_fall > chain.txt
.endc
.end
"""
    print(f"\nsimulating a chain of two CML_BUF_X1 at tt in {tmp_path}")
    found = run_prints(tmp_path, "chain", deck, "chain.txt")

    # Look up the second buffer's delay at the first one's slew and 10 fF
    timing = library.arc("CML_BUF_X1", "X", "A")
    misses = []
    for edge in ("rise", "fall"):
        slew = found[f"slew_{edge}"]
        table = library.table(timing, f"cell_{edge}", library.time).at(slew=slew, load=LOAD_FF * 1e-15)
        simulated = found[f"delay_{edge}"]
        share = table / simulated - 1
        print(f"chain {edge}: first stage slew {slew * 1e12:.2f} ps, second stage delay {simulated * 1e12:.2f} ps, "
              f"Liberty cell_{edge} there {table * 1e12:.2f} ps, {share:+.1%}")
        if abs(share) > 0.10:
            misses.append(f"{edge} {share:+.1%}")
    assert not misses, f"the Liberty's delay misses the chain's by more than 10%: {', '.join(misses)}"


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


# Leakage by a DC operating point

@pytest.mark.ngspice
def test_leakage_is_vdd_times_the_dc_supply_current(tmp_path):
    corner, vdd = "tt", VDD["tt"]
    library = committed_liberty(corner)

    # Give the buffer a VDD source of its own, apart from the fixture's
    deck = f"""{opening("CML_BUF_X1 supply current at tt", corner)}
vdd vdd 0 {vdd}
vvss vss 0 0
{fixture_lines()}
vdut vdd_dut 0 {vdd}
va a 0 {vdd}
van a_n 0 {vdd - 0.4:.4f}
xdut a a_n x x_n vbn vdd_dut vss CML_BUF_X1
.control
op
let supply_a1 = -i(vdut)
print supply_a1 > a1.txt
alter va dc = {vdd - 0.4:.4f}
alter van dc = {vdd}
op
let supply_a0 = -i(vdut)
print supply_a0 > a0.txt
.endc
.end
"""
    print(f"\nDC operating points of CML_BUF_X1 at tt in {tmp_path}")
    bench.run_ngspice(tmp_path, "supply", deck, ["a1.txt", "a0.txt"])
    currents = {}
    for state in ("a1", "a0"):
        match = re.fullmatch(rf"\s*supply_{state}\s*=\s*(\S+)\s*", (tmp_path / f"{state}.txt").read_text().strip())
        assert match, f"{state}.txt holds no supply_{state}"
        currents[state] = float(match[1])

    # Compare each state and the cell's mean within 1%
    group = library.cell("CML_BUF_X1")
    states = {power.attribute("when"): power.number("value") * library.leakage for power in group.children("leakage_power")}
    expected = {"A & !A_N": vdd * currents["a1"], "!A & A_N": vdd * currents["a0"]}
    assert sorted(states) == sorted(expected)
    for when, power in expected.items():
        print(f"leakage {when}: Liberty {states[when] * 1e9:.1f} nW, VDD x {power / vdd * 1e6:.3f} uA = {power * 1e9:.1f} nW")
        assert states[when] == pytest.approx(power, rel=0.01)
    mean = sum(expected.values()) / 2
    cell = library.leakage_power("CML_BUF_X1")
    print(f"cell_leakage_power: Liberty {cell * 1e9:.1f} nW, DC {mean * 1e9:.1f} nW")
    assert cell == pytest.approx(mean, rel=0.01)
