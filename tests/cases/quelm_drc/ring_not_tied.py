"""Case: guard ring lifted off the VSS rail, its Metal1 on no net"""

from quelm_cell import CaseCell, output_path

CaseCell().draw(ring_bottom=0.6).write(output_path())
