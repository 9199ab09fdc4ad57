"""Case: a clean cell and one with an open ring, apart in one batch"""

import klayout.db as db

from quelm_cell import CaseCell, batch, output_path

layout = db.Layout()
cells = [CaseCell("QUELM_CLOSED", layout).draw(), CaseCell("QUELM_OPEN", layout).draw(ring_gap=0.01)]
batch(cells, 1.92, output_path())
