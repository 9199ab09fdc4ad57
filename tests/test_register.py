# Tests of the register's transistor-level run

import os
import re
from pathlib import Path

import numpy as np
import pytest

from quelm import bench
from quelm import register
from quelm.measure import MeasureError
from quelm.register import RegisterError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "register"
HAND_DEF = CASES / "hand.def"
HAND_NETLIST = CASES / "hand.v"
SMALL_DEF = CASES / "small.def"
SMALL_NETLIST = CASES / "small.v"
STAND_INS = CASES / "extracted"

# Lengths in um by hand from hand.def
HAND_LENGTHS = {
    "A": 3.0,       # Metal2 from y 2.0 to 5.0
    "A_N": 7.2,     # 3.2 on Metal2, 3.2 on Metal3 (extension 70 not counted), 0.8 after the via
    "IREF": 2.2,    # Metal2 from y 0.3 to 2.5
    "VBN": 11.0,    # 1.0 up, 10.0 across after the via
    "n1": 0.0,      # two vias and no wire
    "n1_N": 2.7,    # 1.5 up, 1.2 across
    "X": 1.0,
    "X_N": 1.25,
}

# Capacitance in fF by hand, length times 0.182832 fF/um
HAND_FF = {
    "A": 0.548496,
    "A_N": 1.3163904,
    "IREF": 0.4022304,
    "VBN": 2.011152,
    "n1": 0.0,
    "n1_N": 0.4936464,
    "X": 0.182832,
    "X_N": 0.22854,
}

# Waveforms written by hand
MID_V = 1.0
SWING_V = 0.4
STEP_S = 2e-12
CLOCK_TO_Q_S = 60e-12
RAMP_S = 20e-12


# Hand-written waveforms

def stepped(first, steps, ramp=RAMP_S):
    """(time, value) points of a level that steps to each (time, value) over ramp"""
    points, level = [(0.0, first)], first
    for moment, value in steps:
        points += [(moment, level), (moment + ramp, value)]
        level = value
    return points


def sampled(points, time):
    moments, values = zip(*points)
    return np.interp(time, moments, values)


def output_steps(clock, data, toggle_start, share):
    """Q - Q_N steps, each taking the data bit at a rising clock, full swing before toggle_start and share after it"""
    steps = []
    for moment, level in clock:
        if level != 1:
            continue
        bit = [value for when, value in data if when <= moment][-1]
        height = SWING_V if moment < toggle_start else share * SWING_V
        steps.append((moment + CLOCK_TO_Q_S, height if bit else -height))
    return steps


def toggle_waves(clock_v, share, cycles=8, period=1e-9):
    """time, CLK - CLK_N, D - D_N, Q, Q_N of a flip-flop on data toggling every cycle"""
    time = np.arange(0, cycles * period + STEP_S / 2, STEP_S)
    clock = [(index * period + period / 2, 1) for index in range(cycles)]
    clock = sorted(clock + [((index + 1) * period, 0) for index in range(cycles)])
    data = [(index * period, index % 2) for index in range(cycles)]
    levels = sampled(stepped(-clock_v, [(moment, clock_v if level else -clock_v) for moment, level in clock]), time)
    bits = sampled(stepped(-SWING_V, [(moment, SWING_V if bit else -SWING_V) for moment, bit in data]), time)
    out = sampled(stepped(-SWING_V, output_steps(clock, data, 0.0, share)), time)
    return time, levels, bits, MID_V + out / 2, MID_V - out / 2


def write_register_table(path, vectors, clock_v, share):
    """A table of the small register's run over register.schedule, as ngspice would write it"""
    clock, data, _, toggle_start, stop = register.schedule()
    time = np.arange(0, stop + STEP_S / 2, STEP_S)
    levels = sampled(stepped(-clock_v, [(moment, clock_v if level else -clock_v) for moment, level in clock[1:]]), time)
    bits = sampled(stepped(SWING_V, [(moment, SWING_V if bit else -SWING_V) for moment, bit in data]), time)
    out = sampled(stepped(-SWING_V, output_steps(clock[1:], data, toggle_start, share)), time)
    columns = {
        "v(k)": MID_V + levels / 2, "v(k_n)": MID_V - levels / 2,
        "v(s0)": MID_V + bits / 2, "v(s0_n)": MID_V - bits / 2,
        "v(q)": MID_V + out / 2, "v(q_n)": MID_V - out / 2,
    }
    table = np.column_stack([time] + [columns[vector] for vector in vectors])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(["time"] + vectors), comments="")


