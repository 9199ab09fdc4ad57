* Hand-written latch for the wiring tests, a capacitor line without its value
.subckt CML_DLAT Q Q_N VSS
Cw0 Q VSS 1e-15
Cw1 Q_N VSS
Cw2 Q Q_N 5e-16
.ends CML_DLAT
