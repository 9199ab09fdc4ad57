"""Case: CML_DFF of two drawn CML_DLAT cores whose rings are joined into one ptap polygon with two holes"""

import klayout.db as db

from latch_copies import fail, flat, flip_flop, ptap_rings, write
from quelm_cell import LAYERS

# Overlap of the bridge onto each ring side, and its pSD enclosure, um
OVERLAP = 0.10
ENCLOSURE = 0.03

layout, cell = flip_flop(cores=2)

# Find the two rings and the gap between their facing sides
rings = sorted(ptap_rings(layout, cell).each(), key=lambda ring: ring.bbox().left)
left, right = rings[0].bbox(), rings[1].bbox()
overlap = round(OVERLAP / layout.dbu)
bridge = db.Region(db.Box(left.right - overlap, max(left.bottom, right.bottom),
                          right.left + overlap, min(left.top, right.top)))
print(f"case: rings {left} and {right}, bridge {bridge.bbox()}", flush=True)

# Refuse a bridge that meets a device, or Metal1 off the rings
rings_region = db.Region(rings)
for key in ("activ", "gatpoly"):
    met = (flat(layout, cell, LAYERS[key]) - rings_region) & bridge
    if not met.is_empty():
        fail(f"the bridge meets {key} off the rings at {met.bbox()}")
metal = flat(layout, cell, LAYERS["metal1"]).interacting(bridge)
if not metal.not_interacting(rings_region).is_empty():
    fail("the bridge meets Metal1 that lies on neither ring")

# Draw the bridge on Activ and Metal1, inside pSD
enclosure = round(ENCLOSURE / layout.dbu)
for key in ("activ", "metal1"):
    cell.shapes(layout.layer(*LAYERS[key])).insert(bridge)
cell.shapes(layout.layer(*LAYERS["psd"])).insert(bridge.sized(enclosure))

# Check that the rings are now one polygon with two holes
joined = list(ptap_rings(layout, cell).each())
if len(joined) != 1 or joined[0].holes() != 2:
    fail(f"the bridge left {len(joined)} ptap rings with {[ring.holes() for ring in joined]} holes, expected one with 2")
print("case: the two rings share one ptap polygon with 2 holes", flush=True)
write(layout, cell)
