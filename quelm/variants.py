"""Study variants of CML_DLAT"""

import argparse
import copy
import json
import re
import sys
from pathlib import Path

from quelm import bench, characterise, lef, measure
from quelm import layout as cell_layout
from quelm.bench import BenchError
from quelm.design_points import ROOT, DesignPointError, load, sizes
from quelm.layout import LayoutError
from quelm.measure import MeasureError

# Study grid, the architecture's Upset study section
GRID_TAIL_UA = (30, 50, 70, 100, 200, 300, 500)
GRID_SWING_MV = (300, 400, 500)

# Variants that make variants builds, the grid's corners
VARIANTS = [(30, 300), (500, 500), (30, 500), (500, 300)]

# Cell and its hand-written schematic template
CELL = "CML_DLAT"
TEMPLATE = ROOT / "cells" / CELL / f"{CELL}.cdl.in"
BUILD = ROOT / "build" / "variants"

# Headroom at ss by the knee definition, the specification's least
HEADROOM_CORNER = "ss"
LEAST_HEADROOM_MV = 50.0
# Gate swept shut and D then turned over in small steps, so that each DC point
# starts from the last and the latch keeps its value instead of settling on
# its balance point. Rows 0, 20 and 40 are open, shut and shut with D turned.
SWEEP_POINTS = 41
PHASE_ROWS = [0, 20, 40]

KNEE_STOP_V = 0.8
KNEE_STEP_V = 0.002

# Extracted bias cell that feeds the variant's VBN
BIAS_NETLIST = ROOT / "build" / "extracted" / "CML_BIAS.spice"


class VariantError(Exception):
    """A design point that cannot become a study variant"""


def name(tail_ua, swing_mv):
    return f"{CELL}_I{tail_ua:03d}_V{swing_mv:03d}"


def parse_name(text):
    """(tail_ua, swing_mv) of a variant name"""
    found = re.fullmatch(rf"{CELL}_I(\d{{3}})_V(\d{{3}})", text)
    if not found:
        raise VariantError(f"{text} is no variant name, expected {CELL}_I<tail uA>_V<swing mV> with three digits each")
    return int(found[1]), int(found[2])


def point_sizes(tail_ua, swing_mv, table=None):
    """Device sizes of CML_DLAT at one point of the study grid"""
    label = f"tail {tail_ua} uA, swing {swing_mv} mV"
    if tail_ua not in GRID_TAIL_UA or swing_mv not in GRID_SWING_MV:
        raise VariantError(f"{label} is outside the study grid (tail {GRID_TAIL_UA} uA, swing {GRID_SWING_MV} mV)")

    # Put the point into a copy of the table
    table = copy.deepcopy(load() if table is None else table)
    table["cells"][CELL]["tail_ua"] = tail_ua
    table["cells"][CELL]["swing_mv"] = swing_mv
    try:
        size = sizes(CELL, table)
    except DesignPointError as error:
        raise VariantError(f"{label}: {error}") from None
    size["name"] = name(tail_ua, swing_mv)
    return size


# Schematic

def nanometres(um):
    return f"{round(um * 1000):d}"


def fill(size, template=TEMPLATE):
    """The variant's CDL from the hand-written template and its sizes"""
    load_ohm = size["load"]["r_ohm"]
    values = {
        "name": size.get("name", CELL),
        "tail_ua": f"{size['tail_ua']:g}", "swing_mv": f"{size['swing_mv']:g}", "load_ff": f"{size['load_ff']:g}",
        "load_kohm": f"{load_ohm / 1000:.2f}",
        "load_legs": {1: "two legs", 3: "four legs"}.get(size["load"]["b"], f"{size['load']['b'] + 1} legs"),
        "load_w": f"{size['load']['w']:g}", "load_l": f"{size['load']['l']:g}", "load_b": f"{size['load']['b']}",
    }
    for device in ("tail", "clock", "track", "hold"):
        values[f"{device}_w"] = f"{size[device]['w']:g}"
        values[f"{device}_l"] = nanometres(size[device]["l"])
        values[f"{device}_ng"] = f"{size[device]['ng']}"
    try:
        return bench.fill(Path(template).read_text(encoding="utf-8"), values)
    except OSError as error:
        raise VariantError(f"cannot read the template {template} ({error})") from None
    except BenchError as error:
        raise VariantError(f"the template {template} does not take the sizes, {error}") from None


def simulation_netlist(cdl_text):
    """The CDL as ngspice reads it, each MOS a call of the kit's subcircuit"""
    lines = []
    for line in cdl_text.splitlines():
        words = line.split()
        if words and words[0][0] in "Mm":
            words = ["X" + words[0]] + [word for word in words[1:] if word != "m=1"]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


# Headroom

