* Hand-written latch for the wiring tests, Q to Q_N just over 1 fF
.subckt CML_DLAT Q Q_N VSS
Cw0 Q VSS 2e-15
Cw1 Q_N VSS 2e-15
Cw2 Q Q_N 1.001e-15
.ends CML_DLAT
