* CML_DLAT schematic

* Current-mode D latch, Q follows D while GATE = 1 and holds while GATE = 0.
* A track pair and a cross-coupled hold pair share the two loads and sit over
* a clock pair, GATE over the track pair and GATE_N over the hold pair, over a
* tail mirrored from VBN.
* Design point: tail 100 uA, swing 400 mV, 10 fF on each output.
.SUBCKT CML_DLAT D D_N GATE GATE_N Q Q_N VBN VDD VSS
*.PININFO D:I D_N:I GATE:I GATE_N:I Q:O Q_N:O VBN:I VDD:B VSS:B

* tail, same size as the CML_BIAS diode
MT TAIL VBN VSS VSS sg13_lv_nmos m=1 w=12u l=260n ng=5

* clock pair
MC1 TRACK GATE TAIL VSS sg13_lv_nmos m=1 w=8u l=130n ng=2
MC2 HOLD GATE_N TAIL VSS sg13_lv_nmos m=1 w=8u l=130n ng=2

* track pair
MD1 Q_N D TRACK VSS sg13_lv_nmos m=1 w=3u l=130n ng=2
MD2 Q D_N TRACK VSS sg13_lv_nmos m=1 w=3u l=130n ng=2

* hold pair, each gate on the other's drain
MH1 Q_N Q HOLD VSS sg13_lv_nmos m=1 w=2.5u l=130n ng=4
MH2 Q Q_N HOLD VSS sg13_lv_nmos m=1 w=2.5u l=130n ng=4

* loads, 4.09 kohm each, 6 legs
XR1 VDD Q_N VSS rppd w=0.5u l=0.675u b=5
XR2 VDD Q VSS rppd w=0.5u l=0.675u b=5
.ENDS
