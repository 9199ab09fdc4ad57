* CML_BUF_X1 bench

* Kit models and cells
.include "@{header}"
.include "@{netlist}"

* Supplies and bias, VDUT feeds the DC DUT alone
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
iref vdd iref @{iref_ua}u
xbias iref vbn vdd 0 CML_BIAS

* DC DUT, state 1 holds A high and 0 holds A low
vstate state 0 1
ba a 0 v = {vdd} - @{swing_v} * (1 - v(state))
ban a_n 0 v = {vdd} - @{swing_v} * v(state)
xdut a a_n x x_n vbn vdd_dut 0 CML_BUF_X1
cx x 0 @{load_ff}f
cxn x_n 0 @{load_ff}f

* Knee device, sized as the netlist's CML_BUF_X1 tail, with its gate on VBN
eknee knee_g 0 vbn 0 1
vknee knee_d 0 0.5
xknee knee_d knee_g 0 0 sg13_lv_nmos w=@{tail_w}u l=@{tail_l}u ng=@{tail_ng}

* Delay chain, ideal pulses into a driver that drives the DUT
.param period=@{delay_period} start=@{delay_start} edge=@{edge}
vpa pa 0 pulse({vdd - @{swing_v}} {vdd} {start} {edge} {edge} {period / 2 - edge} {period})
vpan pa_n 0 pulse({vdd} {vdd - @{swing_v}} {start} {edge} {edge} {period / 2 - edge} {period})
xdrive pa pa_n da da_n vbn vdd 0 CML_BUF_X1
xdelay da da_n dx dx_n vbn vdd 0 CML_BUF_X1
cdx dx 0 @{load_ff}f
cdxn dx_n 0 @{load_ff}f

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* Run both DC input states
dc vstate 0 1 1
wrdata dc_states.txt v(x) v(x_n) i(vdut) v(xdut.tail) v(vbn) v(a) v(a_n)

* Sweep the knee device's drain
dc vknee 0 @{knee_stop} @{knee_step}
wrdata knee.txt v(knee_d) i(vknee) v(knee_g)

* Run the delay edges
tran @{delay_step} @{delay_stop} 0 @{delay_step}
wrdata delay.txt v(da) v(da_n) v(dx) v(dx_n)

* Run each toggle frequency
@{toggle_runs}
.endc

.end
