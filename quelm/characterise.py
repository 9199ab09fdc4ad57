# Quelm characteriser

import argparse
import collections
import itertools
import json
import os
import shlex
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from quelm import bench
from quelm import liberty
from quelm import measure
from quelm.bench import BenchError
from quelm.liberty import LibertyError
from quelm.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = ROOT / "signoff" / "quelm.toml"

# Kit model sections of each corner, as signoff's header takes them
MODELS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"},
    "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_typ", "dio": "dio_ss"},
}

# Table grid. The slews run from a CML_BUF_X4 edge into one input (about 10 ps)
# to a CML_BUF_X1 edge into 40 fF (about 300 ps at ss), the loads from one
# CML_BUF_X1 input on short wiring (1 fF) to the CML_BUF_X4 design-point load.
SLEWS_NS = [0.01, 0.03, 0.08, 0.16, 0.32]
LOADS_PF = [0.001, 0.003, 0.01, 0.02, 0.04]

# Input drive, a straight ramp between the configured levels whose slew
# thresholds lie at 20% and 80% of its swing
INPUT_SWING_V = float(liberty.INPUT_SWING_V)
SLEW_SHARE = float((liberty.SLEW_UPPER_PCT - liberty.SLEW_LOWER_PCT) / 100)

# Output levels before and after an edge, each held within this share of the
# edge's swing over the span before it. The slew thresholds are shares of the
# edge's own swing, as signoff reads them, so an edge that is still moving at
# the end of its window would shorten its own slew.
LEVEL_SPAN_S = 100e-12
LEVEL_SHARE = 0.01

# Transient runs
FIRST_EDGE_S = 0.3e-9
SETTLE_S = 1.6e-9
STEP_S = 1e-12
SPICE_OPTIONS = "reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-17 method=gear"

# Capacitance runs
CAPACITANCE_SLEW_NS = 0.08
CAPACITANCE_LOAD_PF = 0.01
BIAS_STEP_V = 0.02
BIAS_RAMP_S = 1e-12
BIAS_SETTLE_S = 3e-9

# The buffer's differential input and its outputs
BUFFER = "CML_BUF_X1"
BIAS = "CML_BIAS"
INPUT, COMPLEMENT = "A", "A_N"
OUTPUTS = {"X": "positive_unate", "X_N": "negative_unate"}

# The latch, the flip-flop and their outputs
LATCH = "CML_DLAT"
FLIP_FLOP = "CML_DFF"
LATCH_OUTPUTS = {"Q": "positive_unate", "Q_N": "negative_unate"}

# Port orders that the decks wire
DECK_PORTS = {
    BUFFER: bench.PORTS[BUFFER],
    BIAS: bench.PORTS[BIAS],
    LATCH: ["D", "D_N", "GATE", "GATE_N", "Q", "Q_N", "VBN", "VDD", "VSS"],
    FLIP_FLOP: ["D", "D_N", "CLK", "CLK_N", "Q", "Q_N", "VBN", "VDD", "VSS"],
}

# Edges of one latch table run in order, each with its input, whether it rises
# and the edge of Q that it makes, None where the latch holds. D moves while the
# latch is open and while it is closed, and GATE opens it once onto each level.
LATCH_EDGES = [
    ("d_rise", "D", True, "rise"),
    ("d_fall", "D", False, "fall"),
    ("close_on_0", "GATE", False, None),
    ("d_rise_closed", "D", True, None),
    ("open_onto_1", "GATE", True, "rise"),
    ("close_on_1", "GATE", False, None),
    ("d_fall_closed", "D", False, None),
    ("open_onto_0", "GATE", True, "fall"),
]

# Edges of one flip-flop table run in the same form. Q takes D at the rise of
# CLK, and the run visits each of the eight states of CLK, D and Q. CLK rises
# once onto each level of D and once onto the level that Q already holds, and
# falls once with the master keeping its level and twice with it taking a new D.
# On those two falls the master opens while the slave closes, and a slave that
# has not closed before the master turns over loses Q. The schematic stand-in
# does so at clock slews of 0.24 ns at tt and 0.16 ns at ss with 1 fF loads,
# which the run refuses as an output that moves where the cell holds.
FLIP_FLOP_EDGES = [
    ("d_rise_while_low", "D", True, None),
    ("rise_onto_1", "CLK", True, "rise"),
    ("fall_keeping_1", "CLK", False, None),
    ("rise_keeping_1", "CLK", True, None),
    ("d_fall_while_high", "D", False, None),
    ("fall_master_to_0", "CLK", False, None),
    ("rise_onto_0", "CLK", True, "fall"),
    ("d_rise_while_high", "D", True, None),
    ("fall_master_to_1", "CLK", False, None),
    ("d_fall_while_low", "D", False, None),
]

# Time after each latch edge that makes an output edge, and after one that does
# not. The source of the pair that the clock turns off floats and settles
# through subthreshold current alone, which draws supply current for about 2 ns,
# so the latch needs longer than the buffer's SETTLE_S for its supply current
# to come back within 1e-3.
LATCH_SETTLE_S = 2.4e-9
PREPARE_S = 1.6e-9

# Time after each flip-flop edge that makes no output edge. A fall of CLK
# turns the master over onto a new D, and a D edge while CLK = 0 moves it, while
# the sources of the pairs that the clocks cut off float in both cores. The
# supply current of a state then comes back within 1e-3 only about 2 ns after
# such an edge (0.2 uA of 197.5 uA still off 1.6 ns after a D edge at tt on
# the schematic stand-in, 0.04 uA after 2.4 ns).
FLIP_FLOP_PREPARE_S = 2.4e-9

# Largest transient step of the flip-flop's table and constraint runs. A
# table run lasts 25 ns and holds twice the latch's devices, and with 2 ps
# instead of 1 ps it takes 45% of the CPU time, while its delays and slews move
# by at most 0.02 ps and its energies by under 0.1% (draft extraction, tt,
# 0.08 ns, 10 fF) and its setup and hold by at most one bisection bracket.
FLIP_FLOP_STEP_S = 2e-12

# What the decks and measurements of each clocked cell need: its clock, the
# sense of the clock edge that closes the data input, the levels before the
# first edge of a table run, the sources of its clock pins, the arcs into Q and
# Q_N, the time after an edge that makes no output edge, the largest step of
# its runs, the key of its VBN capacitance and the prefix of its run folders.
SEQUENTIAL = {
    LATCH: {"noun": "latch", "clock": "GATE", "closing_rising": False, "edges": LATCH_EDGES,
            "start": {"D": 0, "GATE": 1, "Q": 0}, "sources": ("vg", "vgn"),
            "arcs": (("D", "combinational"), ("GATE", "rising_edge")), "prepare_s": PREPARE_S, "step_s": STEP_S,
            "vbn": "latch_VBN", "prefix": "latch"},
    FLIP_FLOP: {"noun": "flip-flop", "clock": "CLK", "closing_rising": True, "edges": FLIP_FLOP_EDGES,
                "start": {"D": 0, "CLK": 0, "Q": 0}, "sources": ("vclk", "vclkn"),
                "arcs": (("CLK", "rising_edge"),), "prepare_s": FLIP_FLOP_PREPARE_S, "step_s": FLIP_FLOP_STEP_S,
                "vbn": "flip_flop_VBN", "prefix": "flip_flop"},
}

