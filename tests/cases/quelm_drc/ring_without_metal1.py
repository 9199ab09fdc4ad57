"""Case: guard ring drawn without its Metal1"""

from quelm_cell import CaseCell, output_path

CaseCell().draw(ring_metal=False).write(output_path())
