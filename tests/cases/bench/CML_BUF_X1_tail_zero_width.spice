* CML_BUF_X1 with a tail finger of zero width
.subckt CML_BUF_X1 A A_N X X_N VBN VDD VSS
X0 X_N A tail VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X1 tail A X_N VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X2 X A_N tail VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X3 tail A_N X VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X4 VSS VBN tail VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X5 VDD X VSS rppd l=0.975u w=0.5u b=4 ps=0.18u
X6 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=0u l=0.26u pre_layout=0
X7 VDD X_N VSS rppd l=0.975u w=0.5u b=4 ps=0.18u
Cw0 A A_N 3.893e-17
Cw15 VBN tail 1.0154e-16
Cw25 VSS tail 1.23193e-15
Rfloat0 net_0_5_4_46 0 1e15
.ends CML_BUF_X1
