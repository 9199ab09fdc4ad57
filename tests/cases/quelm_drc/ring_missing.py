"""Case: NMOS device and no guard ring at all"""

from quelm_cell import CaseCell, output_path

CaseCell().draw(ring=False).write(output_path())
