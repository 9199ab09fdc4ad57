"""Case: the VBN Metal2 jogs over to the next track"""

from quelm_cell import CaseCell, output_path, track

cell = CaseCell().draw()

# Draw the jog and a stub on track 9
cell.box("metal2", track(8), 3.9, track(9) + 0.1, 4.1)
cell.box("metal2", track(9) - 0.1, 3.9, track(9) + 0.1, 4.5)
cell.write(output_path())