# Time after the step on the latch's VBN. The source of the hold pair floats
# in the same way while the latch is open, so the pin's current falls under
# 1 pA only about 4 ns after the step.
LATCH_BIAS_SETTLE_S = 5e-9

# Setup and hold, over the data slew (rows) and the clock slew (columns)
CONSTRAINT_SLEWS_NS = [0.01, 0.08, 0.32]

# Pass criterion of setup and hold, read on Q - Q_N against its DC swing
CAPTURE_S = 0.3e-9
CAPTURE_SHARE = 0.5

# Loads of the constraint runs. Setup grows and hold shrinks with the load, so
# setup at the design-point load and hold at the lightest table load bound both
# from one CML_BUF_X1 input up to the design point.
SETUP_LOAD_PF = CAPACITANCE_LOAD_PF
HOLD_LOAD_PF = LOADS_PF[0]

# Bisection of the data edge against the closing edge of GATE
CONSTRAINT_START_S = 0.1e-9
BRACKET_MARGIN_S = 0.15e-9
BISECTION_STEPS = 11

# One run of a constraint search
Trial = collections.namedtuple("Trial", "data_slew_ns clock_slew_ns data_rising load_pf offset_s")


class CharacteriseError(Exception):
    pass


# Decks

def vdd_of(corner):
    return float(liberty.CORNERS[corner]["vdd"])


def header(corner):
    """Kit models, temperature and VDD of one corner."""
    if corner not in MODELS or corner not in liberty.CORNERS:
        raise CharacteriseError(f"unknown corner {corner}, expected one of {', '.join(MODELS)}")
    settings = liberty.CORNERS[corner]
    models = MODELS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if not kit.is_dir():
        raise CharacteriseError(f"no kit models at {kit}; is PDK_ROOT set?")
    return "\n".join([
        f"* {corner}, the kit's models as signoff's header takes them",
        f".lib {kit}/cornerMOSlv.lib {models['mos']}",
        f".lib {kit}/cornerMOShv.lib {models['mos']}",
        f".lib {kit}/cornerRES.lib {models['res']}",
        f".lib {kit}/cornerCAP.lib {models['cap']}",
        f".lib {kit}/cornerHBT.lib {models['hbt']}",
        f".lib {kit}/cornerDIO.lib {models['dio']}",
        f".include {kit}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {settings['temperature']}",
        f".param vdd={liberty.number(settings['vdd'])}",
    ])


def netlists(extracted, cells=(BUFFER, BIAS)):
    """The extracted netlists of some cells, ports checked."""
    paths = {}
    for cell in cells:
        path = (Path(extracted) / f"{cell}.spice").resolve()
        if not path.is_file():
            raise CharacteriseError(f"no extracted netlist {path}; run signoff extract signoff/quelm.toml {cell}")
        try:
            found = bench.subckt_ports(path, cell)
        except BenchError as error:
            raise CharacteriseError(str(error)) from None
        if found != DECK_PORTS[cell]:
            raise CharacteriseError(f"{cell} in {path} has ports {' '.join(found)}, the decks wire {' '.join(DECK_PORTS[cell])}")
        paths[cell] = path
    return paths


def opening(title, corner, paths):
    """Title, models, netlists, supplies and the fixture that every deck starts with."""
    lines = [f"* {title}", header(corner)]
    lines += [f'.include "{path}"' for path in paths.values()]
    return lines + ["vdd vdd 0 {vdd}", "vvss vss 0 0"] + fixture()


