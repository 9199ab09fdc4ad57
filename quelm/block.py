"""Differential pair report of the routed block"""

import argparse
import math
import os
import re
import shlex
import sys
from pathlib import Path

# Default files of make block
DEFAULT_DEF = Path("build/block/quelm_block.def")
DEFAULT_OUTPUT = Path("build/block/pairs.txt")

# Net names
BIAS_NET = "VBN"
NEGATIVE_SUFFIXES = ("_N", "_n")

# DEF sections read entry by entry
READ_SECTIONS = ("COMPONENTS", "PINS", "NETS", "SPECIALNETS")

# DEF sections skipped up to their END
SKIPPED_SECTIONS = ("PROPERTYDEFINITIONS", "VIAS", "STYLES", "NONDEFAULTRULES", "REGIONS",
                    "PINPROPERTIES", "BLOCKAGES", "SLOTS", "FILLS", "SCANCHAINS", "GROUPS")

# DEF statements skipped up to their semicolon
SKIPPED_STATEMENTS = ("VERSION", "DIVIDERCHAR", "BUSBITCHARS", "TECHNOLOGY", "HISTORY",
                      "DIEAREA", "ROW", "TRACKS", "GCELLGRID", "COMPONENTMASKSHIFT")

# Options of a NETS entry
WIRING_TYPES = ("ROUTED", "FIXED", "COVER", "NOSHIELD")
SKIPPED_OPTIONS = ("USE", "SOURCE", "WEIGHT", "PROPERTY", "NONDEFAULTRULE", "ORIGINAL",
                   "PATTERN", "ESTCAP", "FIXEDBUMP", "FREQUENCY", "XTALK", "SHIELDNET", "VPIN")

# Words of a routing statement that are not via names
ROUTING_WORDS = {"NEW", "MASK", "RECT", "VIRTUAL", "TAPER", "TAPERRULE", "STYLE", "(", ")", "*", "+", ";"}
ORIENTATIONS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}

INTEGER = re.compile(r"[+-]?\d+")
TOKEN = re.compile(r'"[^"]*"|\S+')


class BlockError(Exception):
    """A DEF that cannot give the pair report"""


class Net:
    """One regular net with its connections and measured routing"""

    def __init__(self, name, line):
        self.name = name
        self.line = line
        self.connections = []
        self.statements = 0
        self.segments = 0
        self.length = 0.0
        self.vias = 0


class Design:
    """The parts of a routed DEF that the report needs, lengths in database units"""

    def __init__(self, path):
        self.path = path
        self.name = None
        self.units = None
        self.components = {}
        self.pins = []
        self.nets = {}
        self.sections = set()

    def um(self, length):
        return length / self.units


# Tokens

def tokens(text):
    """(word, line) of every DEF word, comments removed"""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        for match in TOKEN.finditer(line):
            word = match[0]
            if word.startswith("#"):
                break
            found.append((word, number))
    return found


class Reader:
    """A cursor over DEF words that names the file and line in its errors"""

    def __init__(self, words, path, whole="the file"):
        self.words = words
        self.path = path
        self.whole = whole
        self.index = 0

    def done(self):
        return self.index >= len(self.words)

    def peek(self):
        return None if self.done() else self.words[self.index][0]

    def line(self):
        if self.done():
            return self.words[-1][1] if self.words else 1
        return self.words[self.index][1]

    def fail(self, message):
        raise BlockError(f"{self.path}:{self.line()}: {message}")

    def next(self, wanted_for):
        if self.done():
            raise BlockError(f"{self.path}:{self.line()}: {self.whole} ends where {wanted_for} should follow")
        word = self.words[self.index][0]
        self.index += 1
        return word

    def expect(self, wanted, after):
        line = self.line()
        word = self.next(f"{wanted!r} after {after}")
        if word != wanted:
            raise BlockError(f"{self.path}:{line}: {word!r} where {wanted!r} should follow {after}")

    def integer(self, what):
        line = self.line()
        word = self.next(what)
        if not INTEGER.fullmatch(word):
            raise BlockError(f"{self.path}:{line}: {what} is {word!r}, not an integer")
        return int(word)

    def statement(self, first, line):
        """The words up to the next semicolon, which is consumed"""
        words = []
        while True:
            if self.done():
                raise BlockError(f"{self.path}: the file ends inside the statement {first} of line {line}")
            word, word_line = self.words[self.index]
            self.index += 1
            if word == ";":
                return words
            words.append((word, word_line))


