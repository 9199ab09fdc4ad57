# Tests of the spec bench dff

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from quelm import bench
from quelm import design_points
from quelm import measure
from quelm.bench import BenchError
from quelm.measure import MeasureError

from bench_support import kit_subcircuits, write_header

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench"
SCHEMATIC = ROOT / "cells" / "CML_DFF" / "CML_DFF.cdl"
RENAMED = CASES / "CML_DFF_renamed.spice"
HELD = CASES / "dff_held"

# Sheet resistance of rppd at tt, the kit's cornerRES.lib
RPPD_SHEET_TT = 260.0

NOMINAL = {"swing_mv": 400, "tail_ua": 100}


# Inputs as signoff gives them

def write_netlist(folder, flop=None, edit=None):
    """A stand-in of CML_DFF made from its schematic, or the flop given, with the schematics of CML_BUF_X1 and CML_BIAS.

    Each kit MOS of a schematic is called as the subcircuit it is. edit
    rewrites the flip-flop's text first.
    """
    text = Path(flop).read_text(encoding="utf-8") if flop else kit_subcircuits(SCHEMATIC.read_text(encoding="utf-8"))
    if edit:
        text = edit(text)
    parts = [text]
    for cell in ("CML_BUF_X1", "CML_BIAS"):
        parts.append(kit_subcircuits((ROOT / "cells" / cell / f"{cell}.cdl").read_text(encoding="utf-8")))
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(parts), encoding="utf-8")
    return path


def slave_load_ohms():
    """Load resistance of the slave's Q at tt, from the schematic's rppd line and the kit's sheet resistance."""
    text = SCHEMATIC.read_text(encoding="utf-8")
    found = re.search(r"(?m)^XSR2 VDD Q VSS rppd w=(\S+)u l=(\S+)u b=(\d+)", text)
    assert found, f"no load of Q in {SCHEMATIC.name}"
    return design_points.rppd_ohms(float(found[1]), float(found[2]), int(found[3]), RPPD_SHEET_TT)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dff_tt")
    print(f"\nrunning dff on the schematic stand-in at tt in {folder}")
    figures, notes, points = bench.dff(folder, write_header(folder), write_netlist(folder))
    for name, value in figures.items():
        print(f"  {name} = {value:.6g}")
    return figures, notes, points


# Swing and tail current

@pytest.mark.ngspice
def test_swing_is_tail_current_times_load(typical):
    figures, _, _ = typical
    resistance = slave_load_ohms()

    # Compare each output in each CLK state with D equal against I R of the state that pulls it low
    for output, state in (("swing_q_c1_mv", "q0_c1"), ("swing_qn_c1_mv", "q1_c1"),
                          ("swing_q_c0_mv", "q0_c0"), ("swing_qn_c0_mv", "q1_c0")):
        current = figures[f"tail_slave_{state}_ua"]
        expected = current * 1e-6 * resistance * 1000
        print(f"{output}: {figures[output]:.2f} mV against I R = {current:.2f} uA x {resistance:.0f} ohm = {expected:.2f} mV")
        assert figures[output] == pytest.approx(expected, rel=0.05)


@pytest.mark.ngspice
def test_each_latch_carries_its_own_tail_current(typical):
    figures, _, _ = typical

    # Check that the tracking latch of one CLK level matches the other latch's at the other level
    for bit in ("1", "0"):
        master, slave = figures[f"tail_master_q{bit}_c0_ua"], figures[f"tail_slave_q{bit}_c1_ua"]
        print(f"stored {bit}: master tracking {master:.3f} uA, slave tracking {slave:.3f} uA")
        assert master == pytest.approx(slave, rel=0.002)
        assert figures[f"tail_master_q{bit}_c1_ua"] < master

    # Check that the worst of the sixteen is the one furthest from 100 uA
    currents = [figures[f"tail_{latch}_{state}_ua"] for latch in ("master", "slave") for state in bench.DFF_STATES]
    assert figures["tail_ua"] == max(currents, key=lambda value: abs(value - 100))
    assert figures["tail_drain_mv"] == min(figures[f"tail_drain_{latch}_{state}_mv"]
                                           for latch in ("master", "slave") for state in bench.DFF_STATES)


@pytest.mark.ngspice
def test_renamed_stand_in_gives_the_schematic_dc_figures(tmp_path, typical):
    # The renamed stand-in holds the schematic's devices one finger a device,
    # so every DC figure must agree. Its junctions differ, so the delay may not.
    figures, _, _ = typical
    renamed, _, _ = bench.dff(tmp_path, write_header(tmp_path), write_netlist(tmp_path, RENAMED), frequencies_ghz=[])
    later = {"delay_ps", "delay_rise_ps", "delay_fall_ps", "toggle_ghz"}
    compared = [name for name in bench.ORDER["dff"] if name not in later]
    worst = max(compared, key=lambda name: abs(renamed[name] / figures[name] - 1))
    print(f"{len(compared)} DC figures, worst {worst}: {renamed[worst]:.4f} against {figures[worst]:.4f}")
    for name in compared:
        assert renamed[name] == pytest.approx(figures[name], rel=1e-3), name


# Toggle rate, against a second simulation

def plain_ngspice(folder, name, deck):
    """Run a deck in batch with the kit's .spiceinit and one thread, and return its log."""
    folder = Path(folder)
    init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit").read_text(encoding="utf-8")
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n", encoding="utf-8")
    (folder / f"{name}.sp").write_text(deck, encoding="utf-8")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^\s*error|simulation interrupted|no such vector", log), log[-2000:]
    return log


def sampled_at_one_ghz(folder):
    """Q, Q_N and D at each rising CLK of six periods at 1 GHz, from ngspice's own measurements, a 1 ps step."""
    size = design_points.sizes("CML_DFF")
    swing, load = size["swing_mv"] / 1000, size["load_ff"]
    header, netlist = write_header(folder), write_netlist(folder)

    # Drive CLK from 0 and D from a quarter period later through one CML_BUF_X1 each
    lines = [f"""* CML_DFF sampled at 1 GHz
.include "{header}"
.include "{netlist}"
vdd vdd 0 {{vdd}}
iref vdd iref {design_points.sizes("CML_BIAS")["iref_ua"]}u
xbias iref vbn vdd 0 CML_BIAS
vclock pclock 0 pulse({{vdd - {swing}}} {{vdd}} 0 10p 10p 490p 1n)
vclock_n pclock_n 0 pulse({{vdd}} {{vdd - {swing}}} 0 10p 10p 490p 1n)
vdata pdata 0 pulse({{vdd - {swing}}} {{vdd}} 250p 10p 10p 990p 2n)
vdata_n pdata_n 0 pulse({{vdd}} {{vdd - {swing}}} 250p 10p 10p 990p 2n)
xclock pclock pclock_n clock clock_n vbn vdd 0 CML_BUF_X1
xdata pdata pdata_n data data_n vbn vdd 0 CML_BUF_X1
xflop data data_n clock clock_n out out_n vbn vdd 0 CML_DFF
cout out 0 {load}f
cout_n out_n 0 {load}f
.ic v(out)={{vdd - {swing}}} v(out_n)={{vdd}}
.control
tran 1p 6n 0 1p
let clock_difference = v(clock) - v(clock_n)
let data_difference = v(data) - v(data_n)"""]
    for rise in range(1, 7):
        for vector, name in (("v(out)", "q"), ("v(out_n)", "qn"), ("data_difference", "d")):
            lines.append(f"meas tran {name}{rise} find {vector} when clock_difference=0 rise={rise}")
    lines += ["print " + " ".join(f"{name}{rise}" for rise in range(1, 7) for name in ("q", "qn", "d")), ".endc", ".end", ""]
    log = plain_ngspice(folder, "sampled", "\n".join(lines))

    # Read the printed measurements
    values = {}
    for rise in range(1, 7):
        for name in ("q", "qn", "d"):
            found = re.findall(rf"(?m)^{name}{rise}\s*=\s*([-+0-9.eE]+)", log)
            assert found, f"no {name}{rise} in the log"
            values[f"{name}{rise}"] = float(found[-1])
    return values


