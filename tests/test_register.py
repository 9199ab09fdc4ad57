# Tests of the register's transistor-level run

import os
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bench_support import run_verilog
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


def write_register_table(path, vectors, clock_v, share, flipped=()):
    """A table of the small register's run over register.schedule, as ngspice would write it.

    Each rise of the clock whose index is in flipped stores the wrong bit.
    """
    plan = register.schedule()
    time = np.arange(0, plan.stop + STEP_S / 2, STEP_S)
    rises = [(moment, level) for moment, level in plan.clock[1:]]
    levels = sampled(stepped(-clock_v, [(moment, clock_v if level else -clock_v) for moment, level in rises]), time)
    bits = sampled(stepped(SWING_V, [(moment, SWING_V if bit else -SWING_V) for moment, bit in plan.data]), time)
    steps = output_steps(plan.clock[1:], plan.data, plan.toggle_start, share)
    steps = [(moment, -height if index in flipped else height) for index, (moment, height) in enumerate(steps)]
    out = sampled(stepped(-SWING_V, steps), time)
    columns = {
        "v(k)": MID_V + levels / 2, "v(k_n)": MID_V - levels / 2,
        "v(clk)": MID_V + levels / 2, "v(clk_n)": MID_V - levels / 2,
        "v(s0)": MID_V + bits / 2, "v(s0_n)": MID_V - bits / 2,
        "v(s1)": MID_V + out / 2, "v(s1_n)": MID_V - out / 2,
        "v(q)": MID_V + out / 2, "v(q_n)": MID_V - out / 2,
    }
    table = np.column_stack([time] + [columns[vector] for vector in vectors])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(["time"] + vectors), comments="")


def fake_run(clock_v, share, garbled=False, flipped=()):
    """A stand-in for bench.run_ngspice that writes hand-written waveforms for the vectors of the deck"""
    def run(folder, name, deck, outputs):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        vectors = re.search(r"^wrdata \S+ (.*)$", deck, re.M)[1].split()
        write_register_table(folder / outputs[0], vectors, clock_v, share, flipped)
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
    assert loads == [("data_out", "X", "q", 10), ("data_out", "X_N", "q_n", 10)]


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

# Pattern and schedule

def test_pattern_is_the_seven_bit_sequence():
    # First bits by hand from the seed 1111111, each the XOR of bits 7 and 6
    first = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    bits = register.pattern(3 * 127)
    print(f"register test: first bits {bits[:14]}, {sum(bits[:127])} ones in 127")
    assert bits[:14] == first
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64
    assert all(bits[period:period + 127] != bits[:127] for period in range(1, 127))


@pytest.mark.parametrize("seed", [0, 128])
def test_pattern_refuses_a_bad_seed(seed):
    with pytest.raises(RegisterError, match="seven-bit"):
        register.pattern(4, seed)
    print(f"register test: seed {seed} refused")


def test_schedule_rise_takes_its_cycles_bit():
    plan = register.schedule()
    rises = [moment for moment, level in plan.clock if level == 1]
    print(f"register test: {len(rises)} rises, {len(plan.data)} data steps, pattern from {plan.pattern_start * 1e9:.2f} ns")
    assert len(rises) == len(plan.data) == 2 * register.FILL_CYCLES + register.PATTERN_BITS + register.TOGGLE_CYCLES
    assert all(rise - moment == pytest.approx(plan.period / 2) for rise, (moment, _) in zip(rises, plan.data))
    assert [bit for moment, bit in plan.data if plan.pattern_start <= moment < plan.toggle_start] == register.pattern()


# Origins of the sampled bits

def block_of(path):
    return SimpleNamespace(netlist=register.read_netlist(path))


def test_origins_of_the_block():
    found = {output.name: output for output in register.sampled_outputs(block_of(ROOT / "block" / "quelm_block.v"))}
    print("register test: " + ", ".join(f"{name} lag {output.lag}" for name, output in found.items()))
    assert {name: output.lag for name, output in found.items()} == {
        "stage1": 0, "stage2": 1, "stage3": 2, "stage4": 3, "retime": 4, "output": 4}
    assert not any(output.inverted for output in found.values())
    assert (found["retime"].clock, found["output"].clock) == ("k4", "CLK")


