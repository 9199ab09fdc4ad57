"""Case: A and A_N on tracks 1 and 3, two apart"""

from quelm_cell import CaseCell, output_path

CaseCell().draw(pair_tracks=(1, 3)).write(output_path())
