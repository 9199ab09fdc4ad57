* Subcircuit cut off before its .ENDS

.SUBCKT CML_BUF_X1 A A_N X X_N VBN VDD VSS
*.PININFO A:I A_N:I X:O X_N:O VBN:I VDD:B VSS:B
MT TAIL VBN VSS VSS sg13_lv_nmos m=1 w=4u l=260n ng=2
