"""Case: a cell without its VSS label left of a cell whose ring is not tied, apart in one batch"""

import klayout.db as db

from quelm_cell import CaseCell, batch, output_path

layout = db.Layout()
cells = [CaseCell("QUELM_UNLABELLED", layout).draw(rail_labels=(None, "VDD")),
         CaseCell("QUELM_LOOSE", layout).draw(ring_bottom=0.6)]
batch(cells, 1.92, output_path())
