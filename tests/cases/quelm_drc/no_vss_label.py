"""Case: the bottom rail carries no VSS label"""

from quelm_cell import CaseCell, output_path

CaseCell().draw(rail_labels=(None, "VDD")).write(output_path())