def fixture(configuration=CONFIGURATION):
    """The buffer's fixture lines, read from the sign-off configuration so that both feed VBN alike."""
    try:
        text = Path(configuration).read_text(encoding="utf-8")
        cells = tomllib.loads(text).get("cell", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read the fixture from {configuration} ({error})") from None
    found = [cell.get("fixture") for cell in cells if cell.get("name") == BUFFER]
    if len(found) != 1 or not isinstance(found[0], str) or not found[0].strip():
        raise CharacteriseError(f"{configuration} gives {BUFFER} no fixture")

    # Refuse a fixture that feeds its reference from VDD, which would count in the cell's supply current
    lines = [line.strip() for line in found[0].strip().splitlines() if line.strip()]
    for line in lines:
        words = line.lower().split()
        if words[0].startswith("i") and "vdd" in words[1:3]:
            raise CharacteriseError(f"the fixture line {line!r} draws its current from VDD")
    return lines


def ramp(name, node, low, high, start, length, rising, back):
    """A PWL source that ramps from one level to the other at start, and back at back."""
    first, second = (low, high) if rising else (high, low)
    points = [(0, first), (start, first), (start + length, second), (back, second), (back + length, first)]
    text = " ".join(f"{moment:.6e} {level:.6f}" for moment, level in points)
    return f"{name} {node} 0 pwl({text})"


def pwl(name, node, points):
    """A PWL source through (time, level) points."""
    text = " ".join(f"{moment:.6e} {level:.6f}" for moment, level in points)
    return f"{name} {node} 0 pwl({text})"


def toggles(low, high, first_high, starts, length):
    """Points of a level that turns over in a ramp of length at each start."""
    level = high if first_high else low
    points = [(0.0, level)]
    for start in starts:
        after = low if level == high else high
        points += [(start, level), (start + length, after)]
        level = after
    return points


def window(slew_ns):
    """Ramp length, rising edge, falling edge and end of one edge run, in s."""
    length = slew_ns * 1e-9 / SLEW_SHARE
    rise = FIRST_EDGE_S
    fall = rise + length + SETTLE_S
    return length, rise, fall, fall + length + SETTLE_S


def control(runs):
    lines = [f".option {SPICE_OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    return lines + runs + [".endc", ".end", ""]


def load_runs(capacitors, loads_pf, stop, table, probes, step=STEP_S):
    """One transient per load on both output capacitors, each written to table_INDEX.txt"""
    runs = []
    for index, load in enumerate(loads_pf):
        runs += [f"alter {name} = {load}p" for name in capacitors]
        runs += [
            f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
            f"wrdata {table}_{index}.txt {probes}",
            "destroy all",
        ]
    return runs


def vbn_step_lines():
    """A copy of the fixture's VBN with the step added on the way to the DUT's pin, vbn_pin"""
    return [
        "evbn vbn_copy 0 vbn 0 1",
        f"vstep vbn_pin vbn_copy pwl(0 0 {FIRST_EDGE_S:.6e} 0 {FIRST_EDGE_S + BIAS_RAMP_S:.6e} {BIAS_STEP_V})",
    ]


def table_deck(corner, paths, slew_ns, loads_pf):
    """One run per load at one input slew: A rises with A_N falling, then both return."""
    vdd = vdd_of(corner)
    length, rise, fall, stop = window(slew_ns)
    lines = opening(f"{BUFFER} tables at {corner}, input slew {slew_ns} ns", corner, paths)
    lines += [
        ramp("va", "a", vdd - INPUT_SWING_V, vdd, rise, length, True, fall),
        ramp("van", "a_n", vdd - INPUT_SWING_V, vdd, rise, length, False, fall),
        f"xdut a a_n x x_n vbn vdd vss {BUFFER}",
        f"cx x 0 {loads_pf[0]}p",
        f"cxn x_n 0 {loads_pf[0]}p",
    ]
    runs = load_runs(["cx", "cxn"], loads_pf, stop, "table", "v(a) v(a_n) v(x) v(x_n) i(vdd) i(va) i(van)")
    return "\n".join(lines + control(runs))


def vbn_deck(corner, paths):
    """The buffer's VBN pin held at the fixture's level, then stepped up."""
    vdd = vdd_of(corner)
    lines = opening(f"{BUFFER} VBN capacitance at {corner}", corner, paths)
    lines += vbn_step_lines() + [
        f"va a 0 {vdd}",
        f"van a_n 0 {vdd - INPUT_SWING_V}",
        f"xdut a a_n x x_n vbn_pin vdd vss {BUFFER}",
        f"cx x 0 {CAPACITANCE_LOAD_PF}p",
        f"cxn x_n 0 {CAPACITANCE_LOAD_PF}p",
    ]
    stop = FIRST_EDGE_S + BIAS_SETTLE_S
    runs = [f"tran {STEP_S:.3e} {stop:.6e} 0 {STEP_S:.3e}", "wrdata vbn_step.txt i(vstep)"]
    return "\n".join(lines + control(runs))


def latch_window(slew_ns, cell=LATCH):
    """[(name, input, rising, Q edge, start, end)] of one table run of a clocked cell, and its stop, in s."""
    spec = SEQUENTIAL[cell]
    length = slew_ns * 1e-9 / SLEW_SHARE
    edges, start = [], FIRST_EDGE_S
    for name, pin, rising, made in spec["edges"]:
        end = start + length + (LATCH_SETTLE_S if made else spec["prepare_s"])
        edges.append((name, pin, rising, made, start, end))
        start = end
    return edges, start


def latch_states(cell=LATCH):
    """Levels of D, the clock and Q before the first edge of a table run and after each edge.

    Q follows D while GATE = 1 in the latch, and takes D at the rise of CLK in the flip-flop.
    """
    spec = SEQUENTIAL[cell]
    clock = spec["clock"]
    levels = dict(spec["start"])
    states = [dict(levels)]
    for _, pin, rising, _ in spec["edges"]:
        levels[pin] = int(rising)
        if cell == LATCH and levels[clock]:
            levels["Q"] = levels["D"]
        if cell == FLIP_FLOP and pin == clock and rising:
            levels["Q"] = levels["D"]
        states.append(dict(levels))
    return states


def state_when(levels, cell=LATCH):
    """The Liberty condition of one static state, Q only where the latch holds and always in the flip-flop."""
    clock = SEQUENTIAL[cell]["clock"]
    holds = cell == FLIP_FLOP or not levels[clock]
    pins = [clock, "D"] + (["Q"] if holds else [])
    return " & ".join(f"{pin} & !{pin}_N" if levels[pin] else f"!{pin} & {pin}_N" for pin in pins)


def start_lines(cell, vdd, q):
    """The .nodeset that starts the flip-flop's slave on a level of Q, none for the latch.

    While CLK = 0 the slave holds, so the operating point alone could settle
    it on either level or on its balance point. Hint the level that the run
    needs, and let the measurement refuse a run that starts elsewhere.
    """
    if cell != FLIP_FLOP:
        return []
    low = vdd - INPUT_SWING_V
    levels = (vdd, low) if q else (low, vdd)
    return [f".nodeset v(q)={levels[0]:.6f} v(q_n)={levels[1]:.6f}"]


def dut_line(cell, vbn="vbn"):
    """The instance of a clocked cell, its clock pins on their own nodes."""
    clock = SEQUENTIAL[cell]["clock"].lower()
    return f"xdut d d_n {clock} {clock}_n q q_n {vbn} vdd vss {cell}"


def latch_table_deck(corner, paths, slew_ns, loads_pf, cell=LATCH):
    """One run per load at one input slew, through every edge of the clocked cell's table run."""
    spec = SEQUENTIAL[cell]
    clock = spec["clock"]
    node = clock.lower()
    positive, negative = spec["sources"]
    vdd = vdd_of(corner)
    low = vdd - INPUT_SWING_V
    length = slew_ns * 1e-9 / SLEW_SHARE
    edges, stop = latch_window(slew_ns, cell)
    starts = {pin: [edge[4] for edge in edges if edge[1] == pin] for pin in ("D", clock)}
    start = spec["start"]
    lines = opening(f"{cell} tables at {corner}, input slew {slew_ns} ns", corner, paths)
    lines += [
        pwl("vd", "d", toggles(low, vdd, bool(start["D"]), starts["D"], length)),
        pwl("vdn", "d_n", toggles(low, vdd, not start["D"], starts["D"], length)),
        pwl(positive, node, toggles(low, vdd, bool(start[clock]), starts[clock], length)),
        pwl(negative, f"{node}_n", toggles(low, vdd, not start[clock], starts[clock], length)),
        dut_line(cell),
        f"cq q 0 {loads_pf[0]}p",
        f"cqn q_n 0 {loads_pf[0]}p",
    ] + start_lines(cell, vdd, start["Q"])
    probes = f"v(d) v({node}) v(q) v(q_n) i(vdd) i(vd) i(vdn) i({positive}) i({negative})"
    runs = load_runs(["cq", "cqn"], loads_pf, stop, spec["prefix"], probes, spec["step_s"])
    return "\n".join(lines + control(runs))


def latch_vbn_deck(corner, paths, cell=LATCH):
    """The clocked cell's VBN pin held at the fixture's level, then stepped up.

    The latch is open on D = 1. The flip-flop has CLK = 0, its master open on
    D = 1 and its slave holding Q = 1.
    """
    spec = SEQUENTIAL[cell]
    node = spec["clock"].lower()
    positive, negative = spec["sources"]
    vdd = vdd_of(corner)
    clock_high = cell == LATCH
    lines = opening(f"{cell} VBN capacitance at {corner}", corner, paths)
    lines += vbn_step_lines() + [
        f"vd d 0 {vdd}",
        f"vdn d_n 0 {vdd - INPUT_SWING_V}",
        f"{positive} {node} 0 {vdd if clock_high else vdd - INPUT_SWING_V}",
        f"{negative} {node}_n 0 {vdd - INPUT_SWING_V if clock_high else vdd}",
        dut_line(cell, "vbn_pin"),
        f"cq q 0 {CAPACITANCE_LOAD_PF}p",
        f"cqn q_n 0 {CAPACITANCE_LOAD_PF}p",
    ] + start_lines(cell, vdd, 1)
    stop = FIRST_EDGE_S + LATCH_BIAS_SETTLE_S
    output = f"{spec['prefix']}_vbn_step.txt"
    runs = [f"tran {STEP_S:.3e} {stop:.6e} 0 {STEP_S:.3e}", f"wrdata {output} i(vstep)"]
    return "\n".join(lines + control(runs))


def constraint_bracket(data_slew_ns, clock_slew_ns):
    """(earliest, latest) offset of the data edge from the closing edge of a search, in s.

    At either end the data ramp lies clear of the clock ramp by BRACKET_MARGIN_S.
    """
    half = (data_slew_ns + clock_slew_ns) * 1e-9 / SLEW_SHARE / 2 + BRACKET_MARGIN_S
    return -half, half


def constraint_times(trial):
    """Time at which the closing clock edge crosses mid-swing, and the stop of one run, in s."""
    earliest, _ = constraint_bracket(trial.data_slew_ns, trial.clock_slew_ns)
    closing = CONSTRAINT_START_S + trial.data_slew_ns * 1e-9 / SLEW_SHARE / 2 - earliest
    return closing, closing + max(0.0, trial.offset_s) + CAPTURE_S


def constraint_sources(corner, trial, cell=LATCH):
    """{source: points} of one constraint run.

    The cell starts on the old data, the latch open and the flip-flop with CLK
    low, and its clock then makes the edge that closes the data input, the
    fall of GATE or the rise of CLK.
    """
    spec = SEQUENTIAL[cell]
    positive, negative = spec["sources"]
    vdd = vdd_of(corner)
    low = vdd - INPUT_SWING_V
    closing, _ = constraint_times(trial)
    data_length = trial.data_slew_ns * 1e-9 / SLEW_SHARE
    clock_length = trial.clock_slew_ns * 1e-9 / SLEW_SHARE
    data_start = closing + trial.offset_s - data_length / 2
    clock_start = closing - clock_length / 2
    clock_high = not spec["closing_rising"]
    return {
        "vd": toggles(low, vdd, not trial.data_rising, [data_start], data_length),
        "vdn": toggles(low, vdd, trial.data_rising, [data_start], data_length),
        positive: toggles(low, vdd, clock_high, [clock_start], clock_length),
        negative: toggles(low, vdd, not clock_high, [clock_start], clock_length),
    }


def constraint_deck(corner, paths, trials, cell=LATCH):
    """One run per trial, each with its own data edge and load, in one session."""
    spec = SEQUENTIAL[cell]
    node = spec["clock"].lower()
    positive, negative = spec["sources"]
    nodes = {"vd": "d", "vdn": "d_n", positive: node, negative: f"{node}_n"}

    # Refuse trials of both data edges, whose flip-flop would start on two levels of Q
    senses = {trial.data_rising for trial in trials}
    if len(senses) != 1:
        raise CharacteriseError(f"{cell} setup and hold at {corner}: one session mixes rising and falling data edges")
    first = constraint_sources(corner, trials[0], cell)
    lines = opening(f"{cell} setup and hold at {corner}, {len(trials)} runs", corner, paths)
    lines += [pwl(name, nodes[name], points) for name, points in first.items()]
    lines += [dut_line(cell), f"cq q 0 {trials[0].load_pf}p", f"cqn q_n 0 {trials[0].load_pf}p"]
    lines += start_lines(cell, vdd_of(corner), int(not trials[0].data_rising))
    runs = []
    for index, trial in enumerate(trials):
        _, stop = constraint_times(trial)
        for name, points in constraint_sources(corner, trial, cell).items():
            runs.append(f"alter @{name}[pwl] = [ " + " ".join(f"{moment:.6e} {level:.6f}" for moment, level in points) + " ]")
        runs += [
            f"alter cq = {trial.load_pf}p",
            f"alter cqn = {trial.load_pf}p",
            f"tran {spec['step_s']:.3e} {stop:.6e} 0 {spec['step_s']:.3e}",
            f"wrdata run_{index}.txt v(d) v({node}) v(q) v(q_n)",
            "destroy all",
        ]
    return "\n".join(lines + control(runs))


def iref_deck(corner, paths):
    """CML_BIAS with IREF held at the level that 100 uA gives, then stepped up."""
    lines = opening(f"{BIAS} IREF capacitance and supply current at {corner}", corner, paths)
    lines += [
        # Copy the fixture's IREF level and add the step on the way to the pin
        "eiref iref_copy 0 fixture_iref 0 1",
        f"vstep iref_pin iref_copy pwl(0 0 {FIRST_EDGE_S:.6e} 0 {FIRST_EDGE_S + BIAS_RAMP_S:.6e} {BIAS_STEP_V})",
        "vbias vdd_bias 0 {vdd}",
        f"xdut iref_pin vbn_out vdd_bias 0 {BIAS}",
    ]
    stop = FIRST_EDGE_S + BIAS_SETTLE_S
    runs = [f"tran {STEP_S:.3e} {stop:.6e} 0 {STEP_S:.3e}", "wrdata iref_step.txt i(vstep) i(vbias)"]
    return "\n".join(lines + control(runs))


# Measurements

def integral(when, value, start, stop):
    """Trapezoidal integral of value over [start, stop], ends interpolated."""
    inside = (when > start) & (when < stop)
    times = np.concatenate([[start], when[inside], [stop]])
    values = np.concatenate([np.interp([start], when, value), value[inside], np.interp([stop], when, value)])
    return float(np.trapezoid(values, times))


def settled(when, value, moment, span=50e-12):
    """Mean of value over the span that ends at moment."""
    inside = (when >= moment - span) & (when <= moment)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points in the {span * 1e12:g} ps before {moment * 1e12:.1f} ps")
    return float(value[inside].mean())


def first_crossing(when, value, level, after, rising):
    """First time after a moment at which value crosses level in one sense."""
    up, down = measure.crossings(when, value, level)
    found = [moment for moment in (up if rising else down) if moment >= after]
    if not found:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4f} V after {after * 1e12:.1f} ps")
    return found[0]


def slew_levels(before, after):
    """(lower, upper) slew thresholds in V of an edge from its level before to its level after."""
    low, high = min(before, after), max(before, after)
    swing = high - low
    return low + float(liberty.SLEW_LOWER_PCT) / 100 * swing, low + float(liberty.SLEW_UPPER_PCT) / 100 * swing


def edge_levels(when, value, start, end, rising, name):
    """Levels of an output at the start and at the end of an edge's window, each settled, in V."""
    before = float(np.interp(start, when, value))
    after = float(np.interp(end, when, value))
    if (after > before) != rising or after == before:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"{name} goes from {before:.4f} V to {after:.4f} V, not a {sense} edge")

    # Refuse a level that still moves, which would shift the slew thresholds
    limit = LEVEL_SHARE * abs(after - before)
    for moment, level, failure in ((start, before, "has not settled before its input edge"),
                                    (end, after, "does not finish its edge before the next input edge")):
        inside = (when > moment - LEVEL_SPAN_S) & (when < moment)
        span = np.concatenate([[np.interp(moment - LEVEL_SPAN_S, when, value)], value[inside]])
        drift = float(np.max(np.abs(span - level)))
        if drift > limit:
            raise MeasureError(f"{name} {failure}: it moves {drift * 1000:.2f} mV in the "
                               f"{LEVEL_SPAN_S * 1e12:g} ps before, more than {LEVEL_SHARE:.0%} of its "
                               f"{abs(after - before) * 1000:.1f} mV swing")
    return before, after


