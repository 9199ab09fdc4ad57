# Liberty reader and table lookup

import math
import re
from bisect import bisect_right
from pathlib import Path

# Tokens of the Liberty syntax
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')
COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
CONTINUATION = re.compile(r"\\\r?\n")

# Units in SI
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
POWER_UNITS = {"1fW": 1e-15, "1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3, "1W": 1.0}
VOLTAGE_UNITS = {"1mV": 1e-3, "1V": 1.0}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}

# Share of an index edge within which a point is on the edge
EDGE_SHARE = 1e-12

# Table variables that the lookup knows, each with the name of its axis
VARIABLES = {
    "input_net_transition": "slew",
    "input_transition_time": "slew",
    "total_output_net_capacitance": "load",
    "constrained_pin_transition": "constrained",
    "related_pin_transition": "related",
}


class LibertyReadError(Exception):
    """A Liberty file that cannot give the figure asked for"""


class Group:
    """One Liberty group with its attributes and subgroups"""

    def __init__(self, kind, names, line, path, parent=None):
        self.kind = kind
        self.names = names
        self.line = line
        self.path = path
        self.parent = parent
        self.simple = []
        self.complex = []
        self.groups = []

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def where(self):
        """The chain of groups down to this one, with the file and line"""
        chain, group = [], self
        while group is not None and group.kind != "file":
            chain.append(f"{group.kind} ({', '.join(group.names)})")
            group = group.parent
        return f"{' '.join(reversed(chain))} in {self.path}:{self.line}"

    def attribute(self, name):
        """The value of a simple attribute given once"""
        found = [value for key, value, _ in self.simple if key == name]
        if not found:
            raise LibertyReadError(f"{self.where()} has no {name}")
        if len(found) > 1:
            raise LibertyReadError(f"{self.where()} gives {name} {len(found)} times")
        return found[0]

    def has(self, name):
        return any(key == name for key, _, _ in self.simple)

    def number(self, name):
        """A simple attribute that must be a finite number"""
        return number(self.attribute(name), f"{name} of {self.where()}")

    def arguments(self, name):
        """The arguments of a complex attribute given once"""
        found = [values for key, values, _ in self.complex if key == name]
        if not found:
            raise LibertyReadError(f"{self.where()} has no {name}")
        if len(found) > 1:
            raise LibertyReadError(f"{self.where()} gives {name} {len(found)} times")
        return found[0]

    def has_arguments(self, name):
        return any(key == name for key, _, _ in self.complex)

    def children(self, kind, name=None):
        """Subgroups of one kind, and of one name if given"""
        return [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]

    def child(self, kind, name=None):
        """The one subgroup of a kind and name"""
        found = self.children(kind, name)
        label = f"{kind} ({name})" if name is not None else kind
        if not found:
            raise LibertyReadError(f"{self.where()} has no {label}")
        if len(found) > 1:
            raise LibertyReadError(f"{self.where()} has {len(found)} groups {label}")
        return found[0]


def number(text, what):
    """A finite number from a Liberty value, or an error that names it"""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LibertyReadError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise LibertyReadError(f"{what} is {text!r}, not a finite number")
    return value


def numbers(text, what):
    """A comma-separated list of finite numbers"""
    words = [word.strip() for word in text.split(",")]
    if not words or any(not word for word in words):
        raise LibertyReadError(f"{what} is {text!r}, not a list of numbers")
    return [number(word, what) for word in words]


# Parser

def _tokens(text):
    """Tokens with their line numbers, comments and line continuations removed"""
    text = COMMENT.sub(lambda match: "\n" * match[0].count("\n"), text)
    text = CONTINUATION.sub(" ", text)
    line = 1
    position = 0
    for match in TOKEN.finditer(text):
        line += text.count("\n", position, match.start())
        position = match.start()
        yield match[0], line


