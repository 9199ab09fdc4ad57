# Cell datasheets

import argparse
import csv
import math
import re
import shlex
import sys
import textwrap
import tomllib
from pathlib import Path

from quelm import design_points
from quelm import extracted
from quelm import kit
from quelm.kit import KitError
from quelm.liberty_reader import Library, LibertyReadError

ROOT = Path(__file__).resolve().parent.parent

# Inputs and output of make datasheets
VALUES = Path("build/signoff/quelm/spec/values.csv")
CONFIG = Path("signoff/quelm.toml")
LIBRARY_DIR = Path("lib")
OUT = Path("doc/datasheets")

# Quelm libraries and their corners
CORNERS = {
    "tt": {"library": "quelm_tt_1p20V_25C", "about": "tt, 1.20 V and 25 C"},
    "ss": {"library": "quelm_ss_1p08V_125C", "about": "ss, 1.08 V and 125 C"},
}

# Extracted netlists of make extract
EXTRACTED_DIR = Path("build/extracted")

# Pins and nets that the two sides of a pair must load alike, and how far
# apart they may be, as a share of the smaller side
PAIR_INPUTS = ("A", "A_N")
PAIR_OUTPUTS = ("X", "X_N")
PAIR_LIMIT_PCT = 5.0

# Unit suffixes of an extracted capacitor value, in fF
CAPACITANCE_UNITS = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3}

# Toggle rates of the comparison with the kit
COMPARISON_GHZ = [0.5, 1, 2, 4]
COMPARISON_CORNER = "tt"

# Columns of values.csv as signoff writes them
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Bench figures of each cell, with their units in values.csv
BUFFER_FIGURES = {
    "swing": ("buf_x1.swing_mv", "mV"),
    "tail": ("buf_x1.tail_ua", "uA"),
    "headroom": ("buf_x1.headroom_mv", "mV"),
    "delay": ("buf_x1.delay_ps", "ps"),
    "toggle": ("buf_x1.toggle_ghz", "GHz"),
}
BIAS_FIGURES = {
    "mirror": ("bias.iout_ua", "uA"),
    "iref_voltage": ("bias.iref_mv", "mV"),
}
LATCH_FIGURES = {
    "swing": ("dlat.swing_mv", "mV"),
    "tail": ("dlat.tail_ua", "uA"),
    "headroom": ("dlat.headroom_mv", "mV"),
    "delay": ("dlat.delay_ps", "ps"),
    "toggle": ("dlat.toggle_ghz", "GHz"),
    "held": ("dlat.held_share", ""),
}

# Bench figures of the CML_DFF datasheet, with their units
FLIP_FLOP_FIGURES = {
    "swing": ("dff.swing_mv", "mV"),
    "tail": ("dff.tail_ua", "uA"),
    "headroom": ("dff.headroom_mv", "mV"),
    "delay": ("dff.delay_ps", "ps"),
    "toggle": ("dff.toggle_ghz", "GHz"),
    "held": ("dff.held_share", ""),
}

# Clock rates of the power comparison of CML_DFF, GHz
POWER_GHZ = (1, 2, 4)

# Latch pins of the Liberty figures
LATCH_DATA = ("D", "D_N")
LATCH_CLOCK = ("GATE", "GATE_N")
LATCH_OUTPUTS = ("Q", "Q_N")

# Flip-flop pins of the Liberty figures
FLIP_FLOP_DATA = ("D", "D_N")
FLIP_FLOP_CLOCK = ("CLK", "CLK_N")

# Hold-drain spacing of the Quelm deck, as its log prints it
DRC_COMMAND = "make quelm-drc"
DRAIN_LINE = re.compile(r"^quelm\.drc: (?P<cell>\S+) hold drains (?P<spacing>\S+) um apart "
                        r"\(Q\.drain\.a, (?P<least>\S+) um\)")

# Pins and what they mean
MEANINGS = {
    "CML_BUF_X1": {
        "A": "data input, true side",
        "A_N": "data input, complement of A",
        "X": "output, X = A",
        "X_N": "output, complement of X",
        "VBN": "tail bias from CML_BIAS",
        "VDD": "supply",
        "VSS": "ground",
    },
    "CML_DLAT": {
        "D": "data input, true side",
        "D_N": "data input, complement of D",
        "GATE": "enable, Q follows D while GATE = 1",
        "GATE_N": "enable, complement of GATE",
        "Q": "output, D while GATE = 1, held while GATE = 0",
        "Q_N": "output, complement of Q",
        "VBN": "tail bias from CML_BIAS",
        "VDD": "supply",
        "VSS": "ground",
    },
    "CML_DFF": {
        "D": "data input, true side",
        "D_N": "data input, complement of D",
        "CLK": "clock, Q takes D at its rise",
        "CLK_N": "clock, complement of CLK",
        "Q": "output, D as it was at the last rise of CLK",
        "Q_N": "output, complement of Q",
        "VBN": "tail bias from CML_BIAS",
        "VDD": "supply",
        "VSS": "ground",
    },
    "CML_BIAS": {
        "IREF": "reference current in, the diode's drain",
        "VBN": "tail bias out to every logic cell",
        "VDD": "supply rail, passes through",
        "VSS": "ground",
    },
}
DIRECTIONS = {"input": "input", "output": "output", "primary_power": "power", "primary_ground": "ground"}


class DatasheetError(Exception):
    """A figure that the datasheet cannot state"""


# Numbers

def show(value, digits=4):
    """A figure with four significant digits and no exponent"""
    if not math.isfinite(value):
        raise DatasheetError(f"the figure {value!r} is not a finite number")
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


# Configuration and bench values

def configurations(config):
    """(path, settings) of a signoff configuration and of each file that it includes"""
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        try:
            with open(path, "rb") as stream:
                settings = tomllib.load(stream)
        except FileNotFoundError:
            raise DatasheetError(f"{path}: the signoff configuration is not there") from None
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: the signoff configuration cannot be read ({error})") from None

        # Follow the includes, which are relative to the project's root
        include = settings.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(ROOT / name)
        yield path, settings


def spec_rows(config):
    """(rows, corners) of a signoff configuration and the files it includes.

    rows maps each [[spec]] row to its figure, corners each corner to its VDD.
    """
    rows, corners = {}, {}
    for path, settings in configurations(config):

        # Collect rows and corners
        for row in settings.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{path}: a [[spec]] row lacks a name or a figure")
            rows[row["name"]] = row["figure"]
        for corner in settings.get("corner", []):
            if "name" in corner and "vdd" in corner:
                vdd = corner["vdd"]
                if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
                    raise DatasheetError(f"{path}: the corner {corner['name']} has vdd = {vdd!r}, not a positive number")
                corners[corner["name"]] = float(vdd)
    return rows, corners


