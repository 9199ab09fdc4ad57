* Subcircuit without a PININFO line

.SUBCKT CML_BUF_X1 A A_N X X_N VBN VDD VSS
.ENDS
