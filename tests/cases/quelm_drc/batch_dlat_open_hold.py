"""Case: the drawn CML_DLAT left of a copy whose one hold device has a floating gate"""

from pathlib import Path

import klayout.db as db

from latch_copies import Devices, fail
from quelm_cell import LAYERS, SITE, output_path

ROOT = Path(__file__).resolve().parents[3]
SOURCE = ROOT / "build" / "gds" / "CML_DLAT.gds"
OPEN_NAME = "CML_DLAT_OPEN"

# Leave four sites between the cells, as the batch of the drawn cells does
GAP = 4 * SITE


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