def output_edge(when, value, moment, start, end, rising, corner, name):
    """Delay from moment and slew of the first output edge after start, which must end by end, in ns.

    The delay is read where the output crosses VDD - 200 mV, the slew between
    20% and 80% of the edge's own swing, from its level at start to its level
    at end.
    """
    vdd = vdd_of(corner)
    before, after = edge_levels(when, value, start, end, rising, name)
    lower, upper = slew_levels(before, after)
    crossed = first_crossing(when, value, vdd - float(liberty.DELAY_BELOW_VDD), start, rising)
    low = first_crossing(when, value, lower, start, rising)
    high = first_crossing(when, value, upper, start, rising)
    if crossed >= end or max(low, high) >= end:
        raise MeasureError(f"{name} does not finish its edge before the next input edge")
    transition = high - low if rising else low - high
    return (crossed - moment) * 1e9, transition * 1e9


def edge_figures(table, corner, slew_ns):
    """Delays, slews and supply energies of both edges of one run."""
    vdd = vdd_of(corner)
    delay_level = vdd - float(liberty.DELAY_BELOW_VDD)
    length, rise, fall, stop = window(slew_ns)
    when = measure.column(table, "time")
    if when[-1] < stop - STEP_S:
        raise MeasureError(f"the run ends at {when[-1] * 1e12:.1f} ps, before {stop * 1e12:.1f} ps")
    supply = -measure.column(table, "i(vdd)")
    signals = {"A": measure.column(table, "v(a)"), "X": measure.column(table, "v(x)"),
               "X_N": measure.column(table, "v(x_n)")}

    # Static supply current of each state, settled before each edge and at the end
    static = {"A0": settled(when, supply, rise), "A1": settled(when, supply, fall)}
    if abs(settled(when, supply, stop) - static["A0"]) > 1e-3 * static["A0"]:
        raise MeasureError("the supply current at the end differs from the one before the first edge, the run has not settled")

    figures = {"static_a": static}
    for edge, start, end, input_rising in (("rise", rise, fall, True), ("fall", fall, stop, False)):
        moment = first_crossing(when, signals["A"], delay_level, start, input_rising)
        for output, sense in OUTPUTS.items():
            output_rising = input_rising == (sense == "positive_unate")
            delay, transition = output_edge(when, signals[output], moment, start, end, output_rising, corner, output)
            direction = "rise" if output_rising else "fall"
            figures[(output, f"cell_{direction}")] = delay
            figures[(output, f"{direction}_transition")] = transition

        # Supply energy of the edge above the static current of the new state
        after = static["A1"] if input_rising else static["A0"]
        charge = integral(when, supply, start, end) - after * (end - start)
        figures[("energy", edge)] = charge * vdd * 1e12
    return figures


