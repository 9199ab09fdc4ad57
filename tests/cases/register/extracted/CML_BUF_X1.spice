* Port stand-in of CML_BUF_X1 for the register tests, no devices
.subckt CML_BUF_X1 A A_N X X_N VBN VDD VSS
.ends CML_BUF_X1
