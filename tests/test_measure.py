# Tests of the bench measurements

import math

import numpy as np
import pytest

from quelm import measure
from quelm.characterise import first_crossing
from quelm.measure import MeasureError


# Knee curves

def _line(drain):
    # Straight line of 100 uA at 0.5 V rising by 40 uA/V
    return 100e-6 + 40e-6 * (drain - 0.5)


def _knee_curve(drain, corner_v, knee_v):
    # Shortfall zero above corner_v, rising linearly below it through 5% at knee_v
    shortfall = np.clip(corner_v - drain, 0, None) * 0.05 / (corner_v - knee_v)
    return _line(drain) * (1 - shortfall)


def test_knee_of_a_curve_built_with_a_known_knee():
    drain = np.linspace(0, 0.8, 161)
    found = measure.knee(drain, _knee_curve(drain, 0.31, 0.2873))
    print(f"knee built at 287.3 mV, found at {found * 1000:.3f} mV")
    assert found == pytest.approx(0.2873, abs=1e-6)


def test_knee_takes_the_highest_voltage_below_the_low_point():
    # Dip 8% short around 0.40 V, then recover, then fall from 0.31 V as before
    drain = np.linspace(0, 0.8, 161)
    current = _knee_curve(drain, 0.31, 0.2873)
    dip = np.clip(1 - np.abs(drain - 0.40) / 0.02, 0, None) * 0.08
    found = measure.knee(drain, current * (1 - dip))
    print(f"knee with a dip at 400 mV found at {found * 1000:.3f} mV")
    assert found == pytest.approx(0.4075, abs=1e-4)


def test_knee_of_a_curve_that_never_falls_five_percent_fails():
    drain = np.linspace(0, 0.8, 161)
    current = _line(drain) * (1 - np.clip(0.31 - drain, 0, None) * 0.04 / 0.31)
    with pytest.raises(MeasureError, match="never falls"):
        measure.knee(drain, current)


def test_knee_just_short_of_five_percent_fails_and_just_past_passes():
    drain = np.linspace(0, 0.8, 161)
    short = _line(drain) * (1 - np.clip(0.31 - drain, 0, None) * 0.0499 / 0.31)
    with pytest.raises(MeasureError, match="never falls"):
        measure.knee(drain, short)
    past = _line(drain) * (1 - np.clip(0.31 - drain, 0, None) * 0.0501 / 0.31)
    assert measure.knee(drain, past) == pytest.approx(0.31 * 0.0001 / 0.0501, abs=1e-6)


def test_knee_of_a_sweep_short_of_the_high_point_fails():
    drain = np.linspace(0, 0.65, 131)
    with pytest.raises(MeasureError, match="not from 0 to 0.7"):
        measure.knee(drain, _knee_curve(drain, 0.31, 0.2873))


def test_knee_with_nan_fails():
    drain = np.linspace(0, 0.8, 161)
    current = _knee_curve(drain, 0.31, 0.2873)
    current[40] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.knee(drain, current)


def test_knee_of_a_sweep_from_0_to_0p7_passes():
    drain = np.linspace(0, 0.7, 141)
    found = measure.knee(drain, _knee_curve(drain, 0.31, 0.2873))
    print(f"knee of a sweep from 0 to 0.7 V found at {found * 1000:.3f} mV")
    assert found == pytest.approx(0.2873, abs=1e-6)


def _knee_case(case):
    # Curve of the known knee, broken as the case says
    drain = np.linspace(0, 0.8, 161)
    current = _knee_curve(drain, 0.31, 0.2873)
    if case == "current one point short":
        current = current[:-1]
    elif case == "drain one point short":
        drain = drain[:-1]
    elif case == "drain falls once":
        drain[100], drain[101] = drain[101], drain[100]
    elif case == "drain repeats a point":
        drain[100] = drain[99]
    elif case == "sweep starts at 5 mV":
        drain = drain + 0.005
    elif case == "sweep ends at 0.695 V":
        drain = np.linspace(0, 0.695, 140)
        current = _knee_curve(drain, 0.31, 0.2873)
    elif case == "no current at 0.5 V":
        current = np.where(drain < 0.55, 0.0, current)
    elif case == "negative current at 0.5 V":
        current = -current
    elif case == "short only above 0.5 V":
        current = _line(drain) * (1 - np.clip(1 - np.abs(drain - 0.6) / 0.05, 0, None) * 0.08)
    elif case == "flat line":
        current = np.full_like(drain, 100e-6)
    return drain, current


@pytest.mark.parametrize("case, message", [
    ("current one point short", "differ in length"),
    ("drain one point short", "differ in length"),
    ("drain falls once", "not rising"),
    ("drain repeats a point", "not rising"),
    ("sweep starts at 5 mV", "not from 0 to 0.7"),
    ("sweep ends at 0.695 V", "not from 0 to 0.7"),
    ("no current at 0.5 V", "not positive"),
    ("negative current at 0.5 V", "not positive"),
    ("short only above 0.5 V", "never falls"),
    ("flat line", "never falls"),
])
def test_knee_refuses_a_broken_sweep(case, message):
    drain, current = _knee_case(case)
    print(f"knee with {case}: expecting {message!r}")
    with pytest.raises(MeasureError, match=message):
        measure.knee(drain, current)


