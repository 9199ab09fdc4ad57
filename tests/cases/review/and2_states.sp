* CML_AND2 input states at tt, the plan's schematic at the CML_BUF_X1 sizes

* Run it beside a copy of the kit's .spiceinit with PDK=ihp-sg13g2 ngspice -b
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=1.2 sw=0.4
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
iref vdd iref 100u
xd iref iref 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xrf iref vbn 0 rppd w=0.5u l=0.92u b=4
xt tail vbn 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
xb  mid b  tail 0 sg13_lv_nmos w=3u l=0.13u ng=2
xbn x   bn tail 0 sg13_lv_nmos w=3u l=0.13u ng=2
xa  xn  a  mid  0 sg13_lv_nmos w=3u l=0.13u ng=2
xan x   an mid  0 sg13_lv_nmos w=3u l=0.13u ng=2
xr1 vdut xn 0 rppd w=0.5u l=0.975u b=4
xr2 vdut x  0 rppd w=0.5u l=0.975u b=4
va a 0 {vdd}
van an 0 {vdd-sw}
vb b 0 {vdd}
vbn bn 0 {vdd-sw}
.control
foreach state 11 10 01 00
  if $state = 11
    alter va dc=1.2
    alter van dc=0.8
    alter vb dc=1.2
    alter vbn dc=0.8
  end
  if $state = 10
    alter va dc=1.2
    alter van dc=0.8
    alter vb dc=0.8
    alter vbn dc=1.2
  end
  if $state = 01
    alter va dc=0.8
    alter van dc=1.2
    alter vb dc=1.2
    alter vbn dc=0.8
  end
  if $state = 00
    alter va dc=0.8
    alter van dc=1.2
    alter vb dc=0.8
    alter vbn dc=1.2
  end
  op
  echo "state AB=$state"
  print -i(vdut)*1e6 v(x) v(xn) v(tail)
end
.endc
.end