def _unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text, path="<text>"):
    """Parse Liberty text into its top group"""
    tokens = list(_tokens(text))
    index = 0

    def expect(wanted, after):
        nonlocal index
        if index >= len(tokens):
            raise LibertyReadError(f"{path}: the file ends where {wanted!r} should follow {after}")
        token, line = tokens[index]
        if token != wanted:
            raise LibertyReadError(f"{path}:{line}: {token!r} where {wanted!r} should follow {after}")
        index += 1

    def read_arguments(name, line):
        # Read a parenthesised list up to its closing bracket
        nonlocal index
        values, current = [], []
        while True:
            if index >= len(tokens):
                raise LibertyReadError(f"{path}:{line}: the arguments of {name} are not closed")
            token, _ = tokens[index]
            index += 1
            if token == ")":
                if current:
                    values.append(" ".join(current))
                return values
            if token == ",":
                values.append(" ".join(current))
                current = []
            elif token in "{};:" and len(token) == 1:
                raise LibertyReadError(f"{path}:{line}: {token!r} inside the arguments of {name}")
            else:
                current.append(_unquote(token))

    def read_group(group):
        nonlocal index
        while True:
            if index >= len(tokens):
                if group.parent is None:
                    return
                raise LibertyReadError(f"{path}: the file ends inside {group.where()}")
            token, line = tokens[index]
            if token == "}":
                if group.parent is None:
                    raise LibertyReadError(f"{path}:{line}: a '}}' closes no group")
                index += 1
                return
            if token in "(){}:;," and len(token) == 1:
                raise LibertyReadError(f"{path}:{line}: {token!r} where a statement should begin")
            name = token
            index += 1
            if index >= len(tokens):
                raise LibertyReadError(f"{path}: the file ends after {name!r}")
            token, _ = tokens[index]

            # Read a simple attribute up to its semicolon
            if token == ":":
                index += 1
                words = []
                while index < len(tokens) and tokens[index][0] != ";":
                    if tokens[index][0] in ("{", "}", ":"):
                        raise LibertyReadError(f"{path}:{tokens[index][1]}: {name} has no ';' before {tokens[index][0]!r}")
                    words.append(_unquote(tokens[index][0]))
                    index += 1
                expect(";", f"the value of {name} at line {line}")
                if not words:
                    raise LibertyReadError(f"{path}:{line}: {name} has no value")
                group.simple.append((name, " ".join(words), line))
                continue

            # Read a complex attribute or a group
            if token == "(":
                index += 1
                values = read_arguments(name, line)
                if index < len(tokens) and tokens[index][0] == "{":
                    index += 1
                    child = Group(name, values, line, path, group)
                    group.groups.append(child)
                    read_group(child)
                    continue
                expect(";", f"the arguments of {name} at line {line}")
                group.complex.append((name, values, line))
                continue
            raise LibertyReadError(f"{path}:{line}: {name!r} is followed by {token!r}, not ':' or '('")

    top = Group("file", [], 1, path)
    read_group(top)
    libraries = top.children("library")
    if len(libraries) != 1 or len(top.groups) != 1 or top.simple or top.complex:
        raise LibertyReadError(f"{path}: holds {len(libraries)} library groups and {len(top.groups) - len(libraries)} other statements, not one library")
    library = libraries[0]
    library.parent = None
    return library


# Library

