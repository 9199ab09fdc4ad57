# Wiring capacitance of extracted cells

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Extracted netlists of signoff extract
EXTRACTED_DIR = ROOT / "build" / "extracted"

# Wiring targets of the latch outputs, the architecture, section Levels and headroom
OTHER_NETS_LIMIT_FF = 3.0
BETWEEN_LIMIT_FF = 1.0

# Judge each figure as printed, to 0.001 fF. A sum of capacitors that adds up
# to a target in decimal can land a few bits above it in binary.
DECIMALS = 3

# Scale suffixes of a SPICE value. The pattern tries meg and mil before m.
SCALES = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?", re.IGNORECASE)

# Separator of a sub-node name from its net, as signoff writes a net split by resistors
PIECE = "__"

# Exit status of a figure over its target under --check, apart from 1 for an error and 2 for a wrong command line
OVER_STATUS = 3


class ExtractedError(Exception):
    pass


# Netlist

def spice_value(text):
    """A SPICE number such as 3.2e-16, 0.32f or 0.32fF, in SI units."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"value {text!r} is not a SPICE number")
    number, scale, _ = match.groups()
    value = float(number) * SCALES[scale.lower()] if scale else float(number)
    if not math.isfinite(value):
        raise ValueError(f"value {text!r} is not finite")
    return value


def _logical_lines(path, text):
    # Join continuation lines and drop comments, keeping the first line number
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ExtractedError(f"{path}:{number}: a continuation line starts the file")
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([number, stripped])
    return lines


def read_subcircuit(path, cell):
    """Ports and element lines of .subckt cell, as (ports, [(line number, words)])."""
    path = Path(path)

    # Read the file
    if not path.is_file():
        raise ExtractedError(f"no netlist {path}, run signoff extract signoff/quelm.toml {cell}")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractedError(f"{path}: cannot read the netlist ({error})") from None

    # Find the subcircuit and its end
    names, ports, elements, inside, found = [], None, [], False, False
    for number, line in _logical_lines(path, text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise ExtractedError(f"{path}:{number}: .subckt inside .subckt {cell}, the netlist is not flat")
            if len(words) < 2:
                raise ExtractedError(f"{path}:{number}: .subckt without a name")
            names.append(words[1])
            if words[1].lower() == cell.lower():
                if found:
                    raise ExtractedError(f"{path}:{number}: .subckt {cell} is given twice")
                ports = [word for word in words[2:] if "=" not in word]
                inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            elements.append((number, words))
    if not found:
        held = ", ".join(names) if names else "none"
        raise ExtractedError(f"{path} has no .subckt {cell} (subcircuits: {held})")
    if inside:
        raise ExtractedError(f"{path}: .subckt {cell} has no .ends")
    return ports, elements


def capacitors(path, elements):
    """Every C element as (first node, second node, farads). A line that does not read fails."""
    found = []
    for number, words in elements:
        if words[0][0] not in "Cc":
            continue

        # Read name, two nodes and one value, as signoff writes them
        line = " ".join(words)
        if len(words) != 4:
            raise ExtractedError(f"{path}:{number}: garbled capacitor line {line!r}, "
                                 f"{len(words)} words where name, two nodes and a value are expected")
        try:
            farads = spice_value(words[3])
        except ValueError as error:
            raise ExtractedError(f"{path}:{number}: garbled capacitor line {line!r}, {error}") from None
        if farads < 0:
            raise ExtractedError(f"{path}:{number}: garbled capacitor line {line!r}, the value is negative")
        found.append((words[1], words[2], farads))
    return found


def _mentioned(ports, elements):
    # Collect every word that could be a node, by lower-case name
    names = {port.lower(): port for port in ports}
    for _, words in elements:
        for word in words[1:]:
            if "=" not in word:
                names.setdefault(word.lower(), word)
    return names


def net_of(node, names):
    """The net of a node, where a net split by wiring resistors names its pieces NET__PIECE.

    The longest part before a __ that is itself a node is the net. A net whose
    own name holds __ is therefore read as a piece when the part before the __
    is also a node.
    """
    key = node.lower()
    cuts = [match.start() for match in re.finditer(PIECE, key)]
    for cut in reversed(cuts):
        if key[:cut] in names:
            return net_of(key[:cut], names)
    return key


# Figures

def _contributors(totals, names):
    # Sort the other nets by capacitance, largest first, ties by name
    rows = [(names.get(net, net), math.fsum(parts)) for net, parts in totals.items()]
    return sorted(rows, key=lambda row: (-row[1], row[0].lower()))


def wiring(cell, first="Q", second="Q_N", netlist=None):
    """Wiring capacitance of two nets of an extracted cell, in fF, against the output targets.

    Counts only the extracted C elements, summed over the sub-nodes of a net
    that resistors split. Returns a dict with the keys cell, netlist,
    capacitors, nets (per net other_ff, contributors, nodes, limit_ff,
    passes), between (ff, limit_ff, passes), inside (capacitors with both
    ends on one net, left out) and passes.
    """
    path = Path(netlist) if netlist else EXTRACTED_DIR / f"{cell}.spice"
    if first.lower() == second.lower():
        raise ExtractedError(f"the two nets are both {first}, give two different nets")

    # Read the subcircuit and its capacitors
    ports, elements = read_subcircuit(path, cell)
    names = _mentioned(ports, elements)
    found = capacitors(path, elements)
    for net in (first, second):
        if net.lower() not in names:
            raise ExtractedError(f"net {net} is not in .subckt {cell} of {path}")
    for net in (first, second):
        if net_of(net, names) != net.lower():
            raise ExtractedError(f"{net} is a piece of net {names[net_of(net, names)]} in {path}, give the whole net")

    # Sum each capacitor onto the nets it touches
    targets = {first.lower(): first, second.lower(): second}
    others = {key: {} for key in targets}
    nodes = {key: set() for key in targets}
    touched = {key: 0 for key in targets}
    between, inside = [], 0
    for one, other, farads in found:
        femto = farads * 1e15
        ends = [net_of(one, names), net_of(other, names)]
        for end, node in zip(ends, (one, other)):
            if end in targets:
                nodes[end].add(names.get(node.lower(), node))
                touched[end] += 1
        if ends[0] == ends[1]:
            inside += ends[0] in targets
        elif set(ends) == set(targets):
            between.append(femto)
        else:
            for end, far in (ends, ends[::-1]):
                if end in targets:
                    others[end].setdefault(far, []).append(femto)

    # Refuse a net that no capacitor touches, which would read as zero
    missing = [targets[key] for key in targets if touched[key] == 0]
    if missing:
        raise ExtractedError(f"no extracted capacitor touches {' or '.join(missing)} in .subckt {cell} of {path}")

    # Judge each figure against its target
    result = {"cell": cell, "netlist": str(path), "capacitors": len(found), "nets": {}, "inside": inside}
    for key, net in targets.items():
        other_ff = round(math.fsum(part for parts in others[key].values() for part in parts), DECIMALS)
        result["nets"][net] = {
            "other_ff": other_ff,
            "contributors": _contributors(others[key], names),
            "nodes": sorted(nodes[key], key=lambda node: (node.lower() != key, node.lower())),
            "limit_ff": OTHER_NETS_LIMIT_FF,
            "passes": other_ff <= OTHER_NETS_LIMIT_FF,
        }
    between_ff = round(math.fsum(between), DECIMALS)
    result["between"] = {"nets": (first, second), "ff": between_ff, "limit_ff": BETWEEN_LIMIT_FF,
                         "passes": between_ff <= BETWEEN_LIMIT_FF}
    result["passes"] = result["between"]["passes"] and all(net["passes"] for net in result["nets"].values())
    return result


# Printout

def report(result, top=5):
    """The figures as printed lines."""
    first, second = result["between"]["nets"]
    lines = [f"wiring of {result['cell']} from {result['netlist']}, {result['capacitors']} extracted capacitors",
             "",
             f"{'Figure':<32} {'fF':>8}  {'Target':<10} Result"]

    # List one row per figure
    rows = [(f"{net} to nets other than {partner}", result["nets"][net])
            for net, partner in ((first, second), (second, first))]
    for label, figure in rows:
        lines.append(f"{label:<32} {figure['other_ff']:>8.3f}  {'<= ' + format(figure['limit_ff'], 'g') + ' fF':<10} "
                     f"{'pass' if figure['passes'] else 'over'}")
    between = result["between"]
    lines.append(f"{first + ' to ' + second:<32} {between['ff']:>8.3f}  {'<= ' + format(between['limit_ff'], 'g') + ' fF':<10} "
                 f"{'pass' if between['passes'] else 'over'}")
    lines.append("")

    # Name the largest contributors and the nodes summed
    for net in (first, second):
        figure = result["nets"][net]
        largest = ", ".join(f"{other} {value:.3f}" for other, value in figure["contributors"][:top])
        lines.append(f"largest on {net} (fF): {largest or 'none'}")
    for net in (first, second):
        pieces = result["nets"][net]["nodes"]
        if len(pieces) > 1:
            lines.append(f"{net} is split into {len(pieces)} nodes by wiring resistors, summed over {', '.join(pieces)}")
        else:
            lines.append(f"{net} is one node, no wiring resistor splits it")
    if result["inside"]:
        count = f"{result['inside']} capacitor is" if result["inside"] == 1 else f"{result['inside']} capacitors are"
        lines.append(f"{count} left out, with both ends on {first} or both on {second}")
    lines.append("")
    lines.append("wiring: all targets met" if result["passes"] else "wiring: a figure is over its target")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quelm.extracted",
                                     description="Figures of the extracted netlists of signoff extract")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("wiring", help="wiring capacitance of two output nets against their targets")
    command.add_argument("cell", help="cell name, as in .subckt")
    command.add_argument("nets", nargs="*", help="the two nets, by default Q Q_N")
    command.add_argument("--netlist", help="extracted netlist, by default build/extracted/CELL.spice")
    command.add_argument("--check", action="store_true",
                         help=f"exit with {OVER_STATUS} when a figure is over its target")
    command.add_argument("--top", type=int, default=5, help="largest contributors to name per net")
    args = parser.parse_args(argv)
    if args.top < 0:
        parser.error(f"--top {args.top} is negative")
    if len(args.nets) not in (0, 2):
        parser.error(f"give two nets or none, not {len(args.nets)}")
    first, second = args.nets or ("Q", "Q_N")

    # Read and print
    try:
        result = wiring(args.cell, first, second, args.netlist)
    except ExtractedError as error:
        print(f"wiring: ERROR: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result, args.top)), flush=True)
    if args.check and not result["passes"]:
        print("wiring: --check fails, a figure is over its target", file=sys.stderr)
        return OVER_STATUS
    return 0


if __name__ == "__main__":
    sys.exit(main())