# Worst of several

@pytest.mark.parametrize("values, nominal, expected", [
    ([380.0, 410.0], 400.0, 380.0),
    ([410.0, 380.0], 400.0, 380.0),
    ([420.0, 430.0], 400.0, 430.0),
    ([430.0, 420.0], 400.0, 430.0),
    ([90.0, 95.0], 100.0, 90.0),
    ([95.0, 90.0], 100.0, 90.0),
    ([395.0, 410.0], 400.0, 410.0),
    ([390.0, 405.0], 400.0, 390.0),
])
def test_furthest_from_the_nominal(values, nominal, expected):
    assert measure.furthest(values, nominal) == expected


def test_furthest_with_nan_fails():
    with pytest.raises(MeasureError):
        measure.furthest([400.0, math.nan], 400.0)


@pytest.mark.parametrize("rise, fall", [(40e-12, 45e-12), (45e-12, 40e-12)])
def test_slower_edge(rise, fall):
    assert measure.slower(rise, fall) == 45e-12


# Edges

def _square(time, edges, width=5e-12):
    # Smooth square wave of 0.4 V amplitude that rises at edges[0], falls at edges[1], ...
    value = -np.ones_like(time)
    for number, moment in enumerate(edges):
        sign = 1 if number % 2 == 0 else -1
        value = value + sign * (1 + np.tanh((time - moment) / width))
    return 0.4 * value


def test_delays_of_known_rise_and_fall():
    time = np.arange(0, 1.3e-9, 1e-12)
    into = _square(time, [100e-12, 600e-12, 1100e-12])
    out = _square(time, [130e-12, 640e-12, 1130e-12])
    rise, fall = measure.delays(time, into, out)
    print(f"delays built at 30 and 40 ps, found {rise * 1e12:.3f} and {fall * 1e12:.3f} ps")
    assert rise == pytest.approx(30e-12, abs=0.01e-12)
    assert fall == pytest.approx(40e-12, abs=0.01e-12)


def test_delays_the_other_way_round():
    time = np.arange(0, 1.3e-9, 1e-12)
    into = _square(time, [100e-12, 600e-12, 1100e-12])
    out = _square(time, [140e-12, 630e-12, 1140e-12])
    rise, fall = measure.delays(time, into, out)
    assert rise == pytest.approx(40e-12, abs=0.01e-12)
    assert fall == pytest.approx(30e-12, abs=0.01e-12)


@pytest.mark.parametrize("out_edges", [
    [130e-12, 640e-12, 1135e-12, 1645e-12],
    [135e-12, 645e-12, 1130e-12, 1640e-12],
], ids=["slower second", "slower first"])
def test_delays_take_the_slowest_of_each_sense(out_edges):
    # Two edges of each sense, 30 and 35 ps rising, 40 and 45 ps falling
    time = np.arange(0, 2.1e-9, 1e-12)
    into = _square(time, [100e-12, 600e-12, 1100e-12, 1600e-12])
    out = _square(time, out_edges)
    rise, fall = measure.delays(time, into, out)
    print(f"output edges at {[round(edge * 1e12) for edge in out_edges]} ps: rise {rise * 1e12:.3f} ps, fall {fall * 1e12:.3f} ps")
    assert rise == pytest.approx(35e-12, abs=0.01e-12)
    assert fall == pytest.approx(45e-12, abs=0.01e-12)


def test_delay_of_an_edge_that_never_crosses_fails():
    # Output rises at 130 ps and only dips towards zero after the falling input
    time = np.arange(0, 1.3e-9, 1e-12)
    into = _square(time, [100e-12, 600e-12])
    out = _square(time, [130e-12]) - 0.3 * np.exp(-((time - 700e-12) / 50e-12) ** 2)
    with pytest.raises(MeasureError, match="never crosses zero falling"):
        measure.delays(time, into, out)


def test_delays_of_an_input_without_both_edges_fail():
    time = np.arange(0, 1.3e-9, 1e-12)
    with pytest.raises(MeasureError, match="needs both"):
        measure.delays(time, _square(time, [100e-12]), _square(time, [130e-12]))


def test_a_touch_of_zero_is_no_crossing():
    time = np.arange(6) * 1e-12
    rising, falling = measure.crossings(time, np.array([-1.0, -0.5, 0.0, -0.5, 1.0, 1.0]))
    assert rising == [pytest.approx(3e-12 + 0.5 / 1.5 * 1e-12)]
    assert falling == []