class Library:
    """A parsed Liberty library with its units in SI"""

    def __init__(self, path):
        self.path = Path(path)
        try:
            text = self.path.read_text(encoding="utf-8")
        except FileNotFoundError:
            raise LibertyReadError(f"{self.path}: Liberty file not found") from None
        except (OSError, UnicodeDecodeError) as error:
            raise LibertyReadError(f"{self.path}: Liberty file cannot be read ({error})") from None
        self.group = parse(text, str(self.path))
        self.name = self.group.name

        # Convert the units
        self.time = self._unit("time_unit", TIME_UNITS)
        self.voltage = self._unit("voltage_unit", VOLTAGE_UNITS)
        self.leakage = self._unit("leakage_power_unit", POWER_UNITS)
        self.capacitance = self._capacitance_unit()
        self.energy = self.capacitance * self.voltage ** 2

        # Collect the table templates
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in self.group.children(kind):
                self.templates[template.name] = template

    def _unit(self, name, known):
        text = self.group.attribute(name).replace(" ", "")
        if text not in known:
            raise LibertyReadError(f"{self.path}: {name} {text!r} is none of {', '.join(known)}")
        return known[text]

    def _capacitance_unit(self):
        values = self.group.arguments("capacitive_load_unit")
        if len(values) != 2 or values[1].strip().lower() not in CAPACITANCE_UNITS:
            raise LibertyReadError(f"{self.path}: capacitive_load_unit {values} is not (number, ff|pf|nf)")
        scale = number(values[0], f"capacitive_load_unit of {self.path}")
        return scale * CAPACITANCE_UNITS[values[1].strip().lower()]

    def cell(self, name):
        return self.group.child("cell", name)

    def voltage_of_library(self):
        """Nominal VDD in V"""
        return self.group.number("nom_voltage") * self.voltage

    def area(self, cell):
        """Cell area in um2, as the Liberty gives it"""
        value = self.cell(cell).number("area")
        if value <= 0:
            raise LibertyReadError(f"area of {self.cell(cell).where()} is {value}, not positive")
        return value

    def pins(self, cell):
        """(name, direction) of every pin and pg_pin of a cell, in file order"""
        found = []
        for group in self.cell(cell).groups:
            if group.kind == "pin":
                found.append((group.name, group.attribute("direction")))
            elif group.kind == "pg_pin":
                found.append((group.name, group.attribute("pg_type")))
        return found

    def pin_capacitance(self, cell, pin):
        """Input capacitance of a pin in F"""
        group = self.cell(cell).child("pin", pin)
        value = group.number("capacitance")
        if value <= 0:
            raise LibertyReadError(f"capacitance of {group.where()} is {value}, not positive")
        return value * self.capacitance

    def max_capacitance(self, cell, pin):
        """max_capacitance of an output pin in F, or None where the pin gives none"""
        group = self.cell(cell).child("pin", pin)
        if not group.has("max_capacitance"):
            return None
        value = group.number("max_capacitance")
        if value <= 0:
            raise LibertyReadError(f"max_capacitance of {group.where()} is {value}, not positive")
        return value * self.capacitance

    def leakage_power(self, cell):
        """cell_leakage_power in W"""
        group = self.cell(cell)
        value = group.number("cell_leakage_power")
        if value < 0:
            raise LibertyReadError(f"cell_leakage_power of {group.where()} is {value}, negative")
        return value * self.leakage

    def arc(self, cell, pin, related):
        """The one timing group of an output pin for a related pin"""
        group = self.cell(cell).child("pin", pin)
        found = [timing for timing in group.children("timing")
                 if _unquote(timing.attribute("related_pin")) == related]
        if len(found) != 1:
            raise LibertyReadError(f"{group.where()} has {len(found)} timing groups with related_pin {related}, not one")
        return found[0]

    def internal_power(self, cell, pin, related):
        """The one internal_power group of a pin for a related pin"""
        group = self.cell(cell).child("pin", pin)
        found = [power for power in group.children("internal_power")
                 if _unquote(power.attribute("related_pin")) == related]
        if len(found) != 1:
            raise LibertyReadError(f"{group.where()} has {len(found)} internal_power groups with related_pin {related}, not one")
        if found[0].has("when"):
            raise LibertyReadError(f"{found[0].where()} holds a when condition, which the reader does not sum over")
        return found[0]

    def constraint(self, cell, pin, related, kind):
        """The one timing group of an input pin of one constraint type for a related pin"""
        group = self.cell(cell).child("pin", pin)
        found = [timing for timing in group.children("timing")
                 if _unquote(timing.attribute("related_pin")) == related and timing.has("timing_type")
                 and timing.attribute("timing_type") == kind]
        if len(found) != 1:
            raise LibertyReadError(f"{group.where()} has {len(found)} timing groups of type {kind} with related_pin {related}, not one")
        return found[0]

    def table(self, group, kind, scale):
        """A lookup table of a timing or internal_power group, scaled to SI"""
        return Table(self, group.child(kind), scale)


