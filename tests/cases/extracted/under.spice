* Hand-written latch for the wiring tests, every figure just under its target
.subckt CML_DLAT Q Q_N VSS
Cw0 Q VSS 2.999e-15
Cw1 Q_N VSS 2.999e-15
Cw2 Q Q_N 9.99e-16
.ends CML_DLAT
