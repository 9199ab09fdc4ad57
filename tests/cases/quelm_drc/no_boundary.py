"""Case: the cell without its boundary"""

from quelm_cell import CaseCell, output_path

cell = CaseCell().draw()

# Remove the boundary shapes
cell.cell.shapes(cell.layers["boundary"]).clear()
cell.write(output_path())