def pin_charge(table, corner, slew_ns):
    """Capacitance of A and A_N from the charge each takes on both edges, in pF."""
    length, rise, fall, stop = window(slew_ns)
    when = measure.column(table, "time")
    found = {}
    for pin, column, sign in ((INPUT, "i(va)", 1), (COMPLEMENT, "i(van)", -1)):
        current = -measure.column(table, column)
        rising = integral(when, current, rise, fall) / (sign * INPUT_SWING_V)
        falling = integral(when, current, fall, stop) / (-sign * INPUT_SWING_V)
        if rising <= 0 or falling <= 0:
            raise MeasureError(f"{pin} takes {rising * 1e15:.3f} and {falling * 1e15:.3f} fF on its two edges, not a positive capacitance")
        found[pin] = (rising + falling) / 2 * 1e12
    return found


def latch_figures(table, corner, slew_ns, cell=LATCH):
    """Delays, slews and supply energies of a clocked cell's output edges, and its static currents, of one run."""
    spec = SEQUENTIAL[cell]
    clock = spec["clock"]
    vdd = vdd_of(corner)
    delay_level = vdd - float(liberty.DELAY_BELOW_VDD)
    edges, stop = latch_window(slew_ns, cell)
    when = measure.column(table, "time")
    if when[-1] < stop - spec["step_s"]:
        raise MeasureError(f"the run ends at {when[-1] * 1e12:.1f} ps, before {stop * 1e12:.1f} ps")
    supply = -measure.column(table, "i(vdd)")
    inputs = {"D": measure.column(table, "v(d)"), clock: measure.column(table, f"v({clock.lower()})")}
    outputs = {"Q": measure.column(table, "v(q)"), "Q_N": measure.column(table, "v(q_n)")}

    # Refuse an output that crosses mid-swing where the cell holds, first, as a state it loses also draws another current
    for name, pin, rising, made, start, end in edges:
        if made is not None:
            continue
        for output, value in outputs.items():
            crossed = [found for edge in measure.crossings(when, value, delay_level) for found in edge if start <= found <= end]
            if crossed:
                raise MeasureError(f"{output} crosses {delay_level:.4f} V at {crossed[0] * 1e12:.1f} ps after {name}, "
                                   f"where the {spec['noun']} holds")

    # Static supply current before the first edge and at the end of each edge's span
    moments = [edges[0][4]] + [edge[5] for edge in edges]
    currents = collections.defaultdict(list)
    after = []
    for levels, moment in zip(latch_states(cell), moments):
        current = settled(when, supply, moment)
        currents[state_when(levels, cell)].append(current)
        after.append(current)

    # Refuse a state whose current differs between its visits, as the buffer's run does between its ends
    for when_text, values in currents.items():
        if max(values) - min(values) > 1e-3 * min(values):
            raise MeasureError(f"the supply current of the state {when_text} differs between its visits "
                               f"({', '.join(f'{value * 1e6:.4f}' for value in values)} uA), the run has not settled")
    figures = {"static_a": {when_text: sum(values) / len(values) for when_text, values in currents.items()}}

    for (name, pin, rising, made, start, end), static in zip(edges, after[1:]):
        moment = first_crossing(when, inputs[pin], delay_level, start, rising)
        if made is None:
            continue

        # Measure both outputs of an edge that moves Q
        for output, sense in LATCH_OUTPUTS.items():
            output_rising = (made == "rise") == (sense == "positive_unate")
            delay, transition = output_edge(when, outputs[output], moment, start, end, output_rising, corner, f"{output} after {name}")
            direction = "rise" if output_rising else "fall"
            figures[(pin, output, f"cell_{direction}")] = delay
            figures[(pin, output, f"{direction}_transition")] = transition

        # Supply energy of the edge above the static current of the new state
        charge = integral(when, supply, start, end) - static * (end - start)
        figures[("energy", name)] = charge * vdd * 1e12
    return figures


def latch_pin_charge(table, corner, slew_ns, cell=LATCH):
    """Capacitance of D, D_N and the two clock pins, the mean charge over swing of each pin's edges, in pF."""
    spec = SEQUENTIAL[cell]
    clock = spec["clock"]
    positive, negative = spec["sources"]
    edges, _ = latch_window(slew_ns, cell)
    when = measure.column(table, "time")
    found = {}
    for pin, column, along in (("D", "i(vd)", True), ("D_N", "i(vdn)", False),
                               (clock, f"i({positive})", True), (f"{clock}_N", f"i({negative})", False)):
        current = -measure.column(table, column)
        values = []
        for name, moved, rising, _, start, end in edges:
            if moved != pin.removesuffix("_N"):
                continue
            swing = INPUT_SWING_V if rising == along else -INPUT_SWING_V
            value = integral(when, current, start, end) / swing
            if value <= 0:
                raise MeasureError(f"{pin} takes {value * 1e15:.3f} fF on the edge {name}, not a positive capacitance")
            values.append(value)
        found[pin] = sum(values) / len(values) * 1e12
    return found


