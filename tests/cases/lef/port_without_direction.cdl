* PININFO that leaves out VBN

.SUBCKT CML_BUF_X1 A A_N X X_N VBN VDD VSS
*.PININFO A:I A_N:I X:O X_N:O VDD:B VSS:B
.ENDS
