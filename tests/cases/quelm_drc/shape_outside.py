"""Case: a stray Metal2 shape outside the cell boundary"""

from quelm_cell import CaseCell, output_path

cell = CaseCell().draw()

# Draw the stray shape a site right of the cell
cell.box("metal2", cell.width + 0.48, 3.0, cell.width + 0.68, 4.0)
cell.write(output_path())