# Top level

def parse(text, path):
    """Parse DEF text into a Design"""
    design = Design(path)
    reader = Reader(tokens(text), path)
    ended = False

    while not reader.done():
        line = reader.line()
        word = reader.next("a statement")

        # Stop at END DESIGN
        if word == "END":
            reader.expect("DESIGN", "END at the top level")
            ended = True
            break

        # Read the design name and units
        if word == "DESIGN":
            words = reader.statement(word, line)
            if len(words) != 1:
                reader.fail(f"DESIGN of line {line} gives {len(words)} words, not one name")
            design.name = words[0][0]
        elif word == "UNITS":
            reader.expect("DISTANCE", "UNITS")
            reader.expect("MICRONS", "UNITS DISTANCE")
            units = reader.integer("UNITS DISTANCE MICRONS")
            if units <= 0:
                reader.fail(f"UNITS DISTANCE MICRONS is {units}, not positive")
            reader.expect(";", "UNITS DISTANCE MICRONS")
            design.units = units

        # Read or skip the sections
        elif word in READ_SECTIONS:
            if word in design.sections:
                reader.fail(f"a second {word} section")
            design.sections.add(word)
            read_section(reader, design, word)
        elif word in SKIPPED_SECTIONS:
            skip_section(reader, word, line)
        elif word in SKIPPED_STATEMENTS:
            reader.statement(word, line)
        else:
            raise BlockError(f"{path}:{line}: {word!r} is no DEF statement that the report reads")

    # Check that the file is whole
    if not ended:
        raise BlockError(f"{path}: no END DESIGN, the file is cut off")
    if not reader.done():
        reader.fail(f"{reader.peek()!r} after END DESIGN")
    if design.name is None:
        raise BlockError(f"{path}: no DESIGN statement")
    if design.units is None:
        raise BlockError(f"{path}: no UNITS DISTANCE MICRONS statement")
    for section in ("COMPONENTS", "NETS"):
        if section not in design.sections:
            raise BlockError(f"{path}: no {section} section")
    return design


def skip_section(reader, name, line):
    """Skip a section up to END name"""
    while True:
        if reader.done():
            raise BlockError(f"{reader.path}: the file ends inside the {name} section of line {line}")
        word = reader.next(f"END {name}")
        if word == "END" and reader.peek() == name:
            reader.next(name)
            return


def read_section(reader, design, name):
    """Read the entries of one section and check their count"""
    count = reader.integer(f"the count of {name}")
    reader.expect(";", f"{name} {count}")
    entries = 0
    while True:
        line = reader.line()
        word = reader.next(f"an entry or END {name}")
        if word == "END":
            reader.expect(name, f"END in the {name} section")
            break
        if word != "-":
            raise BlockError(f"{reader.path}:{line}: {word!r} where a {name} entry should begin with '-'")
        words = reader.statement(f"{name} entry", line)
        if not words:
            raise BlockError(f"{reader.path}:{line}: a {name} entry without a name")
        entries += 1

        # Keep what the report uses
        if name == "COMPONENTS":
            read_component(design, words, line)
        elif name == "PINS":
            design.pins.append(words[0][0])
        elif name == "NETS":
            net = read_net(words, line, reader.path)
            if net.name in design.nets:
                raise BlockError(f"{reader.path}:{line}: net {net.name} is given twice")
            design.nets[net.name] = net

    if entries != count:
        raise BlockError(f"{reader.path}: the {name} section announces {count} entries and holds {entries}")


def read_component(design, words, line):
    if len(words) < 2:
        raise BlockError(f"{design.path}:{line}: component {words[0][0]} has no cell name")
    name, model = words[0][0], words[1][0]
    if name in design.components:
        raise BlockError(f"{design.path}:{line}: component {name} is given twice")
    design.components[name] = model


# Nets

