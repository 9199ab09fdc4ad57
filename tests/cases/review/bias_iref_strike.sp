* CML_BIAS struck on IREF and on VBN at tt, the schematic with ten X1 tails on VBN

* Run it beside a copy of the kit's .spiceinit with PDK=ihp-sg13g2 ngspice -b
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.param vdd=1.2 charge=20f rise=16p fall=161p at=200p on_iref=1
.param peak={charge / (fall - rise)}
vdd vdd 0 {vdd}

* Bias cell as drawn, IREF on the diode and VBN behind the filter
iref vdd iref 100u
xd iref iref 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xrf iref vbn 0 rppd w=0.5u l=0.92u b=4
xc 0 vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1

* Ten X1 tails, drains held where a buffer holds them
vtails drain 0 0.47
xtails drain vbn 0 0 sg13_lv_nmos w=4u l=0.26u ng=2 m=10

* Strike current to ground, the reference study's double exponential, on IREF or on VBN
bstrike_iref sense_iref 0 i = on_iref * (time > at ? peak * (exp(-(time - at) / fall) - exp(-(time - at) / rise)) : 0)
vsense_iref iref sense_iref 0
bstrike_vbn sense_vbn 0 i = (1 - on_iref) * (time > at ? peak * (exp(-(time - at) / fall) - exp(-(time - at) / rise)) : 0)
vsense_vbn vbn sense_vbn 0
.control
set wr_singlescale
set wr_vecnames
set numdgt=6

* Strike IREF
tran 1p 2n 0 1p
let tails = -i(vtails) / 10
meas tran iref_low min v(iref)
meas tran vbn_low min v(vbn)
meas tran vbn_start find v(vbn) at=190p
meas tran tail_low min tails
meas tran tail_start find tails at=190p
meas tran struck_charge integ i(vsense_iref) from=0 to=2n

* Strike VBN instead, a sensitivity figure only
alterparam on_iref=0
reset
tran 1p 2n 0 1p
let tails = -i(vtails) / 10
meas tran vbn_struck_low min v(vbn)
meas tran tail_struck_low min tails
meas tran vbn_struck_charge integ i(vsense_vbn) from=0 to=2n
.endc
.end