def edited(tmp_path, old, new):
    text = SMALL_NETLIST.read_text()
    assert old in text
    path = tmp_path / "edited.v"
    path.write_text(text.replace(old, new))
    return block_of(path)


def test_crossed_output_pair_is_inverted(tmp_path):
    block = edited(tmp_path, ".X(Q), .X_N(Q_N)", ".X(Q_N), .X_N(Q)")
    found = {output.name: output for output in register.sampled_outputs(block)}
    print(f"register test: crossed output {found['output']}")
    assert found["output"].inverted and not found["stage1"].inverted


@pytest.mark.parametrize("old, new, message", [
    (".CLK(k), .CLK_N(k_N)", ".CLK(k_N), .CLK_N(k)", "takes the clock rising"),
    (".A(s1), .A_N(s1_N)", ".A(s1), .A_N(s0_N)", "no pair of one bit"),
    (".X(k), .X_N(k_N)", ".X(s0), .X_N(k_N)", "driven by"),
    (".A(D), .A_N(D_N), .X(s0)", ".A(s0), .A_N(s0_N), .X(s0)", "loop"),
])
def test_origins_refuse_what_they_cannot_follow(tmp_path, old, new, message):
    block = edited(tmp_path, old, new)
    with pytest.raises(RegisterError, match=message) as caught:
        register.sampled_outputs(block)
    print(f"register test: {new} refused, {caught.value}")


def test_latch_open_while_high_is_refused(tmp_path):
    text = (ROOT / "block" / "quelm_block.v").read_text().replace(".GATE(k4_N), .GATE_N(k4)", ".GATE(k4), .GATE_N(k4_N)")
    path = tmp_path / "latch.v"
    path.write_text(text)
    with pytest.raises(RegisterError, match="takes the clock low") as caught:
        register.sampled_outputs(block_of(path))
    print(f"register test: retime latch open while the clock is high refused, {caught.value}")


def test_loop_is_refused(tmp_path):
    block = edited(tmp_path, ".D(s0), .D_N(s0_N)", ".D(s1), .D_N(s1_N)")
    with pytest.raises(RegisterError, match="loop"):
        register.sampled_outputs(block)
    print("register test: a flip-flop fed by its own output refused")


# Bits against the data

def bit_waves(flipped=(), zero=(), extra_rise=False):
    """time, Q - Q_N and clock of one pair of lag 0 over the whole schedule"""
    plan = register.schedule()
    time = np.arange(0, plan.stop + STEP_S / 2, STEP_S)
    rises = [moment for moment, level in plan.clock if level == 1]
    clock_steps = [(moment, 0.4 if level else -0.4) for moment, level in plan.clock[1:]]
    if extra_rise:
        clock_steps += [(plan.pauses[0][0] + 1e-9, 0.4), (plan.pauses[0][0] + 1.2e-9, -0.4)]
        clock_steps.sort()
    clock = sampled(stepped(-0.4, clock_steps), time)
    steps = []
    for index, (rise, (_, bit)) in enumerate(zip(rises, plan.data)):
        height = 0.0 if index in zero else (0.3 if bit else -0.3)
        steps.append((rise + CLOCK_TO_Q_S, -height if index in flipped else height))
    return plan, time, sampled(stepped(-0.3, steps), time), clock


PAIR = register.Sampled("pair", "q", "q_n", "k", "k_n", 0, False)


def test_bits_all_right():
    plan, time, difference, clock = bit_waves()
    found = register.read_bits(time, difference, clock, PAIR, plan)
    print(f"register test: all right {found}")
    assert found["wrong"] == 0 and found["compared"] == len(plan.data)
    assert found["least_v"] == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("flipped, zero, wrong", [((20,), (), 1), ((3, 30, 45), (), 3), ((), (25,), 1)])
def test_bits_count_each_wrong_one(flipped, zero, wrong):
    plan, time, difference, clock = bit_waves(flipped, zero)
    found = register.read_bits(time, difference, clock, PAIR, plan)
    print(f"register test: flipped {flipped}, zero {zero}: {found}")
    assert found["wrong"] == wrong
    assert found["least_v"] <= 0


