"""Case: NMOS gate inside a closed NWell ring with its Activ tap, and no ptap ring"""

import klayout.db as db

from quelm_cell import CaseCell, output_path

# NWell ring around the device and the Activ tap ring inside it, um
HOLE_MARGIN = 0.30
NWELL_WIDTH = 0.62
TAP_INSET = 0.16
TAP_WIDTH = 0.30
NWELL = (31, 0)


def ring(box, width):
    # Make a closed ring of the given width outside box
    outer = box.enlarged(width, width)
    return db.Region(outer) - db.Region(box)


case = CaseCell().draw(ring=False)

# Find the device from its Activ and GatPoly
device = db.Region(case.cell.shapes(case.layers["activ"])) + db.Region(case.cell.shapes(case.layers["gatpoly"]))
hole = device.bbox().enlarged(case.dbu(HOLE_MARGIN), case.dbu(HOLE_MARGIN))

# Draw the NWell ring and the Activ tap ring inside it, without pSD
inset = case.dbu(NWELL_WIDTH - TAP_INSET - TAP_WIDTH)
case.cell.shapes(case.layout.layer(*NWELL)).insert(ring(hole, case.dbu(NWELL_WIDTH)))
case.region("activ", ring(hole.enlarged(inset, inset), case.dbu(TAP_WIDTH)))
print(f"case: NWell ring around the device, hole {hole.to_dtype(case.layout.dbu)}", flush=True)
case.write(output_path())
