"""Case: the VBN stripe runs up into the VDD rail"""

from quelm_cell import CaseCell, HEIGHT, output_path, track

cell = CaseCell().draw()

# Extend the VBN stripe to the top edge
x = track(8)
cell.box("metal2", x - 0.1, 4.0, x + 0.1, HEIGHT)
cell.write(output_path())