def constraint_outcome(table, corner, kind, data_rising, cell=LATCH):
    """(passed, data edge less closing edge in s, share of the DC swing) of one constraint run.

    Both edges are timed where they cross VDD - 200 mV, the closing edge being
    the fall of GATE or the rise of CLK. Setup passes when Q - Q_N shows the new
    state with at least CAPTURE_SHARE of its DC swing CAPTURE_S after the
    closing edge. Hold passes when the old state keeps that share at every time
    up to CAPTURE_S after the later of the two edges.
    """
    spec = SEQUENTIAL[cell]
    vdd = vdd_of(corner)
    level = vdd - float(liberty.DELAY_BELOW_VDD)
    when = measure.column(table, "time")
    difference = measure.column(table, "v(q)") - measure.column(table, "v(q_n)")
    clock = measure.column(table, f"v({spec['clock'].lower()})")
    closing = first_crossing(when, clock, level, 0.0, spec["closing_rising"])
    data = first_crossing(when, measure.column(table, "v(d)"), level, 0.0, data_rising)

    # Take the DC swing of the old state before any edge
    new = 1.0 if data_rising else -1.0
    swing = -new * settled(when, difference, CONSTRAINT_START_S)
    if swing <= 0:
        raise MeasureError(f"the {spec['noun']} does not start in the state before the data edge")

    # Read the new state at one time, or the old state over the whole run
    if kind == "setup":
        moment = closing + CAPTURE_S
    elif kind == "hold":
        moment = max(closing, data) + CAPTURE_S
    else:
        raise CharacteriseError(f"unknown constraint {kind}, expected setup or hold")
    if when[-1] < moment - spec["step_s"]:
        raise MeasureError(f"the run ends at {when[-1] * 1e12:.1f} ps, before {moment * 1e12:.1f} ps")
    if kind == "setup":
        share = new * float(np.interp(moment, when, difference)) / swing
    else:
        share = float(np.min(-new * difference[when <= moment])) / swing
    return share >= CAPTURE_SHARE, data - closing, share


def bisect(searches, simulate, steps=BISECTION_STEPS, label=str):
    """{key: (measured offset, bracket)} of each search, from {key: (passing, failing)} offsets in s.

    simulate takes [(key, offset)] and gives [(passed, measured offset)] in the
    same order. Both ends are simulated first and must pass and fail. Each step
    then halves every bracket, and the answer is the measured offset of the last
    passing run, the end that keeps the cell working.
    """
    keys = list(searches)
    passing = {key: searches[key][0] for key in keys}
    failing = {key: searches[key][1] for key in keys}
    measured = {}

    # Simulate both ends of every bracket
    found = simulate([(key, passing[key]) for key in keys] + [(key, failing[key]) for key in keys])
    if len(found) != 2 * len(keys):
        raise CharacteriseError(f"the simulation gave {len(found)} results for {2 * len(keys)} runs")
    for key, (passed, offset), (failed, _) in zip(keys, found[:len(keys)], found[len(keys):]):
        if not passed:
            raise CharacteriseError(f"{label(key)}: the bracket's passing end, {passing[key] * 1e12:.1f} ps, fails")
        if failed:
            raise CharacteriseError(f"{label(key)}: the bracket's failing end, {failing[key] * 1e12:.1f} ps, passes")
        measured[key] = offset

    # Halve every bracket at once
    for _ in range(steps):
        middle = {key: (passing[key] + failing[key]) / 2 for key in keys}
        found = simulate([(key, middle[key]) for key in keys])
        if len(found) != len(keys):
            raise CharacteriseError(f"the simulation gave {len(found)} results for {len(keys)} runs")
        for key, (passed, offset) in zip(keys, found):
            if passed:
                passing[key], measured[key] = middle[key], offset
            else:
                failing[key] = middle[key]
    return {key: (measured[key], abs(failing[key] - passing[key])) for key in keys}


def step_capacitance(table, column, name, settle_s=BIAS_SETTLE_S):
    """Charge over swing of a small step, less the DC current after it, in pF."""
    when = measure.column(table, "time")
    current = measure.column(table, column)
    stop = FIRST_EDGE_S + settle_s
    before = settled(when, current, FIRST_EDGE_S)
    after = settled(when, current, stop)
    tail = settled(when, current, stop - 0.5e-9)
    if abs(tail - after) > 1e-3 * max(abs(after), 1e-9):
        raise MeasureError(f"{name}: the current has not settled {settle_s * 1e9:g} ns after the step")
    charge = integral(when, current - after, FIRST_EDGE_S, stop)
    capacitance = -charge / BIAS_STEP_V
    if capacitance <= 0:
        raise MeasureError(f"{name}: the step takes {charge:.3e} C, not a positive capacitance")
    return capacitance * 1e12, before, after


# Jobs

def table_job(corner, extracted, folder, slew_index):
    """One worker's share of the buffer: the 5 loads at one slew."""
    paths = netlists(extracted)
    slew = SLEWS_NS[slew_index]
    folder = Path(folder) / f"slew_{slew_index}"
    outputs = [f"table_{index}.txt" for index in range(len(LOADS_PF))]
    run(folder, "tables", table_deck(corner, paths, slew, LOADS_PF), outputs)
    found = []
    for index in range(len(LOADS_PF)):
        table = measure.read_table(folder / f"table_{index}.txt")
        figures = edge_figures(table, corner, slew)
        if slew == CAPACITANCE_SLEW_NS and LOADS_PF[index] == CAPACITANCE_LOAD_PF:
            figures["pins"] = pin_charge(table, corner, slew)
        found.append(figures)
    return corner, "table", slew_index, found


def latch_table_job(corner, extracted, folder, slew_index, cell=LATCH):
    """One worker's share of a clocked cell: the 5 loads at one slew."""
    prefix = SEQUENTIAL[cell]["prefix"]
    paths = netlists(extracted, (cell, BIAS))
    slew = SLEWS_NS[slew_index]
    folder = Path(folder) / f"{prefix}_slew_{slew_index}"
    outputs = [f"{prefix}_{index}.txt" for index in range(len(LOADS_PF))]
    run(folder, prefix, latch_table_deck(corner, paths, slew, LOADS_PF, cell), outputs)
    found = []
    for index in range(len(LOADS_PF)):
        table = measure.read_table(folder / f"{prefix}_{index}.txt")
        figures = latch_figures(table, corner, slew, cell)
        if slew == CAPACITANCE_SLEW_NS and LOADS_PF[index] == CAPACITANCE_LOAD_PF:
            figures["pins"] = latch_pin_charge(table, corner, slew, cell)
        found.append(figures)
    return corner, f"{prefix}_table", slew_index, found


def constraint_job(corner, extracted, folder, kind, data_rising, cell=LATCH):
    """Setup or hold of one data edge over the 3 by 3 slews, in ns, rows by data slew."""
    spec = SEQUENTIAL[cell]
    paths = netlists(extracted, (cell, BIAS))
    edge = "rise" if data_rising else "fall"
    folder = Path(folder) / (f"{kind}_{edge}" if cell == LATCH else f"{spec['prefix']}_{kind}_{edge}")
    load = SETUP_LOAD_PF if kind == "setup" else HOLD_LOAD_PF

    # Bracket each point, setup passing with the data early and hold with it late
    searches = {}
    for point in itertools.product(CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS):
        earliest, latest = constraint_bracket(*point)
        searches[point] = (earliest, latest) if kind == "setup" else (latest, earliest)
    sessions = itertools.count()

    def simulate(pairs):
        # Run every search's next offset in one ngspice session
        trials = [Trial(data, clock, data_rising, load, offset) for (data, clock), offset in pairs]
        name = f"session_{next(sessions)}"
        outputs = [f"run_{index}.txt" for index in range(len(trials))]
        run(folder, name, constraint_deck(corner, paths, trials, cell), outputs)
        found = []
        for output in outputs:
            passed, offset, _ = constraint_outcome(measure.read_table(folder / output), corner, kind, data_rising, cell)
            found.append((passed, offset))
        return found

    def label(point):
        return f"{corner} {cell} {kind} of D {edge} at data slew {point[0]} ns, clock slew {point[1]} ns"

    found = bisect(searches, simulate, label=label)
    sign = -1 if kind == "setup" else 1
    values = [[sign * found[(data, clock)][0] * 1e9 for clock in CONSTRAINT_SLEWS_NS] for data in CONSTRAINT_SLEWS_NS]
    bracket = max(width for _, width in found.values())
    return corner, f"{spec['prefix']}_constraint", (kind, data_rising), {"values": values, "bracket_ps": bracket * 1e12}