class Values:
    """Bench figures of a signoff run, read from its values.csv"""

    def __init__(self, path, config):
        self.path = Path(path)
        self.config = Path(config)
        self.rows, self.corners = spec_rows(config)
        try:
            with open(self.path, newline="", encoding="utf-8") as stream:
                lines = list(csv.reader(stream))
        except FileNotFoundError:
            raise DatasheetError(f"{self.path}: values.csv is not there; run signoff run {self.config} first") from None
        except (OSError, UnicodeDecodeError, csv.Error) as error:
            raise DatasheetError(f"{self.path}: values.csv cannot be read ({error})") from None

        # Check the header and each line
        if not lines or lines[0] != VALUES_HEADER:
            raise DatasheetError(f"{self.path}: the first line is {lines[0] if lines else 'missing'}, not {','.join(VALUES_HEADER)}")
        self.lines = []
        for number, line in enumerate(lines[1:], start=2):
            if len(line) != len(VALUES_HEADER):
                raise DatasheetError(f"{self.path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
            row, where, text, unit, netlist = line
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{self.path}:{number}: the value {text!r} of {row} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{self.path}:{number}: the value {text!r} of {row} is not a finite number")
            self.lines.append({"row": row, "where": where, "value": value, "unit": unit, "netlist": netlist, "line": number})

    def get(self, figure, unit, corner):
        """(value, source) of a bench figure at a corner"""
        rows = sorted(name for name, bound in self.rows.items() if bound == figure)
        if not rows:
            raise DatasheetError(f"no [[spec]] row of {self.config} binds {figure}, so {self.path} cannot hold it. "
                                 f"Add a row of the project that bounds {figure}")
        found = [line for line in self.lines if line["row"] in rows and line["where"] == corner]
        if not found:
            raise DatasheetError(f"{self.path} holds no value of {figure} at {corner} (rows {', '.join(rows)}); "
                                 f"run signoff run {self.config}")

        # Refuse a wrong unit or rows that disagree
        for line in found:
            if line["unit"] != unit:
                raise DatasheetError(f"{self.path}:{line['line']}: {line['row']} is in {line['unit']!r}, not {unit}")
        values = {line["value"] for line in found}
        if max(values) - min(values) > 1e-9 * max(abs(value) for value in values):
            listed = ", ".join(f"{line['value']:g} ({line['row']})" for line in found)
            raise DatasheetError(f"{self.path} gives {figure} at {corner} as {listed}")
        netlists = {line["netlist"] for line in found}
        if len(netlists) != 1:
            raise DatasheetError(f"{self.path} gives {figure} at {corner} on the netlists {', '.join(sorted(netlists))}")

        # Name the run, and a netlist other than the extracted layout
        netlist = netlists.pop()
        source = f"signoff run {self.config}, bench {figure.split('.')[0]}, {corner}"
        if netlist != "layout":
            source += f", {netlist} netlist"
        return found[0]["value"], source

    def vdd(self, corner):
        if corner not in self.corners:
            raise DatasheetError(f"{self.config} gives no VDD for the corner {corner}")
        return self.corners[corner]


# Libraries

def made_by(library_dir):
    """What made the Liberty files of a folder, for the figures they give"""
    return "make lib" if Path(library_dir) == LIBRARY_DIR else str(library_dir)


def quelm_libraries(library_dir, values):
    """The Quelm Liberty of each corner, checked against the corner's VDD"""
    libraries = {}
    for corner, about in CORNERS.items():
        path = Path(library_dir) / f"{about['library']}.lib"
        try:
            library = Library(path)
            vdd = library.voltage_of_library()
        except LibertyReadError as error:
            raise DatasheetError(str(error)) from None
        if abs(vdd - values.vdd(corner)) > 1e-9:
            raise DatasheetError(f"{path}: nom_voltage {vdd:g} V is not the {values.vdd(corner):g} V of the corner {corner}")
        library.source = f"{made_by(library_dir)}, {about['library']}"
        libraries[corner] = library
    return libraries


def kit_libraries():
    """The kit's standard-cell Liberty of each corner"""
    libraries = {}
    for corner in CORNERS:
        try:
            libraries[corner] = kit.read_library(kit.library_path(corner))
        except KitError as error:
            raise DatasheetError(str(error)) from None
    return libraries


def pins(cell, libraries):
    """Rows of the pin table, with each input's capacitance at every corner"""
    meanings = MEANINGS[cell]
    listed = None
    rows = []
    for corner, library in libraries.items():
        found = [name for name, _ in library.pins(cell)]
        if sorted(found) != sorted(meanings):
            raise DatasheetError(f"{library.path}: {cell} has the pins {' '.join(found)}, the datasheet describes {' '.join(meanings)}")
        listed = listed or library.pins(cell)
    signals = [(name, direction) for name, direction in listed if direction in ("input", "output")]
    supplies = [(name, direction) for name, direction in listed if direction not in ("input", "output")]
    for name, direction in signals + supplies:
        if direction not in DIRECTIONS:
            raise DatasheetError(f"{cell} pin {name} has the direction {direction}, which the datasheet does not know")
        row = [name, DIRECTIONS[direction], meanings[name]]
        for corner, library in libraries.items():
            if direction == "input":
                row.append(show(library.pin_capacitance(cell, name) * 1e15))
            else:
                row.append("not an input")
        rows.append(row)
    return rows


# Figures of each cell

def buffer_data(values, libraries, kits, netlist):
    """Every figure of the CML_BUF_X1 datasheet"""
    cell = "CML_BUF_X1"
    point = design_points.sizes(cell)
    load = point["load_ff"] * 1e-15
    data = {"cell": cell, "point": point, "iref_ua": design_points.sizes("CML_BIAS")["iref_ua"], "corners": {}, "kit": {},
            "sources": {corner: library.source for corner, library in libraries.items()}}
    try:
        data["pins"] = pins(cell, libraries)
        for corner, library in libraries.items():
            figures = {}

            # Take the bench figures
            for key, (figure, unit) in BUFFER_FIGURES.items():
                figures[key] = values.get(figure, unit, corner)

            # Read the Liberty at the design-point load
            try:
                slew = kit.own_slew(library, cell, ["X", "X_N"], "A", load)
                rise, fall = kit.delays(library, cell, ["X", "X_N"], "A", slew, load)
            except (LibertyReadError, KitError) as error:
                raise DatasheetError(f"the Liberty delay at {point['load_ff']} fF at {corner} is missing or unreadable, {error}") from None
            source = library.source
            figures["slew"] = (slew * 1e12, source)
            figures["liberty_delay"] = (max(rise, fall) * 1e12, source)
            try:
                figures["static"] = (library.leakage_power(cell) * 1e6, source)
            except LibertyReadError as error:
                raise DatasheetError(f"the static power at {corner} is missing or unreadable, {error}") from None
            figures["input"] = (max(library.pin_capacitance(cell, pin) for pin in ("A", "A_N")) * 1e15, source)
            figures["area"] = (library.area(cell), source)
            data["corners"][corner] = figures

        # Read the kit's buffers at the same load
        for name in kit.KIT_BUFFERS:
            data["kit"][name] = {corner: kit.buffer_figures(library, name, load) for corner, library in kits.items()}
    except (LibertyReadError, KitError) as error:
        raise DatasheetError(str(error)) from None
    for figures in data["corners"].values():
        if figures["static"][0] <= 0:
            raise DatasheetError(f"the static power of {cell} is {figures['static'][0]:g} uW, not positive")

    # Compare the two sides of each pair at tt
    data["balance"] = pair_balance(netlist, libraries[COMPARISON_CORNER], cell)

    # Compare the power at tt
    static_w = data["corners"][COMPARISON_CORNER]["static"][0] * 1e-6
    data["crossovers"] = {name: kit.crossover(static_w, figures[COMPARISON_CORNER]) for name, figures in data["kit"].items()}
    data["greatest"] = kit.greatest_crossover(data["crossovers"])
    return data


def bias_data(values, libraries):
    """Every figure of the CML_BIAS datasheet"""
    cell = "CML_BIAS"
    point = design_points.sizes(cell)
    data = {"cell": cell, "point": point, "corners": {}}
    try:
        data["pins"] = pins(cell, libraries)
        for corner, library in libraries.items():
            figures = {}
            for key, (figure, unit) in BIAS_FIGURES.items():
                figures[key] = values.get(figure, unit, corner)

            # Multiply IREF by the voltage of its pin
            voltage, source = figures["iref_voltage"]
            if voltage <= 0:
                raise DatasheetError(f"the IREF pin sits at {voltage:g} mV at {corner}, not a positive voltage")
            figures["iref_power"] = (point["iref_ua"] * voltage / 1000, f"IREF of the design point times the IREF voltage of {source}")
            source = library.source
            figures["input"] = (library.pin_capacitance(cell, "IREF") * 1e15, source)
            figures["area"] = (library.area(cell), source)
            data["corners"][corner] = figures
    except LibertyReadError as error:
        raise DatasheetError(str(error)) from None
    return data


def spec_limits(config):
    """Every [[spec]] row of a configuration as name, figure, corners and its bounds"""
    limits = []
    for path, settings in configurations(config):
        for row in settings.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{path}: a [[spec]] row lacks a name or a figure")

            # Refuse a bound or a corner list that cannot be compared
            entry = {"name": row["name"], "figure": row["figure"], "corners": row.get("corners")}
            for key in ("min", "max"):
                if key in row:
                    bound = row[key]
                    if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
                        raise DatasheetError(f"{path}: the row {row['name']} has {key} = {bound!r}, not a number")
                    entry[key] = float(bound)
            corners = entry["corners"]
            if corners is not None and (not isinstance(corners, list) or not all(isinstance(name, str) for name in corners)):
                raise DatasheetError(f"{path}: the row {row['name']} has corners = {corners!r}, not a list of names")
            limits.append(entry)
    return limits


def misses(limits, figure, corner, value):
    """(row, bound) of every row on figure at corner that value does not meet"""
    found = []
    for row in limits:
        if row["figure"] != figure or (row["corners"] is not None and corner not in row["corners"]):
            continue
        if "max" in row and value > row["max"]:
            found.append((row["name"], f"at most {row['max']:g}"))
        if "min" in row and value < row["min"]:
            found.append((row["name"], f"at least {row['min']:g}"))
    return found


# Hold-drain spacing

def signoff_drc_log(values_path):
    """The log of make quelm-drc that the signoff run of values_path ran on its clean copy.

    The Makefile keeps no log of the deck, but the run's fault check builds a
    clean copy and runs the deck there. Its command sits beside each log.
    """
    faults = Path(values_path).parent.parent / "faults"
    found = []
    for command in sorted(faults.glob("clean-*.log.cmd")):
        try:
            line = command.read_text(encoding="utf-8").strip()
        except (OSError, UnicodeDecodeError) as error:
            raise DatasheetError(f"{command} cannot be read ({error})") from None
        if line.endswith(f"-c '{DRC_COMMAND}'"):
            found.append(command.with_suffix(""))
    if len(found) != 1:
        raise DatasheetError(f"{faults} holds {len(found)} clean logs of {DRC_COMMAND}, not one; "
                             f"give the deck's log with --drc-log")
    return found[0]


def drain_spacing(log, cell, source):
    """(spacing, least spacing, source) of a cell's hold drains in um, from the Quelm deck's log"""
    log = Path(log)
    try:
        lines = log.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{log}: the log of {DRC_COMMAND} is not there") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{log}: the log of {DRC_COMMAND} cannot be read ({error})") from None

    # Take the one line of the cell
    found = [match for match in map(DRAIN_LINE.match, lines) if match and match["cell"] == cell]
    if len(found) != 1:
        raise DatasheetError(f"{log} gives the hold drains of {cell} {len(found)} times, not once")
    figures = []
    for key in ("spacing", "least"):
        try:
            value = float(found[0][key])
        except ValueError:
            raise DatasheetError(f"{log}: the hold-drain {key} {found[0][key]!r} of {cell} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise DatasheetError(f"{log}: the hold-drain {key} {found[0][key]!r} of {cell} is not a positive number")
        figures.append(value)
    return figures[0], figures[1], f"{source}, {log}"


# Latch

def latch_data(values, libraries, kits, drain, netlist):
    """Every figure of the CML_DLAT datasheet, with drain the (spacing, least, source) of its hold drains
    and netlist its extracted netlist"""
    cell = "CML_DLAT"
    point = design_points.sizes(cell)
    load = point["load_ff"] * 1e-15
    limits = spec_limits(values.config)
    data = {"cell": cell, "point": point, "iref_ua": design_points.sizes("CML_BIAS")["iref_ua"], "corners": {},
            "kit": {}, "misses": [], "drain": drain,
            "sources": {corner: library.source for corner, library in libraries.items()}}

    # Read the wiring on Q and Q_N from the extraction
    try:
        data["wiring"] = extracted.wiring(cell, "Q", "Q_N", netlist)
    except extracted.ExtractedError as error:
        raise DatasheetError(f"the wiring of {cell} cannot be read, {error}") from None
    try:
        data["pins"] = pins(cell, libraries)
    except LibertyReadError as error:
        raise DatasheetError(str(error)) from None
    most_loads = []
    for corner, library in libraries.items():
        figures = {}

        # Take the bench figures and the rows that they miss
        for key, (figure, unit) in LATCH_FIGURES.items():
            figures[key] = values.get(figure, unit, corner)
            for row, bound in misses(limits, figure, corner, figures[key][0]):
                data["misses"].append({"key": key, "corner": corner, "row": row, "bound": f"{bound} {unit}",
                                       "value": figures[key][0], "unit": unit, "source": figures[key][1]})

        # Read the Liberty at the design-point load and a CML_BUF_X1's slew
        try:
            slew = kit.own_slew(library, "CML_BUF_X1", ["X", "X_N"], "A", load)
            ours = kit.latch_figures(library, cell, load, slew, LATCH_OUTPUTS)
            static = library.leakage_power(cell)
            data_input = max(library.pin_capacitance(cell, pin) for pin in LATCH_DATA)
            clock_input = max(library.pin_capacitance(cell, pin) for pin in LATCH_CLOCK)
            for pin in LATCH_OUTPUTS:
                most_loads.append(library.cell(cell).child("pin", pin).number("max_capacitance") * library.capacitance)
        except (LibertyReadError, KitError) as error:
            raise DatasheetError(f"the Liberty figures of {cell} at {corner} are missing or unreadable, {error}") from None
        if static <= 0:
            raise DatasheetError(f"the static power of {cell} at {corner} is {static * 1e6:g} uW, not positive")
        source = library.source
        figures.update({
            "slew": (slew * 1e12, source),
            "clock_to_q": (ours["clock_to_output_s"] * 1e12, source),
            "setup": (ours["setup_s"] * 1e12, source),
            "hold": (ours["hold_s"] * 1e12, source),
            "static": (static * 1e6, source),
            "data_input": (data_input * 1e15, source),
            "clock_input": (clock_input * 1e15, source),
            "area": (ours["area_um2"], source),
        })
        data["corners"][corner] = figures

        # Read the kit's latch at the same load and slew
        try:
            data["kit"][corner] = kit.latch_figures(kits[corner], kit.KIT_LATCH, load, slew, ["Q"])
        except KitError as error:
            raise DatasheetError(f"the kit's {kit.KIT_LATCH} at {corner} is missing or unreadable, {error}") from None
    if min(most_loads) <= 0:
        raise DatasheetError(f"the Liberty allows {min(most_loads) * 1e15:g} fF on an output of {cell}, not a positive load")
    data["most_load_ff"] = min(most_loads) * 1e15
    return data


def flip_flop_data(values, libraries, kits):
    """Every figure of the CML_DFF datasheet"""
    cell = "CML_DFF"
    point = design_points.sizes(cell)
    load = point["load_ff"] * 1e-15
    limits = spec_limits(values.config)
    data = {"cell": cell, "point": point, "iref_ua": design_points.sizes("CML_BIAS")["iref_ua"], "corners": {},
            "kit": {}, "misses": [], "sources": {corner: library.source for corner, library in libraries.items()}}
    try:
        data["pins"] = pins(cell, libraries)
    except LibertyReadError as error:
        raise DatasheetError(str(error)) from None
    for corner, library in libraries.items():
        figures = {}

        # Take the bench figures and the rows that they miss
        for key, (figure, unit) in FLIP_FLOP_FIGURES.items():
            figures[key] = values.get(figure, unit, corner)
            for row, bound in misses(limits, figure, corner, figures[key][0]):
                data["misses"].append({"key": key, "corner": corner, "row": row, "bound": f"{bound} {unit}",
                                       "value": figures[key][0], "unit": unit, "source": figures[key][1]})

        # Read the Liberty at the design-point load and a CML_BUF_X1's slew
        try:
            slew = kit.own_slew(library, "CML_BUF_X1", ["X", "X_N"], "A", load)
            ours = kit.flip_flop_figures(library, cell, load, slew, LATCH_OUTPUTS)
            data_input = max(library.pin_capacitance(cell, pin) for pin in FLIP_FLOP_DATA)
            clock_input = max(library.pin_capacitance(cell, pin) for pin in FLIP_FLOP_CLOCK)
        except (LibertyReadError, KitError) as error:
            raise DatasheetError(f"the Liberty figures of {cell} at {corner} are missing or unreadable, {error}") from None
        if ours["leakage_w"] <= 0:
            raise DatasheetError(f"the static power of {cell} at {corner} is {ours['leakage_w'] * 1e6:g} uW, not positive")
        source = library.source
        figures.update({
            "slew": (slew * 1e12, source),
            "clock_to_q": (ours["clock_to_output_s"] * 1e12, source),
            "setup": (ours["setup_s"] * 1e12, source),
            "hold": (ours["hold_s"] * 1e12, source),
            "static": (ours["leakage_w"] * 1e6, source),
            "data_input": (data_input * 1e15, source),
            "clock_input": (clock_input * 1e15, source),
            "area": (ours["area_um2"], source),
        })
        figures["ours"] = ours
        data["corners"][corner] = figures

        # Read the kit's flip-flop at the same load and slew
        try:
            data["kit"][corner] = kit.flip_flop_figures(kits[corner], kit.KIT_FLIP_FLOP, load, slew, ["Q"])
        except KitError as error:
            raise DatasheetError(f"the kit's {kit.KIT_FLIP_FLOP} at {corner} is missing or unreadable, {error}") from None
    return data


# Pair balance

def capacitor_value(text):
    """An extracted capacitor's value in fF, from 3.2e-16 or 0.32f"""
    word = text.lower().removesuffix("f") if text.lower().endswith("ff") else text.lower()
    number, unit = (word[:-1], word[-1]) if word and word[-1] in "fpna" else (word, "")
    try:
        value = float(number) * CAPACITANCE_UNITS[unit]
    except ValueError:
        raise DatasheetError(f"capacitor value {text} is no number") from None
    if not math.isfinite(value) or value < 0:
        raise DatasheetError(f"capacitor value {text} is not a finite positive number")
    return value


def wiring_capacitance(path, nets):
    """Extracted capacitance in fF of each net, summed over every capacitor that touches it"""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is not there, run make extract")
    totals = {net: 0.0 for net in nets}
    counts = {net: 0 for net in nets}
    for number, line in enumerate(path.read_text(encoding="utf-8").splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue

        # Read one capacitor, name, both nets and the value
        if len(words) < 4:
            raise DatasheetError(f"{path}:{number}: capacitor line '{line.strip()}' has no value")
        value = capacitor_value(words[3])
        for net in {words[1], words[2]} & set(nets):
            totals[net] += value
            counts[net] += 1

    # Refuse a net that no capacitor touches, which would read as zero
    missing = [net for net in nets if counts[net] == 0]
    if missing:
        raise DatasheetError(f"{path} has no capacitor on {', '.join(missing)}")
    return totals


def mismatch_pct(one, other):
    """How far apart two sides are, as a share of the smaller"""
    if min(one, other) <= 0:
        raise DatasheetError(f"a pair side of {min(one, other):g} fF cannot be compared")
    return 100 * abs(one - other) / min(one, other)


def pair_balance(netlist, library, cell="CML_BUF_X1"):
    """Input capacitance of both inputs from the Liberty and wiring capacitance of both outputs from extraction"""
    try:
        inputs = {pin: library.pin_capacitance(cell, pin) * 1e15 for pin in PAIR_INPUTS}
    except LibertyReadError as error:
        raise DatasheetError(f"the input capacitance of {cell} is missing or unreadable, {error}") from None
    outputs = wiring_capacitance(netlist, PAIR_OUTPUTS)
    return {
        "input": (inputs, mismatch_pct(*inputs.values()), library.source),
        "wiring": (outputs, mismatch_pct(*outputs.values()), f"signoff extract, {netlist}"),
    }


def unbalanced(balance, limit=PAIR_LIMIT_PCT):
    """The pairs whose two sides differ by more than limit percent"""
    return [kind for kind, (_, pct, _) in balance.items() if pct > limit]


# reStructuredText

def paragraph(*sentences):
    """Sentences joined and wrapped into one paragraph"""
    return textwrap.fill(" ".join(sentences), width=79, break_long_words=False, break_on_hyphens=False)


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def figure_table(rows, figures):
    """A table of one corner's figures with the run that made each"""
    body = [[label, show(figures[key][0]), unit, figures[key][1]] for key, label, unit in rows]
    return list_table(["Figure", "Value", "Unit", "Made by"], body, [40, 10, 8, 42])


def pin_table(data):
    header = ["Pin", "Direction", "Meaning"] + [f"Capacitance at {corner} (fF)" for corner in CORNERS]
    return list_table(header, data["pins"], [10, 12, 38, 20, 20])


def document(command, cell, blocks):
    """The datasheet text, its first line naming the command that wrote it"""
    return "\n\n".join([f".. Written by {command}", heading(cell, "=")] + blocks) + "\n"


def buffer_text(data, command):
    point = data["point"]
    pair, tail, load = point["pair"], point["tail"], point["load"]
    swing, tail_ua, load_ff, iref = point["swing_mv"], point["tail_ua"], point["load_ff"], data["iref_ua"]
    rows = [
        ("swing", f"Swing of each output, the one furthest from {swing} mV", "mV"),
        ("tail", f"Tail current with IREF = {iref} uA", "uA"),
        ("headroom", "Headroom of the tail drain above its knee", "mV"),
        ("delay", "Delay A to X at the zero crossings, slower edge", "ps"),
        ("liberty_delay", f"Liberty delay A to X at {load_ff} fF, slower edge and output", "ps"),
        ("slew", "Input slew of that Liberty delay", "ps"),
        ("toggle", "Highest toggle rate with half the DC swing", "GHz"),
        ("static", "Static power, VDD times the tail current", "uW"),
        ("input", "Input capacitance, the larger of A and A_N", "fF"),
        ("area", "Area", "um2"),
    ]
    blocks = [
        paragraph(
            "CML_BUF_X1 is a current-mode logic buffer, X = A, for a differential signal.",
            f"One pair of sg13_lv_nmos devices ({pair['w']:g} um wide, {pair['l']:g} um long, {pair['ng']} fingers)",
            f"steers the current of a tail device ({tail['w']:g} um, {tail['l']:g} um, {tail['ng']} fingers)",
            f"into one of two rppd loads of {load['r_ohm'] / 1000:.2f} kohm tied to VDD.",
            "The tail mirrors the reference current of CML_BIAS through VBN, one to one.",
            f"The cell is built for a tail current of {tail_ua} uA, a swing of {swing} mV",
            f"and {load_ff} fF on each output. It has no PMOS device and no NWell."),
        heading("Pins", "-"),
        pin_table(data),
        heading("Normal use", "-"),
        paragraph(
            "Drive A and A_N with a differential signal at VDD-referenced levels,",
            f"high at VDD and low at VDD - {swing} mV.",
            "Every Quelm output gives these levels, so you can chain the cells without a level shifter.",
            f"Tie VBN to the VBN net of one CML_BIAS that takes IREF = {iref} uA.",
            "X is high while A is above A_N, and X_N is its complement.",
            f"Load each output with about {load_ff} fF, the load at which the figures below hold."),
        paragraph(
            "The cell draws its tail current from VDD whenever VBN is biased, whether it switches or not.",
            "Its power is therefore VDD times the tail current at every toggle rate."),
        heading("Figures", "-"),
        paragraph(
            "Each figure names the run that made it.",
            "A signoff run figure comes from the extracted layout,",
            f"driven by a CML_BUF_X1 and loaded with {load_ff} fF on each output.",
            "A Liberty figure comes from the Liberty of that corner."),
    ]
    for corner, figures in data["corners"].items():
        blocks += [heading(CORNERS[corner]["about"], "~"), figure_table(rows, figures)]
    blocks += [
        paragraph(
            "The zero-crossing delay is taken where the differential input and output cross zero.",
            "The Liberty delay is taken single-ended where an output crosses VDD - 200 mV,",
            "at the input slew that a CML_BUF_X1 gives into the same load, as set out below.",
            "The two differ because the output common mode moves during an edge."),
        paragraph("The critical charge of CML_BUF_X1 is not measured yet."),
    ]
    return document(command, data["cell"], blocks + balance_blocks(data) + comparison_blocks(data))


def balance_blocks(data):
    inputs, input_pct, input_source = data["balance"]["input"]
    outputs, output_pct, output_source = data["balance"]["wiring"]
    rows = [
        [f"Input capacitance of {' and '.join(inputs)} at {COMPARISON_CORNER}"] + [show(value) for value in inputs.values()]
        + [show(input_pct), input_source],
        [f"Wiring capacitance of {' and '.join(outputs)}"] + [show(value) for value in outputs.values()]
        + [show(output_pct), output_source],
    ]
    return [
        heading("Pair balance", "-"),
        paragraph(
            "The fingers of the input pair are interleaved A A_N A_N A, each reaches its own gate contact",
            "through the same poly, and neither input's poly runs under the tail or a source strip.",
            "Both outputs have two end strips of the same size and Metal2 stripes of the same length.",
            "The table compares the two sides of each pair.",
            "The wiring capacitance sums every extracted capacitor on the net, the loads' own capacitance not included.",
            f"The difference is a share of the smaller side, and the project holds it to {PAIR_LIMIT_PCT:g}%."),
        list_table(["Pair", "One side (fF)", "Other side (fF)", "Difference (%)", "Run"], rows, [30, 12, 12, 12, 34]),
    ]


def comparison_blocks(data):
    load_ff = data["point"]["load_ff"]
    names = list(data["kit"])
    ours, theirs = data["corners"], data["kit"]
    here = COMPARISON_CORNER

    # Set the figures side by side
    rows = [["Area (um2)", show(ours["tt"]["area"][0])] + [show(theirs[name]["tt"]["area_um2"]) for name in names]]
    for corner in CORNERS:
        rows.append([f"Input slew taken at {corner} (ps)", show(ours[corner]["slew"][0])]
                    + [show(theirs[name][corner]["slew_s"] * 1e12) for name in names])
    for corner in CORNERS:
        rows.append([f"Delay at {corner} (ps)", show(ours[corner]["liberty_delay"][0])]
                    + [show(theirs[name][corner]["delay_s"] * 1e12) for name in names])
    rows.append([f"Input capacitance at {here} (fF)", show(ours[here]["input"][0])]
                + [show(theirs[name][here]["input_f"] * 1e15) for name in names])
    static_uw = ours[here]["static"][0]
    for ghz in COMPARISON_GHZ:
        rows.append([f"Power at {ghz:g} GHz, {here} (uW)", show(static_uw)]
                    + [show(kit.cmos_power(theirs[name][here], ghz * 1e9) * 1e6) for name in names])
    table = list_table(["Figure", data["cell"]] + names, rows, [40, 20] + [20] * len(names))

    # State the area ratios
    area = ours["tt"]["area"][0]
    ratios = " and ".join(f"{show(area / theirs[name]['tt']['area_um2'], 2)} times the area of {name}" for name in names)

    # State where the power crosses
    crossings = []
    for name in names:
        hertz = data["crossovers"][name]
        if hertz is None:
            crossings.append(f"less than {name} at every toggle rate")
        else:
            crossings.append(f"less than {name} above {show(hertz / 1e9, 3)} GHz")
    greatest_name, greatest = data["greatest"]
    toggle_ghz = ours[here]["toggle"][0]
    if greatest is None:
        verdict = "It draws less than every kit buffer here at every toggle rate."
    elif greatest / 1e9 < toggle_ghz:
        verdict = (f"It draws less than both above {show(greatest / 1e9, 3)} GHz, set by {greatest_name}, "
                   f"which lies below its own toggle rate of {show(toggle_ghz, 3)} GHz at {here}. "
                   f"Below that rate {greatest_name} draws less.")
    else:
        verdict = (f"It would draw less than both only above {show(greatest / 1e9, 3)} GHz, set by {greatest_name}, "
                   f"which lies beyond its own toggle rate of {show(toggle_ghz, 3)} GHz at {here}.")

    kit_names = " and ".join(kit.KIT_LIBRARIES[corner] for corner in CORNERS)
    ours_names = " and ".join(data["sources"][corner] for corner in CORNERS)
    ours_names = ours_names.replace("make lib, ", "") + " of make lib" if "make lib" in ours_names else ours_names
    return [
        heading("Beside the kit's buffers", "-"),
        paragraph(
            f"The table sets CML_BUF_X1 beside the kit's {' and '.join(names)},",
            f"each with {load_ff} fF on its output and CML_BUF_X1 with {load_ff} fF on each output.",
            f"The kit's figures are read from its own Liberty, {kit_names},",
            f"and those of CML_BUF_X1 from {ours_names}."),
        paragraph(
            f"You read each buffer's tables at the input slew that a copy of the same buffer gives into {load_ff} fF.",
            "It is found by feeding the slower output transition back as the input slew until it settles.",
            "The kit measures slew from 20 to 80% of VDD and delay at 50% of VDD.",
            "The Quelm Liberty measures slew from VDD - 320 mV to VDD - 80 mV and delay at VDD - 200 mV,",
            "which is 20 to 80% and 50% of its swing.",
            "Each delay is the slower of the rise and fall delays."),
        paragraph(
            "The power of CML_BUF_X1 is its static power, VDD times the tail current as its",
            "cell_leakage_power gives it, and it does not change with the toggle rate.",
            "The power of a kit buffer at a toggle rate f is its cell_leakage_power",
            "plus f times the energy of one cycle.",
            "That energy is the internal energy of the rising and the falling edge from its internal_power tables,",
            f"plus C VDD squared for the {load_ff} fF load.",
            "A toggle rate f is f full cycles a second, one rise and one fall each.",
            f"Each power is at {here}, and neither counts the stage that drives the input."),
        table,
        paragraph(f"CML_BUF_X1 takes {ratios}."),
        paragraph(f"At {here} CML_BUF_X1 draws {' and '.join(crossings)}.", verdict),
    ]


def bias_text(data, command):
    point = data["point"]
    diode, resistor, capacitor = point["diode"], point["filter"], point["cap"]
    iref = point["iref_ua"]
    rows = [
        ("mirror", "Current of one CML_BUF_X1 tail device at a 0.35 V drain", "uA"),
        ("iref_voltage", "Voltage of the IREF pin", "mV"),
        ("iref_power", f"Power that IREF = {iref} uA delivers into the cell", "uW"),
        ("input", "Input capacitance of IREF", "fF"),
        ("area", "Area", "um2"),
    ]
    blocks = [
        paragraph(
            "CML_BIAS makes VBN, the tail bias of every Quelm logic cell,",
            "from a reference current IREF that you feed in from outside the block.",
            f"IREF flows into a diode-connected sg13_lv_nmos ({diode['w']:g} um wide, {diode['l']:g} um long,",
            f"{diode['ng']} fingers).",
            f"An rppd of {resistor['r_ohm'] / 1000:.2f} kohm and a MOS capacitor",
            f"({capacitor['w']:g} um by {capacitor['l']:g} um) to VSS filter the diode's voltage onto VBN.",
            "Every tail device has the diode's length and a width in proportion to its current,",
            "so a CML_BUF_X1 tail mirrors IREF one to one.",
            "The filter also slows a strike on the diode before it reaches VBN."),
        heading("Pins", "-"),
        pin_table(data),
        heading("Normal use", "-"),
        paragraph(
            f"Feed IREF = {iref} uA into the IREF pin and route VBN to the VBN pin of every logic cell,",
            f"up to the tails of {point['vbn_cells']} CML_BUF_X1 cells.",
            "VBN is a high-impedance net that every cell shares,",
            "so a disturbance on it reaches all of them at once.",
            "Keep it short and away from switching nets."),
        paragraph(
            "CML_BIAS draws nothing from VDD, which only passes through on its rail.",
            "The power that it takes is what IREF delivers into it,",
            "IREF times the voltage of the IREF pin, and the figures below state that power."),
        heading("Figures", "-"),
        paragraph(
            "Each figure names the run that made it.",
            "A signoff run figure comes from the extracted layout with IREF fed from an ideal source.",
            "A Liberty figure comes from the Liberty of that corner."),
    ]
    for corner, figures in data["corners"].items():
        blocks += [heading(CORNERS[corner]["about"], "~"), figure_table(rows, figures)]
    blocks.append(paragraph("The critical charge of CML_BIAS is not measured yet."))
    return document(command, data["cell"], blocks)


def latch_text(data, command):
    point = data["point"]
    track, hold, clock, tail, load = point["track"], point["hold"], point["clock"], point["tail"], point["load"]
    swing, tail_ua, load_ff, iref = point["swing_mv"], point["tail_ua"], point["load_ff"], data["iref_ua"]
    rows = [
        ("swing", f"Swing of each output, the one furthest from {swing} mV", "mV"),
        ("tail", f"Tail current with IREF = {iref} uA", "uA"),
        ("headroom", "Headroom of the tail drain above its knee", "mV"),
        ("delay", "Delay GATE to Q at the zero crossings, slower edge", "ps"),
        ("clock_to_q", f"Liberty delay GATE to Q at {load_ff} fF, slower edge and output", "ps"),
        ("slew", "Input slew of the Liberty figures, on GATE and D", "ps"),
        ("setup", "Setup of D before the fall of GATE, larger edge", "ps"),
        ("hold", "Hold of D after the fall of GATE, larger edge", "ps"),
        ("toggle", "Highest clock that captures data toggling every cycle", "GHz"),
        ("held", "Held share with D turned over against the stored bit, weaker bit", ""),
        ("static", "Static power, VDD times the tail current", "uW"),
        ("data_input", "Input capacitance, the larger of D and D_N, mean over both GATE levels", "fF"),
        ("clock_input", "Input capacitance, the larger of GATE and GATE_N", "fF"),
        ("area", "Area", "um2"),
    ]

    def device(size):
        return f"{size['w']:g} um wide, {size['l']:g} um long, {size['ng']} fingers"

    blocks = [
        paragraph(
            "CML_DLAT is a current-mode logic D latch for differential signals.",
            "Q follows D while GATE = 1 and holds its value while GATE = 0.",
            f"A track pair of sg13_lv_nmos devices ({device(track)}) and a cross-coupled hold pair",
            f"({device(hold)}), the gate of each on the other's drain,",
            f"share two rppd loads of {load['r_ohm'] / 1000:.2f} kohm tied to VDD.",
            f"Below them a clock pair ({device(clock)}) steers the current of a tail device",
            f"({device(tail)}) into the track pair while GATE is high and into the hold pair while GATE_N is high.",
            "The tail mirrors the reference current of CML_BIAS through VBN, one to one.",
            f"The cell is built for a tail current of {tail_ua} uA, a swing of {swing} mV",
            f"and {load_ff} fF on each output. It has no PMOS device and no NWell."),
        heading("Pins", "-"),
        pin_table(data),
        paragraph(
            "The capacitance of D and D_N is the mean of the charge over swing on the data edges",
            "taken with GATE high and with GATE low.",
            "While the latch is open (GATE = 1) the pin takes more than this figure, and while it is closed less,",
            "so size the driver of an open latch for more than the figure."),
        heading("Normal use", "-"),
        paragraph(
            "Drive D and D_N with a differential signal at VDD-referenced levels,",
            f"high at VDD and low at VDD - {swing} mV, and GATE and GATE_N with a differential clock at the same levels.",
            "Every Quelm output gives these levels, so you can chain the cells without a level shifter.",
            f"Tie VBN to the VBN net of one CML_BIAS that takes IREF = {iref} uA.",
            "While GATE is above GATE_N the latch is transparent and Q follows D.",
            "When GATE falls below GATE_N, Q keeps the value that D had at that edge,",
            "provided that D settled the setup time before the edge and stays for the hold time after it.",
            "Q_N is always the complement of Q."),
        paragraph(
            f"Load each output with about {load_ff} fF, the load at which the figures below hold.",
            f"The Liberty allows at most {data['most_load_ff']:.3g} fF on each output, because the setup time grows with the load."),
        paragraph(
            "The cell draws its tail current from VDD whenever VBN is biased, in both phases of GATE.",
            "Its power is therefore VDD times the tail current at every clock rate."),
        heading("Figures", "-"),
        paragraph(
            "Each figure names the run that made it.",
            "A signoff run figure comes from the extracted layout,",
            f"with D and GATE driven by CML_BUF_X1 cells and {load_ff} fF on each output.",
            "A Liberty figure comes from the Liberty of that corner,",
            f"read at {load_ff} fF on each output and at the input slew that a CML_BUF_X1 gives into {load_ff} fF,",
            "the same on GATE and on D. That slew is read from the CML_BUF_X1 tables of the same Liberty."),
    ]
    for corner, figures in data["corners"].items():
        blocks += [heading(CORNERS[corner]["about"], "~"), figure_table(rows, figures)]
    blocks += [
        paragraph(
            "The zero-crossing delay is taken where the differential GATE and Q cross zero.",
            "The Liberty delay is taken single-ended where Q or Q_N crosses VDD - 200 mV",
            "after GATE rises through it, and it is the slower of rise and fall over both outputs.",
            "Setup is the least time by which D must lead the fall of GATE, and hold the least time",
            "that D must stay after it, each the larger of a rising and a falling D.",
            "A negative hold lets D change that long before the fall of GATE.",
            "The header of the Liberty states the loads and the pass criterion of the setup and hold runs."),
        paragraph(f"The critical charge of {data['cell']} is not measured yet."),
    ]
    return document(command, data["cell"], blocks + miss_blocks(data, rows) + drain_blocks(data) + wiring_blocks(data)
                    + latch_comparison_blocks(data))


def miss_blocks(data, rows):
    labels = {key: label for key, label, _ in rows}
    blocks = [heading("Rows not met", "-")]
    if not data["misses"]:
        blocks.append(paragraph("Every figure above meets each row of the specification that bounds it."))
        return blocks
    body = [[labels[miss["key"]], miss["corner"], f"{show(miss['value'])} {miss['unit']}", miss["row"], miss["bound"],
             "not met", miss["source"]] for miss in data["misses"]]
    blocks += [
        paragraph("Each figure in the table does not meet the row of the specification named beside it."),
        list_table(["Figure", "Corner", "Value", "Row", "Limit", "Status", "Made by"], body, [26, 7, 11, 15, 11, 8, 22]),
    ]
    return blocks


def drain_blocks(data):
    spacing, least, source = data["drain"]
    return [
        heading("Hold-stage drains", "-"),
        paragraph(
            f"The drains of the hold pair, on Q and Q_N, lie {show(spacing)} um apart, edge to edge.",
            f"The Quelm rule deck measures them with its rule Q.drain.a, whose least spacing is {show(least)} um.",
            f"The figure comes from {source}."),
    ]


def wiring_blocks(data):
    wiring = data["wiring"]
    between = wiring["between"]
    rows = [[f"{net} to every net but its partner", show(figures["other_ff"]), show(figures["limit_ff"]),
             "met" if figures["passes"] else "not met"] for net, figures in wiring["nets"].items()]
    rows.append([f"{between['nets'][0]} to {between['nets'][1]}", show(between["ff"]), show(between["limit_ff"]),
                 "met" if between["passes"] else "not met"])
    return [
        heading("Wiring on Q and Q_N", "-"),
        paragraph(
            "Each femtofarad of wiring on an output adds about 3 ps to the delay, and one between Q and Q_N about 6 ps.",
            "The table gives the extracted wiring capacitance of each output, summed over the extracted capacitors",
            "and without the devices' own capacitance, against the layout's targets.",
            f"The figures come from python3 -m quelm.extracted wiring {data['cell']} on {wiring['netlist']},",
            "the netlist of signoff extract."),
        list_table(["Capacitance", "Value (fF)", "Target (fF)", "Status"], rows, [44, 14, 14, 12]),
    ]


def side_by_side(data, name, clock, extra=()):
    """Rows of a storage cell beside the kit's, the names of both libraries and the area ratio"""
    ours, theirs = data["corners"], data["kit"]
    here = COMPARISON_CORNER

    # Set the figures side by side
    rows = [["Area (um2)", show(ours[here]["area"][0]), show(theirs[here]["area_um2"])]]
    for key, label, kit_key in (("slew", f"Input slew on {clock} and D", "slew_s"),
                                ("clock_to_q", f"Delay {clock} to Q, slower edge", "clock_to_output_s"),
                                ("setup", "Setup of D, larger edge", "setup_s"),
                                ("hold", "Hold of D, larger edge", "hold_s")):
        for corner in CORNERS:
            rows.append([f"{label} at {corner} (ps)", show(ours[corner][key][0]), show(theirs[corner][kit_key] * 1e12)])
    rows += list(extra)
    rows.append([f"Input capacitance of D at {here} (fF)", show(ours[here]["data_input"][0]),
                 show(theirs[here]["data_input_f"] * 1e15)])
    rows.append([f"Input capacitance of {clock} at {here} (fF)", show(ours[here]["clock_input"][0]),
                 show(theirs[here]["clock_input_f"] * 1e15)])
    table = list_table(["Figure", data["cell"], name], rows, [44, 20, 20])

    # Name the libraries
    kit_names = " and ".join(kit.KIT_LIBRARIES[corner] for corner in CORNERS)
    ours_names = " and ".join(data["sources"][corner] for corner in CORNERS)
    ours_names = ours_names.replace("make lib, ", "") + " of make lib" if "make lib" in ours_names else ours_names
    ratio = ours[here]["area"][0] / theirs[here]["area_um2"]
    return table, kit_names, ours_names, ratio


def latch_comparison_blocks(data):
    load_ff = data["point"]["load_ff"]
    name = kit.KIT_LATCH
    table, kit_names, ours_names, ratio = side_by_side(data, name, "GATE")
    return [
        heading("Beside the kit's latch", "-"),
        paragraph(
            f"The table sets {data['cell']} beside the kit's {name}, a static CMOS latch",
            "whose Q also follows D while GATE = 1.",
            f"Both are read at {load_ff} fF on each output and at the same slew on GATE and D,",
            f"the slew that a CML_BUF_X1 gives into {load_ff} fF at that corner.",
            f"The kit's figures are read from its own Liberty, {kit_names},",
            f"and those of {data['cell']} from {ours_names}."),
        paragraph(
            "The kit measures slew from 20 to 80% of VDD and delay at 50% of VDD.",
            "The Quelm Liberty measures slew from VDD - 320 mV to VDD - 80 mV and delay at VDD - 200 mV.",
            "At the same slew an edge of the kit's latch therefore sweeps 60% of VDD,",
            "where an edge of the Quelm latch sweeps 240 mV.",
            "Each delay is the slower of rise and fall, and each setup and hold the larger of a rising and a falling D.",
            f"The input capacitance of {data['cell']} is the larger pin of each pair."),
        table,
        paragraph(f"{data['cell']} takes {show(ratio, 2)} times the area of {name}."),
    ]


def flip_flop_text(data, command):
    point = data["point"]
    track, hold, clock, tail, load = point["track"], point["hold"], point["clock"], point["tail"], point["load"]
    swing, tail_ua, load_ff, iref = point["swing_mv"], point["tail_ua"], point["load_ff"], data["iref_ua"]
    rows = [
        ("swing", f"Swing of each output, the one furthest from {swing} mV", "mV"),
        ("tail", f"Tail current of each latch with IREF = {iref} uA", "uA"),
        ("headroom", "Headroom of either tail drain above its knee", "mV"),
        ("delay", "Delay CLK to Q at the zero crossings, slower edge", "ps"),
        ("clock_to_q", f"Liberty delay CLK to Q at {load_ff} fF, slower edge and output", "ps"),
        ("slew", "Input slew of the Liberty figures, on CLK and D", "ps"),
        ("setup", "Setup of D before the rise of CLK, larger edge", "ps"),
        ("hold", "Hold of D after the rise of CLK, larger edge", "ps"),
        ("toggle", "Highest clock that captures data toggling every cycle", "GHz"),
        ("held", "Held share of the weaker latch against a turned input", ""),
        ("static", "Static power, VDD times both tail currents", "uW"),
        ("data_input", "Input capacitance, the larger of D and D_N", "fF"),
        ("clock_input", "Input capacitance, the larger of CLK and CLK_N", "fF"),
        ("area", "Area", "um2"),
    ]

    def device(size):
        return f"{size['w']:g} um wide, {size['l']:g} um long, {size['ng']} fingers"

    blocks = [
        paragraph(
            "CML_DFF is a current-mode logic D flip-flop for differential signals. Q takes the value of D at the rise of CLK.",
            "It is two latch cores in series. The master is transparent while CLK = 0 and the slave while CLK = 1,",
            "so that the slave holds what the master held when CLK rose.",
            f"Each core has a track pair ({device(track)}), a cross-coupled hold pair ({device(hold)}),",
            f"two rppd loads of {load['r_ohm'] / 1000:.2f} kohm and a clock pair ({device(clock)})",
            f"over its own tail ({device(tail)}), which mirrors the reference current of CML_BIAS through VBN, one to one.",
            f"Each core is built for a tail current of {tail_ua} uA, a swing of {swing} mV and {load_ff} fF on each output.",
            "The clock pair is half that of CML_DLAT and the hold pair wider, so that the slave holds against a master",
            "that has turned for a whole low clock phase behind one CML_BUF_X1 clock driver."),
        heading("Pins", "-"),
        pin_table(data),
        heading("Normal use", "-"),
        paragraph(
            "Drive D and D_N with a differential signal at VDD-referenced levels,",
            f"high at VDD and low at VDD - {swing} mV, and CLK and CLK_N with a differential clock at the same levels.",
            "Give each CML_DFF its own CML_BUF_X1 on the clock, because its CLK pin carries two clock pairs.",
            f"Tie VBN to the VBN net of one CML_BIAS that takes IREF = {iref} uA.",
            "D must settle the setup time before CLK rises and stay for the hold time after it.",
            "Q_N is always the complement of Q."),
        paragraph(
            "The cell draws both tail currents from VDD whenever VBN is biased, at every clock rate."),
        heading("Figures", "-"),
        paragraph(
            "Each figure names the run that made it.",
            "A signoff run figure comes from the extracted layout,",
            f"with D and CLK driven by CML_BUF_X1 cells and {load_ff} fF on each output.",
            "A Liberty figure comes from the Liberty of that corner,",
            f"read at {load_ff} fF on each output and at the input slew that a CML_BUF_X1 gives into {load_ff} fF,",
            "the same on CLK and on D."),
    ]
    for corner, figures in data["corners"].items():
        blocks += [heading(CORNERS[corner]["about"], "~"), figure_table(rows, figures)]
    blocks.append(paragraph(f"The critical charge of {data['cell']} is not measured yet."))
    return document(command, data["cell"], blocks + miss_blocks(data, rows) + flip_flop_comparison_blocks(data))


def flip_flop_comparison_blocks(data):
    load_ff = data["point"]["load_ff"]
    name = kit.KIT_FLIP_FLOP
    ours, theirs = data["corners"], data["kit"]
    here = COMPARISON_CORNER

    # Add the power at each clock rate
    power = [[f"Power at {ghz} GHz at {here} (uW)", show(kit.cmos_power(ours[here]["ours"], ghz * 1e9) * 1e6),
              show(kit.cmos_power(theirs[here], ghz * 1e9) * 1e6)] for ghz in POWER_GHZ]
    table, kit_names, ours_names, ratio = side_by_side(data, name, "CLK", power)
    return [
        heading("Beside the kit's flip-flop", "-"),
        paragraph(
            f"The table sets {data['cell']} beside the kit's {name}, a static CMOS flip-flop",
            "with an active-low reset that Q also takes at the rise of CLK.",
            f"Both are read at {load_ff} fF on each output and at the same slew on CLK and D,",
            f"the slew that a CML_BUF_X1 gives into {load_ff} fF at that corner.",
            f"The kit's figures are read from its own Liberty, {kit_names},",
            f"and those of {data['cell']} from {ours_names}."),
        paragraph(
            "The power at a clock rate is the static power plus the rate times the energy of a cycle",
            "in which the data toggle every cycle: half a rise and half a fall of each output from CLK,",
            "each with half its C VDD squared. The clock pin's own energy is left out for both cells,",
            "which leaves the kit's figure lower than its real power.",
            f"{data['cell']} draws its tail currents at every rate, so its power hardly changes with the clock."),
        table,
        paragraph(f"{data['cell']} takes {show(ratio, 2)} times the area of {name}."),
    ]


# Command line

def write(values_path=VALUES, config=CONFIG, library_dir=LIBRARY_DIR, out=OUT, command="python3 -m quelm.datasheet",
          extracted_dir=EXTRACTED_DIR, drc_log=None):
    """Write every datasheet, or none when a figure is missing. Returns the paths written.

    drc_log is a log of make quelm-drc. Without it the hold-drain spacing is
    read from the clean copy of the signoff run that wrote values_path.
    """
    values = Values(values_path, config)
    libraries = quelm_libraries(library_dir, values)
    errors, texts = [], {}

    # Make each cell's text, collecting every failure
    try:
        kits = kit_libraries()
        netlist = Path(extracted_dir) / "CML_BUF_X1.spice"
        texts["CML_BUF_X1"] = buffer_text(buffer_data(values, libraries, kits, netlist), command)
    except DatasheetError as error:
        errors.append(f"CML_BUF_X1: {error}")
    try:
        kits = kit_libraries()
        if drc_log is None:
            drain = drain_spacing(signoff_drc_log(values_path), "CML_DLAT", f"{DRC_COMMAND} in the clean copy of signoff run {config}")
        else:
            drain = drain_spacing(drc_log, "CML_DLAT", DRC_COMMAND)
        texts["CML_DLAT"] = latch_text(latch_data(values, libraries, kits, drain, Path(extracted_dir) / "CML_DLAT.spice"), command)
    except DatasheetError as error:
        errors.append(f"CML_DLAT: {error}")
    try:
        kits = kit_libraries()
        texts["CML_DFF"] = flip_flop_text(flip_flop_data(values, libraries, kits), command)
    except DatasheetError as error:
        errors.append(f"CML_DFF: {error}")
    try:
        texts["CML_BIAS"] = bias_text(bias_data(values, libraries), command)
    except DatasheetError as error:
        errors.append(f"CML_BIAS: {error}")
    if errors:
        raise DatasheetError("no datasheet written\n  " + "\n  ".join(errors))

    # Write them together
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        path = out / f"{cell}.rst"
        path.write_text(text, encoding="utf-8")
        written.append(path)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m quelm.datasheet", description="Write the cell datasheets")
    parser.add_argument("--values", default=str(VALUES), help="values.csv of a signoff run")
    parser.add_argument("--config", default=str(CONFIG), help="the signoff configuration that made it")
    parser.add_argument("--lib-dir", default=str(LIBRARY_DIR), help="folder of the Quelm Liberty files")
    parser.add_argument("--out", default=str(OUT), help="folder of the datasheets")
    parser.add_argument("--extracted-dir", default=str(EXTRACTED_DIR), help="folder of the extracted netlists")
    parser.add_argument("--drc-log", help="log of make quelm-drc, by default the one of the signoff run's clean copy")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m quelm.datasheet"] + ([shlex.join(argv)] if argv else []))
    print(f"datasheet: reading {args.values} and the Liberty in {args.lib_dir}", flush=True)
    try:
        written = write(args.values, args.config, args.lib_dir, args.out, command, args.extracted_dir, args.drc_log)
    except (DatasheetError, design_points.DesignPointError) as error:
        print(f"datasheet: ERROR: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