def test_bits_of_an_inverted_pair_and_a_lag():
    plan, time, difference, clock = bit_waves()
    inverted = PAIR._replace(inverted=True)
    lagged = PAIR._replace(lag=1)
    print("register test: a true pair read as inverted and as one rise late")
    assert register.read_bits(time, difference, clock, inverted, plan)["wrong"] == len(plan.data)
    found = register.read_bits(time, difference, clock, lagged, plan)
    assert found["compared"] == len(plan.data) - 1
    assert found["wrong"] == sum(1 for (_, first), (_, second) in zip(plan.data, plan.data[1:]) if first != second)


def test_bits_fail_on_an_extra_clock_rise():
    plan, time, difference, clock = bit_waves(extra_rise=True)
    with pytest.raises(MeasureError, match="rises"):
        register.read_bits(time, difference, clock, PAIR, plan)
    print("register test: a clock with one rise too many fails")


def test_bits_fail_when_the_run_ends_early():
    plan, time, difference, clock = bit_waves()
    last_rise = [moment for moment, level in plan.clock if level == 1][-1]
    keep = time <= last_rise + 100e-12
    with pytest.raises(MeasureError, match="ends before"):
        register.read_bits(time[keep], difference[keep], clock[keep], PAIR, plan)
    print("register test: a run that ends before the last sample fails")


@pytest.mark.parametrize("order", ["wrong first", "wrong last"])
def test_judge_bits_just_past_zero(order):
    right = {"wrong": 0, "compared": 40, "least_v": 0.2, "least_at": 1e-9}
    wrong = {"wrong": 1, "compared": 40, "least_v": -0.01, "least_at": 2e-9}
    bits = {"bad": wrong, "good": right} if order == "wrong first" else {"good": right, "bad": wrong}
    passed, count, compared, least = register.judge_bits(bits)
    print(f"register test: one wrong bit, {order}: {passed}, {count} of {compared}, least {least}")
    assert not passed and count == 1 and compared == 80 and least == ("bad", -0.01)
    passed, count, _, least = register.judge_bits({"good": right, "also": dict(right, least_v=0.1)})
    assert passed and count == 0 and least == ("also", 0.1)


# Net loads against max_capacitance

def test_net_loads_by_hand():
    prepared = register.prepare(SMALL_DEF, SMALL_NETLIST, STAND_INS)
    rows = {net: (driver, load, limit) for net, driver, load, limit in
            register.net_loads(prepared, register.corner_library("ss"))}

    # Wire at 0.182832 fF/um and the ss Liberty's pin capacitance, by hand
    print(f"register test: s1 {rows['s1']}, k {rows['k']}, Q {rows['Q']}, VBN {rows['VBN']}")
    assert rows["s1"] == ("stage1 CML_DFF Q", pytest.approx(4.0 * 0.182832 + 5.83594, abs=1e-6), pytest.approx(10.0))
    assert rows["k"] == ("clock_leaf CML_BUF_X1 X", pytest.approx(5.0 * 0.182832 + 20.5148, abs=1e-6), pytest.approx(40.0))
    assert rows["Q"] == ("data_out CML_BUF_X1 X", pytest.approx(7.0 * 0.182832 + 10.0, abs=1e-6), pytest.approx(40.0))
    assert rows["VBN"][2] is None
    assert rows["D"][0] is None and rows["D"][2] is None
    assert register.worst_load(register.net_loads(prepared, register.corner_library("ss")))[0] == "s1"


@pytest.mark.parametrize("order", ["over first", "over last"])
def test_worst_load_picks_the_largest_share(order):
    under = ("a", "x CML_BUF_X1 X", 39.96, 40.0)
    over = ("b", "y CML_DFF Q", 10.01, 10.0)
    rows = [over, under] if order == "over first" else [under, over]
    net, share = register.worst_load(rows + [("VBN", "bias CML_BIAS VBN", 600.0, None)])
    print(f"register test: 99.9% and 100.1%, {order}: {net} at {share:.4f}")
    assert net == "b" and share == pytest.approx(1.001)
    assert share > register.LOAD_LIMIT
    assert register.worst_load([under])[1] <= register.LOAD_LIMIT


