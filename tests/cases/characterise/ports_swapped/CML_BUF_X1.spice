* CML_BUF_X1 with A and A_N exchanged in its port list
.subckt CML_BUF_X1 A_N A X X_N VBN VDD VSS
X0 X_N A tail VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X1 tail A X_N VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X2 X A_N tail VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X3 tail A_N X VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X4 VSS VBN tail VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.26u pre_layout=0
X5 VDD X VSS rppd l=0.975u w=0.5u b=4 ps=0.18u
X6 tail VBN VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.26u pre_layout=0
X7 VDD X_N VSS rppd l=0.975u w=0.5u b=4 ps=0.18u
Cw0 A A_N 3.893e-17
Cw1 A VSS 4.8281e-16
Cw2 A X 1.07e-18
Cw3 A X_N 2.678e-17
Cw4 A tail 7.421e-17
Cw5 A_N VBN 2.82e-18
Cw6 A_N VSS 4.4972e-16
Cw7 A_N X 5.702e-17
Cw8 A_N X_N 5.511e-17
Cw9 A_N net_0_5_4_46 1.712e-17
Cw10 A_N tail 3.982e-17
Cw11 VBN VSS 7.1666e-16
Cw12 VBN X 1.205e-17
Cw13 VBN X_N 4.29e-18
Cw14 VBN net_4_05_4_46 7.75e-18
Cw15 VBN tail 1.0154e-16
Cw16 VDD VSS 8.8491e-16
Cw17 VDD X 2.158e-17
Cw18 VDD X_N 1.767e-17
Cw19 VDD net_0_5_4_46 4.554e-17
Cw20 VDD net_4_05_4_46 4.554e-17
Cw21 VSS X 8.0457e-16
Cw22 VSS X_N 6.7028e-16
Cw23 VSS net_0_5_4_46 8.6557e-16
Cw24 VSS net_4_05_4_46 9.0799e-16
Cw25 VSS tail 1.23193e-15
Cw26 X X_N 3.0069e-16
Cw27 X net_0_5_4_46 3.701e-17
Cw28 X net_4_05_4_46 1.606e-17
Cw29 X tail 3.7004e-16
Cw30 X_N net_0_5_4_46 5.105e-17
Cw31 X_N tail 3.737e-16
Cw32 net_0_5_4_46 net_4_05_4_46 6.555e-17
Rfloat0 net_0_5_4_46 0 1e15
Rfloat1 net_4_05_4_46 0 1e15
.ends CML_BUF_X1
