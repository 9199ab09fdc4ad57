"""Flip-flop cases from copies of the drawn CML_DLAT"""

import os
import sys
from pathlib import Path

import klayout.db as db

from quelm_cell import LAYERS, output_path

# Drawn latch, or the GDS that QUELM_LATCH_GDS names
ROOT = Path(__file__).resolve().parents[3]
SOURCE = Path(os.environ.get("QUELM_LATCH_GDS", ROOT / "build" / "gds" / "CML_DLAT.gds"))

# Kit layers that the cases read beyond the template's
DEVICE_LAYERS = {"nwell": (31, 0), "polyres": (128, 0)}
CONDUCTORS = [("metal1", (8, 0)), ("via1", (19, 0)), ("metal2", (10, 0)), ("via2", (29, 0)), ("metal3", (30, 0)),
              ("via3", (49, 0)), ("metal4", (50, 0)), ("via4", (66, 0)), ("metal5", (67, 0))]

# Label prefix of each core after the first, so that no pin name repeats
PREFIXES = ["", "SLAVE_", "EXTRA_"]


def fail(message):
    sys.exit(f"case: {message}")


def inner_point(polygon):
    """A point inside a Manhattan polygon, the centre of its first convex piece."""
    for piece in polygon.decompose_convex():
        point = piece.bbox().center()
        if polygon.inside(point):
            return point
    fail(f"no inner point found in {polygon}")


def flat(layout, cell, key):
    return db.Region(cell.begin_shapes_rec(layout.layer(*key))).merged()


class Devices:
    """NMOS fingers of one flat cell with their nets, traced through Cont and the metal stack."""

    def __init__(self, layout, cell):
        # Derive the device layers as the rule deck describes them
        activ, gatpoly = flat(layout, cell, LAYERS["activ"]), flat(layout, cell, LAYERS["gatpoly"])
        nwell, polyres = flat(layout, cell, DEVICE_LAYERS["nwell"]), flat(layout, cell, DEVICE_LAYERS["polyres"])
        self.poly = (gatpoly - polyres).merged()
        self.diffusion = (activ - gatpoly).merged()
        self.gates = (activ & gatpoly) - nwell

        # Connect poly and diffusion through Cont to Metal1 and up the stack
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        poly = self.l2n.make_polygon_layer(layout.layer(*LAYERS["gatpoly"]), "gatpoly") - \
            self.l2n.make_polygon_layer(layout.layer(*DEVICE_LAYERS["polyres"]), "polyres")
        diffusion = self.l2n.make_polygon_layer(layout.layer(*LAYERS["activ"]), "activ") - \
            self.l2n.make_polygon_layer(layout.layer(*LAYERS["gatpoly"]), "gatpoly_cut")
        self.l2n.register(poly, "poly")
        self.l2n.register(diffusion, "diffusion")
        cont = self.l2n.make_polygon_layer(layout.layer(*LAYERS["cont"]), "cont")
        self.probe_layers = {"poly": poly, "diffusion": diffusion}
        for key in (poly, diffusion, cont):
            self.l2n.connect(key)
        self.l2n.connect(poly, cont)
        self.l2n.connect(diffusion, cont)
        stack = [cont] + [self.l2n.make_polygon_layer(layout.layer(*pair), name) for name, pair in CONDUCTORS]
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(upper)
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()

        # Group the fingers into devices by gate net and drain net
        self.devices = {}
        self.unread = 0
        for gate in self.gates.each():
            finger = db.Region(gate)
            sides = list(self.diffusion.interacting(finger).each())
            gate_poly = list(self.poly.interacting(finger).each())
            if len(sides) != 2 or len(gate_poly) != 1:
                self.unread += 1
                continue
            gate_net = self.net("poly", gate_poly[0])
            side_nets = [self.net("diffusion", side) for side in sides]
            if side_nets[0] == side_nets[1]:
                continue
            for drain_net in side_nets:
                self.devices.setdefault((gate_net, drain_net), []).append(gate)

    def net(self, layer, polygon):
        found = self.l2n.probe_net(self.probe_layers[layer], inner_point(polygon))
        if found is None:
            fail(f"no net under a {layer} polygon at {polygon.bbox()}")
        return found.cluster_id

    def hold_pairs(self):
        """Cross-coupled device pairs, each as the two (gate net, drain net) keys."""
        return [((gate, drain), (drain, gate)) for gate, drain in self.devices
                if gate < drain and (drain, gate) in self.devices]


def read_latch():
    """The drawn CML_DLAT, its layout and its one top cell."""
    if not SOURCE.is_file():
        fail(f"no {SOURCE}, run make gds first")
    source = db.Layout()
    try:
        source.read(str(SOURCE))
    except RuntimeError as error:
        fail(f"cannot read {SOURCE}: {error}")
    tops = list(source.top_cells())
    if len(tops) != 1 or tops[0].name != "CML_DLAT":
        fail(f"{SOURCE} holds {[top.name for top in tops]}, expected CML_DLAT alone")
    print(f"case: read CML_DLAT from {SOURCE}", flush=True)
    return source, tops[0]