def test_worst_load_needs_a_limit():
    with pytest.raises(RegisterError, match="no net"):
        register.worst_load([("VBN", "bias CML_BIAS VBN", 600.0, None)])
    print("register test: no net with a max_capacitance fails")


def test_corner_library_fails_on_a_wrong_corner_and_a_garbled_file(tmp_path):
    with pytest.raises(RegisterError, match="unknown corner nokit"):
        register.corner_library("nokit")
    (tmp_path / "quelm_ss_1p08V_125C.lib").write_text("library (quelm_ss { cell (")
    with pytest.raises(RegisterError):
        register.corner_library("ss", tmp_path)
    with pytest.raises(RegisterError, match="not found"):
        register.corner_library("tt", tmp_path)
    print("register test: an unknown corner, a garbled and a missing Liberty fail")


def test_pin_without_capacitance_fails(tmp_path):
    text = (ROOT / "lib" / "quelm_ss_1p08V_125C.lib").read_text()
    start = text.index("pin (A)")
    end = text.index("capacitance", start)
    (tmp_path / "quelm_ss_1p08V_125C.lib").write_text(text[:end] + "rise_" + text[end:])
    prepared = register.prepare(SMALL_DEF, SMALL_NETLIST, STAND_INS)
    with pytest.raises(RegisterError, match="no input capacitance"):
        register.net_loads(prepared, register.corner_library("ss", tmp_path))
    print("register test: a cell input without capacitance fails")


# Whole run with hand-written waveforms in place of ngspice

@pytest.mark.parametrize("clock_v, share, garbled, flipped, status", [
    (0.40, 1.0, False, (), 0),
    (0.40, 0.79, False, (), register.BELOW_STATUS),
    (0.31, 1.0, False, (), register.BELOW_STATUS),
    (0.40, 1.0, False, (30,), register.BELOW_STATUS),
    (0.40, 1.0, True, (), register.ERROR_STATUS),
])
def test_main_judges_the_run(monkeypatch, tmp_path, clock_v, share, garbled, flipped, status):
    monkeypatch.setattr(bench, "run_ngspice", fake_run(clock_v, share, garbled, flipped))
    found = register.main(["--def", str(SMALL_DEF), "--netlist", str(SMALL_NETLIST),
                           "--extracted", str(STAND_INS), "--output", str(tmp_path)])
    print(f"register test: clock {clock_v} V, share {share}, garbled {garbled}, flipped {flipped}: exit {found}")
    assert found == status
    deck = (tmp_path / "ss" / "register.sp").read_text()
    assert deck.startswith("* Written by python3 -m quelm.register")
    assert "cload_data_out_x q 0 10f" in deck


def test_main_fails_without_def(tmp_path):
    found = register.main(["--def", str(tmp_path / "absent.def"), "--netlist", str(SMALL_NETLIST),
                           "--extracted", str(STAND_INS), "--output", str(tmp_path)])
    print(f"register test: a missing DEF exits {found}")
    assert found == register.ERROR_STATUS


# Bench under signoff

