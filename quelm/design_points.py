# Quelm design-point table

import argparse
import json
import math
import sys
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["CML_BUF_X1", "CML_BIAS", "CML_DLAT", "CML_DFF", "CML_BUF_X4",
         "CML_AND2", "CML_MUX2", "CML_XOR2", "CML_TAPRING"]

# Pairs above the tail
STACK = {"CML_BUF_X1": 1, "CML_BUF_X4": 1, "CML_AND2": 2, "CML_MUX2": 2,
         "CML_XOR2": 2, "CML_DLAT": 2, "CML_DFF": 2}

# Latch pairs of CML_DLAT and each stage of CML_DFF, um at 100 uA. A
# flip-flop's slave holds against a master that has turned for a whole low
# clock phase, and one CML_BUF_X1 drives its two clock pairs. A schematic scan
# at ss and 1 GHz kept 89% of the swing at the sample with a 3 um hold pair on
# a 4 um clock pair, where CML_DLAT's sizing kept 25%.
LATCHES = ("CML_DLAT", "CML_DFF")
LATCH_WIDTHS = {
    "CML_DLAT": {"track": 3.0, "hold": 2.5, "clock": 8.0},
    "CML_DFF": {"track": 3.0, "hold": 3.0, "clock": 4.0},
}

# Fingers of each latch device. The hold devices take four, which halves
# their fingers' length and the core's width for the same drain area, unless
# that leaves fingers under HOLD_FINGER_MIN_UM, which the kit's PCell draws at
# a wider pitch.
LATCH_FINGERS = {"track": 2, "hold": 4, "clock": 2}
HOLD_FINGER_MIN_UM = 0.5

# Widen the clock pair for a swing above 400 mV, which lowers the track and
# hold pairs' sources and leaves the tail less headroom, um per mV at 100 uA
CLOCK_WIDTH_PER_SWING = 0.04

# Widen the hold pair for a swing under 400 mV, as a share per mV. At 300 mV
# the hold pair of the released sizing lets the stored bit turn over once D
# turns against it at ss, and the study variants' headroom run needed 1.6 to
# 1.8 times its width over the grid's currents.
HOLD_WIDTH_PER_SWING = 0.008

# Working rule at ss, the architecture, section Levels and headroom. The knee
# is the 12 um tail's at ss.
SLOW_VDD_V = 1.08
TAIL_KNEE_V = 0.22
LEAST_HEADROOM_V = 0.05
PAIR_VDS_V = 0.10

# Kit values, sg13g2_tech.json of the kit's pycells
RPPD_SHEET_OHMS = 260.0
RPPD_HEAD_OHM_UM = 35.0
RPPD_MIN_L_UM = 0.5

# Loads of the logic cells fold with both heads at the bottom, in legs short
# enough for the upper band. A load too short to fold so at its width is
# narrowed in steps towards the kit's least width.
LOAD_FOLDS = tuple(range(3, 200, 2))
LOAD_LEG_MAX_UM = 1.6
LOAD_HEIGHT_MAX_UM = 2.1
LOAD_NARROWING = 0.9

# A latch needs a taller lower band for its lines, so its loads fold shorter.
# Its loads are bounded by the PCell's drawn height (rppd_height), which leaves
# them under the top edge above the latch core's ring at every grid point.
LATCH_LOAD_LEG_MAX_UM = LOAD_LEG_MAX_UM
LATCH_LOAD_HEIGHT_MAX_UM = 2.03
NMOS_MIN_W_UM = 0.15
NMOS_MIN_L_UM = 0.13

# Tail family, the CML_BIAS diode and every tail at 100 uA, in fingers short
# enough for the lower band under a buffer's loads (5 fingers of 2.4 um)
TAIL_W_UM = 12.0
TAIL_L_UM = 0.26
TAIL_FINGER_MAX_UM = 2.4

LIBRARY_KEYS = ["vdd_v", "iref_ua", "mirror_tt"]
LOGIC_KEYS = ["tail_ua", "swing_mv", "load_ff"]
BIAS_KEYS = ["iref_ua", "vbn_cells", "filter_kohm", "cap_w_um", "cap_l_um"]


class DesignPointError(Exception):
    pass


# Duplicate keys

class _Loader(yaml.SafeLoader):
    pass


