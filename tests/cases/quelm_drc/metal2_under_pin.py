"""Case: Metal2 across the track of pin A, between the pin and the bottom rail"""

from quelm_cell import CaseCell, output_path

cell = CaseCell().draw()

# Draw a short horizontal strap through track 1
cell.box("metal2", 0.3, 3.5, 1.0, 3.7)
cell.write(output_path())
