"""Case: guard ring opened by a 10 nm gap in its right side"""

from quelm_cell import CaseCell, output_path

CaseCell().draw(ring_gap=0.01).write(output_path())
