"""Case: two clean cells apart in one batch"""

import klayout.db as db

from quelm_cell import CaseCell, batch, output_path

layout = db.Layout()
cells = [CaseCell(name, layout).draw() for name in ("QUELM_LEFT", "QUELM_RIGHT")]
batch(cells, 1.92, output_path())
