"""Case: cell 4.81 um wide, 10 nm off the site grid"""

from quelm_cell import CaseCell, output_path

CaseCell().draw(width=4.81).write(output_path())