@pytest.mark.parametrize("time, value, message", [
    ([], [], "crossing time: no values"),
    ([], [1.0], "crossing time: no values"),
    ([1e-12], [], "crossing value: no values"),
])
def test_crossings_without_values_fail(time, value, message):
    with pytest.raises(MeasureError, match=message):
        measure.crossings(time, value)
    print(f"crossings of {len(time)} times and {len(value)} values: {message}")


def test_crossing_on_a_sample_is_found_at_that_sample():
    # Pass zero exactly on the middle sample, rising and then falling
    time = np.arange(5) * 1e-12
    rising, falling = measure.crossings(time, np.array([-1.0, 0.0, 1.0, 0.0, -1.0]))
    print(f"crossings through zero samples: rising {rising}, falling {falling}")
    assert rising == [1e-12]
    assert falling == [3e-12]


@pytest.mark.parametrize("rising, after", [(True, 1e-12), (False, 3e-12)])
def test_first_crossing_exactly_at_the_after_time_is_found(rising, after):
    # Put each edge exactly on the after time. The characterisation's first
    # crossing is the one reader of crossings that takes an after time.
    time = np.arange(5) * 1e-12
    found = first_crossing(time, np.array([-1.0, 0.0, 1.0, 0.0, -1.0]), 0.0, after, rising)
    print(f"first {'rising' if rising else 'falling'} crossing from {after * 1e12:g} ps: {found * 1e12:g} ps")
    assert found == after


def test_peak_to_peak_over_a_window():
    time = np.linspace(0, 1e-9, 1001)
    value = 0.2 * np.sin(2 * np.pi * 4e9 * time) + np.where(time < 0.5e-9, 0.3, 0.0)
    assert measure.peak_to_peak(time, value, 0.5e-9) == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.peak_to_peak(time, value, 2e-9)


def test_swing_of_levels():
    assert measure.swing([1.2, 0.8]) == pytest.approx(0.4)
    assert measure.swing([0.8, 1.2]) == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        measure.swing([1.2])


# Toggle rate

GHZ = [1e9, 2e9, 3e9, 4e9]


def test_toggle_crossed_between_two_points():
    found, note = measure.toggle(GHZ, [0.9, 0.7, 0.4, 0.2])
    assert found == pytest.approx(2e9 + 0.2 / 0.3 * 1e9)
    assert note == ""


def test_toggle_stops_at_the_first_failing_point():
    found, _ = measure.toggle(GHZ, [0.9, 0.4, 0.6, 0.7])
    assert found == pytest.approx(1e9 + 0.4 / 0.5 * 1e9)


def test_toggle_at_the_limit_passes_and_just_below_fails():
    found, _ = measure.toggle(GHZ, [0.9, 0.5, 0.4999, 0.2])
    assert found == pytest.approx(2e9)
    found, _ = measure.toggle(GHZ, [0.9, 0.4999, 0.6, 0.2])
    assert 1e9 < found < 2e9


def test_toggle_whose_first_point_fails_is_an_error():
    # A rate below the lowest frequency run was not measured, so no figure may come out
    with pytest.raises(MeasureError, match="already at 1 GHz, the lowest frequency run") as caught:
        measure.toggle(GHZ, [0.45, 0.3, 0.2, 0.1])
    print(f"toggle with the first point failing: {caught.value}")


def test_toggle_whose_first_point_is_just_below_the_limit_is_an_error():
    with pytest.raises(MeasureError, match="0.4999 of the DC swing"):
        measure.toggle(GHZ, [0.4999, 0.6, 0.7, 0.8])


def test_toggle_whose_first_point_is_at_the_limit_is_that_point():
    found, note = measure.toggle(GHZ, [0.5, 0.4, 0.3, 0.2])
    assert found == pytest.approx(1e9)
    assert note == ""


def test_toggle_with_every_point_passing_is_a_lower_bound():
    found, note = measure.toggle(GHZ, [0.9, 0.8, 0.7, 0.6])
    assert found == 4e9
    assert "lower bound" in note


def test_toggle_with_nan_fails():
    with pytest.raises(MeasureError):
        measure.toggle(GHZ, [0.9, math.nan, 0.7, 0.6])


# Tables

def test_table_is_read_by_vector_name(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time  v(x)  i(vdd)\n 0  1.2 -1e-4\n 1e-12  1.1  -2e-4\n")
    table = measure.read_table(path)
    assert table["v(x)"].tolist() == [1.2, 1.1]
    assert measure.column(table, "I(VDD)").tolist() == [-1e-4, -2e-4]
    with pytest.raises(MeasureError, match="no column"):
        measure.column(table, "v(y)")


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    (" time  v(x)\n", "no data rows"),
    (" time  v(x)\n 0  1.2\n 1e-12\n", "has 1 values"),
    (" time  v(x)\n 0  garbled\n", "not all numbers"),
    (" time  v(x)\n 0  nan\n", "not finite"),
    (" time  time\n 0  1\n", "given twice"),
])
def test_empty_or_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path)
