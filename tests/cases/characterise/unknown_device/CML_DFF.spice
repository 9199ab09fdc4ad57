* CML_DFF with a slave tail device of a model that the kit does not have
.subckt CML_DFF D D_N CLK CLK_N Q Q_N VBN VDD VSS
XMT MTAIL VBN VSS VSS sg13_lv_nmos m=1 w=12u l=260n ng=5
XMC1 MTRACK CLK_N MTAIL VSS sg13_lv_nmos m=1 w=8u l=130n ng=2
XMC2 MHOLD CLK MTAIL VSS sg13_lv_nmos m=1 w=8u l=130n ng=2
XMD1 M_N D MTRACK VSS sg13_lv_nmos m=1 w=3u l=130n ng=2
XMD2 M D_N MTRACK VSS sg13_lv_nmos m=1 w=3u l=130n ng=2
XMH1 M_N M MHOLD VSS sg13_lv_nmos m=1 w=2.5u l=130n ng=4
XMH2 M M_N MHOLD VSS sg13_lv_nmos m=1 w=2.5u l=130n ng=4
XMR1 VDD M_N VSS rppd w=0.5u l=0.675u b=5
XMR2 VDD M VSS rppd w=0.5u l=0.675u b=5
XST STAIL VBN VSS VSS sg13_lv_nmoz m=1 w=12u l=260n ng=5
XSC1 STRACK CLK STAIL VSS sg13_lv_nmos m=1 w=8u l=130n ng=2
XSC2 SHOLD CLK_N STAIL VSS sg13_lv_nmos m=1 w=8u l=130n ng=2
XSD1 Q_N M STRACK VSS sg13_lv_nmos m=1 w=3u l=130n ng=2
XSD2 Q M_N STRACK VSS sg13_lv_nmos m=1 w=3u l=130n ng=2
XSH1 Q_N Q SHOLD VSS sg13_lv_nmos m=1 w=2.5u l=130n ng=4
XSH2 Q Q_N SHOLD VSS sg13_lv_nmos m=1 w=2.5u l=130n ng=4
XSR1 VDD Q_N VSS rppd w=0.5u l=0.675u b=5
XSR2 VDD Q VSS rppd w=0.5u l=0.675u b=5
.ends CML_DFF