@pytest.mark.ngspice
def test_capture_at_one_ghz_matches_a_second_simulation(tmp_path, typical):
    figures, _, points = typical
    values = sampled_at_one_ghz(tmp_path)

    # Take the last four samples, each with the bit that the rise before captured
    gaps = {}
    for output, inverted in (("q", False), ("qn", True)):
        samples = [(values[f"d{rise - 1}"] > 0, values[f"{output}{rise}"]) for rise in range(3, 7)]
        print(f"{output}: " + ", ".join(f"bit {int(bit)} at {level:.4f} V" for bit, level in samples))
        pairs = []
        for (bit_a, level_a), (bit_b, level_b) in zip(samples[:-1], samples[1:]):
            assert bit_a != bit_b, "the data did not toggle every cycle"
            one, zero = (level_a, level_b) if bit_a else (level_b, level_a)
            pairs.append(zero - one if inverted else one - zero)
        gaps[output] = min(pairs)

    # Compare with the bench's share at 1 GHz times the DC swing it reads against
    ghz, share_q, share_qn = points[0]
    assert ghz == 1
    for output, share in (("q", share_q), ("qn", share_qn)):
        bench_gap = share * figures[f"swing_{output}_c0_mv"] / 1000
        print(f"{output}: least gap {gaps[output] * 1000:.2f} mV at a 1 ps step, {bench_gap * 1000:.2f} mV in the bench")
        assert bench_gap == pytest.approx(gaps[output], abs=0.004)


@pytest.mark.ngspice
def test_toggle_search_closes_on_a_bracket(typical):
    figures, notes, points = typical
    for ghz, q, q_n in points:
        print(f"  {ghz:.4g} GHz: Q {q:.3f}, Q_N {q_n:.3f} of the DC hold swing at the sample")
    assert not notes

    # Check that the result passed and the bracket's other end failed
    passed = [ghz for ghz, q, q_n in points if min(q, q_n) >= 0.5]
    failed = [ghz for ghz, q, q_n in points if min(q, q_n) < 0.5]
    first = next(index for index, ghz in enumerate(bench.DFF_TOGGLE_GHZ) if ghz > figures["toggle_ghz"])
    width = bench.DFF_TOGGLE_GHZ[first] - bench.DFF_TOGGLE_GHZ[first - 1]
    assert figures["toggle_ghz"] == max(passed)
    assert min(failed) - figures["toggle_ghz"] == pytest.approx(width / 2 ** bench.DFF_TOGGLE_BISECTIONS)


# Runs that must fail

def diode_hold_pair(latch):
    """An edit that ties each hold device of one latch's gate to its own drain, so that the latch cannot store."""
    prefix = "XMMH" if latch == "master" else "XMSH"
    output, output_n = ("M", "M_N") if latch == "master" else ("Q", "Q_N")

    def edit(text):
        text, first = re.subn(rf"(?m)^{prefix}1 {output_n} {output} ", f"{prefix}1 {output_n} {output_n} ", text)
        text, second = re.subn(rf"(?m)^{prefix}2 {output} {output_n} ", f"{prefix}2 {output} {output} ", text)
        assert (first, second) == (1, 1), f"the hold pair of the {latch} is not where the edit looks"
        return text
    return edit


@pytest.mark.ngspice
@pytest.mark.parametrize("latch, message", [
    ("master", "the master in dc_one.txt never stored a 1, for M - M_N is"),
    ("slave", "the slave in dc_one.txt never stored a 1, for Q - Q_N is"),
])
def test_run_of_a_latch_that_never_stores_fails(tmp_path, latch, message):
    netlist = write_netlist(tmp_path, edit=diode_hold_pair(latch))
    with pytest.raises(MeasureError, match=re.escape(message)) as caught:
        bench.dff(tmp_path, write_header(tmp_path), netlist, frequencies_ghz=[])
    print(caught.value)


@pytest.mark.ngspice
@pytest.mark.parametrize("pulled, slower", [("lq_n", "delay_fall_ps"), ("lq", "delay_rise_ps")])
def test_delay_edges_are_not_exchanged(tmp_path, pulled, slower):
    # Pull one output of the clocked flip-flop down by 10 uA while CLK is
    # high, which moves its levels by about 40 mV. With Q_N pulled down, Q - Q_N
    # crosses zero early when it rises and late when it falls, and the other
    # way round. Pull only from 50 ps after each ideal rising CLK to 50 ps
    # before the falling one, because a steady pull of 3 uA already costs the
    # slave half its held bit by the next rising CLK on this stand-in.
    header, netlist = write_header(tmp_path), write_netlist(tmp_path)
    pull = f"ioffset {pulled} 0 pulse(0 10u {{start + 50p}} 10p 10p 400p {{period}})"
    figures, _, _ = bench.dff(tmp_path, header, netlist, frequencies_ghz=[], extra=pull)
    faster = "delay_rise_ps" if slower == "delay_fall_ps" else "delay_fall_ps"
    print(f"{pulled} pulled down: rise {figures['delay_rise_ps']:.2f} ps, fall {figures['delay_fall_ps']:.2f} ps")
    assert figures[slower] > figures[faster] + 10
    assert figures["delay_ps"] == figures[slower]


@pytest.mark.ngspice
def test_command_fails_when_the_lowest_toggle_frequency_fails(tmp_path, monkeypatch, capsys):
    # Start the sweep at 8 GHz, far above what the flip-flop reaches. At 10 GHz
    # the CML_BUF_X1 that drives CLK stops toggling.
    monkeypatch.setattr(bench, "DFF_TOGGLE_GHZ", [8, 10])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write_netlist(tmp_path)))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code = bench.main(["dff"])
    out, err = capsys.readouterr()
    print(out, err)
    assert code == 1
    assert "already at 8 GHz, the lowest frequency run" in err
    assert " = " not in out

    # Check that the sweep stopped at its first failure
    assert (tmp_path / "toggle_0.txt").is_file()
    assert not (tmp_path / "toggle_1.txt").exists()


# DC figures from made-up tables

DC_COLUMNS = ["v-sweep", "v(q)", "v(q_n)", "m", "m_n", "i(vdut)", "i(vsense_master)", "i(vsense_slave)",
              "master_tail", "slave_tail", "v(vbn)", "v(d)", "v(d_n)", "v(c)", "v(c_n)"]
PHASES = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0)

# Levels of each sweep at the whole phases 0 to 5. A half phase takes the
# level of the whole phase below it. The master tracks D at 0, 4 and 5.
PLAIN = {
    "one": {"q": (1.0, 1.2, 1.2, 1.2, 1.2, 1.2), "q_n": (1.0, 0.8, 0.8, 0.8, 0.8, 0.8),
            "m": (1.2, 1.2, 1.2, 1.2, 1.2, 0.8), "m_n": (0.8, 0.8, 0.8, 0.8, 0.8, 1.2)},
    "zero": {"q": (1.0, 0.8, 0.8, 0.8, 0.8, 0.8), "q_n": (1.0, 1.2, 1.2, 1.2, 1.2, 1.2),
             "m": (0.8, 0.8, 0.8, 0.8, 0.8, 1.2), "m_n": (1.2, 1.2, 1.2, 1.2, 1.2, 0.8)},
}
for sweep in PLAIN.values():
    sweep |= {"master": (1e-4,) * 6, "slave": (1e-4,) * 6, "master_drain": (0.46,) * 6, "slave_drain": (0.46,) * 6}


def clamp(value):
    return min(max(value, 0.0), 1.0)


