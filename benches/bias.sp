* CML_BIAS bench

* Kit models and cells
.include "@{header}"
.include "@{netlist}"

* Supply and reference current
vdd vdd 0 {vdd}
iref vdd iref @{iref_ua}u
xbias iref vbn vdd 0 CML_BIAS

* One X1 tail device on VBN, drain held at 0.35 V. It is sized as the
* netlist's CML_BUF_X1 tail, or as the design point when the netlist holds none.
vmirror mirror_d 0 0.35
xmirror mirror_d vbn 0 0 sg13_lv_nmos w=@{tail_w}u l=@{tail_l}u ng=@{tail_ng}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* Solve the operating point as a one-point sweep
dc vmirror 0.35 0.35 0.01
wrdata bias.txt v(mirror_d) i(vmirror) v(vbn) v(iref)
.endc

.end
