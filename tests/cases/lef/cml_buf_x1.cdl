* Ports of CML_BUF_X1 for the LEF tests

* Devices are left out, the LEF writer reads ports and PININFO only
.SUBCKT CML_BUF_X1 A A_N X X_N VBN VDD VSS
*.PININFO A:I A_N:I X:O X_N:O
*.PININFO VBN:I VDD:B VSS:B
.ENDS