def sweep_rows(high, levels, supply=None):
    """Rows of one made-up sweep from its levels at the whole phases. supply gives the DUT's current, the tails' sum unless given."""
    rows = []
    for phase in PHASES:
        whole = int(phase)
        turn = clamp(phase - 1) - clamp(phase - 2) + clamp(phase - 4)
        bit = 1 - turn if high else turn
        clock = clamp(phase) - clamp(phase - 3)
        master, slave = levels["master"][whole], levels["slave"][whole]
        drawn = supply[whole] if supply else master + slave
        rows.append([phase, levels["q"][whole], levels["q_n"][whole], levels["m"][whole], levels["m_n"][whole],
                     -drawn, master, slave, levels["master_drain"][whole], levels["slave_drain"][whole], 0.55,
                     0.8 + 0.4 * bit, 1.2 - 0.4 * bit, 0.8 + 0.4 * clock, 1.2 - 0.4 * clock])
    return rows


def write_rows(folder, name, rows, columns=DC_COLUMNS):
    text = " " + "  ".join(columns) + "\n" + "".join(" " + " ".join(f"{value:.9g}" for value in row) + "\n" for row in rows)
    (Path(folder) / name).write_text(text)


def changed(bit, changes):
    """The plain levels of one sweep with some levels set at some whole phases, as {name: {phase: value}}."""
    levels = {name: list(values) for name, values in PLAIN[bit].items()}
    for name, at in changes.items():
        for phase, value in at.items():
            levels[name][phase] = value
    return levels


def plain_dc(folder, one=None, zero=None, supply_one=None):
    """Both made-up sweeps, the plain levels with the given changes."""
    write_rows(folder, "dc_one.txt", sweep_rows(True, changed("one", one or {}), supply_one))
    write_rows(folder, "dc_zero.txt", sweep_rows(False, changed("zero", zero or {})))


def test_dc_figures_of_a_plain_flip_flop(tmp_path):
    plain_dc(tmp_path, one={"q": {4: 1.19, 5: 1.18}}, zero={"q_n": {2: 1.21}})
    figures = bench.dff_dc_figures(tmp_path, NOMINAL)
    print({name: round(value, 3) for name, value in figures.items() if not re.search(r"_q[01]_", name)})
    assert figures["swing_q_c1_mv"] == pytest.approx(400)
    assert figures["swing_q_c0_mv"] == pytest.approx(390)
    assert figures["swing_q_c0x_mv"] == pytest.approx(380)
    assert figures["swing_qn_c1x_mv"] == pytest.approx(410)
    assert figures["swing_q_mv"] == pytest.approx(380)
    assert figures["swing_qn_mv"] == pytest.approx(410)
    assert figures["swing_mv"] == pytest.approx(380)
    assert figures["tail_ua"] == pytest.approx(100)
    assert figures["tail_master_q1_c1x_ua"] == pytest.approx(100)
    assert figures["tail_drain_mv"] == pytest.approx(460)
    assert figures["vbn_mv"] == pytest.approx(550)
    assert figures["held_share_slave_1"] == pytest.approx(0.38 / 0.39)
    assert figures["held_share_slave"] == pytest.approx(0.38 / 0.39)
    assert figures["held_share_master"] == pytest.approx(1.0)
    assert figures["held_share"] == pytest.approx(0.38 / 0.39)


@pytest.mark.parametrize("one, zero, figure, expected", [
    ({}, {"q": {2: 0.78, 5: 0.81}}, "swing_q_mv", 420.0),
    ({}, {"q": {2: 0.81, 5: 0.78}}, "swing_q_mv", 420.0),
    ({"q_n": {1: 0.77}}, {"q": {5: 0.79}}, "swing_mv", 430.0),
    ({"q_n": {1: 0.79}}, {"q": {5: 0.77}}, "swing_mv", 430.0),
    ({"q_n": {4: 0.81, 5: 0.83}}, {}, "swing_qn_mv", 370.0),
    ({"q_n": {4: 0.83, 5: 0.81}}, {}, "swing_qn_mv", 370.0),
], ids=["Q with CLK high first", "Q with CLK low first", "Q_N furthest of all", "Q furthest of all",
        "Q_N turned further", "Q_N equal further"])
def test_dc_figures_take_the_swing_furthest_from_nominal(tmp_path, one, zero, figure, expected):
    plain_dc(tmp_path, one=one, zero=zero)
    figures = bench.dff_dc_figures(tmp_path, NOMINAL)
    print(f"{one} {zero}: {figure} = {figures[figure]:.1f} mV")
    assert figures[figure] == pytest.approx(expected)


@pytest.mark.parametrize("one, zero, expected", [
    ({"master": {1: 95e-6}, "slave": {5: 104e-6}}, {}, 95.0),
    ({"master": {1: 104e-6}, "slave": {5: 95e-6}}, {}, 95.0),
    ({}, {"master": {4: 103e-6}, "slave": {2: 108e-6}}, 108.0),
    ({}, {"master": {4: 108e-6}, "slave": {2: 103e-6}}, 108.0),
    ({"slave": {1: 93e-6}}, {"master": {5: 106e-6}}, 93.0),
    ({"master": {5: 106e-6}}, {"slave": {1: 93e-6}}, 93.0),
], ids=["master low first", "slave low first", "slave high", "master high", "low in the 1, high in the 0",
        "high in the 1, low in the 0"])
def test_dc_figures_take_the_tail_current_furthest_from_nominal(tmp_path, one, zero, expected):
    plain_dc(tmp_path, one=one, zero=zero)
    figures = bench.dff_dc_figures(tmp_path, NOMINAL)
    print(f"{one} {zero}: tail_ua {figures['tail_ua']:.1f} uA")
    assert figures["tail_ua"] == pytest.approx(expected)

    # Check that each state's current lands under its own name
    for bit, changes in (("1", one), ("0", zero)):
        for latch, at in changes.items():
            for phase, current in at.items():
                clock = next(name for name, whole in bench.DFF_CLOCKS.items() if whole == phase)
                assert figures[f"tail_{latch}_q{bit}_{clock}_ua"] == pytest.approx(current * 1e6)


@pytest.mark.parametrize("one, zero, expected", [
    ({"master_drain": {2: 0.44}}, {"slave_drain": {5: 0.45}}, 440.0),
    ({"master_drain": {2: 0.45}}, {"slave_drain": {5: 0.44}}, 440.0),
    ({"slave_drain": {1: 0.43}}, {"master_drain": {4: 0.45}}, 430.0),
    ({"slave_drain": {1: 0.45}}, {"master_drain": {4: 0.43}}, 430.0),
], ids=["master lower", "slave lower", "slave lower with CLK high", "master lower with CLK low"])
def test_dc_figures_take_the_lowest_tail_drain(tmp_path, one, zero, expected):
    plain_dc(tmp_path, one=one, zero=zero)
    figures = bench.dff_dc_figures(tmp_path, NOMINAL)
    print(f"master {figures['tail_drain_master_mv']:.0f} mV, slave {figures['tail_drain_slave_mv']:.0f} mV")
    assert figures["tail_drain_mv"] == pytest.approx(expected)


@pytest.mark.parametrize("one, message", [
    ({"q": {1: 0.75}, "q_n": {1: 0.8}}, "Q does not give the stored bit with CLK high: Q is 0.800 V with 0 stored, "
                                        "0.750 V with 1 stored"),
    ({"q_n": {2: 1.25}}, "Q_N does not give the stored bit with CLK high and D turned over"),
    ({"q": {1: 0.9}, "q_n": {1: 0.95}}, "Q does not give the stored bit with CLK high: Q - Q_N is -0.400 V with 0 "
                                        "stored, -0.050 V with 1 stored"),
    ({"master": {2: -1e-4}}, "not a positive current"),
    ({"slave": {5: 0.0}}, "not a positive current"),
], ids=["Q below the 0", "Q_N above the 0", "outputs never cross", "master tail reversed", "no slave tail current"])
def test_dc_figures_refuse_a_flip_flop_that_does_not_work(tmp_path, one, message):
    plain_dc(tmp_path, one=one)
    with pytest.raises(MeasureError, match=re.escape(message)) as caught:
        bench.dff_dc_figures(tmp_path, NOMINAL)
    print(caught.value)