def read_net(words, line, path):
    """Read one NETS entry, measuring its regular wiring"""
    entry = Reader(words, path, f"the NETS entry of line {line}")
    name = entry.next("the net name")
    if name in ("(", ")", "+", "*"):
        raise BlockError(f"{path}:{line}: a NETS entry begins with {name!r}, not a net name")
    net = Net(name, line)

    # Read the connections
    while entry.peek() == "(":
        entry.next("(")
        component = entry.next(f"a component in net {name}")
        pin = entry.next(f"a pin in net {name}")
        if component in ("(", ")", "+") or pin in ("(", ")", "+"):
            entry.fail(f"net {name} has a connection ( {component} {pin} ... ), not ( component pin )")
        if entry.peek() == "+":
            entry.next("+")
            entry.expect("SYNTHESIZED", f"'+' in a connection of net {name}")
        entry.expect(")", f"the connection ( {component} {pin} of net {name}")
        net.connections.append((component, pin))

    # Read the options
    while not entry.done():
        entry.expect("+", f"the connections of net {name}")
        option = entry.next(f"an option of net {name}")
        if option in WIRING_TYPES:
            read_wiring(entry, net)
        elif option in SKIPPED_OPTIONS:
            while not entry.done() and entry.peek() != "+":
                entry.next("")
        else:
            entry.fail(f"net {name} has the option + {option}, which the report does not read")
    return net


def read_wiring(entry, net):
    """Measure one regular wiring up to the next option"""
    while True:
        read_routing_statement(entry, net)
        if entry.peek() != "NEW":
            return
        entry.next("NEW")


def point(entry, net, previous):
    """One ( x y [ext] ) point, with * taken from the previous point"""
    values = []
    while True:
        word = entry.next(f"')' of a point in net {net.name}")
        if word == ")":
            break
        values.append((word, entry.words[entry.index - 1][1]))
    if len(values) not in (2, 3):
        entry.fail(f"net {net.name} has a point of {len(values)} values, not ( x y ) or ( x y ext )")

    # Resolve each coordinate
    coordinates = []
    for axis, (word, line) in enumerate(values[:2]):
        if word == "*":
            if previous is None:
                raise BlockError(f"{entry.path}:{line}: net {net.name} has '*' in the first point of a statement")
            coordinates.append(previous[axis])
        elif INTEGER.fullmatch(word):
            coordinates.append(int(word))
        else:
            raise BlockError(f"{entry.path}:{line}: net {net.name} has the coordinate {word!r}, not a number")
    if len(values) == 3 and not INTEGER.fullmatch(values[2][0]):
        raise BlockError(f"{entry.path}:{values[2][1]}: net {net.name} has the extension {values[2][0]!r}, not a number")
    return tuple(coordinates)


def segment_length(entry, net, start, end):
    """Length of one wire segment, which must be orthogonal or diagonal"""
    dx, dy = abs(end[0] - start[0]), abs(end[1] - start[1])
    if dx and dy and dx != dy:
        entry.fail(f"net {net.name} has a segment from {start} to {end}, neither orthogonal nor diagonal")
    return math.hypot(dx, dy)


def read_routing_statement(entry, net):
    """Measure one layer statement of a wiring, from its layer to the next NEW or option"""
    layer = entry.next(f"a layer in the wiring of net {net.name}")
    if layer in ROUTING_WORDS or INTEGER.fullmatch(layer):
        entry.fail(f"net {net.name} has {layer!r} where a routing layer should be")
    net.statements += 1

    # Skip the taper and style
    while entry.peek() in ("TAPER", "TAPERRULE", "STYLE"):
        word = entry.next("TAPER")
        if word == "TAPERRULE":
            entry.next("the TAPERRULE name")
        elif word == "STYLE":
            entry.integer("the STYLE number")

    # Read the first point
    if entry.peek() != "(":
        entry.fail(f"net {net.name} has {entry.peek()!r} where the first point on {layer} should be")
    entry.next("(")
    current = point(entry, net, None)

    # Walk the points, vias, patches and virtual steps.
    # Measure a segment between its two points and leave out the extension, which is an
    # end cap and not a run of wire. A RECT patch and a VIRTUAL step add no length.
    while not entry.done() and entry.peek() not in ("NEW", "+"):
        word = entry.next("a point or via")
        if word == "MASK":
            entry.integer(f"the MASK number in net {net.name}")
            if entry.peek() in ("NEW", "+", "MASK", "VIRTUAL", None):
                entry.fail(f"net {net.name} has MASK before {entry.peek()!r}")
            continue
        if word == "(":
            following = point(entry, net, current)
            length = segment_length(entry, net, current, following)
            net.length += length
            if length > 0:
                net.segments += 1
            current = following
        elif word == "RECT":
            entry.expect("(", f"RECT in net {net.name}")
            for _ in range(4):
                entry.integer(f"a RECT offset in net {net.name}")
            entry.expect(")", f"the RECT offsets of net {net.name}")
        elif word == "VIRTUAL":
            entry.expect("(", f"VIRTUAL in net {net.name}")
            current = point(entry, net, current)
        elif word in ROUTING_WORDS or INTEGER.fullmatch(word):
            entry.index -= 1
            entry.fail(f"net {net.name} has {word!r} where a point or via should be")
        else:
            net.vias += 1
            if entry.peek() in ORIENTATIONS:
                entry.next("the via orientation")


