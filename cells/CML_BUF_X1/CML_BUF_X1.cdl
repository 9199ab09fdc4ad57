* CML_BUF_X1 schematic

* Differential buffer, X = A, one pair over a tail mirrored from VBN.
* Design point: tail 100 uA, swing 400 mV, 10 fF on each output.
.SUBCKT CML_BUF_X1 A A_N X X_N VBN VDD VSS
*.PININFO A:I A_N:I X:O X_N:O VBN:I VDD:B VSS:B

* tail, same size as the CML_BIAS diode
MT TAIL VBN VSS VSS sg13_lv_nmos m=1 w=12u l=260n ng=5

* input pair
M1 X_N A TAIL VSS sg13_lv_nmos m=1 w=3u l=130n ng=2
M2 X A_N TAIL VSS sg13_lv_nmos m=1 w=3u l=130n ng=2

* loads, 3.93 kohm each, four legs
XR1 VDD X_N VSS rppd w=0.5u l=1.3u b=3
XR2 VDD X VSS rppd w=0.5u l=1.3u b=3
.ENDS