@pytest.mark.parametrize("share, passes", [(0.989, False), (0.991, True)], ids=["just under", "just over"])
def test_sensed_tails_must_carry_the_supply_current(tmp_path, share, passes):
    # Draw more from the supply than the two tails carry, in the state q1_c1x
    supply = [2e-4] * 6
    supply[2] = 2e-4 / share
    plain_dc(tmp_path, supply_one=supply)
    print(f"the tails carry {share:.3f} of the supply current")
    if passes:
        assert bench.dff_dc_figures(tmp_path, NOMINAL)["tail_ua"] == pytest.approx(100)
    else:
        with pytest.raises(MeasureError, match="in the state q1_c1x .* so current bypasses the sensed tail fingers"):
            bench.dff_dc_figures(tmp_path, NOMINAL)


# Held states from hand-written tables

def held_case(folder, case):
    """Copy one hand-written case of two DC tables into folder."""
    print(f"reading the case {case}")
    for table in sorted((HELD / case).glob("*.txt")):
        shutil.copy(table, Path(folder) / table.name)


@pytest.mark.parametrize("case, master_1, master_0, slave_1, slave_0", [
    ("droop_master", 0.312 / 0.39, 0.35 / 0.39, 0.35 / 0.39, 0.35 / 0.39),
    ("droop_slave", 0.35 / 0.39, 0.35 / 0.39, 0.35 / 0.39, 0.312 / 0.39),
], ids=["master weaker", "slave weaker"])
def test_held_share_takes_the_weaker_latch_and_bit(tmp_path, case, master_1, master_0, slave_1, slave_0):
    held_case(tmp_path, case)
    figures = bench.dff_dc_figures(tmp_path, NOMINAL)
    print({name: round(value, 4) for name, value in figures.items() if name.startswith("held_share")})
    assert figures["held_share_master_1"] == pytest.approx(master_1)
    assert figures["held_share_master_0"] == pytest.approx(master_0)
    assert figures["held_share_slave_1"] == pytest.approx(slave_1)
    assert figures["held_share_slave_0"] == pytest.approx(slave_0)
    assert figures["held_share_master"] == pytest.approx(min(master_1, master_0))
    assert figures["held_share_slave"] == pytest.approx(min(slave_1, slave_0))
    assert figures["held_share"] == pytest.approx(0.8)

    # Check that the drooping state counts in tail current and tail drain
    assert figures["tail_ua"] == pytest.approx(97)
    assert figures["tail_drain_mv"] == pytest.approx(430)


def test_held_case_levels_count_in_the_swing(tmp_path):
    held_case(tmp_path, "droop_slave")
    figures = bench.dff_dc_figures(tmp_path, NOMINAL)
    assert figures["swing_q_c0x_mv"] == pytest.approx(1170 - 848)
    assert figures["swing_qn_c0x_mv"] == pytest.approx(1160 - 820)
    assert figures["swing_q_c1_mv"] == pytest.approx(390)
    assert figures["swing_mv"] == pytest.approx(322)
    assert figures["tail_slave_q0_c0x_ua"] == pytest.approx(97)
    assert figures["tail_drain_slave_q0_c0x_mv"] == pytest.approx(430)


@pytest.mark.parametrize("case, message", [
    ("never_stored_master", "the master in dc_one.txt never stored a 1, for M - M_N is +0.010 V where CLK has risen"),
    ("never_stored_slave", "the slave in dc_zero.txt never stored a 0, for Q - Q_N is -0.010 V where CLK has fallen"),
    ("lost_master", "the stored 0 of the master in dc_zero.txt flipped when D turned over, which loses the held "
                    "state: M - M_N is +0.150 V at phase 2"),
    ("lost_slave", "the stored 1 of the slave in dc_one.txt flipped when D turned over, which loses the held state: "
                   "Q - Q_N is -0.200 V at phase 5"),
    ("no_column", "dc_zero.txt has no column m_n"),
])
def test_held_state_refuses_a_broken_case(tmp_path, case, message):
    held_case(tmp_path, case)
    with pytest.raises(MeasureError, match=re.escape(message)) as caught:
        bench.dff_dc_figures(tmp_path, NOMINAL)
    print(caught.value)


@pytest.mark.parametrize("latch", ["master", "slave"])
@pytest.mark.parametrize("bit", ["1", "0"])
@pytest.mark.parametrize("stored, passes", [(0.199, False), (0.201, True)], ids=["just under", "just over"])
def test_stored_bit_needs_half_the_nominal_swing(tmp_path, latch, bit, stored, passes):
    # Close on the given differential and keep all of it
    sign = 1 if bit == "1" else -1
    high, low = 1.0 + stored / 2, 1.0 - stored / 2
    plus, minus = (high, low) if sign > 0 else (low, high)
    names, phases = (("m", "m_n"), (1, 2, 3)) if latch == "master" else (("q", "q_n"), (4, 5))
    changes = {names[0]: {phase: plus for phase in phases}, names[1]: {phase: minus for phase in phases}}
    plain_dc(tmp_path, **{("one" if bit == "1" else "zero"): changes})
    print(f"{latch} stores {bit} on {stored * 1000:.0f} mV, half the nominal swing is 200 mV")
    if passes:
        figures = bench.dff_dc_figures(tmp_path, NOMINAL)
        assert figures[f"held_share_{latch}_{bit}"] == pytest.approx(1.0)
    else:
        with pytest.raises(MeasureError, match=f"the {latch} in .* never stored a {bit}"):
            bench.dff_dc_figures(tmp_path, NOMINAL)


@pytest.mark.parametrize("latch", ["master", "slave"])
@pytest.mark.parametrize("bit", ["1", "0"])
@pytest.mark.parametrize("turned, share", [(-0.001, None), (0.0, None), (0.001, 0.001 / 0.4)],
                         ids=["just reversed", "collapsed", "just kept"])
def test_held_state_lost_fails_and_a_small_share_is_a_figure(tmp_path, latch, bit, turned, share):
    # Keep 0.4 V where the latch closes, then turn to the given differential
    sign = 1 if bit == "1" else -1
    names, phase = (("m", "m_n"), 2) if latch == "master" else (("q", "q_n"), 5)
    changes = {names[0]: {phase: 1.0 + sign * turned / 2}, names[1]: {phase: 1.0 - sign * turned / 2}}
    plain_dc(tmp_path, **{("one" if bit == "1" else "zero"): changes})
    print(f"{latch} stored {bit} turned to {turned * 1000:+.0f} mV")
    if share is None:
        with pytest.raises(MeasureError, match=f"the stored {bit} of the {latch} in .* flipped when D turned over"):
            bench.dff_dc_figures(tmp_path, NOMINAL)
    else:
        figures = bench.dff_dc_figures(tmp_path, NOMINAL)
        assert figures[f"held_share_{latch}_{bit}"] == pytest.approx(share)
        assert figures["held_share"] == pytest.approx(share)


# Sweeps that differ from their names

def edit_sweep(folder, name, edit):
    """Rewrite one sweep of the plain flip-flop, row by row, dropping a row for which edit gives None."""
    rows = [[float(word) for word in line.split()] for line in (Path(folder) / name).read_text().splitlines()[1:]]
    write_rows(folder, name, [row for row in (edit(row) for row in rows) if row is not None])


def d_never_turns(row):
    # Hold D high to the end
    return row[:11] + [1.2, 0.8] + row[13:]


def d_turns_early(row):
    # Take D low at phase 0.5
    return row[:11] + [0.8, 1.2] + row[13:] if row[0] == 0.5 else row


def d_stays_turned(row):
    # Keep D low from phase 2 on
    return row[:11] + [0.8, 1.2] + row[13:] if row[0] >= 2 else row


