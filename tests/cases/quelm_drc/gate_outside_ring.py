"""Case: a second NMOS device above the guard ring"""

from quelm_cell import CaseCell, output_path

cell = CaseCell().draw()

# Place the device between the ring and the VBN pin
cell.nmos(2.3, 3.3, 3.1, 4.0)
cell.write(output_path())
