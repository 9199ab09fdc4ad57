* CML_BUF_X1 struck on its high output while a CML_DLAT captures it, tt, the schematics at 1 GHz

* Run it beside a copy of the kit's .spiceinit with PDK=ihp-sg13g2 ngspice -b.
* The buffer holds X = 1 and drives the latch's D. GATE closes at 500 ps and
* opens again at 1000 ps, so the latch stores a 1 that is sampled at 990 ps.
* The strike pulls X towards X_N at times around the closing edge.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.param vdd=1.2 swing=0.4 edge=20p charge=0 at=450p
.param rise=16p fall=161p peak={charge / (fall - rise)}
vdd vdd 0 {vdd}

* Bias as drawn in CML_BIAS
iref vdd iref 100u
xd iref iref 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xrf iref vbn 0 rppd w=0.5u l=0.92u b=4
xc 0 vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1

* Buffer as in its schematic, A held high
va a 0 {vdd}
van a_n 0 {vdd - swing}
xbt btail vbn 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xb1 x_n a btail 0 sg13_lv_nmos w=3u l=0.13u ng=2
xb2 x a_n btail 0 sg13_lv_nmos w=3u l=0.13u ng=2
xbr1 vdd x_n 0 rppd w=0.5u l=1.4u b=3
xbr2 vdd x 0 rppd w=0.5u l=1.4u b=3

* Latch as in its schematic, D on X, 10 fF on each output
xt tail vbn 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xc1 track g tail 0 sg13_lv_nmos w=8u l=0.13u ng=2
xc2 hold g_n tail 0 sg13_lv_nmos w=8u l=0.13u ng=2
xd1 q_n x track 0 sg13_lv_nmos w=3u l=0.13u ng=2
xd2 q x_n track 0 sg13_lv_nmos w=3u l=0.13u ng=2
xh1 q_n q hold 0 sg13_lv_nmos w=3u l=0.13u ng=2
xh2 q q_n hold 0 sg13_lv_nmos w=3u l=0.13u ng=2
xr1 vdd q_n 0 rppd w=0.5u l=0.69u b=5
xr2 vdd q 0 rppd w=0.5u l=0.69u b=5
cq q 0 10f
cqn q_n 0 10f

* GATE high until 500 ps, low until 1000 ps
vg g 0 pwl(0 {vdd} 500p {vdd} {500p + edge} {vdd - swing} 1000p {vdd - swing} {1000p + edge} {vdd})
vgn g_n 0 pwl(0 {vdd - swing} 500p {vdd - swing} {500p + edge} {vdd} 1000p {vdd} {1000p + edge} {vdd - swing})

* Strike current from X to ground, the reference study's double exponential
bstrike sense 0 i = time > at ? peak * (exp(-(time - at) / fall) - exp(-(time - at) / rise)) : 0
vsense x sense 0

.control
set numdgt=4

* Run unstruck
tran 1p 1.2n 0 1p
let dq = v(q) - v(q_n)
meas tran unstruck_least min dq from=520p to=990p

* Strike X at each time with each charge, and read the least Q - Q_N in the
* hold phase and its sign at the sample. A large strike pulls X_N down too,
* through the buffer's tail, and turns the latch's track pair off.
foreach at 300p 400p 450p 480p 500p
  alterparam at = $at
  foreach charge 12f 24f 48f 96f 192f
    alterparam charge = $charge
    reset
    tran 1p 1.2n 0 1p
    let dq = v(q) - v(q_n)
    let dx = v(x) - v(x_n)
    meas tran least min dq from=520p to=990p
    meas tran sampled find dq at=990p
    meas tran input_least min dx
    let least_mv = least * 1000
    let sampled_mv = sampled * 1000
    let input_mv = input_least * 1000
    echo "strike on x at $at with $charge: X - X_N down to $&input_mv mV, Q - Q_N down to $&least_mv mV in hold, $&sampled_mv mV at the sample"
  end
end
.endc
.end