def clock_never_rises(row):
    return row[:13] + [0.8, 1.2]


def clock_stays_high(row):
    return row[:13] + [1.2, 0.8] if row[0] >= 4 else row


@pytest.mark.parametrize("edit, message", [
    (d_never_turns, "dc_one.txt does not turn D low at phase 2"),
    (d_turns_early, "dc_one.txt does not hold D high from phase 0 to 1"),
    (d_stays_turned, "dc_one.txt does not hold D high from phase 3 to 4"),
    (clock_never_rises, "dc_one.txt does not hold CLK high from phase 1 to 3 and low at 0 and from 4 on"),
    (clock_stays_high, "dc_one.txt does not hold CLK high from phase 1 to 3 and low at 0 and from 4 on"),
    (lambda row: None if row[0] == 3.0 else row, "dc_one.txt has no row at phase 3"),
    (lambda row: None if row[0] == 5.0 else row, "dc_one.txt sweeps the phase from 0 to 4.5, not from 0"),
    (lambda row: None if row[0] == 0.0 else row, "dc_one.txt sweeps the phase from 0.5 to 5, not from 0"),
], ids=["D never turns", "D turns before CLK rises", "D stays turned", "CLK never rises", "CLK stays high",
        "no row at phase 3", "no last row", "no first row"])
def test_sweep_refuses_data_that_differ_from_its_name(tmp_path, edit, message):
    plain_dc(tmp_path)
    edit_sweep(tmp_path, "dc_one.txt", edit)
    with pytest.raises(MeasureError, match=re.escape(message)) as caught:
        bench.dff_dc_figures(tmp_path, NOMINAL)
    print(caught.value)


def test_sweeps_that_are_exchanged_fail(tmp_path):
    plain_dc(tmp_path)
    one, zero = tmp_path / "dc_one.txt", tmp_path / "dc_zero.txt"
    text = one.read_text()
    one.write_text(zero.read_text())
    zero.write_text(text)
    with pytest.raises(MeasureError, match="dc_one.txt does not hold D high from phase 0 to 1"):
        bench.dff_dc_figures(tmp_path, NOMINAL)


def test_dc_figures_refuse_a_missing_sweep(tmp_path):
    plain_dc(tmp_path)
    (tmp_path / "dc_zero.txt").unlink()
    with pytest.raises(MeasureError, match="dc_zero.txt: cannot read"):
        bench.dff_dc_figures(tmp_path, NOMINAL)


def test_dc_figures_refuse_a_garbled_table(tmp_path):
    plain_dc(tmp_path)
    path = tmp_path / "dc_zero.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("0.46", "0.4#6", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 3 is not all numbers"):
        bench.dff_dc_figures(tmp_path, NOMINAL)


@pytest.mark.parametrize("column", ["slave_tail", "i(vsense_master)", "v(c_n)"])
def test_dc_figures_refuse_a_missing_column(tmp_path, column):
    plain_dc(tmp_path)
    path = tmp_path / "dc_one.txt"
    header, rows = path.read_text().split("\n", 1)
    path.write_text(header.replace(column, "other", 1) + "\n" + rows)
    with pytest.raises(MeasureError, match=re.escape(f"dc_one.txt has no column {column}")):
        bench.dff_dc_figures(tmp_path, NOMINAL)


def test_command_prints_every_dc_figure(tmp_path):
    held_case(tmp_path, "droop_master")
    figures = bench.dff_dc_figures(tmp_path, NOMINAL)
    later = {"headroom_mv", "headroom_master_mv", "headroom_slave_mv", "knee_master_mv", "knee_slave_mv",
             "delay_ps", "delay_rise_ps", "delay_fall_ps", "toggle_ghz"}
    missing = [name for name in bench.ORDER["dff"] if name not in later and name not in figures]
    print(f"{len(bench.ORDER['dff'])} printed figures, none missing: {not missing}")
    assert not missing


# Knee and headroom from made-up tables

def write_knee(folder, master_v, slave_v):
    """Two made-up tail devices, each linear below its corner voltage and flat at 100 uA above it."""
    drain = np.arange(0, bench.KNEE_STOP_V + 1e-9, bench.KNEE_STEP_V)
    rows = "".join(f" {volts:.6f} {1e-4 * min(1, volts / master_v):.9e} {1e-4 * min(1, volts / slave_v):.9e} 0.55\n"
                   for volts in drain)
    (Path(folder) / "knee.txt").write_text(" v(knee_d)  i(vknee_master)  i(vknee_slave)  v(knee_g)\n" + rows)


@pytest.mark.parametrize("master_v, slave_v, headroom", [
    (0.2, 0.25, 460 - 237.5),
    (0.25, 0.2, 460 - 237.5),
], ids=["slave knee higher", "master knee higher"])
def test_headroom_takes_the_latch_with_less(tmp_path, master_v, slave_v, headroom):
    # A device linear below its corner falls 5% short of the flat line at 0.95 times the corner
    write_knee(tmp_path, master_v, slave_v)
    figures = bench.dff_knee_figures(tmp_path, {"tail_drain_master_mv": 460.0, "tail_drain_slave_mv": 460.0})
    print({name: round(value, 2) for name, value in figures.items()})
    assert figures["knee_master_mv"] == pytest.approx(950 * master_v)
    assert figures["knee_slave_mv"] == pytest.approx(950 * slave_v)
    assert figures["headroom_mv"] == pytest.approx(headroom)


def test_headroom_takes_the_lower_drain(tmp_path):
    write_knee(tmp_path, 0.2, 0.2)
    figures = bench.dff_knee_figures(tmp_path, {"tail_drain_master_mv": 420.0, "tail_drain_slave_mv": 450.0})
    assert figures["headroom_master_mv"] == pytest.approx(230)
    assert figures["headroom_slave_mv"] == pytest.approx(260)
    assert figures["headroom_mv"] == pytest.approx(230)


def test_knee_refuses_a_missing_device(tmp_path):
    write_knee(tmp_path, 0.2, 0.2)
    path = tmp_path / "knee.txt"
    path.write_text(path.read_text().replace("i(vknee_slave)", "i(vknee_other)", 1))
    with pytest.raises(MeasureError, match=re.escape("no column i(vknee_slave)")):
        bench.dff_knee_figures(tmp_path, {"tail_drain_master_mv": 420.0, "tail_drain_slave_mv": 450.0})


# Delay from made-up tables

def smooth_square(time, edges, start_high=False, amplitude=0.4, width=5e-12):
    """A differential of the given amplitude that steps at each edge, alternately up and down."""
    value = np.full_like(time, amplitude if start_high else -amplitude)
    for number, moment in enumerate(edges):
        up = (number % 2 == 0) != start_high
        value = value + (amplitude if up else -amplitude) * (1 + np.tanh((time - moment) / width))
    return value


def write_delay(folder, out_edges, amplitude=0.4, clock_edges=(190e-12, 690e-12, 1190e-12, 1690e-12, 2190e-12, 2690e-12)):
    # CLK rises at 190 ps and toggles every 500 ps. Q starts low.
    time = np.arange(0, 2.85e-9, 1e-12)
    clock = smooth_square(time, clock_edges)
    data = smooth_square(time, [440e-12, 1440e-12, 2440e-12])
    out = smooth_square(time, out_edges, amplitude=amplitude)
    rows = "".join(f" {moment:.9e}  {1.0 + c / 2:.9e}  {1.0 - c / 2:.9e}  {1.0 + d / 2:.9e}  {1.0 - d / 2:.9e}  "
                   f"{1.0 + x / 2:.9e}  {1.0 - x / 2:.9e}\n" for moment, c, d, x in zip(time, clock, data, out))
    (Path(folder) / "delay.txt").write_text(" time  v(lc)  v(lc_n)  v(ld)  v(ld_n)  v(lq)  v(lq_n)\n" + rows)


