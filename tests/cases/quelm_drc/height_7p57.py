"""Case: cell 7.57 um high, 10 nm over the template height"""

from quelm_cell import CaseCell, output_path

CaseCell().draw(height=7.57).write(output_path())