def pin_job(corner, extracted, folder, cells=(BUFFER, BIAS)):
    """VBN of the buffer and of each clocked cell listed, and IREF of the bias cell."""
    paths = netlists(extracted, [cell for cell in (BUFFER, BIAS, LATCH, FLIP_FLOP) if cell in cells])
    folder = Path(folder) / "pins"
    run(folder, "vbn", vbn_deck(corner, paths), ["vbn_step.txt"])
    run(folder, "iref", iref_deck(corner, paths), ["iref_step.txt"])
    vbn, _, _ = step_capacitance(measure.read_table(folder / "vbn_step.txt"), "i(vstep)", "VBN")
    iref_table = measure.read_table(folder / "iref_step.txt")
    iref, _, _ = step_capacitance(iref_table, "i(vstep)", "IREF")
    bias_supply = -settled(measure.column(iref_table, "time"), measure.column(iref_table, "i(vbias)"), FIRST_EDGE_S)
    pins = {"VBN": vbn, "IREF": iref, "bias_supply_a": bias_supply}
    for cell in (LATCH, FLIP_FLOP):
        if cell not in cells:
            continue
        spec = SEQUENTIAL[cell]
        output = f"{spec['prefix']}_vbn_step.txt"
        run(folder, f"{spec['prefix']}_vbn", latch_vbn_deck(corner, paths, cell), [output])
        table = measure.read_table(folder / output)
        pins[spec["vbn"]], _, _ = step_capacitance(table, "i(vstep)", f"VBN of the {spec['noun']}", LATCH_BIAS_SETTLE_S)
    return corner, "pins", None, pins


def run(folder, name, deck, outputs):
    """Run one deck with the bench's runner, which refuses any ngspice error."""
    try:
        bench.run_ngspice(folder, name, deck, outputs)
    except BenchError as error:
        raise CharacteriseError(str(error)) from None


# Tables

def internal_energy(event_pj, load_pf, vdd):
    """Internal energy of one output for an input edge that switches both outputs, in pJ.

    A power tool adds half of C VDD squared for each output that toggles, as it
    does for a CMOS cell. Take that out of the supply energy above the static
    part, so that the tool's sum gives the supply energy that the run measured,
    and share the rest between the two outputs. For a current-mode cell the
    result is negative, because its outputs swing 0.4 V and the pair takes back
    from one load what the other draws.
    """
    return (event_pj - len(OUTPUTS) * load_pf * vdd ** 2 / 2) / len(OUTPUTS)


def complete(corner, tables, what):
    """The rows of a table grid by slew, all present."""
    grid = [tables[index] for index in range(len(SLEWS_NS))]
    missing = [index for index, row in enumerate(grid) if row is None]
    if missing:
        raise CharacteriseError(f"{corner}: no {what}results for the slews {missing}")
    return grid


def assemble(corner, tables, pins, latch=None, flip_flop=None):
    """Liberty data of the cells at one corner from the finished jobs, the latch's and the flip-flop's if given."""
    vdd = vdd_of(corner)
    grid = complete(corner, tables, "")

    # Delay, slew and energy tables, rows by slew and columns by load
    arcs = {}
    for output, sense in OUTPUTS.items():
        arc = {"related_pin": INPUT, "type": "combinational", "sense": sense}
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arc[key] = [[grid[row][column][(output, key)] for column in range(len(LOADS_PF))] for row in range(len(SLEWS_NS))]

        # Share each event's energy between the output that rises and the one that falls
        rise_event = "rise" if sense == "positive_unate" else "fall"
        fall_event = "fall" if sense == "positive_unate" else "rise"
        arc["rise_power"] = [[internal_energy(grid[row][column][("energy", rise_event)], LOADS_PF[column], vdd)
                              for column in range(len(LOADS_PF))] for row in range(len(SLEWS_NS))]
        arc["fall_power"] = [[internal_energy(grid[row][column][("energy", fall_event)], LOADS_PF[column], vdd)
                              for column in range(len(LOADS_PF))] for row in range(len(SLEWS_NS))]
        arcs[output] = [arc]

    # Pin capacitances and static power
    middle = grid[SLEWS_NS.index(CAPACITANCE_SLEW_NS)][LOADS_PF.index(CAPACITANCE_LOAD_PF)]
    static = middle["static_a"]
    buffer = {
        "capacitance": {INPUT: middle["pins"][INPUT], COMPLEMENT: middle["pins"][COMPLEMENT], "VBN": pins["VBN"]},
        "leakage": {"A & !A_N": static["A1"] * vdd * 1e9, "!A & A_N": static["A0"] * vdd * 1e9},
        "arcs": arcs,
    }
    buffer["cell_leakage"] = sum(buffer["leakage"].values()) / len(buffer["leakage"])
    bias = {
        "capacitance": {"IREF": pins["IREF"]},
        "leakage": {},
        "cell_leakage": bias_supply_nw(pins["bias_supply_a"], vdd),
        "arcs": {},
    }
    data = {"slews": SLEWS_NS, "loads": LOADS_PF, "cells": {BUFFER: buffer, BIAS: bias}}
    for cell, found in ((LATCH, latch), (FLIP_FLOP, flip_flop)):
        if found is not None:
            data["cells"][cell] = assemble_latch(corner, found["tables"], pins, found["constraints"], cell)
            data["constraint_slews"] = CONSTRAINT_SLEWS_NS
    return data


def assemble_latch(corner, tables, pins, constraints, cell=LATCH):
    """Liberty data of a clocked cell at one corner."""
    spec = SEQUENTIAL[cell]
    vdd = vdd_of(corner)
    grid = complete(corner, tables, f"{spec['noun']} ")
    rows, columns = range(len(SLEWS_NS)), range(len(LOADS_PF))

    # Edges of Q from D through the open latch and from the opening edge of GATE or the rise of CLK
    events = {}
    for name, pin, _, made in spec["edges"]:
        if made:
            events[(pin, "Q", made)] = name
            events[(pin, "Q_N", "fall" if made == "rise" else "rise")] = name

    arcs = {}
    for output, sense in LATCH_OUTPUTS.items():
        arcs[output] = []
        for related, kind in spec["arcs"]:
            arc = {"related_pin": related, "type": kind, "sense": sense if kind == "combinational" else "non_unate"}
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                arc[key] = [[grid[row][column][(related, output, key)] for column in columns] for row in rows]
            for key, direction in (("rise_power", "rise"), ("fall_power", "fall")):
                event = events[(related, output, direction)]
                arc[key] = [[internal_energy(grid[row][column][("energy", event)], LOADS_PF[column], vdd)
                             for column in columns] for row in rows]
            arcs[output].append(arc)

    # Setup and hold of D against the closing edge, rise_constraint for a rising D
    closing = "rising" if spec["closing_rising"] else "falling"
    found = {}
    for kind in ("setup", "hold"):
        entry = {"related_pin": spec["clock"], "type": f"{kind}_{closing}"}
        for rising, group in ((True, "rise_constraint"), (False, "fall_constraint")):
            if (kind, rising) not in constraints:
                raise CharacteriseError(f"{corner}: no {kind} of D {'rising' if rising else 'falling'} of {cell}")
            entry[group] = constraints[(kind, rising)]["values"]
        found.setdefault("D", []).append(entry)

    # Pin capacitances and static power of every state that a table run visits
    if spec["vbn"] not in pins:
        raise CharacteriseError(f"{corner}: no VBN capacitance of {cell}")
    middle = grid[SLEWS_NS.index(CAPACITANCE_SLEW_NS)][LOADS_PF.index(CAPACITANCE_LOAD_PF)]
    leakage = {when: current * vdd * 1e9 for when, current in middle["static_a"].items()}
    return {
        "capacitance": {**middle["pins"], "VBN": pins[spec["vbn"]]},
        "leakage": leakage,
        "cell_leakage": sum(leakage.values()) / len(leakage),
        "arcs": arcs,
        "constraints": found,
        "notes": constraint_notes(cell),
    }