def copy_core(top, layout, name):
    # Copy the cell flat under a new name
    cell = layout.create_cell(name)
    cell.copy_tree(top)
    cell.flatten(True)
    return cell


def boundary_box(layout, cell):
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["boundary"])))
    if boundary.count() != 1:
        fail(f"{cell.name} has {boundary.count()} boundaries on 189/4, expected one")
    return boundary.bbox()


def rename_pins(layout, cell, prefix):
    """Put a prefix before every Metal2 label of a core and return how many changed."""
    shapes = cell.shapes(layout.layer(*LAYERS["metal2_text"]))
    texts = [shape for shape in shapes.each() if shape.is_text()]
    for shape in texts:
        text = shape.text
        shapes.replace(shape, db.Text(prefix + text.string, text.trans))
    return len(texts)


def open_hold_pair(layout, cell):
    """Float the gate of the left hold device of a core, so that it loses its one hold pair."""
    found = Devices(layout, cell)
    pairs = found.hold_pairs()
    if len(pairs) != 1:
        fail(f"the drawn CML_DLAT has {len(pairs)} cross-coupled hold pairs, expected 1")

    # Remove every Cont on the GatPoly of the left device
    left = min(pairs[0], key=lambda key: db.Region(found.devices[key]).bbox().left)
    gate_poly = found.poly.interacting(db.Region(found.devices[left]))
    shapes = cell.shapes(layout.layer(*LAYERS["cont"]))
    doomed = [shape for shape in shapes.each() if not db.Region(shape.polygon).interacting(gate_poly).is_empty()]
    if not doomed:
        fail(f"{cell.name} has no Cont on the hold gate, so the gate is joined some other way")

    # Refuse a Cont that also reaches a diffusion, which would cut more than the gate
    if any(not db.Region(shape.polygon).interacting(found.diffusion).is_empty() for shape in doomed):
        fail(f"{cell.name} has a Cont on the hold gate that also reaches a diffusion")
    for shape in doomed:
        shapes.erase(shape)
    print(f"case: removed {len(doomed)} Cont from one hold gate of {cell.name}", flush=True)

    # Check that the core lost its hold pair and nothing else of its devices
    check = Devices(layout, cell)
    if check.hold_pairs():
        fail(f"{cell.name} still has {len(check.hold_pairs())} hold pairs")
    if check.gates.count() != found.gates.count() or check.unread != found.unread:
        fail(f"{cell.name} has {check.gates.count()} NMOS gates and {check.unread} unread, "
             f"before {found.gates.count()} and {found.unread}")


def ptap_rings(layout, cell):
    """Merged ptap polygons of a cell that have a hole, the deck's closed rings."""
    activ, psd = flat(layout, cell, LAYERS["activ"]), flat(layout, cell, LAYERS["psd"])
    nwell = flat(layout, cell, DEVICE_LAYERS["nwell"])
    ptap = ((activ & psd) - nwell).merged()
    return db.Region([polygon for polygon in ptap.each() if polygon.holes() > 0])


def flip_flop(cores=2, opened=(), name="CML_DFF"):
    """Place copies of CML_DLAT side by side, abutted, and flatten them into one cell.

    Each core keeps its own ring. Opened lists the cores, counted from 0 on
    the left, whose hold pair is broken. Return the layout and the cell.
    """
    source, latch = read_latch()
    layout = db.Layout()
    layout.dbu = source.dbu

    # Copy each core, open it if asked, and rename its pins
    copies = []
    for index in range(cores):
        core = copy_core(latch, layout, f"CORE_{index}")
        if index in opened:
            open_hold_pair(layout, core)
        renamed = rename_pins(layout, core, PREFIXES[index])
        print(f"case: core {index} with {renamed} Metal2 labels prefixed '{PREFIXES[index]}'", flush=True)
        copies.append(core)

    # Place the cores by their boundaries, bottom on y = 0
    top = layout.create_cell(name)
    x, height = 0, None
    for core in copies:
        box = boundary_box(layout, core)
        if height not in (None, box.height()):
            fail(f"{core.name} is {box.height()} dbu high, the first core {height}")
        height = box.height()
        top.insert(db.CellInstArray(core.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width()

    # Flatten, then put one boundary around all the cores
    top.flatten(True)
    boundary = layout.layer(*LAYERS["boundary"])
    top.shapes(boundary).clear()
    top.shapes(boundary).insert(db.Box(0, 0, x, height))

    # Check the rings and hold pairs that the cell now has
    rings = ptap_rings(layout, top)
    pairs = Devices(layout, top).hold_pairs()
    print(f"case: {name} of {cores} cores, {x * layout.dbu:.2f} um wide, {rings.count()} ptap rings, "
          f"{len(pairs)} hold pairs", flush=True)
    if rings.count() != cores:
        fail(f"{name} has {rings.count()} ptap rings, expected one per core")
    if len(pairs) != cores - len(opened):
        fail(f"{name} has {len(pairs)} hold pairs, expected {cores - len(opened)}")
    return layout, top


def write(layout, cell):
    layout.write(output_path())
    print(f"case: wrote {cell.name} to {output_path()}", flush=True)
