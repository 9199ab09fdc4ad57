"""Case: another net on the VBN track, above the VBN pin"""

from quelm_cell import CaseCell, output_path, track

cell = CaseCell().draw()

# Draw an unlabelled Metal2 stripe on track 8
x = track(8)
cell.box("metal2", x - 0.1, 5.6, x + 0.1, 6.3)
cell.write(output_path())
