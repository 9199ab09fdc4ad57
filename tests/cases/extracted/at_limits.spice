* Hand-written latch for the wiring tests, every figure at its target from parts whose binary sum lands just above it
.subckt CML_DLAT Q Q_N VSS track
Cw0 Q VSS 2.21311e-15
Cw1 Q track 7.8689e-16
Cw2 Q_N VSS 2.28e-16
Cw3 Q_N track 2.772e-15
Cw4 Q Q_N 9.112e-17
Cw5 Q Q_N 9.0888e-16
.ends CML_DLAT
