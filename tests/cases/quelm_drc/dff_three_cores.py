"""Case: CML_DFF of three drawn CML_DLAT cores side by side, a third hold pair in a third ring"""

from latch_copies import flip_flop, write

write(*flip_flop(cores=3))
