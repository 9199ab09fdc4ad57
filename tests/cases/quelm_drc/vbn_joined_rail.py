"""Case: the VBN via landing joined to the VDD rail on Metal1"""

from quelm_cell import CaseCell, HEIGHT, output_path, track

cell = CaseCell().draw()

# Run Metal1 from the VBN landing up to the top edge
x = track(8)
cell.box("metal1", x - 0.1, 3.7, x + 0.1, HEIGHT)
cell.write(output_path())