def fake_run(clock_v, share, garbled=False):
    """A stand-in for bench.run_ngspice that writes hand-written waveforms for the vectors of the deck"""
    def run(folder, name, deck, outputs):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        vectors = re.search(r"^wrdata \S+ (.*)$", deck, re.M)[1].split()
        write_register_table(folder / outputs[0], vectors, clock_v, share)
        if garbled:
            text = (folder / outputs[0]).read_text().splitlines()
            text[40] = text[40].replace("e", "x", 1)
            (folder / outputs[0]).write_text("\n".join(text) + "\n")
        return folder / f"{name}.log"
    return run


# Length to capacitance

def test_capacitance_by_hand():
    design = register.read_def(HAND_DEF)
    found = register.wire_capacitances(design, list(HAND_LENGTHS))
    for net, length in HAND_LENGTHS.items():
        print(f"register test: {net} {found[net][0]:.3f} um, {found[net][1]:.5f} fF, by hand {length} um, {HAND_FF[net]} fF")
        assert found[net][0] == pytest.approx(length, abs=1e-9)
        assert found[net][1] == pytest.approx(HAND_FF[net], abs=1e-9)


def test_capacitance_per_micron_is_the_kits():
    # Read the largest LAYERS_RC cap of Metal2 to Metal5 from the kit's file
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "librelane", "config.tcl")
    text = path.read_text()
    caps = {layer: float(value) for layer, value in
            re.findall(r'^dict set ::env\(LAYERS_RC\) "\*" (Metal[2-5]) cap (\S+)', text, re.M)}
    print(f"register test: LAYERS_RC caps of {path} in pF/um: {caps}")
    assert sorted(caps) == ["Metal2", "Metal3", "Metal4", "Metal5"]
    assert register.WIRE_FF_PER_UM == pytest.approx(max(caps.values()) * 1000, rel=1e-9)


def test_routing_matches_netlist():
    print("register test: hand.def against hand.v")
    register.check_routing(register.read_def(HAND_DEF), register.read_netlist(HAND_NETLIST))


@pytest.mark.parametrize("case, message", [
    ("missing_net.def", "missing n1_N"),
    ("garbled.def", "not a number"),
    ("unrouted.def", "not routed"),
    ("absent.def", "not found"),
])
def test_bad_def_fails(case, message):
    netlist = register.read_netlist(HAND_NETLIST)
    with pytest.raises(RegisterError, match=message) as caught:
        register.check_routing(register.read_def(CASES / case), netlist)
    print(f"register test: {case} fails with {caught.value}")


def test_missing_net_has_no_capacitance():
    design = register.read_def(HAND_DEF)
    with pytest.raises(RegisterError, match="no net absent"):
        register.wire_capacitances(design, ["A", "absent"])
    print("register test: a net missing from the DEF fails")


def test_garbled_netlist_fails(tmp_path):
    text = HAND_NETLIST.read_text().replace("wire VBN;", "assign VBN = IREF;")
    path = tmp_path / "garbled.v"
    path.write_text(text)
    with pytest.raises(RegisterError, match="no declaration or instance"):
        register.read_netlist(path)
    print("register test: a statement that is no declaration or instance fails")


def test_design_loads_only_on_open_outputs():
    prepared = register.prepare(SMALL_DEF, SMALL_NETLIST, STAND_INS)
    loads = register.design_loads(prepared)
    print(f"register test: design loads of small.v {loads}")
    assert loads == [("stage1", "Q", "q", 10), ("stage1", "Q_N", "q_n", 10)]


# Judgement at 80%

@pytest.mark.parametrize("clock_v, share", [(0.322, 0.805), (0.318, 0.795)])
def test_figures_of_hand_waveforms(clock_v, share):
    time, clock, data, q, q_n = toggle_waves(clock_v, share)
    figures = register.flip_flop_figures(time, clock, data, q, q_n, (SWING_V, SWING_V), SWING_V)
    print(f"register test: clock {clock_v} V and share {share} read as {figures['clock_v']:.4f} V "
          f"and {figures['share_q']:.4f}, {figures['share_qn']:.4f}")
    assert figures["clock_v"] == pytest.approx(clock_v, abs=1e-9)
    assert figures["clock_share"] == pytest.approx(clock_v / SWING_V, abs=1e-9)
    assert figures["share_q"] == pytest.approx(share, abs=1e-9)
    assert figures["share_qn"] == pytest.approx(share, abs=1e-9)


def figures_of(clock_v, share):
    time, clock, data, q, q_n = toggle_waves(clock_v, share)
    return register.flip_flop_figures(time, clock, data, q, q_n, (SWING_V, SWING_V), SWING_V)