# Report

def read_design(path):
    """Parse a DEF file"""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise BlockError(f"{path}: DEF file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BlockError(f"{path}: DEF file cannot be read ({error})") from None
    return parse(text, str(path))


def pair_names(design):
    """(positive, negative) net names of every differential pair, in sorted order"""

    # Pair by name only. A net ending in _N or _n without its partner fails, while a
    # positive net without a negative one cannot be told from a single-ended net.
    pairs, missing = {}, []
    for name in design.nets:
        if not name.endswith(NEGATIVE_SUFFIXES):
            continue
        positive = name[:-2]
        if positive not in design.nets:
            missing.append(f"{name} has no partner net {positive}")
        elif positive in pairs:
            missing.append(f"{positive} has two partners, {pairs[positive]} and {name}")
        else:
            pairs[positive] = name
    if missing:
        raise BlockError(f"{design.path}: " + ", ".join(sorted(missing)))
    if not pairs:
        raise BlockError(f"{design.path}: no net name ends in _N or _n, so there is no differential pair")
    return [(positive, pairs[positive]) for positive in sorted(pairs)]


def check_pin_pairs(design, pairs):
    """Fail where the two pins of a cell's pair are not on the two nets of one pair"""

    # Map each pin to its net and each cell to its pins
    net_of_pin, pins_of_cell = {}, {}
    for net in design.nets.values():
        for component, pin in net.connections:
            if component != "PIN" and component not in design.components:
                raise BlockError(f"{design.path}:{net.line}: net {net.name} connects {component}, which is not in COMPONENTS")
            cell = design.components.get(component, "PIN")
            net_of_pin[(component, pin)] = (cell, net.name)
            pins_of_cell.setdefault(cell, set()).add(pin)

    # Look up the partner of every positive pin. A positive net whose partner pin sits
    # on a net of another name is caught here, which the names alone cannot show.
    # A pair taken crossed, its positive pin on the negative net, inverts the
    # signal and is still one pair.
    partner_of, wrong = dict(pairs) | {negative: positive for positive, negative in pairs}, []
    for (component, pin), (cell, net) in sorted(net_of_pin.items()):
        partner_pin = next((pin + suffix for suffix in NEGATIVE_SUFFIXES if pin + suffix in pins_of_cell[cell]), None)
        if partner_pin is None:
            continue
        where = "top-level pin" if component == "PIN" else f"pin of {component}"
        _, partner_net = net_of_pin.get((component, partner_pin), (cell, None))
        if partner_net is None:
            wrong.append(f"{where} {partner_pin} connects no net while {pin} is on {net}")
        elif partner_of.get(net) != partner_net:
            wrong.append(f"{where} {pin} is on {net} and {partner_pin} on {partner_net}, which are not one pair")
    if wrong:
        raise BlockError(f"{design.path}: " + ", ".join(wrong))


def measured(design, name, role):
    """A net that holds wire, or an error"""

    # Refuse a net with vias alone, because its zero length would be no measurement
    net = design.nets[name]
    if net.statements == 0:
        raise BlockError(f"{design.path}:{net.line}: {role} net {name} has no routing")
    if net.segments == 0:
        raise BlockError(f"{design.path}:{net.line}: {role} net {name} has routing but no wire segment, its length cannot be measured")
    return net


def measure(path):
    """Pairs, worst pair and bias net of a routed DEF"""
    design = read_design(path)

    # Check the pins of each pair, then measure both nets of each pair
    names = pair_names(design)
    check_pin_pairs(design, names)
    pairs = []
    for positive, negative in names:
        first = measured(design, positive, "pair")
        second = measured(design, negative, "pair")
        pairs.append({
            "pair": positive,
            "nets": (positive, negative),
            "lengths": (design.um(first.length), design.um(second.length)),
            "vias": (first.vias, second.vias),
            "difference": design.um(first.length - second.length),
        })

    # Take the first of the largest absolute differences
    worst = pairs[0]
    for pair in pairs[1:]:
        if abs(pair["difference"]) > abs(worst["difference"]):
            worst = pair

    # Count the cells on the bias net
    if BIAS_NET not in design.nets:
        raise BlockError(f"{design.path}: no net {BIAS_NET}")
    bias = measured(design, BIAS_NET, "bias")
    instances, component_pins, cells = set(), 0, {}
    for component, pin in bias.connections:
        if component == "PIN":
            continue
        if component == "*":
            raise BlockError(f"{design.path}:{bias.line}: net {BIAS_NET} connects ( * {pin} ), which names no instance")
        if component not in design.components:
            raise BlockError(f"{design.path}:{bias.line}: net {BIAS_NET} connects {component}, which is not in COMPONENTS")
        component_pins += 1
        if component not in instances:
            instances.add(component)
            model = design.components[component]
            cells[model] = cells.get(model, 0) + 1
    if not instances:
        raise BlockError(f"{design.path}:{bias.line}: net {BIAS_NET} reaches no cell instance")

    return {
        "design": design.name,
        "units": design.units,
        "components": len(design.components),
        "pins": len(design.pins),
        "nets": len(design.nets),
        "pairs": pairs,
        "worst": worst,
        "bias": {
            "net": BIAS_NET,
            "length": design.um(bias.length),
            "vias": bias.vias,
            "instances": len(instances),
            "component_pins": component_pins,
            "cells": cells,
        },
    }


def format_report(result, command):
    """Return the text of the pair report"""
    lines = [
        f"# Written by {command}",
        f"# Differential pairs of {result['design']}, lengths in um",
        "",
    ]

    # Table of the pairs
    header = ("pair", "net", "length", "vias", "partner", "length", "vias", "difference")
    rows = []
    for pair in result["pairs"]:
        (positive, negative), (first, second), (first_vias, second_vias) = pair["nets"], pair["lengths"], pair["vias"]
        rows.append((pair["pair"], positive, f"{first:.3f}", str(first_vias),
                     negative, f"{second:.3f}", str(second_vias), f"{pair['difference']:.3f}"))
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    numeric = {2, 3, 5, 6, 7}
    for row in [header] + rows:
        cells = [cell.rjust(width) if column in numeric else cell.ljust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())

    # Worst pair and bias net
    worst = result["worst"]
    bias = result["bias"]
    cells = ", ".join(f"{model} {count}" for model, count in sorted(bias["cells"].items()))
    lines += [
        "",
        f"worst difference {worst['difference']:.3f} um in pair {worst['pair']}",
        f"{bias['net']} length {bias['length']:.3f} um, {bias['vias']} vias, "
        f"reaches {bias['instances']} cell instances through {bias['component_pins']} component pins ({cells})",
    ]
    return "\n".join(lines) + "\n"


def write_report(def_path, output, command):
    """Measure a DEF and write its report, leaving no report when it fails"""
    output = Path(output)
    try:
        result = measure(def_path)
    except BlockError:
        if output.exists():
            output.unlink()
        raise
    text = format_report(result, command)

    # Write only a complete file
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text, encoding="utf-8")
    os.replace(partial, output)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quelm.block",
                                     description="Report the routed lengths of the block's differential pairs.")
    commands = parser.add_subparsers(dest="command", required=True)
    report = commands.add_parser("report", help="write the pair report of a routed DEF")
    report.add_argument("--def", dest="def_path", default=str(DEFAULT_DEF), help="routed DEF to read")
    report.add_argument("--output", default=str(DEFAULT_OUTPUT), help="report to write")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "quelm.block", "report",
                          "--def", args.def_path, "--output", args.output])

    # Measure and write
    print(f"block: reading {args.def_path}")
    try:
        result = write_report(args.def_path, args.output, command)
    except BlockError as error:
        print(f"block: error: {error}", file=sys.stderr)
        return 1

    # Report what was measured
    worst = result["worst"]
    bias = result["bias"]
    print(f"block: {result['design']}, {result['components']} components, {result['pins']} pins, {result['nets']} nets, "
          f"{len(result['pairs'])} differential pairs")
    print(f"block: worst difference {worst['difference']:.3f} um in pair {worst['pair']}")
    print(f"block: {bias['net']} {bias['length']:.3f} um to {bias['instances']} cell instances")
    print(f"block: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
