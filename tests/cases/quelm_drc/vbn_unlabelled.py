"""Case: the VBN pin stripe without its label"""

from quelm_cell import CaseCell, output_path

CaseCell().draw(vbn_label=False).write(output_path())
