# Quelm characteriser

import argparse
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

# Input drive, a straight ramp between the configured levels
INPUT_SWING_V = 0.4
SLEW_SHARE = 0.6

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


def netlists(extracted):
    """The extracted netlists of the buffer and the bias cell, ports checked."""
    paths = {}
    for cell in (BUFFER, BIAS):
        path = (Path(extracted) / f"{cell}.spice").resolve()
        if not path.is_file():
            raise CharacteriseError(f"no extracted netlist {path}; run signoff extract signoff/quelm.toml {cell}")
        try:
            bench.check_ports(path, [cell])
        except BenchError as error:
            raise CharacteriseError(str(error)) from None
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


def window(slew_ns):
    """Ramp length, rising edge, falling edge and end of one edge run, in s."""
    length = slew_ns * 1e-9 / SLEW_SHARE
    rise = FIRST_EDGE_S
    fall = rise + length + SETTLE_S
    return length, rise, fall, fall + length + SETTLE_S


def control(runs):
    lines = [f".option {SPICE_OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    return lines + runs + [".endc", ".end", ""]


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
    runs = []
    for index, load in enumerate(loads_pf):
        runs += [
            f"alter cx = {load}p",
            f"alter cxn = {load}p",
            f"tran {STEP_S:.3e} {stop:.6e} 0 {STEP_S:.3e}",
            f"wrdata table_{index}.txt v(a) v(a_n) v(x) v(x_n) i(vdd) i(va) i(van)",
            "destroy all",
        ]
    return "\n".join(lines + control(runs))


def vbn_deck(corner, paths):
    """The buffer's VBN pin held at the fixture's level, then stepped up."""
    vdd = vdd_of(corner)
    lines = opening(f"{BUFFER} VBN capacitance at {corner}", corner, paths)
    lines += [
        # Copy the fixture's VBN and add the step on the way to the pin
        "evbn vbn_copy 0 vbn 0 1",
        f"vstep vbn_pin vbn_copy pwl(0 0 {FIRST_EDGE_S:.6e} 0 {FIRST_EDGE_S + BIAS_RAMP_S:.6e} {BIAS_STEP_V})",
        f"va a 0 {vdd}",
        f"van a_n 0 {vdd - INPUT_SWING_V}",
        f"xdut a a_n x x_n vbn_pin vdd vss {BUFFER}",
        f"cx x 0 {CAPACITANCE_LOAD_PF}p",
        f"cxn x_n 0 {CAPACITANCE_LOAD_PF}p",
    ]
    stop = FIRST_EDGE_S + BIAS_SETTLE_S
    runs = [f"tran {STEP_S:.3e} {stop:.6e} 0 {STEP_S:.3e}", "wrdata vbn_step.txt i(vstep)"]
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


def edge_figures(table, corner, slew_ns):
    """Delays, slews and supply energies of both edges of one run."""
    vdd = vdd_of(corner)
    delay_level = vdd - float(liberty.DELAY_BELOW_VDD)
    slew_low = vdd - float(liberty.SLEW_LOW_BELOW_VDD)
    slew_high = vdd - float(liberty.SLEW_HIGH_BELOW_VDD)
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
            value = signals[output]
            crossed = first_crossing(when, value, delay_level, start, output_rising)
            low = first_crossing(when, value, slew_low, start, output_rising)
            high = first_crossing(when, value, slew_high, start, output_rising)
            transition = high - low if output_rising else low - high
            if crossed >= end or max(low, high) >= end:
                raise MeasureError(f"{output} does not finish its edge before the next input edge")
            direction = "rise" if output_rising else "fall"
            figures[(output, f"cell_{direction}")] = (crossed - moment) * 1e9
            figures[(output, f"{direction}_transition")] = transition * 1e9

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


def step_capacitance(table, column, name):
    """Charge over swing of a small step, less the DC current after it, in pF."""
    when = measure.column(table, "time")
    current = measure.column(table, column)
    stop = FIRST_EDGE_S + BIAS_SETTLE_S
    before = settled(when, current, FIRST_EDGE_S)
    after = settled(when, current, stop)
    tail = settled(when, current, stop - 0.5e-9)
    if abs(tail - after) > 1e-3 * max(abs(after), 1e-9):
        raise MeasureError(f"{name}: the current has not settled {BIAS_SETTLE_S * 1e9:g} ns after the step")
    charge = integral(when, current - after, FIRST_EDGE_S, stop)
    capacitance = -charge / BIAS_STEP_V
    if capacitance <= 0:
        raise MeasureError(f"{name}: the step takes {charge:.3e} C, not a positive capacitance")
    return capacitance * 1e12, before, after


# Jobs

def table_job(corner, extracted, folder, slew_index):
    """One worker's share: the 5 loads at one slew."""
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
    return corner, slew_index, found


def pin_job(corner, extracted, folder):
    """VBN of the buffer and IREF of the bias cell."""
    paths = netlists(extracted)
    folder = Path(folder) / "pins"
    run(folder, "vbn", vbn_deck(corner, paths), ["vbn_step.txt"])
    run(folder, "iref", iref_deck(corner, paths), ["iref_step.txt"])
    vbn, _, _ = step_capacitance(measure.read_table(folder / "vbn_step.txt"), "i(vstep)", "VBN")
    iref_table = measure.read_table(folder / "iref_step.txt")
    iref, _, _ = step_capacitance(iref_table, "i(vstep)", "IREF")
    bias_supply = -settled(measure.column(iref_table, "time"), measure.column(iref_table, "i(vbias)"), FIRST_EDGE_S)
    return corner, {"VBN": vbn, "IREF": iref, "bias_supply_a": bias_supply}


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


def assemble(corner, tables, pins):
    """Liberty data of both cells at one corner from the finished jobs."""
    vdd = vdd_of(corner)
    grid = [tables[index] for index in range(len(SLEWS_NS))]
    missing = [index for index, row in enumerate(grid) if row is None]
    if missing:
        raise CharacteriseError(f"{corner}: no results for the slews {missing}")

    # Delay, slew and energy tables, rows by slew and columns by load
    arcs = {}
    for output, sense in OUTPUTS.items():
        arc = {"related_pin": INPUT, "sense": sense}
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            arc[key] = [[grid[row][column][(output, key)] for column in range(len(LOADS_PF))] for row in range(len(SLEWS_NS))]

        # Share each event's energy between the output that rises and the one that falls
        rise_event = "rise" if sense == "positive_unate" else "fall"
        fall_event = "fall" if sense == "positive_unate" else "rise"
        arc["rise_power"] = [[internal_energy(grid[row][column][("energy", rise_event)], LOADS_PF[column], vdd)
                              for column in range(len(LOADS_PF))] for row in range(len(SLEWS_NS))]
        arc["fall_power"] = [[internal_energy(grid[row][column][("energy", fall_event)], LOADS_PF[column], vdd)
                              for column in range(len(LOADS_PF))] for row in range(len(SLEWS_NS))]
        arcs[output] = arc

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
    return {"slews": SLEWS_NS, "loads": LOADS_PF, "cells": {BUFFER: buffer, BIAS: bias}}


def bias_supply_nw(current, vdd):
    """Static VDD power of CML_BIAS, whose VDD rail reaches no device, in nW.

    The solver leaves a residue of about 1e-20 A on that rail. A residue under
    1 pA is written as the exact zero that the netlist gives, a larger current
    is an error because no device should draw it.
    """
    if abs(current) >= 1e-12:
        raise MeasureError(f"{BIAS} draws {current:.3e} A from VDD, whose rail should reach no device")
    return 0.0


def characterise(corners, extracted, work, jobs):
    """Run every job of the corners in a pool of one-thread ngspice workers."""
    work = Path(work)
    results = {corner: {"tables": {}, "pins": None} for corner in corners}
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = []
        for corner in corners:
            folder = work / corner
            futures.append(pool.submit(pin_job, corner, extracted, folder))
            for index in range(len(SLEWS_NS)):
                futures.append(pool.submit(table_job, corner, extracted, folder, index))
        print(f"characterise: {len(futures)} jobs on {jobs} workers", flush=True)

        # Collect in order of submission, failing on the first error
        for future in futures:
            result = future.result()
            if len(result) == 3:
                corner, index, found = result
                results[corner]["tables"][index] = found
                print(f"characterise: {corner} slew {SLEWS_NS[index]} ns done, "
                      f"{time.monotonic() - started:.1f} s", flush=True)
            else:
                corner, pins = result
                results[corner]["pins"] = pins
                print(f"characterise: {corner} pins done, {time.monotonic() - started:.1f} s", flush=True)
    return {corner: assemble(corner, [results[corner]["tables"].get(index) for index in range(len(SLEWS_NS))],
                             results[corner]["pins"])
            for corner in corners}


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