def constraint_notes(cell=LATCH):
    """The Liberty header's account of how setup and hold of a clocked cell were taken."""
    spec = SEQUENTIAL[cell]
    sense = "rise" if spec["closing_rising"] else "fall"
    edge = f"{sense} of {spec['clock']}"
    return [
        f"Setup and hold of {cell} come from a bisection of the data edge against the {sense}",
        f"of {spec['clock']}, {BISECTION_STEPS} halvings of a bracket whose ends are simulated first, both edges",
        f"timed at VDD - 200 mV. Setup is met when Q - Q_N shows the new state with {CAPTURE_SHARE:g} of",
        f"its DC swing {CAPTURE_S * 1e12:g} ps after the {edge}, with {SETUP_LOAD_PF * 1000:g} fF on each output. Hold is",
        f"met when the old state keeps {CAPTURE_SHARE:g} of that swing until {CAPTURE_S * 1e12:g} ps after the later edge,",
        f"with {HOLD_LOAD_PF * 1000:g} fF on each output. Each table gives the bracket's end that meets it.",
    ]


def bias_supply_nw(current, vdd):
    """Static VDD power of CML_BIAS, whose VDD rail reaches no device, in nW.

    The solver leaves a residue of about 1e-20 A on that rail. A residue under
    1 pA is written as the exact zero that the netlist gives, a larger current
    is an error because no device should draw it.
    """
    if abs(current) >= 1e-12:
        raise MeasureError(f"{BIAS} draws {current:.3e} A from VDD, whose rail should reach no device")
    return 0.0


def characterise(corners, extracted, work, jobs, cells=None):
    """Run every job of the corners in a pool of one-thread ngspice workers.

    The cells are liberty.CELLS unless given. The buffer and the bias cell are
    always among them, and the jobs of the latch and of the flip-flop run only
    when they are among them.
    """
    cells = list(liberty.CELLS) if cells is None else list(cells)
    unknown = sorted(set(cells) - {BUFFER, BIAS, LATCH, FLIP_FLOP})
    if unknown or BUFFER not in cells or BIAS not in cells:
        raise CharacteriseError(f"quelm.characterise runs {BUFFER} and {BIAS}, and {LATCH} and {FLIP_FLOP} if listed, "
                                f"not {', '.join(cells)}")
    clocked = [cell for cell in (LATCH, FLIP_FLOP) if cell in cells]

    # Check every netlist before any job, so that a cell not yet extracted fails at once with its hint
    netlists(extracted, cells)
    work = Path(work)
    kinds = ["table", "pins"] + [f"{SEQUENTIAL[cell]['prefix']}_{part}" for cell in clocked for part in ("table", "constraint")]
    results = {corner: {kind: {} for kind in kinds} for corner in corners}
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # Submit the longest jobs first, the flip-flop's before the latch's
        futures = []
        for corner in corners:
            folder = work / corner
            for cell in reversed(clocked):
                for kind, rising in itertools.product(("setup", "hold"), (True, False)):
                    futures.append(pool.submit(constraint_job, corner, extracted, folder, kind, rising, cell))
                for index in range(len(SLEWS_NS)):
                    futures.append(pool.submit(latch_table_job, corner, extracted, folder, index, cell))
            for index in range(len(SLEWS_NS)):
                futures.append(pool.submit(table_job, corner, extracted, folder, index))
            futures.append(pool.submit(pin_job, corner, extracted, folder, cells))
        print(f"characterise: {len(futures)} jobs of {', '.join(cells)} on {jobs} workers", flush=True)

        # Collect in order of submission, failing on the first error
        for future in futures:
            corner, kind, key, found = future.result()
            results[corner][kind][key] = found
            owner = [cell for cell in clocked if kind.startswith(SEQUENTIAL[cell]["prefix"] + "_")]
            prefix = f"{owner[0]} " if owner else ""
            if kind.endswith("constraint"):
                what = (f"{prefix}{key[0]} of D {'rising' if key[1] else 'falling'}, "
                        f"brackets within {found['bracket_ps']:.2f} ps")
            elif kind == "pins":
                what = "pins"
            else:
                what = f"{prefix}slew {SLEWS_NS[key]} ns"
            print(f"characterise: {corner} {what} done, {time.monotonic() - started:.1f} s", flush=True)

    # Assemble each corner
    data = {}
    for corner in corners:
        found = results[corner]
        clocked_data = {}
        for cell in clocked:
            prefix = SEQUENTIAL[cell]["prefix"]
            clocked_data[cell] = {"tables": [found[f"{prefix}_table"].get(index) for index in range(len(SLEWS_NS))],
                                  "constraints": found[f"{prefix}_constraint"]}
        data[corner] = assemble(corner, [found["table"].get(index) for index in range(len(SLEWS_NS))],
                                found["pins"][None], clocked_data.get(LATCH), clocked_data.get(FLIP_FLOP))
    return data


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quelm.characterise",
                                     description="Characterise the extracted cells and write their Liberty.")
    parser.add_argument("--corners", nargs="+", default=list(liberty.CORNERS), choices=sorted(liberty.CORNERS))
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--work", default="build/characterise", help="run folders, one per corner and job")
    parser.add_argument("--lef-dir", default="build/lef", help="folder of CELL.lef")
    parser.add_argument("--out-dir", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice workers, one thread each")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        data = characterise(args.corners, args.extracted, args.work, args.jobs)
        for corner in args.corners:
            output = Path(args.out_dir) / f"{liberty.CORNERS[corner]['library']}.lib"
            command = shlex.join(["python3", "-m", "quelm.characterise", "--corners", *args.corners,
                                  "--extracted", args.extracted, "--lef-dir", args.lef_dir, "--out-dir", args.out_dir])
            liberty.write_liberty(corner, output, args.lef_dir, "cells", command, data[corner])
            (Path(args.work) / f"{corner}.json").write_text(json.dumps(data[corner], indent=1, default=str) + "\n")
            print(f"characterise: wrote {output}", flush=True)
    except (CharacteriseError, MeasureError, LibertyError) as error:
        print(f"characterise: ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
