* Hand-written latch for the wiring tests, Q and Q_N each split in two by a wiring resistor
.subckt CML_DLAT D D_N GATE GATE_N Q Q_N VBN VDD VSS
X0 Q_N Q hold VSS sg13_lv_nmos w=1.5u l=0.13u
X1 Q Q_N hold VSS sg13_lv_nmos w=1.5u l=0.13u
X2 track D Q_N VSS sg13_lv_nmos w=1.5u l=0.13u
X3 track D_N Q VSS sg13_lv_nmos w=1.5u l=0.13u
X4 Q_N VDD VSS rppd l=0.69u w=0.5u b=5
X5 VDD Q VSS rppd l=0.69u w=0.5u b=5
X6 tail VBN VSS VSS sg13_lv_nmos
+ w=2u l=0.26u
Rw0 Q Q__Qn1 12.5
Rw1 Q_N Q_N__Q_Nn1 12.5
Cw0 Q VSS 1e-15
Cw1 Q__Qn1 VSS 5e-16
Cw2 Q track 4e-16
Cw3 Q__Qn1 D 3e-16
Cw4 Q VDD 1e-16
Cw5 Q Q_N 6e-16
Cw6 Q__Qn1 Q_N__Q_Nn1 2e-16
Cw7 Q_N VSS 9e-16
Cw8 Q_N__Q_Nn1 track 1.1e-15
Cw9 Q_N D_N 0.2f
Cw10 Q_N 0 5e-17
Cw11 D D_N 5e-16
Cw12 track VSS 2e-15
Cw13 Q Q__Qn1 7e-17
.ends CML_DLAT
* A second cell with a Q of its own, which must not count
.subckt CML_OTHER Q Q_N VSS
Cw0 Q VSS 5e-15
Cw1 Q Q_N 5e-15
.ends CML_OTHER
