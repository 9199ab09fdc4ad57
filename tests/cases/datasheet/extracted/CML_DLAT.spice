* Wiring case of the latch, an extracted netlist written by hand
* Q has 1.0 + 0.8 = 1.8 fF to other nets, Q_N has 1.2 + 0.5 + 0.4 = 2.1 fF,
* and 0.6 fF lie between them
.subckt CML_DLAT D D_N GATE GATE_N Q Q_N VBN VDD VSS
X1 tail VBN VSS VSS sg13_lv_nmos w=2.4u l=0.26u
Cw0 Q Q_N 0.6f
Cw1 Q VSS 1.0e-15
Cw2 Q hold 0.8f
Cw3 Q_N VSS 1.2f
Cw4 Q_N track 5e-16
Cw5 D Q_N 0.4f
Cw6 D VSS 0.3f
.ends
