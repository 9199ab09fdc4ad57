"""Case: the clean cell, guard ring 0.30 um wide"""

from quelm_cell import CaseCell, output_path

CaseCell().draw(ring_width=0.30).write(output_path())