class Table:
    """A 1D or 2D Liberty table over input slew and output load, or over the slews of a constraint"""

    def __init__(self, library, group, scale):
        self.where = group.where()
        template_name = group.name
        if template_name == "scalar":
            raise LibertyReadError(f"{self.where} is a scalar table, not one over slew and load")
        template = library.templates.get(template_name)
        if template is None:
            raise LibertyReadError(f"{self.where} names the template {template_name!r}, which the library does not define")

        # Name the axes from the template
        variables = []
        for key in ("variable_1", "variable_2"):
            if template.has(key):
                variable = template.attribute(key)
                if variable not in VARIABLES:
                    raise LibertyReadError(f"{template.where()} has {key} {variable}, which is none of {', '.join(VARIABLES)}")
                axis = VARIABLES[variable]
                if axis in [name for name, _ in variables]:
                    raise LibertyReadError(f"{template.where()} gives the {axis} axis twice")
                variables.append((axis, library.capacitance if axis == "load" else library.time))
        if not variables:
            raise LibertyReadError(f"{template.where()} has no variable_1")

        # Read the indices, the table's own before the template's
        self.axes = {}
        for position, (axis, unit) in enumerate(variables, start=1):
            key = f"index_{position}"
            source = group if group.has_arguments(key) else template
            values = source.arguments(key)
            if len(values) != 1:
                raise LibertyReadError(f"{key} of {source.where()} is not one quoted list")
            index = [value * unit for value in numbers(values[0], f"{key} of {source.where()}")]
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise LibertyReadError(f"{key} of {source.where()} does not rise")
            self.axes[axis] = index
        self.order = [axis for axis, _ in variables]

        # Read the values row by row
        rows = [numbers(row, f"values of {self.where}") for row in group.arguments("values")]
        first = self.axes[self.order[0]]
        if len(self.order) == 1:
            if len(rows) != 1 or len(rows[0]) != len(first):
                raise LibertyReadError(f"values of {self.where} are {len(rows)} rows, not one row of {len(first)}")
            self.values = [[value * scale] for value in rows[0]]
        else:
            second = self.axes[self.order[1]]
            if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
                shape = " and ".join(str(len(row)) for row in rows)
                raise LibertyReadError(f"values of {self.where} are rows of {shape}, not {len(first)} rows of {len(second)}")
            self.values = [[value * scale for value in row] for row in rows]

    def at(self, slew=None, load=None, constrained=None, related=None):
        """Bilinear value at a point inside the table, in SI"""
        point = {"slew": slew, "load": load, "constrained": constrained, "related": related}
        weights = []
        for axis in self.order:
            if point[axis] is None:
                raise LibertyReadError(f"{self.where} needs the {axis} to look up")
            weights.append(_bracket(self.axes[axis], point[axis], axis, self.where))
        unused = [axis for axis, value in point.items() if value is not None and axis not in self.order]
        if unused:
            raise LibertyReadError(f"{self.where} does not vary with {' or '.join(unused)}")

        # Weigh the two or four corners around the point
        if len(weights) == 1:
            (low, high, share), = weights
            return (1 - share) * self.values[low][0] + share * self.values[high][0]
        (row_low, row_high, row_share), (column_low, column_high, column_share) = weights
        return ((1 - row_share) * (1 - column_share) * self.values[row_low][column_low]
                + row_share * (1 - column_share) * self.values[row_high][column_low]
                + (1 - row_share) * column_share * self.values[row_low][column_high]
                + row_share * column_share * self.values[row_high][column_high])


def _bracket(index, value, axis, where):
    """(lower, upper, share) of the index points around a value inside the index"""
    # Take a point on an edge as inside, because scaling to SI rounds the index
    # points by a few parts in 1e16
    edge = EDGE_SHARE * max(abs(index[0]), abs(index[-1]))
    if not math.isfinite(value) or value < index[0] - edge or value > index[-1] + edge:
        raise LibertyReadError(f"{where}: {axis} {value:.6g} lies outside the table, from {index[0]:.6g} to {index[-1]:.6g}")
    value = min(max(value, index[0]), index[-1])
    if len(index) == 1:
        return 0, 0, 0.0
    upper = min(bisect_right(index, value), len(index) - 1)
    lower = upper - 1
    return lower, upper, (value - index[lower]) / (index[upper] - index[lower])