@pytest.mark.parametrize("out_edges, rise, fall", [
    ((1290e-12, 2280e-12), 100.0, 90.0),
    ((1280e-12, 2290e-12), 90.0, 100.0),
], ids=["slower edge first", "slower edge second"])
def test_delay_figures_take_the_slower_edge(tmp_path, out_edges, rise, fall):
    write_delay(tmp_path, out_edges)
    figures = bench.dff_delay_figures(tmp_path, NOMINAL)
    print(f"rise {figures['delay_rise_ps']:.3f} ps, fall {figures['delay_fall_ps']:.3f} ps, delay {figures['delay_ps']:.3f} ps")
    assert figures["delay_rise_ps"] == pytest.approx(rise, abs=0.01)
    assert figures["delay_fall_ps"] == pytest.approx(fall, abs=0.01)
    assert figures["delay_ps"] == pytest.approx(max(rise, fall), abs=0.01)


def test_delay_figures_leave_out_the_first_rising_clock(tmp_path):
    # Q keeps its start value at the first rising CLK, which the latch rule alone would refuse
    write_delay(tmp_path, (1270e-12, 2270e-12))
    figures = bench.dff_delay_figures(tmp_path, NOMINAL)
    assert figures["delay_ps"] == pytest.approx(80.0, abs=0.01)
    with pytest.raises(MeasureError, match="crosses zero 0 times in the open phase after the opening edge at 190"):
        table = measure.read_table(tmp_path / "delay.txt")
        measure.clock_to_output(table["time"], table["v(lc)"] - table["v(lc_n)"], table["v(lq)"] - table["v(lq_n)"])


@pytest.mark.parametrize("amplitude, passes", [(0.199, False), (0.201, True)], ids=["just under", "just over"])
def test_delay_needs_a_held_output_where_clk_rises(tmp_path, amplitude, passes):
    write_delay(tmp_path, (1270e-12, 2270e-12), amplitude=amplitude)
    print(f"Q - Q_N held at {amplitude * 1000:.0f} mV, half the nominal swing is 200 mV")
    if passes:
        assert bench.dff_delay_figures(tmp_path, NOMINAL)["delay_ps"] == pytest.approx(80.0, abs=0.01)
    else:
        with pytest.raises(MeasureError, match="Q - Q_N is -0.199 V where CLK rises at 1190"):
            bench.dff_delay_figures(tmp_path, NOMINAL)


@pytest.mark.parametrize("out_edges, message", [
    ((1290e-12, 1800e-12), "in the hold phase after the closing edge at 1690"),
    ((1290e-12, 1350e-12, 1400e-12, 2280e-12), "crosses zero 3 times in the open phase"),
    ((1290e-12,), "crosses zero 0 times in the open phase after the opening edge at 2190"),
], ids=["Q moves with CLK low", "Q rings", "no fall"])
def test_delay_figures_refuse_a_flip_flop_that_does_not_switch_once(tmp_path, out_edges, message):
    write_delay(tmp_path, out_edges)
    with pytest.raises(MeasureError, match=message) as caught:
        bench.dff_delay_figures(tmp_path, NOMINAL)
    print(caught.value)


def test_delay_figures_refuse_a_run_cut_short(tmp_path):
    write_delay(tmp_path, (1290e-12, 2280e-12))
    path = tmp_path / "delay.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:500]) + "\n")
    with pytest.raises(MeasureError, match="before the edges that the bench reads"):
        bench.dff_delay_figures(tmp_path, NOMINAL)


def test_delay_figures_refuse_a_garbled_table(tmp_path):
    write_delay(tmp_path, (1290e-12, 2280e-12))
    path = tmp_path / "delay.txt"
    lines = path.read_text().splitlines()
    lines[700] = " ".join(lines[700].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 701 has 6 values for 7 columns"):
        bench.dff_delay_figures(tmp_path, NOMINAL)


# Capture from made-up tables

def write_toggle(folder, name="toggle_0.txt", ghz=1.0, q=None, q_n=None, periods=None, steps=1000, shift=0.25):
    """A made-up toggle run of six periods.

    CLK rises at T/8 and falls at 5T/8 of each period, the data change at 3T/8,
    and each output steps to its next level shift periods after each rising
    CLK. Level k of an output is the one that the sample at the k-th rising
    CLK reads, from the 0th on, and holds the bit captured at the rise before.
    """
    periods = periods or bench.DFF_TOGGLE_PERIODS
    count = bench.DFF_TOGGLE_PERIODS
    period = 1e-9 / ghz
    q = q or [0.8] + [1.2 if level % 2 == 0 else 0.8 for level in range(1, count)]
    q_n = q_n or [1.2] + [0.8 if level % 2 == 0 else 1.2 for level in range(1, count)]
    time = np.arange(periods * steps + 1) * period / steps

    # Build the clock, the data and the outputs from the phase of each point
    phase = time / period
    clock = np.where((phase % 1 >= 1 / 8) & (phase % 1 < 5 / 8), 0.4, -0.4)
    data_bit = (np.floor(phase - 3 / 8) + 1) % 2
    data = np.where(data_bit == 1, 0.4, -0.4)
    level = np.clip(np.floor(phase - 1 / 8 - shift) + 1, 0, count - 1).astype(int)
    level_q, level_qn = np.array(q)[level], np.array(q_n)[level]
    rows = "".join(f" {moment:.9e}  {1.0 + c / 2:.9e}  {1.0 - c / 2:.9e}  {1.0 + d / 2:.9e}  {1.0 - d / 2:.9e}  "
                   f"{x:.9e}  {x_n:.9e}\n" for moment, c, d, x, x_n in zip(time, clock, data, level_q, level_qn))
    (Path(folder) / name).write_text(" time  v(lc)  v(lc_n)  v(ld)  v(ld_n)  v(lq)  v(lq_n)\n" + rows)


def test_capture_of_a_full_swing(tmp_path):
    write_toggle(tmp_path)
    shares = bench.dff_capture(tmp_path, "toggle_0.txt", 1.0, 400, 500)
    print(f"shares {shares}")
    assert shares == (pytest.approx(1.0, abs=1e-6), pytest.approx(0.8, abs=1e-6))


@pytest.mark.parametrize("q, expected", [
    ([0.8, 0.8, 1.2, 0.8, 1.1, 0.8], 0.75),
    ([0.8, 0.8, 1.2, 0.8, 1.2, 0.9], 0.75),
    ([0.8, 0.8, 1.1, 0.8, 1.2, 0.8], 0.75),
    ([0.8, 0.8, 1.2, 0.9, 1.2, 0.8], 0.75),
    ([0.8, 0.8, 1.2, 0.9, 1.1, 0.8], 0.5),
    ([0.8, 0.8, 1.2, 0.8, 0.8, 0.8], 0.0),
], ids=["weak 1 late", "weak 0 last", "weak 1 first", "weak 0 early", "weak pair", "1 lost"])
def test_capture_takes_the_least_gap(tmp_path, q, expected):
    # The first two samples settle and are not read
    write_toggle(tmp_path, q=q)
    share_q, share_qn = bench.dff_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)
    print(f"Q sampled at {q}: share {share_q:.4f}, Q_N {share_qn:.4f}")
    assert share_q == pytest.approx(expected, abs=1e-6)
    assert share_qn == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("q, q_n, least", [
    ([0.8, 0.8, 1.2, 0.8, 1.1, 0.8], [1.2, 1.2, 0.8, 1.2, 0.8, 1.15], "Q"),
    ([0.8, 0.8, 1.2, 0.8, 1.15, 0.8], [1.2, 1.2, 0.8, 1.2, 0.8, 1.1], "Q_N"),
], ids=["Q weaker", "Q_N weaker"])
def test_capture_reads_each_output_on_its_own(tmp_path, q, q_n, least):
    write_toggle(tmp_path, q=q, q_n=q_n)
    share_q, share_qn = bench.dff_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)
    print(f"Q {share_q:.4f}, Q_N {share_qn:.4f}, {least} weaker")
    weaker, stronger = (share_q, share_qn) if least == "Q" else (share_qn, share_q)
    assert weaker == pytest.approx(0.75, abs=1e-6)
    assert stronger == pytest.approx(0.875, abs=1e-6)


