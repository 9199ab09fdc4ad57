* Hand-written latch for the wiring tests, the subcircuit has no end
.subckt CML_DLAT Q Q_N VSS
Cw0 Q VSS 1e-15
Cw1 Q_N VSS 1e-15
