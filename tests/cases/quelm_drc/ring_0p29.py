"""Case: guard ring 0.29 um wide, 10 nm under the least width"""

from quelm_cell import CaseCell, output_path

CaseCell().draw(ring_width=0.29).write(output_path())