def test_capture_of_a_wrong_bit_is_negative(tmp_path):
    # Q and Q_N hold the opposite of the captured bit at the last sample
    write_toggle(tmp_path, q=[0.8, 0.8, 1.2, 0.8, 1.2, 1.3], q_n=[1.2, 1.2, 0.8, 1.2, 0.8, 0.7])
    share_q, share_qn = bench.dff_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)
    print(f"Q {share_q:.4f}, Q_N {share_qn:.4f}")
    assert share_q == pytest.approx(-0.25, abs=1e-6)
    assert share_qn == pytest.approx(-0.25, abs=1e-6)


@pytest.mark.parametrize("shift, share", [(0.01, 1.0), (-0.01, -1.0)], ids=["moves after the rise", "moves before the rise"])
def test_capture_samples_where_clk_rises(tmp_path, shift, share):
    # An output that steps a hundredth of a period after the rise is read at its old level
    write_toggle(tmp_path, shift=shift)
    share_q, share_qn = bench.dff_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)
    print(f"output steps {shift:+.2f} periods from the rise: Q {share_q:.4f}, Q_N {share_qn:.4f}")
    assert share_q == pytest.approx(share, abs=1e-6)
    assert share_qn == pytest.approx(share, abs=1e-6)


def test_capture_refuses_a_run_cut_short(tmp_path):
    write_toggle(tmp_path, periods=bench.DFF_TOGGLE_PERIODS - 1)
    with pytest.raises(MeasureError, match=f"before {bench.DFF_TOGGLE_PERIODS} periods"):
        bench.dff_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)


def test_capture_refuses_data_that_do_not_toggle(tmp_path):
    write_toggle(tmp_path)
    path = tmp_path / "toggle_0.txt"
    table = measure.read_table(path)
    rows = "".join(f" {t:.9e}  {c:.9e}  {c_n:.9e}  1.2  0.8  {x:.9e}  {x_n:.9e}\n" for t, c, c_n, x, x_n in
                   zip(table["time"], table["v(lc)"], table["v(lc_n)"], table["v(lq)"], table["v(lq_n)"]))
    path.write_text(" time  v(lc)  v(lc_n)  v(ld)  v(ld_n)  v(lq)  v(lq_n)\n" + rows)
    with pytest.raises(MeasureError, match="did not toggle every cycle"):
        bench.dff_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)


def test_capture_refuses_a_clock_with_too_few_rises(tmp_path):
    # Hold CLK high from 2.5 periods on, which leaves three rises
    write_toggle(tmp_path)
    path = tmp_path / "toggle_0.txt"
    table = measure.read_table(path)
    clock = np.where(table["time"] < 2.5e-9, table["v(lc)"], 1.2)
    clock_n = np.where(table["time"] < 2.5e-9, table["v(lc_n)"], 0.8)
    rows = "".join(f" {t:.9e}  {c:.9e}  {c_n:.9e}  {d:.9e}  {d_n:.9e}  {x:.9e}  {x_n:.9e}\n" for t, c, c_n, d, d_n, x, x_n in
                   zip(table["time"], clock, clock_n, table["v(ld)"], table["v(ld_n)"], table["v(lq)"], table["v(lq_n)"]))
    path.write_text(" time  v(lc)  v(lc_n)  v(ld)  v(ld_n)  v(lq)  v(lq_n)\n" + rows)
    with pytest.raises(MeasureError, match="the clock rises 3 times, fewer than the 5 that 4 samples need"):
        bench.dff_capture(tmp_path, "toggle_0.txt", 1.0, 400, 400)


@pytest.mark.parametrize("swing_q, swing_qn", [(0, 400), (400, 0), (-5, 400), (math.nan, 400)])
def test_capture_refuses_a_dc_swing_of_zero_or_less(tmp_path, swing_q, swing_qn):
    write_toggle(tmp_path)
    with pytest.raises(MeasureError, match="is not positive"):
        bench.dff_capture(tmp_path, "toggle_0.txt", 1.0, swing_q, swing_qn)


# Search of the toggle rate

def fake_toggle(monkeypatch, threshold_ghz):
    """Replace the toggle runs by a share that falls linearly through 0.5 at threshold_ghz."""
    runs = []
    monkeypatch.setattr(bench, "run_ngspice", lambda folder, name, deck, outputs: runs.append(name))

    def capture(folder, name, ghz, swing_q, swing_qn):
        share = 0.5 + 0.1 * (threshold_ghz - ghz)
        return share, share + 0.01

    monkeypatch.setattr(bench, "dff_capture", capture)
    return runs


def test_toggle_search_stops_at_the_first_failure_and_bisects(tmp_path, monkeypatch):
    runs = fake_toggle(monkeypatch, 4.3)
    header, netlist = write_header(tmp_path), write_netlist(tmp_path)
    found, notes, points = bench.dff_toggle(tmp_path, header, netlist, tmp_path / "sensed.spice",
                                            [1, 2, 3, 4, 5, 6, 8], 400, 400, bisections=5)
    print(f"toggle {found} GHz, runs {runs}, points {[round(point[0], 4) for point in points]}")
    assert [point[0] for point in points[:5]] == [1, 2, 3, 4, 5]
    assert len(runs) == 5 + 5
    assert 4.3 - 1 / 32 <= found <= 4.3
    assert not notes


def test_toggle_search_that_passes_everywhere_is_a_lower_bound(tmp_path, monkeypatch):
    fake_toggle(monkeypatch, 20)
    header, netlist = write_header(tmp_path), write_netlist(tmp_path)
    found, notes, _ = bench.dff_toggle(tmp_path, header, netlist, tmp_path / "sensed.spice", [1, 2, 4], 400, 400)
    assert found == 4
    assert "lower bound" in notes[0]


def test_toggle_search_that_fails_at_once_is_an_error(tmp_path, monkeypatch):
    runs = fake_toggle(monkeypatch, 0.5)
    header, netlist = write_header(tmp_path), write_netlist(tmp_path)
    with pytest.raises(MeasureError, match="already at 1 GHz"):
        bench.dff_toggle(tmp_path, header, netlist, tmp_path / "sensed.spice", [1, 2, 4], 400, 400)
    assert len(runs) == 1


# Nets of the flip-flop

@pytest.mark.parametrize("source, names", [
    (None, ("MTAIL", "STAIL", "M", "M_N")),
    (RENAMED, ("a_20_n96#", "stail", "a_310_200#", "a_310_n200#")),
], ids=["schematic", "renamed"])
def test_nets_are_found_by_their_wiring(tmp_path, source, names):
    netlist = write_netlist(tmp_path, source)
    nets = bench.dff_nets(netlist)
    print(f"master tail {nets['master']['node']}, slave tail {nets['slave']['node']}, outputs {nets['m']} {nets['m_n']}")
    assert (nets["master"]["node"], nets["slave"]["node"], nets["m"], nets["m_n"]) == names
    for latch in ("master", "slave"):
        assert (nets[latch]["w"], nets[latch]["l"], nets[latch]["ng"]) == pytest.approx((12.0, 0.26, 5))

    # Check that the deck probes those nets and sizes both knee devices
    deck = bench.dff_deck(write_header(tmp_path), netlist, tmp_path / "sensed.spice")
    assert f"let master_tail = v(xdut.{names[0].lower()})" in deck
    assert f"let slave_tail = v(xdut.{names[1].lower()})" in deck
    assert f"let m = v(xdut.{names[2].lower()})" in deck
    assert f"let m_n = v(xdut.{names[3].lower()})" in deck
    for latch in ("master", "slave"):
        assert re.search(rf"(?m)^xknee_{latch} knee_{latch} knee_g 0 0 sg13_lv_nmos w=12u l=0.26u ng=5$", deck)


