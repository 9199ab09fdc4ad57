"""Case: the drawn CML_DLAT left of a copy whose one hold device has a floating gate"""

import sys
from pathlib import Path

import klayout.db as db

from quelm_cell import LAYERS, SITE, output_path

ROOT = Path(__file__).resolve().parents[3]
SOURCE = ROOT / "build" / "gds" / "CML_DLAT.gds"
OPEN_NAME = "CML_DLAT_OPEN"

# Kit layers that the case reads beyond the template's
DEVICE_LAYERS = {"nwell": (31, 0), "polyres": (128, 0)}
CONDUCTORS = [("metal1", (8, 0)), ("via1", (19, 0)), ("metal2", (10, 0)), ("via2", (29, 0)), ("metal3", (30, 0)),
              ("via3", (49, 0)), ("metal4", (50, 0)), ("via4", (66, 0)), ("metal5", (67, 0))]

# Leave four sites between the cells, as the batch of the drawn cells does
GAP = 4 * SITE


def fail(message):
    sys.exit(f"case: {message}")


def inner_point(polygon):
    """A point inside a Manhattan polygon, the centre of its first convex piece."""
    for piece in polygon.decompose_convex():
        point = piece.bbox().center()
        if polygon.inside(point):
            return point
    fail(f"no inner point found in {polygon}")


class Devices:
    """NMOS fingers of one flat cell with their nets, traced through Cont and the metal stack."""

    def __init__(self, layout, cell):
        def flat(key):
            return db.Region(cell.begin_shapes_rec(layout.layer(*key))).merged()

        # Derive the device layers as the rule deck describes them
        activ, gatpoly = flat(LAYERS["activ"]), flat(LAYERS["gatpoly"])
        nwell, polyres = flat(DEVICE_LAYERS["nwell"]), flat(DEVICE_LAYERS["polyres"])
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


def copy_cell(top, layout, name):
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


def float_gate(layout, cell, devices, key):
    """Remove every Cont on the GatPoly of one device and return how many went."""
    fingers = db.Region(devices.devices[key])
    gate_poly = devices.poly.interacting(fingers)
    shapes = cell.shapes(layout.layer(*LAYERS["cont"]))
    doomed = [shape for shape in shapes.each() if not db.Region(shape.polygon).interacting(gate_poly).is_empty()]
    if not doomed:
        fail(f"{cell.name} has no Cont on the hold gate, so the gate is joined some other way")

    # Refuse a Cont that also reaches a diffusion, which would cut more than the gate
    if any(not db.Region(shape.polygon).interacting(devices.diffusion).is_empty() for shape in doomed):
        fail(f"{cell.name} has a Cont on the hold gate that also reaches a diffusion")
    for shape in doomed:
        shapes.erase(shape)
    return len(doomed)


# Read the drawn cell
if not SOURCE.is_file():
    fail(f"no {SOURCE}, run make gds first")
source = db.Layout()
source.read(str(SOURCE))
tops = list(source.top_cells())
if len(tops) != 1 or tops[0].name != "CML_DLAT":
    fail(f"{SOURCE} holds {[top.name for top in tops]}, expected CML_DLAT alone")
print(f"case: read CML_DLAT from {SOURCE}", flush=True)

# Copy it twice into one layout
layout = db.Layout()
layout.dbu = source.dbu
clean = copy_cell(tops[0], layout, "CML_DLAT")
opened = copy_cell(tops[0], layout, OPEN_NAME)

# Find the one hold pair of the second copy by connectivity
found = Devices(layout, opened)
pairs = found.hold_pairs()
if len(pairs) != 1:
    fail(f"the drawn CML_DLAT has {len(pairs)} cross-coupled hold pairs, expected 1")
gates_before = found.gates.count()
print(f"case: CML_DLAT has {gates_before} NMOS gates and 1 hold pair", flush=True)

# Float the gate of the left device of the pair
left = min(pairs[0], key=lambda key: db.Region(found.devices[key]).bbox().left)
removed = float_gate(layout, opened, found, left)
print(f"case: removed {removed} Cont from one hold gate of {OPEN_NAME}", flush=True)

# Check that the copy lost its hold pair and nothing else of its devices
check = Devices(layout, opened)
if check.hold_pairs():
    fail(f"{OPEN_NAME} still has {len(check.hold_pairs())} hold pairs")
if check.gates.count() != gates_before or check.unread != found.unread:
    fail(f"{OPEN_NAME} has {check.gates.count()} NMOS gates and {check.unread} unread, "
         f"the clean copy {gates_before} and {found.unread}")

# Place both by their boundaries, bottom on y = 0, the open copy on the right
top = layout.create_cell("QUELM_BATCH")
x = 0
for cell in (clean, opened):
    box = boundary_box(layout, cell)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + round(GAP / layout.dbu)
layout.write(output_path())
print(f"case: wrote CML_DLAT and {OPEN_NAME}, {GAP:.2f} um apart, to {output_path()}", flush=True)