def headroom_deck(corner, variant, size, netlist, bias_netlist):
    """DC states of the variant over its tail device's knee sweep"""
    tail = size["tail"]
    swing = size["swing_mv"] / 1000
    iref = load()["library"]["iref_ua"]
    return "\n".join([
        f"* {variant} headroom at {corner}",
        characterise.header(corner),
        f'.include "{bias_netlist}"',
        f'.include "{netlist}"',
        "vdd vdd 0 {vdd}",
        f"iref vdd iref {iref:g}u",
        "xbias iref vbn vdd 0 CML_BIAS",
        "* state 0 stores D low, 1 D high. Phase 0 holds GATE open, phase 1 shut,",
        "* and phase 2 shut with D turned over against the stored bit.",
        "vstate state 0 0",
        "vphase phase 0 0",
        "bshut shut 0 v = min(max(v(phase), 0), 1)",
        "bturn turn 0 v = min(max(v(phase) - 1, 0), 1)",
        "bbit bit 0 v = v(state) + (1 - 2 * v(state)) * v(turn)",
        f"bd d 0 v = {{vdd}} - {swing:g} * (1 - v(bit))",
        f"bdn d_n 0 v = {{vdd}} - {swing:g} * v(bit)",
        f"bg g 0 v = {{vdd}} - {swing:g} * v(shut)",
        f"bgn g_n 0 v = {{vdd}} - {swing:g} * (1 - v(shut))",
        f"xdut d d_n g g_n q q_n vbn vdd 0 {variant}",
        "eknee knee_g 0 vbn 0 1",
        "vknee knee_d 0 0.5",
        f"xknee knee_d knee_g 0 0 sg13_lv_nmos w={tail['w']:g}u l={tail['l']:g}u ng={tail['ng']}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        "* Shut the gate from the open state, so that the latch holds what it took,",
        "* then turn D over while it holds",
        "alter vstate dc = 0",
        "dc vphase 0 2 0.05",
        "wrdata low.txt v(q) v(q_n) v(xdut.tail)",
        "alter vstate dc = 1",
        "dc vphase 0 2 0.05",
        "wrdata high.txt v(q) v(q_n) v(xdut.tail)",
        f"dc vknee 0 {KNEE_STOP_V:g} {KNEE_STEP_V:g}",
        "wrdata knee.txt v(knee_d) i(vknee)",
        ".endc",
        ".end",
        "",
    ])


def headroom(variant, size, folder, corner=HEADROOM_CORNER, bias_netlist=BIAS_NETLIST):
    """Lowest tail drain over the DC states less the tail device's knee, in mV"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(bias_netlist).is_file():
        raise VariantError(f"{bias_netlist} is missing, run make extract")
    netlist = folder / f"{variant}.spice"
    netlist.write_text(simulation_netlist(fill(size)), encoding="utf-8")
    try:
        deck = headroom_deck(corner, variant, size, netlist.resolve(), Path(bias_netlist).resolve())
        bench.run_ngspice(folder, "headroom", deck, ["low.txt", "high.txt", "knee.txt"])

        # Read each stored value open, shut and shut with D turned over, as
        # the sweep ran. The turned state must keep the stored bit's sign.
        drains = []
        for table_name, stored in (("low.txt", -1), ("high.txt", 1)):
            table = measure.read_table(folder / table_name)
            differential = measure.column(table, "v(q)") - measure.column(table, "v(q_n)")
            if differential.size != SWEEP_POINTS:
                raise VariantError(f"{variant}: {table_name} holds {differential.size} rows, not the sweep's {SWEEP_POINTS}")
            differential = differential[PHASE_ROWS]
            if min(differential[:2] * stored) < size["swing_mv"] / 2000 or differential[2] * stored <= 0:
                raise VariantError(f"{variant} does not take and hold D in {table_name}: Q - Q_N is "
                                   f"{', '.join(f'{value:+.3f}' for value in differential)} V, open, shut, then "
                                   "shut with D turned over")
            drains += measure.column(table, "v(xdut.tail)")[PHASE_ROWS].tolist()
        knee = measure.read_table(folder / "knee.txt")
        knee_v = measure.knee(measure.column(knee, "v(knee_d)"), -measure.column(knee, "i(vknee)"))
    except (BenchError, MeasureError, characterise.CharacteriseError) as error:
        raise VariantError(f"{variant}: the headroom run at {corner} failed, {error}") from None
    return (min(drains) - knee_v) * 1000, min(drains) * 1000, knee_v * 1000


# Build

def build(tail_ua, swing_mv, out=BUILD):
    """Check one variant and write its CDL, sizes and GDS into its own folder"""
    size = point_sizes(tail_ua, swing_mv)
    variant = size["name"]
    folder = Path(out) / variant
    folder.mkdir(parents=True, exist_ok=True)
    print(f"variants: {variant}: tail {tail_ua} uA, swing {swing_mv} mV", flush=True)

    # Refuse a point without headroom at ss
    margin, drain, knee = headroom(variant, size, folder / "headroom")
    print(f"variants: {variant}: headroom {margin:.1f} mV at {HEADROOM_CORNER} (tail drain {drain:.1f} mV, knee {knee:.1f} mV)",
          flush=True)
    if margin < LEAST_HEADROOM_MV:
        raise VariantError(f"{variant} (tail {tail_ua} uA, swing {swing_mv} mV) leaves {margin:.1f} mV of headroom at "
                           f"{HEADROOM_CORNER}, under the {LEAST_HEADROOM_MV:g} mV that the specification asks")

    # Write the schematic and draw the layout
    (folder / f"{variant}.cdl").write_text(fill(size), encoding="utf-8")
    (folder / f"{variant}.json").write_text(json.dumps(size, indent=2) + "\n", encoding="utf-8")
    try:
        cell_layout.build(CELL, folder, size, folder / f"{variant}.gds")
        lef.write_lef(folder / f"{variant}.gds", folder / f"{variant}.cdl", folder / f"{variant}.lef")
    except (LayoutError, lef.LefError) as error:
        raise VariantError(str(error)) from None
    print(f"variants: {variant}: wrote {folder}", flush=True)
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quelm.variants", description="Build the study variants of CML_DLAT")
    parser.add_argument("names", nargs="*", help="variant names, default the grid's four corners")
    parser.add_argument("--out", default=str(BUILD), help="folder of the variants")
    args = parser.parse_args(argv)
    try:
        points = [parse_name(text) for text in args.names] or VARIANTS
        for tail_ua, swing_mv in points:
            build(tail_ua, swing_mv, Path(args.out))
    except VariantError as error:
        print(f"variants: ERROR: {error}", file=sys.stderr)
        return 1
    print(f"variants: {len(points)} built in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