def signoff_environment(monkeypatch, tmp_path, corner="ss", vdd="1.08"):
    """The variables that signoff sets, with one netlist that holds every stand-in cell"""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in sorted(STAND_INS.glob("*.spice"))))
    header = tmp_path / "header.spice"
    header.write_text("* stand-in header\n")
    for name, value in {"SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                        "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": vdd}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(register, "DEFAULT_DEF", SMALL_DEF)
    monkeypatch.setattr(register, "DEFAULT_NETLIST", SMALL_NETLIST)


@pytest.mark.parametrize("flipped, wrong", [((), 0), ((25, 26), 4)])
def test_bench_prints_the_figures(monkeypatch, tmp_path, capsys, flipped, wrong):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(bench, "run_ngspice", fake_run(0.40, 1.0, flipped=flipped))
    status = register.main(["bench"])
    printed = capsys.readouterr().out
    figures = dict(re.findall(r"^(\w+) = (\S+)$", printed, re.M))
    print(f"register test: bench with flipped {flipped}: exit {status}, {figures}")
    assert status == 0
    assert sorted(figures) == ["clock_share_pct", "net_load_pct", "sample_share_pct", "wrong_bits"]
    assert float(figures["wrong_bits"]) == wrong
    assert float(figures["net_load_pct"]) == pytest.approx(100 * (4.0 * 0.182832 + 5.83594) / 10.0, abs=1e-3)
    deck = (tmp_path / "run" / "register.sp").read_text()
    assert f'.include "{tmp_path / "header.spice"}"' in deck
    assert deck.count(f'.include "{tmp_path / "cells.spice"}"') == 1


@pytest.mark.parametrize("missing", ["SIGNOFF_NETLIST", "SIGNOFF_CORNER"])
def test_bench_fails_without_signoff(monkeypatch, tmp_path, missing):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv(missing)
    print(f"register test: bench without {missing}")
    assert register.main(["bench"]) == 1


def test_bench_fails_on_a_garbled_table(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(bench, "run_ngspice", fake_run(0.40, 1.0, garbled=True))
    status = register.main(["bench"])
    printed = capsys.readouterr().out
    print(f"register test: bench on a garbled table exits {status}")
    assert status == 1 and " = " not in printed


def test_bench_fails_on_a_wrong_supply(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, vdd="1.2")
    print("register test: bench at ss with 1.2 V")
    assert register.main(["bench"]) == 1


# Expected bits against the cells' Verilog models

def test_expected_bits_match_the_verilog_models(tmp_path):
    netlist = ROOT / "block" / "quelm_block.v"
    outputs = register.sampled_outputs(block_of(netlist))
    plan = register.schedule()

    # Write every clock, data and sample event of the schedule in picoseconds
    events = [(moment, f"clk = 1'b{level};") for moment, level in plan.clock[1:]]
    events += [(moment, f"d = 1'b{bit};") for moment, bit in plan.data]
    rises = [moment for moment, level in plan.clock if level == 1]
    nets = {output.name: ("q" if output.positive == "Q" else f"dut.{output.positive}") for output in outputs}
    names = sorted(nets)
    for index, rise in enumerate(rises):
        line = " ".join(f"%b" for _ in names)
        events.append((rise + register.SAMPLE_DELAY_PERIODS * plan.period,
                       f'$display("sample {index} {line}", {", ".join(nets[name] for name in names)});'))
    lines, now = [], 0
    for moment, action in sorted(events, key=lambda event: event[0]):
        step = round(moment * 1e12) - now
        lines.append(f"    #{step} {action}")
        now += step
    bench_text = "\n".join([
        "`timescale 1ps/1fs",
        "module tb_pattern;",
        "  supply1 vdd;",
        "  supply0 vss;",
        "  reg d = 1'b0;",
        "  reg clk = 1'b0;",
        "  wire q, q_n;",
        "  quelm_block dut (.IREF(1'b1), .D(d), .D_N(~d), .CLK(clk), .CLK_N(~clk), .Q(q), .Q_N(q_n), .VDD(vdd), .VSS(vss));",
        "  initial begin",
        *lines,
        "    $finish;",
        "  end",
        "endmodule",
        ""])
    bench_path = tmp_path / "tb_pattern.v"
    bench_path.write_text(bench_text)

    # Run the block's netlist on the cells' models with their specify delays
    status, printout = run_verilog(tmp_path, bench_path, netlist)
    assert status == 0, printout

    # Compare each model value with the bit that the lags expect
    samples = {int(fields[1]): dict(zip(names, fields[2:])) for fields in
               (line.split() for line in printout.splitlines() if line.startswith("sample "))}
    assert sorted(samples) == list(range(len(rises)))
    compared, misses = 0, []
    by_name = {output.name: output for output in outputs}
    for index, values in samples.items():
        for name in names:
            source = index - by_name[name].lag
            if source < 0:
                continue
            want = str(plan.data[source][1] ^ int(by_name[name].inverted))
            compared += 1
            if values[name] != want:
                misses.append((index, name, values[name], want))
    print(f"register test: {compared} model values of {', '.join(names)} against the lags, misses {misses[:5]}")
    assert compared > 300 and not misses
