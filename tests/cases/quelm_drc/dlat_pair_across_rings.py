"""Case: CML_DLAT whose ring is split by a ptap wall between its two hold devices, drains 2.50 um apart"""

import klayout.db as db

from quelm_cell import LATCH_RING_TOP, RING, LatchCell, output_path

# pSD enclosure of the wall, um
ENCLOSURE = 0.03


class SplitLatch(LatchCell):
    """CML_DLAT that keeps the extent of each device, to find the gap inside its hold pair."""

    def __init__(self):
        super().__init__("CML_DLAT")
        self.spans = []
        self.hold_spans = []

    def device(self, left, nets):
        right = super().device(left, nets)
        self.spans.append((left, right))
        return right

    def hold_pair(self, left, *args, **kwargs):
        first = len(self.spans)
        right = super().hold_pair(left, *args, **kwargs)
        self.hold_spans = self.spans[first:]
        return right


cell = SplitLatch().draw_latch(spacing=2.50)

# Draw the wall in the middle of the gap between the two hold devices
(_, gap_left), (gap_right, _) = cell.hold_spans
middle = (gap_left + gap_right) / 2
if gap_right - gap_left < RING + 2 * ENCLOSURE + 0.2:
    raise SystemExit(f"case: the hold devices leave {gap_right - gap_left:.2f} um between them, too little for a wall")
for key in ("activ", "metal1"):
    cell.box(key, middle - RING / 2, 0.0, middle + RING / 2, LATCH_RING_TOP)
cell.box("psd", middle - RING / 2 - ENCLOSURE, -ENCLOSURE, middle + RING / 2 + ENCLOSURE, LATCH_RING_TOP + ENCLOSURE)

# Check that the ring now has two holes
ptap = (db.Region(cell.cell.shapes(cell.layers["activ"])) & db.Region(cell.cell.shapes(cell.layers["psd"]))).merged()
holes = ptap.holes().count()
if holes != 2:
    raise SystemExit(f"case: the split ring has {holes} holes, expected 2")
print(f"case: wall at {middle:.3f} um splits the ring into 2 holes", flush=True)
cell.write(output_path())
