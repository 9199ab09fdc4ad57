"""Case: CML_DLAT drawn without its ring, its hold pair in no ring"""

from quelm_cell import LatchCell, output_path


class RinglessLatch(LatchCell):
    """CML_DLAT that leaves out the ring."""

    def ring(self, *args, **kwargs):
        print("case: ring left out", flush=True)


RinglessLatch("CML_DLAT").draw_latch().write(output_path())
