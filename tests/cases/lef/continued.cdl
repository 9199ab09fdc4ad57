* Ports split over a continuation line, with parameters

.subckt CML_BUF_X1 A A_N X X_N
+ VBN VDD VSS w=1u
*.PININFO A:I A_N:I X:O X_N:O VBN:I VDD:B VSS:B
.ends