@pytest.mark.parametrize("order", ["low first", "low last"])
def test_judge_picks_the_least_output(order):
    above, below = figures_of(0.36, 0.805), figures_of(0.36, 0.795)
    figures = {"low": below, "high": above} if order == "low first" else {"high": above, "low": below}
    passed, clock, output = register.judge(figures)
    print(f"register test: outputs 80.5% and 79.5%, {order}: {passed}, least output {output}")
    assert not passed
    assert output[0] == "low" and output[1] == pytest.approx(0.795, abs=1e-9)


@pytest.mark.parametrize("order", ["low first", "low last"])
def test_judge_picks_the_least_clock(order):
    above, below = figures_of(0.322, 0.9), figures_of(0.318, 0.9)
    figures = {"low": below, "high": above} if order == "low first" else {"high": above, "low": below}
    passed, clock, output = register.judge(figures)
    print(f"register test: clocks 80.5% and 79.5%, {order}: {passed}, least clock {clock}")
    assert not passed
    assert clock[0] == "low" and clock[1] == pytest.approx(0.795, abs=1e-9)


@pytest.mark.parametrize("order", ["lower first", "lower last"])
def test_judge_passes_just_above(order):
    first, second = figures_of(0.322, 0.805), figures_of(0.324, 0.81)
    figures = {"lower": first, "higher": second} if order == "lower first" else {"higher": second, "lower": first}
    passed, clock, output = register.judge(figures)
    print(f"register test: both at 80.5% or more, {order}: {passed}, {clock}, {output}")
    assert passed
    assert clock[0] == "lower" and output[0] == "lower"


def test_least_clock_takes_the_smallest_half_cycle():
    time, clock, _, _, _ = toggle_waves(0.36, 0.9)

    # Clip one high phase inside the last four cycles
    phase = (time >= 6.5e-9) & (time <= 7.05e-9)
    clock[phase] = np.minimum(clock[phase], 0.30)
    found = register.least_clock(time, clock)
    print(f"register test: one half cycle at 0.30 V among 0.36 V ones reads {found:.3f} V")
    assert found == pytest.approx(0.30, abs=1e-9)


def test_too_few_cycles_fail():
    time, clock, _, _, _ = toggle_waves(0.36, 0.9, cycles=3)
    with pytest.raises(MeasureError, match="fewer than"):
        register.least_clock(time, clock)
    print("register test: three cycles are too few for four steady ones")


@pytest.mark.parametrize("moved_mv, settled", [(1.8, True), (2.2, False)])
def test_pause_settles_within_two_millivolts(moved_mv, settled):
    end = 4e-9
    time = np.arange(0, end + STEP_S / 2, STEP_S)
    moving = 1.0 + moved_mv * 1e-3 * (time - end) / register.SETTLED_S
    print(f"register test: a level moving {moved_mv} mV over the last {register.SETTLED_S * 1e12:g} ps of a pause")
    if settled:
        assert register.pause_level(time, moving, end, "Q") == pytest.approx(1.0, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="gives no DC level"):
            register.pause_level(time, moving, end, "Q")


# Whole run with hand-written waveforms in place of ngspice

@pytest.mark.parametrize("clock_v, share, garbled, status", [
    (0.40, 1.0, False, 0),
    (0.40, 0.79, False, register.BELOW_STATUS),
    (0.31, 1.0, False, register.BELOW_STATUS),
    (0.40, 1.0, True, register.ERROR_STATUS),
])
def test_main_judges_the_run(monkeypatch, tmp_path, clock_v, share, garbled, status):
    monkeypatch.setattr(bench, "run_ngspice", fake_run(clock_v, share, garbled))
    found = register.main(["--def", str(SMALL_DEF), "--netlist", str(SMALL_NETLIST),
                           "--extracted", str(STAND_INS), "--output", str(tmp_path)])
    print(f"register test: clock {clock_v} V, share {share}, garbled {garbled}: exit {found}")
    assert found == status
    deck = (tmp_path / "ss" / "register.sp").read_text()
    assert deck.startswith("* Written by python3 -m quelm.register")
    assert "cload_stage1_q q 0 10f" in deck


def test_main_fails_without_def(tmp_path):
    found = register.main(["--def", str(tmp_path / "absent.def"), "--netlist", str(SMALL_NETLIST),
                           "--extracted", str(STAND_INS), "--output", str(tmp_path)])
    print(f"register test: a missing DEF exits {found}")
    assert found == register.ERROR_STATUS
