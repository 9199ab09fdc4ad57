* CML_DFF stand-in with renamed inner nets
*
* The devices of the schematic, in the form that extraction writes, one
* device per finger, drain and source in either order. The master's inner
* nets carry names of unlabelled nets (a_X_Y#) and the slave's are labelled
* in lower case, so that the bench must find the tails and the master's
* outputs by their wiring. No wiring capacitance is added.
.subckt CML_DFF D D_N CLK CLK_N Q Q_N VBN VDD VSS
X0 VSS VBN a_20_n96# VSS sg13_lv_nmos w=2.4u l=0.26u
X1 a_20_n96# VBN VSS VSS sg13_lv_nmos w=2.4u l=0.26u
X2 VSS VBN a_20_n96# VSS sg13_lv_nmos w=2.4u l=0.26u
X3 a_20_n96# VBN VSS VSS sg13_lv_nmos w=2.4u l=0.26u
X4 VSS VBN a_20_n96# VSS sg13_lv_nmos w=2.4u l=0.26u
X5 a_48_120# CLK_N a_20_n96# VSS sg13_lv_nmos w=2u l=0.13u
X6 a_20_n96# CLK_N a_48_120# VSS sg13_lv_nmos w=2u l=0.13u
X7 a_48_n40# CLK a_20_n96# VSS sg13_lv_nmos w=2u l=0.13u
X8 a_20_n96# CLK a_48_n40# VSS sg13_lv_nmos w=2u l=0.13u
X9 a_310_n200# D a_48_120# VSS sg13_lv_nmos w=1.5u l=0.13u
X10 a_48_120# D a_310_n200# VSS sg13_lv_nmos w=1.5u l=0.13u
X11 a_310_200# D_N a_48_120# VSS sg13_lv_nmos w=1.5u l=0.13u
X12 a_48_120# D_N a_310_200# VSS sg13_lv_nmos w=1.5u l=0.13u
X13 a_310_n200# a_310_200# a_48_n40# VSS sg13_lv_nmos w=0.75u l=0.13u
X14 a_48_n40# a_310_200# a_310_n200# VSS sg13_lv_nmos w=0.75u l=0.13u
X15 a_310_n200# a_310_200# a_48_n40# VSS sg13_lv_nmos w=0.75u l=0.13u
X16 a_48_n40# a_310_200# a_310_n200# VSS sg13_lv_nmos w=0.75u l=0.13u
X17 a_310_200# a_310_n200# a_48_n40# VSS sg13_lv_nmos w=0.75u l=0.13u
X18 a_48_n40# a_310_n200# a_310_200# VSS sg13_lv_nmos w=0.75u l=0.13u
X19 a_310_200# a_310_n200# a_48_n40# VSS sg13_lv_nmos w=0.75u l=0.13u
X20 a_48_n40# a_310_n200# a_310_200# VSS sg13_lv_nmos w=0.75u l=0.13u
X21 a_310_n200# VDD VSS rppd w=0.5u l=0.675u b=5
X22 a_310_200# VDD VSS rppd w=0.5u l=0.675u b=5
X23 stail VBN VSS VSS sg13_lv_nmos w=2.4u l=0.26u
X24 VSS VBN stail VSS sg13_lv_nmos w=2.4u l=0.26u
X25 stail VBN VSS VSS sg13_lv_nmos w=2.4u l=0.26u
X26 VSS VBN stail VSS sg13_lv_nmos w=2.4u l=0.26u
X27 stail VBN VSS VSS sg13_lv_nmos w=2.4u l=0.26u
X28 strack CLK stail VSS sg13_lv_nmos w=2u l=0.13u
X29 stail CLK strack VSS sg13_lv_nmos w=2u l=0.13u
X30 shold CLK_N stail VSS sg13_lv_nmos w=2u l=0.13u
X31 stail CLK_N shold VSS sg13_lv_nmos w=2u l=0.13u
X32 Q_N a_310_200# strack VSS sg13_lv_nmos w=1.5u l=0.13u
X33 strack a_310_200# Q_N VSS sg13_lv_nmos w=1.5u l=0.13u
X34 Q a_310_n200# strack VSS sg13_lv_nmos w=1.5u l=0.13u
X35 strack a_310_n200# Q VSS sg13_lv_nmos w=1.5u l=0.13u
X36 Q_N Q shold VSS sg13_lv_nmos w=0.75u l=0.13u
X37 shold Q Q_N VSS sg13_lv_nmos w=0.75u l=0.13u
X38 Q_N Q shold VSS sg13_lv_nmos w=0.75u l=0.13u
X39 shold Q Q_N VSS sg13_lv_nmos w=0.75u l=0.13u
X40 Q Q_N shold VSS sg13_lv_nmos w=0.75u l=0.13u
X41 shold Q_N Q VSS sg13_lv_nmos w=0.75u l=0.13u
X42 Q Q_N shold VSS sg13_lv_nmos w=0.75u l=0.13u
X43 shold Q_N Q VSS sg13_lv_nmos w=0.75u l=0.13u
X44 Q_N VDD VSS rppd w=0.5u l=0.675u b=5
X45 Q VDD VSS rppd w=0.5u l=0.675u b=5
.ends CML_DFF
