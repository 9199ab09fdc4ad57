* Port stand-in of CML_BIAS for the register tests, no devices
.subckt CML_BIAS IREF VBN VDD VSS
.ends CML_BIAS
