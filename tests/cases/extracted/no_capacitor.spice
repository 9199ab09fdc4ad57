* Hand-written latch for the wiring tests, Q_N is a port that no capacitor touches
.subckt CML_DLAT Q Q_N VSS
X0 Q_N Q VSS VSS sg13_lv_nmos w=1.5u l=0.13u
Cw0 Q VSS 1e-15
.ends CML_DLAT
