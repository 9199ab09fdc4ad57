"""Case: CML_DFF of two drawn CML_DLAT cores whose right core has a floating hold gate, one hold pair"""

from latch_copies import flip_flop, write

write(*flip_flop(cores=2, opened=(1,)))
