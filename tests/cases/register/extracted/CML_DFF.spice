* Port stand-in of CML_DFF for the register tests, no devices
.subckt CML_DFF D D_N CLK CLK_N Q Q_N VBN VDD VSS
.ends CML_DFF