def _unique_mapping(loader, node, deep=False):
    # Refuse a key given twice, because PyYAML would keep the last one silently
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if not isinstance(key, str):
            continue
        if key in seen:
            raise DesignPointError(
                f"{key}: given twice, again at line {key_node.start_mark.line + 1}")
        seen.add(key)
    return loader.construct_mapping(node, deep)


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _unique_mapping)


# Value checks

def _number(name, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignPointError(f"{name}: {key} = {value!r} is not a number")
    if value <= 0:
        raise DesignPointError(f"{name}: {key} = {value} is not positive")
    return value


def _within(name, key, value, low, high, unit):
    if not low < value <= high:
        raise DesignPointError(f"{name}: {key} = {value} is outside ({low:g}, {high:g}]{unit}")


def _keys(name, entry, required, optional=()):
    if not isinstance(entry, dict):
        raise DesignPointError(f"{name}: expected a mapping of keys, got {entry!r}")
    for key, value in entry.items():
        if key not in required and key not in optional:
            raise DesignPointError(f"{name}: unknown key {key} = {value!r}")
    for key in required:
        if key not in entry:
            raise DesignPointError(f"{name}: {key} is missing")


def _check_library(library):
    _keys("library", library, LIBRARY_KEYS)
    for key in LIBRARY_KEYS:
        _number("library", key, library[key])

    # Fix VDD, the corners belong to the specification
    if library["vdd_v"] != 1.2:
        raise DesignPointError(
            f"library: vdd_v = {library['vdd_v']} is not 1.2, the corners are fixed by the specification")
    _within("library", "mirror_tt", library["mirror_tt"], 0.5, 1.2, "")


def _check_logic(name, entry):
    _keys(name, entry, LOGIC_KEYS, ["mirror_tt"])
    for key in entry:
        _number(name, key, entry[key])
    _within(name, "tail_ua", entry["tail_ua"], 0, 1000, " uA")
    _within(name, "load_ff", entry["load_ff"], 0, 500, " fF")
    if "mirror_tt" in entry:
        _within(name, "mirror_tt", entry["mirror_tt"], 0.5, 1.2, "")

    # Check the on-side low level against the stack at the slow corner
    swing = entry["swing_mv"]
    if swing < 100:
        raise DesignPointError(f"{name}: swing_mv = {swing} is below 100 mV")
    leaves_mv = round(SLOW_VDD_V * 1000 - swing, 6)
    need_mv = round((TAIL_KNEE_V + LEAST_HEADROOM_V + PAIR_VDS_V * STACK[name]) * 1000, 6)
    if leaves_mv < need_mv:
        pairs = "pair" if STACK[name] == 1 else "pairs"
        raise DesignPointError(
            f"{name}: swing_mv = {swing} leaves {leaves_mv / 1000:g} V at {SLOW_VDD_V:g} V "
            f"for the {pairs} and the tail, which need {need_mv / 1000:g} V")


def _check_bias(entry, library):
    name = "CML_BIAS"
    _keys(name, entry, BIAS_KEYS)
    for key in BIAS_KEYS:
        _number(name, key, entry[key])
    if not isinstance(entry["vbn_cells"], int):
        raise DesignPointError(f"{name}: vbn_cells = {entry['vbn_cells']} is not a whole number")

    # Refuse a second IREF, because the tail widths are drawn for the library's one
    if entry["iref_ua"] != library["iref_ua"]:
        raise DesignPointError(
            f"{name}: iref_ua = {entry['iref_ua']} differs from the library's iref_ua = {library['iref_ua']}")


# Table

def load(path=None):
    """Read and check the design-point table, return it as a dict."""
    path = Path(path) if path is not None else ROOT / "cells" / "design_points.yaml"

    # Read and parse
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DesignPointError(f"{path}: cannot read the table ({error})") from None
    try:
        table = yaml.load(text, Loader=_Loader)
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        problem = getattr(error, "problem", None) or type(error).__name__
        raise DesignPointError(f"{path}: YAML does not parse{where} ({problem})") from None
    if not isinstance(table, dict):
        raise DesignPointError(f"{path}: the table is not a mapping")

    # Check the sections
    for section in table:
        if section not in ("library", "cells"):
            raise DesignPointError(f"{path}: unknown section {section}")
    for section in ("library", "cells"):
        if section not in table:
            raise DesignPointError(f"{path}: the {section} section is missing")
    _check_library(table["library"])
    cells = table["cells"]
    if not isinstance(cells, dict):
        raise DesignPointError(f"{path}: the cells section is not a mapping")

    # Check every cell
    for name in cells:
        if name not in CELLS:
            raise DesignPointError(f"{name}: unknown cell")
    for name in CELLS:
        if name not in cells:
            raise DesignPointError(f"{name}: missing from the cells section")
    for name in CELLS:
        if name == "CML_BIAS":
            _check_bias(cells[name], table["library"])
        elif name == "CML_TAPRING":
            _keys(name, cells[name], [])
        else:
            _check_logic(name, cells[name])
    return table


# Resistor

def rppd_ohms(w_um, l_um, b, rsh=RPPD_SHEET_OHMS):
    """Value of an rppd as the kit's model subcircuit computes it, in ohm."""
    weff = w_um + 0.006
    leff = (b + 1) * l_um + (2 / 1.85 * weff + 0.18) * b
    return rsh * leff / weff + 2 * RPPD_HEAD_OHM_UM / w_um


def rppd_length(r_ohm, w_um, b, rsh=RPPD_SHEET_OHMS):
    """Body length in um of an rppd of r_ohm, on the 0.005 um grid."""
    weff = w_um + 0.006
    leff = (r_ohm - 2 * RPPD_HEAD_OHM_UM / w_um) * weff / rsh
    length = (leff - (2 / 1.85 * weff + 0.18) * b) / (b + 1)
    length = round(round(length / 0.005) * 0.005, 3)
    if length < RPPD_MIN_L_UM:
        least = rppd_ohms(w_um, RPPD_MIN_L_UM, b, rsh)
        raise DesignPointError(
            f"an rppd of {r_ohm:.1f} ohm, below the {least:.1f} ohm that w = {w_um} um and b = {b} "
            f"give at the kit's least length of {RPPD_MIN_L_UM} um")
    return length


def rppd_height(w_um, l_um, b):
    """Height in um of an rppd PCell's SalBlock above its origin, legs upright.

    Fitted to the kit's PCell for w of 0.5 to 1.2 um and 1 to 29 bends, where
    it lies within 0.01 um above the drawn height. Each bend adds a share of
    w + 0.19 um that grows towards one with the bend count.
    """
    return l_um + w_um + 0.2 + (b - 1) / (b + 1) * (w_um + 0.19) + 0.01


def _load(name, what, r_ohm, width, leg_max=LOAD_LEG_MAX_UM, height_max=LOAD_HEIGHT_MAX_UM, shortest=False):
    # Take the fewest legs that keep each leg within the upper band, or for a
    # latch the most legs that the kit's least length allows
    width = max(0.5, round(width, 2))
    while True:
        for bends in ((1,) + LOAD_FOLDS)[::-1] if shortest else (1,) + LOAD_FOLDS:
            try:
                length = rppd_length(r_ohm, width, bends)
            except DesignPointError:
                if shortest:
                    continue
                break
            height = rppd_height(width, length, bends) if shortest else length + width
            if length <= leg_max and height <= height_max:
                return {"w": width, "l": length, "b": bends, "r_ohm": round(rppd_ohms(width, length, bends), 1)}

        # Narrow the load, whose bends then take less of its length
        if width <= 0.5:
            raise DesignPointError(f"{name}: {what} asks for an rppd of {r_ohm:.1f} ohm that no fold of legs from "
                                   f"{RPPD_MIN_L_UM} to {leg_max} um draws at w = 0.5 um")
        width = max(0.5, round(width * LOAD_NARROWING, 2))


# Sizes

def _mos(name, device, width, length, finger):
    # Split into fingers of at most finger um, each on the kit's 5 nm grid
    fingers = max(1, math.ceil(round(width / finger, 6)))
    width = round(round(width / fingers / 0.005) * 0.005 * fingers, 3)

    # Check the kit's least sizes
    if width / fingers < NMOS_MIN_W_UM or length < NMOS_MIN_L_UM:
        raise DesignPointError(
            f"{name}: {device} w = {width} um, l = {length} um in {fingers} fingers is below the kit's "
            f"least nmos of w = {NMOS_MIN_W_UM} um per finger and l = {NMOS_MIN_L_UM} um")
    return {"w": width, "l": length, "ng": fingers}


def _rppd(name, what, r_ohm, width=0.5, folds=(4, 2, 0)):
    # Widen with the current, and fold as far as the length allows
    width = max(0.5, round(width, 2))
    for bends in folds:
        try:
            length = rppd_length(r_ohm, width, bends)
            break
        except DesignPointError as error:
            if bends == folds[-1]:
                raise DesignPointError(f"{name}: {what} asks for {error}") from None
    return {"w": width, "l": length, "b": bends, "r_ohm": round(rppd_ohms(width, length, bends), 1)}


def sizes(cell, table=None):
    """Device sizes in um of one cell at its design point."""
    if table is None:
        table = load()
    if cell not in CELLS:
        raise DesignPointError(f"{cell}: unknown cell")
    library = table["library"]
    entry = table["cells"][cell]

    # Tap ring
    if cell == "CML_TAPRING":
        return {"cell": cell}

    # Bias
    if cell == "CML_BIAS":
        iref = entry["iref_ua"]
        filter_ohm = entry["filter_kohm"] * 1000
        return {
            "cell": cell,
            "diode": _mos(cell, "diode", TAIL_W_UM * iref / 100, TAIL_L_UM, TAIL_FINGER_MAX_UM),
            "filter": _rppd(cell, f"filter_kohm = {entry['filter_kohm']}", filter_ohm),
            "cap": _mos(cell, "cap", entry["cap_w_um"], entry["cap_l_um"], 2.0),
            "iref_ua": iref,
            "vbn_cells": entry["vbn_cells"],
        }

    # Logic cell, R set from the tail current the mirror gives at tt
    tail = entry["tail_ua"]
    swing = entry["swing_mv"]
    mirror = entry.get("mirror_tt", library["mirror_tt"])
    load_ohm = swing / (tail * mirror) * 1000
    size = {
        "cell": cell,
        "tail": _mos(cell, "tail", TAIL_W_UM * tail / 100, TAIL_L_UM, TAIL_FINGER_MAX_UM),
        "pair": _mos(cell, "pair", 3.0 * tail / 100, 0.13, 1.5),
        # Fold loads with an odd bend count, which puts both heads at the
        # bottom next to the pairs and their pins
        "load": _load(cell, f"swing_mv = {swing} at tail_ua = {tail}", load_ohm, 0.5 * tail / 100,
                      *((LATCH_LOAD_LEG_MAX_UM, LATCH_LOAD_HEIGHT_MAX_UM, True) if cell in LATCHES else ())),
        "tail_ua": tail,
        "swing_mv": swing,
        "load_ff": entry["load_ff"],
        "stack": STACK[cell],
    }

    # Latch pairs, widths per 100 uA of tail current, each device in a fixed
    # finger count whose fingers grow with the current
    if cell in LATCHES:
        for device, width in LATCH_WIDTHS[cell].items():
            if device == "clock":
                width += CLOCK_WIDTH_PER_SWING * max(0, swing - 400)
            if device == "hold":
                width *= 1 + HOLD_WIDTH_PER_SWING * max(0, 400 - swing)
            width = width * tail / 100
            fingers = LATCH_FINGERS[device]
            if device == "hold" and width / fingers < HOLD_FINGER_MIN_UM:
                fingers = 2
            size[device] = _mos(cell, device, width, 0.13, width / fingers)
    return size


# Command line

def _summary(size):
    parts = [size["cell"]]
    for device, value in size.items():
        if isinstance(value, dict) and "ng" in value:
            parts.append(f"{device} w {value['w']:g} l {value['l']:g} ng {value['ng']}")
        elif isinstance(value, dict):
            parts.append(f"{device} w {value['w']:g} l {value['l']:g} b {value['b']} ({value['r_ohm']:.1f} ohm)")
    if len(parts) == 1:
        parts.append("no devices")
    return "  ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quelm.design_points")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="check the table and print the sizes of every cell")
    check.add_argument("path", nargs="?", help="table, default cells/design_points.yaml")
    one = commands.add_parser("sizes", help="write the sizes of one cell as JSON")
    one.add_argument("cell")
    one.add_argument("--out", help="output file, default standard output")
    args = parser.parse_args(argv)

    try:
        # Check the whole table
        if args.command == "check":
            table = load(args.path)
            for cell in CELLS:
                print(_summary(sizes(cell, table)), flush=True)
            print(f"design points: {len(CELLS)} cells ok")
            return 0

        # Write one cell's sizes
        text = json.dumps(sizes(args.cell), indent=2) + "\n"
        if args.out:
            Path(args.out).write_text(text, encoding="utf-8")
        else:
            sys.stdout.write(text)
        return 0
    except DesignPointError as error:
        print(f"design points: ERROR: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
