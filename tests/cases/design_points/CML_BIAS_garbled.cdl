* CML_BIAS with an unreadable width on MC

* VBN for IREF = 100 uA. The diode sits on IREF, and an rppd with a MOS
* capacitor filters it onto VBN. VDD only passes through on its rail.
.SUBCKT CML_BIAS IREF VBN VDD VSS
*.PININFO IREF:I VBN:O VDD:B VSS:B

* diode, L twice the minimum
MD IREF IREF VSS VSS sg13_lv_nmos m=1 w=12u l=260n ng=5

* filter, 4.0 kohm and a MOS capacitor to VSS
XRF IREF VBN VSS rppd w=0.5u l=0.92u b=4
MC VSS VBN VSS VSS sg13_lv_nmos m=1 w=2 um l=2u ng=1
.ENDS
