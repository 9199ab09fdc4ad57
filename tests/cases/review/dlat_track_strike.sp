* CML_DLAT struck on the track pair's common source and on Q at tt, the schematic at 1 GHz

* Run it beside a copy of the kit's .spiceinit with PDK=ihp-sg13g2 ngspice -b.
* GATE closes at 500 ps on D = Q = 1 and opens again at 1000 ps. D falls at
* 750 ps, in the middle of the hold phase. The bit is sampled at 990 ps.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 25
.param vdd=1.2 swing=0.4 edge=20p charge=0 at=520p on_track=1
.param rise=16p fall=161p peak={charge / (fall - rise)}
vdd vdd 0 {vdd}

* Bias as drawn in CML_BIAS
iref vdd iref 100u
xd iref iref 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xrf iref vbn 0 rppd w=0.5u l=0.92u b=4
xc 0 vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1

* Latch as in its schematic, 10 fF on each output
xt tail vbn 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xc1 track g tail 0 sg13_lv_nmos w=8u l=0.13u ng=2
xc2 hold g_n tail 0 sg13_lv_nmos w=8u l=0.13u ng=2
xd1 q_n d track 0 sg13_lv_nmos w=3u l=0.13u ng=2
xd2 q d_n track 0 sg13_lv_nmos w=3u l=0.13u ng=2
xh1 q_n q hold 0 sg13_lv_nmos w=3u l=0.13u ng=2
xh2 q q_n hold 0 sg13_lv_nmos w=3u l=0.13u ng=2
xr1 vdd q_n 0 rppd w=0.5u l=0.69u b=5
xr2 vdd q 0 rppd w=0.5u l=0.69u b=5
cq q 0 10f
cqn q_n 0 10f

* GATE high until 500 ps, low until 1000 ps. D high until 750 ps.
vg g 0 pwl(0 {vdd} 500p {vdd} {500p + edge} {vdd - swing} 1000p {vdd - swing} {1000p + edge} {vdd})
vgn g_n 0 pwl(0 {vdd - swing} 500p {vdd - swing} {500p + edge} {vdd} 1000p {vdd} {1000p + edge} {vdd - swing})
vd d 0 pwl(0 {vdd} 750p {vdd} {750p + edge} {vdd - swing})
vdn d_n 0 pwl(0 {vdd - swing} 750p {vdd - swing} {750p + edge} {vdd})

* Strike current to ground, the reference study's double exponential, from
* TRACK or from the high hold drain Q
bstrike_track sense_track 0 i = on_track * (time > at ? peak * (exp(-(time - at) / fall) - exp(-(time - at) / rise)) : 0)
vsense_track track sense_track 0
bstrike_q sense_q 0 i = (1 - on_track) * (time > at ? peak * (exp(-(time - at) / fall) - exp(-(time - at) / rise)) : 0)
vsense_q q sense_q 0

.control
set numdgt=4

* Run unstruck, and find where Q - Q_N next crosses zero after the strike time
tran 1p 1.2n 0 1p
let dq = v(q) - v(q_n)
meas tran held find dq at=990p
meas tran crossing when dq=0 cross=1 from=520p

* Search the critical charge for each strike, by bisection on ln Q. The
* bounds are kept as variables, because each run starts a new plot.
set times = ( 520p 650p 770p 850p 520p )
set nodes = ( track track track track q )
foreach run 1 2 3 4 5
  set at = $times[$run]
  set node = $nodes[$run]
  alterparam at = $at
  if $run = 5
    alterparam on_track = 0
  end
  alterparam charge = 400f
  reset
  tran 1p 1.2n 0 1p
  let dq = v(q) - v(q_n)
  meas tran sampled find dq at=990p
  if sampled > 0
    echo "strike on $node at $at: no upset up to 400 fC"
  else
    set low = 1e-15
    set high = 400e-15
    repeat 14
      let middle = sqrt($low * $high)
      set middle = "$&middle"
      alterparam charge = $middle
      reset
      tran 1p 1.2n 0 1p
      let dq = v(q) - v(q_n)
      meas tran sampled find dq at=990p
      if sampled < 0
        set high = $middle
      else
        set low = $middle
      end
    end
    let high_fc = $high * 1e15
    let low_fc = $low * 1e15
    echo "strike on $node at $at: critical charge $&high_fc fC, no upset at $&low_fc fC"
  end
end
.endc
.end
