* CML_DLAT stand-in for the extracted netlist
*
* Written from an early sizing of the schematic (4 um track pair, 3 um hold
* pair, 8 um clock devices in four fingers, 1.4 um loads in four legs) in the
* form that extraction writes, one device per finger, drain and source in
* either order, inner nets in lower case. It stays at that sizing while the
* cell is sized, so that the tests' hand estimates keep their ratios. Its
* tail alone follows the tail family, 12 um in 5 fingers as the CML_BIAS
* diode, so that it mirrors IREF one to one. The
* wiring capacitances are placeholders of the size that CML_BUF_X1's
* extraction gives for nets of the same kind, not an extraction of CML_DLAT.
.subckt CML_DLAT D D_N GATE GATE_N Q Q_N VBN VDD VSS
X0 VSS VBN tail VSS sg13_lv_nmos ad=0.456p pd=2.78u as=0.816p ps=5.48u w=2.4u l=0.26u pre_layout=0
X1 tail VBN VSS VSS sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.26u pre_layout=0
X20 VSS VBN tail VSS sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.26u pre_layout=0
X21 tail VBN VSS VSS sg13_lv_nmos ad=0.456p pd=2.78u as=0.456p ps=2.78u w=2.4u l=0.26u pre_layout=0
X22 VSS VBN tail VSS sg13_lv_nmos ad=0.816p pd=5.48u as=0.456p ps=2.78u w=2.4u l=0.26u pre_layout=0
X2 track GATE tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 tail GATE track VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 track GATE tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 tail GATE track VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 hold GATE_N tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X7 tail GATE_N hold VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X8 hold GATE_N tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X9 tail GATE_N hold VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X10 Q_N D track VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X11 track D Q_N VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X12 Q D_N track VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X13 track D_N Q VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X14 Q_N Q hold VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X15 hold Q Q_N VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X16 Q Q_N hold VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X17 hold Q_N Q VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X18 VDD Q_N VSS rppd l=1.4u w=0.5u b=3 ps=0.18u
X19 VDD Q VSS rppd l=1.4u w=0.5u b=3 ps=0.18u
Cw0 D D_N 2.4e-16
Cw1 D VSS 4.4e-16
Cw2 D_N VSS 4.4e-16
Cw3 GATE GATE_N 2.4e-16
Cw4 GATE VSS 5.0e-16
Cw5 GATE_N VSS 5.0e-16
Cw6 VBN VSS 6.2e-16
Cw7 VBN tail 9.5e-17
Cw8 VDD VSS 1.15e-15
Cw9 Q Q_N 8.2e-16
Cw10 Q VSS 5.8e-16
Cw11 Q_N VSS 5.8e-16
Cw12 Q VDD 3.8e-17
Cw13 Q_N VDD 3.8e-17
Cw14 tail VSS 7.1e-16
Cw15 track VSS 3.5e-16
Cw16 hold VSS 3.5e-16
Cw17 D Q_N 1.0e-16
Cw18 D_N Q 1.0e-16
.ends CML_DLAT
