"""Case: pin A 30 nm off the centre of its track"""

from quelm_cell import CaseCell, output_path

CaseCell().draw(pair_offset=0.03).write(output_path())