def add_line(line):
    return lambda text: text.replace(".ENDS", f"{line}\n.ENDS", 1)


def replace(old, new):
    def edit(text):
        assert old in text, old
        return text.replace(old, new, 1)
    return edit


def both(first, second):
    return lambda text: second(first(text))


@pytest.mark.parametrize("edit, message", [
    (replace("XMST STAIL VBN", "XMST MTAIL VBN"), "drain into MTAIL, not the two tail nets of a master and a slave"),
    (add_line("XMX XTAIL VBN VSS VSS sg13_lv_nmos m=1 w=12u l=260n ng=5"), "drain into MTAIL, STAIL, XTAIL, not the two"),
    (both(replace("XMSC1 STRACK CLK STAIL", "XMSC1 STRACK VDD STAIL"),
          replace("XMSC2 SHOLD CLK_N STAIL", "XMSC2 SHOLD VDD STAIL")),
     "the tail net STAIL of CML_DFF in .* carries no device gated by CLK or CLK_N"),
    (both(replace("XMSD1 Q_N M STRACK", "XMSD1 Q_N D STRACK"), replace("XMSD2 Q M_N STRACK", "XMSD2 Q D_N STRACK")),
     "cannot tell the master's tail from the slave's"),
    (both(replace("XMMD1 M_N D MTRACK", "XMMD1 M_N D_N MTRACK"), replace("XMMD2 M D_N MTRACK", "XMMD2 M D MTRACK")),
     "the master's output M_N in .* gates no device of the slave on Q_N"),
    (add_line("XMMD3 MX D MTRACK VSS sg13_lv_nmos m=1 w=3u l=130n ng=2"),
     "the devices gated by D in .* drive MX, M_N, not one output net of the master"),
    (both(replace("XMSD1 Q_N M STRACK", "XMSD1 Q_N M_N STRACK"), replace("XMSD2 Q M_N STRACK", "XMSD2 Q M STRACK")),
     "the master's output M in .* gates no device of the slave on Q_N"),
    (add_line("XMT2 MTAIL VBN VSS VSS sg13_lv_nmos m=1 w=6u l=260n ng=1"),
     "the tail fingers of the master of CML_DFF in .* differ in width"),
], ids=["one tail net", "three tail nets", "no slave clock pair", "slave fed by D", "master outputs exchanged",
        "D drives two nets", "slave pair exchanged", "master fingers differ"])
def test_nets_that_cannot_be_told_apart_fail(tmp_path, edit, message):
    netlist = write_netlist(tmp_path, edit=edit)
    with pytest.raises(BenchError, match=message) as caught:
        bench.dff_nets(netlist)
    print(caught.value)


def test_sensed_copy_moves_the_tails_alone(tmp_path):
    netlist = write_netlist(tmp_path, RENAMED)
    path = bench.write_dff_sensed(netlist, bench.dff_nets(netlist), tmp_path / "sensed.spice")
    lines = path.read_text().splitlines()
    print("\n".join(lines[:4]))
    assert lines[0].startswith("* Written by python3 -m quelm.bench dff")
    assert lines[1] == ".subckt CML_DFF_SENSED D D_N CLK CLK_N Q Q_N VBN VDD VSS SENSE_MASTER SENSE_SLAVE"
    assert lines[-1] == ".ends CML_DFF_SENSED"

    # Check each moved line and that every other line is the netlist's own
    moved = {"X0": "X0 SENSE_MASTER VBN a_20_n96# VSS sg13_lv_nmos w=2.4u l=0.26u",
             "X1": "X1 a_20_n96# VBN SENSE_MASTER VSS sg13_lv_nmos w=2.4u l=0.26u",
             "X23": "X23 stail VBN SENSE_SLAVE VSS sg13_lv_nmos w=2.4u l=0.26u",
             "X24": "X24 SENSE_SLAVE VBN stail VSS sg13_lv_nmos w=2.4u l=0.26u"}
    body = dict((line.split()[0], line) for line in lines[2:-1])
    original = dict((line.split()[0], line) for line in RENAMED.read_text().splitlines() if line.startswith("X"))
    assert set(body) == set(original)
    for name, line in body.items():
        if name in moved:
            assert line == moved[name]
        elif re.fullmatch(r"X(\d+)", name) and (int(name[1:]) <= 4 or 23 <= int(name[1:]) <= 27):
            assert "SENSE_" in line and " VSS sg13_lv_nmos" in line
        else:
            assert line == original[name]


def test_deck_of_a_toggle_run_leaves_out_the_fixed_runs(tmp_path):
    header, netlist = write_header(tmp_path), write_netlist(tmp_path)
    fixed = bench.dff_deck(header, netlist, tmp_path / "sensed.spice")
    toggle = bench.dff_deck(header, netlist, tmp_path / "sensed.spice", 3.5, "toggle_2.txt")
    assert "if 1\n" in fixed and "wrdata toggle" not in fixed
    assert "if 0\n" in toggle and "wrdata toggle_2.txt v(lc)" in toggle
    period = 1e-9 / 3.5
    assert f"tran {period / bench.DFF_TOGGLE_STEPS_PER_PERIOD:.6e} {bench.DFF_TOGGLE_PERIODS * period:.6e}" in toggle
    assert ".ic v(lq)={vdd - 0.4} v(lq_n)={vdd}" in fixed


def test_flip_flop_ports_in_another_order_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt CML_DFF D D_N CLK_N CLK Q Q_N VBN VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="has ports D D_N CLK_N CLK"):
        bench.check_ports(netlist, ["CML_DFF"])


def test_command_without_the_flip_flop_in_the_netlist_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "cells" / cell / f"{cell}.cdl").read_text() for cell in ("CML_BUF_X1", "CML_BIAS")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(write_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    code = bench.main(["dff"])
    out, err = capsys.readouterr()
    print(err)
    assert code == 1
    assert "holds no .subckt CML_DFF" in err
    assert " = " not in out


def test_command_without_signoff_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "quelm.bench", "dff"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
    assert " = " not in done.stdout


# Rows of the configuration

def spec_rows(path):
    return tomllib.loads((ROOT / path).read_text(encoding="utf-8")).get("spec", [])


def test_every_dff_row_binds_a_printed_figure_with_the_locked_limits():
    locked = {row["figure"]: row for row in spec_rows("signoff/quelm.limits.toml") if row["figure"].startswith("dff.")
              and "corners" not in row}
    locked_tt = {row["figure"]: row for row in spec_rows("signoff/quelm.limits.toml") if row["figure"].startswith("dff.")
                 and row.get("corners") == ["tt"]}
    rows = [row for row in spec_rows("signoff/quelm.toml") if row["figure"].startswith("dff.")]
    print(f"{len(rows)} project rows of dff")
    assert len(rows) == 16 + 32 + 3

    # Match each project row with the locked row of its kind
    kinds = {"swing": "dff.swing_mv", "tail": "dff.tail_ua", "held_share": None}
    for row in rows:
        figure = row["figure"].removeprefix("dff.")
        assert figure in bench.ORDER["dff"], row["name"]
        kind = next(kind for kind in kinds if figure.startswith(kind))
        if kinds[kind] is None:
            assert (row.get("min"), row.get("max")) == (0.80, None), row["name"]
            continue
        reference = (locked_tt if row.get("corners") == ["tt"] else locked)[kinds[kind]]
        assert (row["min"], row["max"]) == (reference["min"], reference["max"]), row["name"]
        assert row["unit"] == reference["unit"]

    # Check that every locked dff figure of this bench is printed
    for figure in list(locked) + list(locked_tt):
        if figure.startswith("dff."):
            assert figure.removeprefix("dff.") in bench.ORDER["dff"]
