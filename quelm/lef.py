"""LEF abstract of a drawn Quelm cell"""

import argparse
import shlex
import sys
from pathlib import Path

import klayout.db as kdb

# Kit layers, GDS layer and datatype
METAL_LAYERS = [
    # LEF name, drawing, pin, text
    ("Metal1", (8, 0), (8, 2), (8, 25)),
    ("Metal2", (10, 0), (10, 2), (10, 25)),
    ("Metal3", (30, 0), (30, 2), (30, 25)),
]
BOUNDARY_LAYER = (189, 4)

# Quelm conventions
DBU_UM = 0.001
SITE = "QuelmSite"
POWER_PORTS = {"VDD": "POWER"}
GROUND_PORTS = {"VSS": "GROUND"}
RAIL_LAYER = "Metal1"

# PININFO letters
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class LefError(Exception):
    """A layout or schematic that cannot give a LEF"""


# Schematic

def read_cdl(path):
    """Return {subckt: {"ports": [...], "directions": {port: letter}}} of a CDL file"""
    path = Path(path)

    # Read the whole file
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LefError(f"{path}: schematic not found")
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"{path}: schematic cannot be read ({error})")

    # Join continuation lines
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))

    # Walk the subcircuits
    subckts = {}
    current = None
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        keyword = words[0].upper()

        if keyword == ".SUBCKT":
            if current is not None:
                raise LefError(f"{where}: .SUBCKT inside {current} before its .ENDS")
            if len(words) < 2:
                raise LefError(f"{where}: .SUBCKT without a name")
            current = words[1]
            if current in subckts:
                raise LefError(f"{where}: subcircuit {current} defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            if len(set(ports)) != len(ports):
                raise LefError(f"{where}: subcircuit {current} repeats a port")
            subckts[current] = {"ports": ports, "directions": {}}

        elif keyword == "*.PININFO":
            if current is None:
                raise LefError(f"{where}: *.PININFO outside a subcircuit")
            directions = subckts[current]["directions"]
            for entry in words[1:]:
                name, colon, letter = entry.partition(":")
                if not colon or not name or letter.upper() not in DIRECTIONS:
                    raise LefError(f"{where}: garbled PININFO entry '{entry}'")
                if name in directions:
                    raise LefError(f"{where}: port {name} given twice in PININFO")
                directions[name] = letter.upper()

        elif keyword == ".ENDS":
            if current is None:
                raise LefError(f"{where}: .ENDS without a .SUBCKT")
            current = None

    if current is not None:
        raise LefError(f"{path}: subcircuit {current} has no .ENDS")
    if not subckts:
        raise LefError(f"{path}: no .SUBCKT found")
    return subckts


def cell_ports(path, cell):
    """Return the ordered ports of a cell and their PININFO letters"""
    subckts = read_cdl(path)
    if cell not in subckts:
        raise LefError(f"{path}: no subcircuit {cell} (found {', '.join(sorted(subckts))})")
    ports = subckts[cell]["ports"]
    directions = subckts[cell]["directions"]

    # Match ports and PININFO
    if not ports:
        raise LefError(f"{path}: subcircuit {cell} has no ports")
    if not directions:
        raise LefError(f"{path}: subcircuit {cell} has no *.PININFO line")
    for port in ports:
        if port not in directions:
            raise LefError(f"{path}: port {port} of {cell} has no PININFO direction")
    for name in directions:
        if name not in ports:
            raise LefError(f"{path}: PININFO names {name}, which is no port of {cell}")
    return ports, directions


# Layout

def um(value):
    """Format a length in database units (1 nm) as um with 3 decimals"""
    sign = "-" if value < 0 else ""
    value = abs(value)
    return f"{sign}{value // 1000}.{value % 1000:03d}"


def rectangles(region, what):
    """Decompose a region into sorted boxes"""
    boxes = []
    merged = region.merged()
    for polygon in merged.each():
        # Refuse all-angle shapes, which LEF RECT cannot hold
        if not polygon.is_box():
            for edge in polygon.each_edge():
                if edge.dx() != 0 and edge.dy() != 0:
                    raise LefError(f"{what}: shape at {polygon.bbox()} is not Manhattan")
        for piece in polygon.decompose_convex(kdb.Polygon.PO_horizontal):
            if not piece.is_box():
                raise LefError(f"{what}: shape at {polygon.bbox()} does not split into rectangles")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def read_layout(path):
    """Read a GDS and return its layout and single top cell"""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: layout not found")

    # Read the GDS, which raises on a garbled stream
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: layout cannot be read ({str(error).splitlines()[0]})")

    # Require one top cell at the Quelm database unit
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise LefError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise LefError(f"{path}: database unit {layout.dbu} um, the cells are drawn at {DBU_UM} um")
    return layout, tops[0]


def flat_region(layout, cell, gds_layer):
    """Return the merged shapes of one layer, flattened through the hierarchy"""
    index = layout.find_layer(*gds_layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def top_labels(layout, cell, gds_layer):
    """Return (name, point) of the texts of one layer in the top cell"""
    index = layout.find_layer(*gds_layer)
    if index is None:
        return []
    labels = []
    for shape in cell.shapes(index).each(kdb.Shapes.STexts):
        text = shape.text
        labels.append((text.string.strip(), text.trans.disp))
    return sorted(labels, key=lambda label: (label[0], label[1].x, label[1].y))


def cell_box(layout, cell, path):
    """Return the prBoundary box, which gives SIZE"""
    index = layout.find_layer(*BOUNDARY_LAYER)
    boundary = kdb.Region()
    if index is not None:
        boundary = kdb.Region(cell.shapes(index)).merged()
    layer = f"{BOUNDARY_LAYER[0]}/{BOUNDARY_LAYER[1]}"

    # Require one box at the origin
    if boundary.is_empty():
        raise LefError(f"{path}: cell {cell.name} has no prBoundary ({layer}) in its top cell")
    if boundary.count() != 1 or not boundary.is_box():
        raise LefError(f"{path}: prBoundary ({layer}) of {cell.name} is not one rectangle")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{path}: prBoundary of {cell.name} starts at ({um(box.left)}, "
                       f"{um(box.bottom)}), not at the origin")
    return box


# Abstract

def abstract(gds_path, cdl_path):
    """Return the cell's name, box, pins and obstructions"""
    layout, top = read_layout(gds_path)
    name = top.name
    ports, directions = cell_ports(cdl_path, name)
    box = cell_box(layout, top, gds_path)

    # Collect metal, pin shapes and labels per layer
    drawn = {}
    geometry = {port: {} for port in ports}
    for lef_layer, drawing, pin, text in METAL_LAYERS:
        drawn[lef_layer] = flat_region(layout, top, drawing)
        pin_shapes = list(flat_region(layout, top, pin).each())
        owners = [set() for _ in pin_shapes]

        # Find the pin shapes under each label
        for label, point in top_labels(layout, top, text):
            if label not in ports:
                raise LefError(f"{gds_path}: label {label} on {lef_layer} names no port of "
                               f"{name} in {cdl_path}")
            hits = [i for i, shape in enumerate(pin_shapes) if shape.inside(point)]
            if not hits:
                raise LefError(f"{gds_path}: label {label} at ({um(point.x)}, {um(point.y)}) "
                               f"sits on no {lef_layer} pin shape "
                               f"({pin[0]}/{pin[1]})")
            for i in hits:
                owners[i].add(label)

        # Gather each port's shapes, one owner per shape
        for i, shape in enumerate(pin_shapes):
            if len(owners[i]) > 1:
                raise LefError(f"{gds_path}: one {lef_layer} pin shape at {shape.bbox()} carries "
                               f"labels {' and '.join(sorted(owners[i]))}")
            for label in owners[i]:
                geometry[label].setdefault(lef_layer, kdb.Region()).insert(shape)

    # Check every port against the layout
    pins = []
    for port in ports:
        if not geometry[port]:
            raise LefError(f"{gds_path}: port {port} of {cdl_path} has no label in {name}")
        layers = {}
        for lef_layer, region in geometry[port].items():
            region = region.merged()
            if not (region - drawn[lef_layer]).is_empty():
                raise LefError(f"{gds_path}: pin {port} has {lef_layer} pin shapes outside "
                               f"the drawn {lef_layer}")
            layers[lef_layer] = region
        use = POWER_PORTS.get(port) or GROUND_PORTS.get(port) or "SIGNAL"
        rail = use != "SIGNAL"

        # Require a rail to cross the whole cell
        if rail:
            spans = [rect for rect in rectangles(layers.get(RAIL_LAYER, kdb.Region()), port)
                     if rect.left <= box.left and rect.right >= box.right]
            if not spans:
                raise LefError(f"{gds_path}: rail {port} has no {RAIL_LAYER} pin rectangle "
                               f"across the cell from {um(box.left)} to {um(box.right)}")

        pins.append({
            "name": port,
            "direction": DIRECTIONS[directions[port]],
            "use": use,
            "abutment": rail,
            "layers": [(lef_layer, rectangles(layers[lef_layer], f"pin {port}"))
                       for lef_layer, *_ in METAL_LAYERS if lef_layer in layers],
        })

    # Subtract pin shapes from metal for OBS
    obstructions = []
    for lef_layer, *_ in METAL_LAYERS:
        inner = drawn[lef_layer]
        for port in ports:
            if lef_layer in geometry[port]:
                inner = inner - geometry[port][lef_layer]
        boxes = rectangles(inner, f"OBS {lef_layer}")
        if boxes:
            obstructions.append((lef_layer, boxes))

    return {"name": name, "box": box, "pins": pins, "obstructions": obstructions}


def format_lef(cell, command):
    """Return the LEF text of one abstract"""
    name = cell["name"]
    box = cell["box"]
    lines = [
        f"# Written by {command}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    # Pins in schematic order
    for pin in cell["pins"]:
        lines.append(f"  PIN {pin['name']}")
        lines.append(f"    DIRECTION {pin['direction']} ;")
        lines.append(f"    USE {pin['use']} ;")
        if pin["abutment"]:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for lef_layer, boxes in pin["layers"]:
            lines.append(f"      LAYER {lef_layer} ;")
            for rect in boxes:
                lines.append(f"        RECT {um(rect.left)} {um(rect.bottom)} "
                             f"{um(rect.right)} {um(rect.top)} ;")
        lines.append("    END")
        lines.append(f"  END {pin['name']}")

    # Obstructions per layer
    if cell["obstructions"]:
        lines.append("  OBS")
        for lef_layer, boxes in cell["obstructions"]:
            lines.append(f"    LAYER {lef_layer} ;")
            for rect in boxes:
                lines.append(f"      RECT {um(rect.left)} {um(rect.bottom)} "
                             f"{um(rect.right)} {um(rect.top)} ;")
        lines.append("  END")

    lines.append(f"END {name}")
    lines.append("")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write_lef(gds_path, cdl_path, lef_path, command=None):
    """Write the LEF of a GDS and return its abstract"""
    if command is None:
        command = shlex.join(["python3", "-m", "quelm.lef", str(gds_path), str(cdl_path),
                              "-o", str(lef_path)])
    cell = abstract(gds_path, cdl_path)
    text = format_lef(cell, command)

    # Write only a complete file
    lef_path = Path(lef_path)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    lef_path.write_text(text, encoding="utf-8")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quelm.lef",
                                     description="Write the LEF abstract of a drawn Quelm cell.")
    parser.add_argument("gds", help="layout, one top cell named as the cell")
    parser.add_argument("cdl", help="schematic with the cell's .SUBCKT and *.PININFO")
    parser.add_argument("-o", "--output", required=True, help="LEF file to write")
    args = parser.parse_args(argv)

    # Build and write the abstract
    try:
        cell = write_lef(args.gds, args.cdl, args.output)
    except LefError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1

    # Report what was written
    box = cell["box"]
    obstruction_count = sum(len(boxes) for _, boxes in cell["obstructions"])
    print(f"lef: {cell['name']} {um(box.width())} x {um(box.height())} um, "
          f"{len(cell['pins'])} pins, {obstruction_count} OBS rectangles, wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
