* CML_DFF schematic

* Current-mode D flip-flop, Q takes D at the rise of CLK. Two latch cores in
* series, each with a 3 um hold pair on a 4 um clock pair, so that the slave
* holds against a turned master behind one CML_BUF_X1 clock driver. The master is transparent while CLK = 0, its
* clock pair taking CLK_N as its track gate, and the slave while CLK = 1. The
* master's outputs M and M_N feed the slave's track pair. Each core has its
* own tail mirrored from VBN.
* Design point of each core: tail 100 uA, swing 400 mV, 10 fF on each output.
.SUBCKT CML_DFF D D_N CLK CLK_N Q Q_N VBN VDD VSS
*.PININFO D:I D_N:I CLK:I CLK_N:I Q:O Q_N:O VBN:I VDD:B VSS:B

* master tail, same size as the CML_BIAS diode
MMT MTAIL VBN VSS VSS sg13_lv_nmos m=1 w=12u l=260n ng=5

* master clock pair, tracking while CLK_N is high
MMC1 MTRACK CLK_N MTAIL VSS sg13_lv_nmos m=1 w=4u l=130n ng=2
MMC2 MHOLD CLK MTAIL VSS sg13_lv_nmos m=1 w=4u l=130n ng=2

* master track pair
MMD1 M_N D MTRACK VSS sg13_lv_nmos m=1 w=3u l=130n ng=2
MMD2 M D_N MTRACK VSS sg13_lv_nmos m=1 w=3u l=130n ng=2

* master hold pair, each gate on the other's drain
MMH1 M_N M MHOLD VSS sg13_lv_nmos m=1 w=3u l=130n ng=4
MMH2 M M_N MHOLD VSS sg13_lv_nmos m=1 w=3u l=130n ng=4

* master loads, 4.09 kohm each, 6 legs
XMR1 VDD M_N VSS rppd w=0.5u l=0.675u b=5
XMR2 VDD M VSS rppd w=0.5u l=0.675u b=5

* slave tail
MST STAIL VBN VSS VSS sg13_lv_nmos m=1 w=12u l=260n ng=5

* slave clock pair, tracking while CLK is high
MSC1 STRACK CLK STAIL VSS sg13_lv_nmos m=1 w=4u l=130n ng=2
MSC2 SHOLD CLK_N STAIL VSS sg13_lv_nmos m=1 w=4u l=130n ng=2

* slave track pair, on the master's outputs
MSD1 Q_N M STRACK VSS sg13_lv_nmos m=1 w=3u l=130n ng=2
MSD2 Q M_N STRACK VSS sg13_lv_nmos m=1 w=3u l=130n ng=2

* slave hold pair
MSH1 Q_N Q SHOLD VSS sg13_lv_nmos m=1 w=3u l=130n ng=4
MSH2 Q Q_N SHOLD VSS sg13_lv_nmos m=1 w=3u l=130n ng=4

* slave loads
XSR1 VDD Q_N VSS rppd w=0.5u l=0.675u b=5
XSR2 VDD Q VSS rppd w=0.5u l=0.675u b=5
.ENDS
