"""Case: the VBN label sits on no Metal2, its pin is unlabelled"""

from quelm_cell import CaseCell, output_path

cell = CaseCell().draw(vbn_label=False)

# Put the label on bare ground
cell.label("metal2_text", "VBN", 3.0, 6.0)
cell.write(output_path())
