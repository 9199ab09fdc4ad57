"""Quelm block connectivity check"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb

# Kit layers from Metal1 up, each metal followed by the cut above it
STACK = [
    ("Metal1", (8, 0)), ("Via1", (19, 0)),
    ("Metal2", (10, 0)), ("Via2", (29, 0)),
    ("Metal3", (30, 0)), ("Via3", (49, 0)),
    ("Metal4", (50, 0)), ("Via4", (66, 0)),
    ("Metal5", (67, 0)),
]
METALS = {name for name, _ in STACK if name.startswith("Metal")}

# DEF orientations as KLayout rotations and mirrors
ORIENTATIONS = {name: kdb.Trans(code % 4, code > 3, 0, 0) for code, name in enumerate("N W S E FS FW FN FE".split())}


class CheckError(Exception):
    """Views that cannot be checked"""


def read_lef(path):
    """{macro: (size in nm, {pin: [(layer, Box)]})} of one LEF file."""
    macros, macro, pin, layer = {}, None, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "MACRO":
            macro, pin = words[1], None
            macros[macro] = [None, {}]
        elif macro and words[0] == "SIZE":
            macros[macro][0] = (round(float(words[1]) * 1000), round(float(words[3]) * 1000))
        elif macro and words[0] == "PIN":
            pin, layer = words[1], None
            macros[macro][1][pin] = []
        elif macro and words[0] == "OBS":
            pin, layer = None, None
        elif pin and words[0] == "LAYER":
            layer = words[1]
        elif pin and words[0] == "RECT":
            corners = [round(float(word) * 1000) for word in words[1:5]]
            macros[macro][1][pin].append((layer, kdb.Box(*corners)))
        elif pin and words[0] in ("POLYGON", "PATH", "VIA"):
            raise CheckError(f"{path}:{number}: {words[0]} in a pin is not read here")
        elif words[:2] == ["END", pin]:
            pin = None
        elif words[:2] == ["END", macro]:
            macro = None
    return macros


def sections(text, name, required=True):
    """Entries of one DEF section, each as one line of words, as many as its header counts."""
    header = re.search(rf"^\s*{name} (\d+) ;", text, re.M)
    if not header:
        if required:
            raise CheckError(f"the DEF has no {name} section")
        return []
    body = re.search(rf"^\s*{name} \d+ ;(.*?)^\s*END {name}\b", text, re.M | re.S)
    if not body:
        raise CheckError(f"the DEF's {name} section has no END {name}")
    entries = [" ".join(entry.split()) for entry in body[1].split(";") if entry.strip()]
    if len(entries) != int(header[1]):
        raise CheckError(f"the DEF's {name} section counts {header[1]} entries and holds {len(entries)}")
    return entries


def read_def(path):
    """(scale to nm, {instance: (macro, point, orientation)}, {net: [(instance or PIN, pin)]}, {pin: [(layer, Box)]})."""
    text = path.read_text()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not units or "END DESIGN" not in text:
        raise CheckError(f"{path} is cut off or is not DEF")
    scale = 1000 / int(units[1])

    # Components
    instances = {}
    for entry in sections(text, "COMPONENTS"):
        place = re.search(r"\+ (?:PLACED|FIXED) \( (\S+) (\S+) \) (\w+)", entry)
        if not place:
            raise CheckError(f"the component {entry.split()[1]} is not placed")
        instances[entry.split()[1]] = (entry.split()[2], kdb.Point(round(int(place[1]) * scale), round(int(place[2]) * scale)), place[3])

    # Connections of regular and special nets
    nets = defaultdict(list)
    for entry in sections(text, "SPECIALNETS", required=False) + sections(text, "NETS"):
        name = entry.split()[1]
        for instance, pin in re.findall(r"\( (\S+) (\S+) \)", entry.partition(" + ")[0]):
            nets[name].append((instance, pin))

    # Top-level pins
    pins = defaultdict(list)
    for entry in sections(text, "PINS"):
        name = entry.split()[1]
        for port in entry.split("+ PORT")[1:]:
            place = re.search(r"(?:PLACED|FIXED|COVER) \( (\S+) (\S+) \) (\w+)", port)
            if not place:
                raise CheckError(f"the pin {name} is not placed")
            move = kdb.ICplxTrans(scale) * kdb.ICplxTrans(kdb.Trans(int(place[1]), int(place[2])) * ORIENTATIONS[place[3]])
            for layer, *corners in re.findall(r"LAYER (\S+)[^(]*\( (\S+) (\S+) \) \( (\S+) (\S+) \)", port):
                pins[name].append((layer, move * kdb.Box(*map(int, corners))))
    return instances, nets, pins


def placement(size, point, orientation):
    """Move of a macro whose turned outline has its lower left corner at the DEF point."""
    turn = ORIENTATIONS[orientation]
    corner = (turn * kdb.Box(0, 0, *size)).p1
    return kdb.Trans(point - corner) * turn


def terminals(macros, instances, nets, pins):
    """{net: [(terminal name, layer, Box)]}, with each (* PIN) of a special net spread over the instances."""
    found = defaultdict(list)
    for net, connections in nets.items():
        for instance, pin in connections:
            if instance == "PIN":
                if pin not in pins:
                    raise CheckError(f"the net {net} names the pin {pin}, which the PINS section lacks")
                found[net] += shape_terminals(f"PIN {pin}", pins[pin])
                continue
            chosen = instances if instance == "*" else {instance: instances.get(instance)}
            for name, place in chosen.items():
                if place is None:
                    raise CheckError(f"the net {net} names the instance {instance}, which is no component")
                macro, point, orientation = place
                if macro not in macros:
                    raise CheckError(f"no LEF gives the macro {macro}")
                size, shapes = macros[macro]
                if pin not in shapes:
                    if instance == "*":
                        continue
                    raise CheckError(f"{macro} has no pin {pin}")
                metal = [(layer, box) for layer, box in shapes[pin] if layer in METALS]
                if not metal:
                    raise CheckError(f"the pin {pin} of {macro} has no shape on Metal1 to Metal5")

                # Probe every shape of the pin, since one shape alone may be the one reached
                move = placement(size, point, orientation)
                found[net] += shape_terminals(f"{name}/{pin}", [(layer, move * box) for layer, box in metal])
    # Count a terminal once where a net stands in both NETS and SPECIALNETS
    return {net: list({name: (name, layer, box) for name, layer, box in found[net]}.values()) for net in found}


def shape_terminals(label, shapes):
    """One terminal for each shape of a pin, since each must join the net."""
    if len(shapes) == 1:
        return [(label, *shapes[0])]
    return [(f"{label} shape {number}", layer, box) for number, (layer, box) in enumerate(shapes, 1)]


def extract(gds, top_name):
    """Flat connectivity of the metals and cuts of the merged GDS: (LayoutToNetlist, {metal: layer})."""
    layout = kdb.Layout()
    layout.read(str(gds))
    if not layout.has_cell(top_name):
        raise CheckError(f"{gds} has no cell {top_name}")
    top = layout.cell(top_name)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise CheckError(f"{gds} has a database unit of {layout.dbu} um, not 1 nm")

    # Flatten first. Extracted hierarchically, the unrouted pins of every
    # instance of one cell share the cell's own net id and would read as joined.
    top.flatten(-1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    made = {}
    for name, (number, datatype) in STACK:
        made[name] = l2n.make_layer(layout.layer(number, datatype), name)
    for index, (name, _) in enumerate(STACK):
        l2n.connect(made[name])
        if index:
            l2n.connect(made[STACK[index - 1][0]], made[name])
    l2n.extract_netlist()
    return l2n, made


def probe(l2n, layer, box):
    """Cluster of the metal under a pin shape, or None where part of the shape is bare."""

    # Probe the centre and each corner 5 nm inside, since a shorter drawn shape
    # still covers the centre
    inset = min(5, box.width() // 2, box.height() // 2)
    inner = box.enlarged(-inset, -inset)
    points = [box.center(), inner.p1, inner.p2, kdb.Point(inner.left, inner.top), kdb.Point(inner.right, inner.bottom)]
    found = set()
    for point in points:
        piece = l2n.probe_net(layer, kdb.DPoint(point.x / 1000, point.y / 1000))
        found.add(piece.cluster_id if piece else None)
    return found.pop() if len(found) == 1 else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, help="merged block GDS")
    parser.add_argument("def_path", type=Path, help="routed DEF")
    parser.add_argument("--cells", nargs="+", required=True, help="row cells of the block")
    parser.add_argument("--lef", type=Path, default=Path("lef"), help="folder of the cell LEFs")
    parser.add_argument("--top", default="quelm_block", help="top cell")
    args = parser.parse_args()

    # Refuse missing views as unchecked, not as open nets
    for path in (args.gds, args.def_path):
        if not path.is_file():
            raise CheckError(f"{path} is missing")

    # Read the abstracts and the DEF
    macros = {}
    for cell in args.cells:
        path = args.lef / f"{cell}.lef"
        if not path.is_file():
            raise CheckError(f"{path} is missing")
        macros |= read_lef(path)
    instances, nets, pins = read_def(args.def_path)
    wanted = terminals(macros, instances, nets, pins)
    print(f"nets: {len(wanted)} nets with {sum(map(len, wanted.values()))} terminals from {args.def_path}")

    # Extract the merged layout
    l2n, layers = extract(args.gds, args.top)

    # Probe every terminal at the centre and the corners of its shape
    owner, unreached, opened = {}, [], []
    for net, found in sorted(wanted.items()):
        pieces = defaultdict(list)
        for name, layer, box in found:
            pieces[probe(l2n, layers[layer], box)].append(name)
        loose = pieces.pop(None, [])
        largest = max(pieces.values(), key=len, default=[])
        cut = loose + [name for names in pieces.values() if names is not largest for name in names]
        if cut:
            opened.append(net)
            unreached += cut
            print(f"nets: {net} is open, {len(cut)} of {len(found)} terminals off its largest piece: {', '.join(cut[:6])}")
        for piece in pieces:
            owner.setdefault(piece, set()).add(net)

    # Find pieces shared by two nets
    shorts = sorted(sorted(names) for names in owner.values() if len(names) > 1)
    for names in shorts:
        print(f"nets: shorted {', '.join(names)}")

    print(f"nets: {len(wanted)} nets, open nets {len(opened)}, unreached pins {len(unreached)}, shorts {len(shorts)}")
    return 1 if opened or unreached or shorts else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CheckError as error:
        print(f"nets: cannot check, {error}", file=sys.stderr)
        sys.exit(2)
