"""Case: cell 7.55 um high, 10 nm under the template height"""

from quelm_cell import CaseCell, output_path

CaseCell().draw(height=7.55).write(output_path())
