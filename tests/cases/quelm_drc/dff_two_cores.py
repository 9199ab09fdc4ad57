"""Case: CML_DFF of two drawn CML_DLAT cores side by side, each in its own ring"""

from latch_copies import flip_flop, write

write(*flip_flop(cores=2))
