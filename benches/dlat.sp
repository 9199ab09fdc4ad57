* CML_DLAT bench

* Kit models and cells
.include "@{header}"
.include "@{netlist}"

* Supplies and bias, VDUT feeds the DC DUT alone
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
iref vdd iref @{iref_ua}u
xbias iref vbn vdd 0 CML_BIAS

* DC DUT. Data 1 holds D high while the latch tracks. Phase 0 holds GATE high
* (track), phase 1 GATE low (hold), and phase 2 GATE low with D turned over
* against the stored bit. A sweep of vphase from 0 to 1 then closes the latch on
* what it tracked, and a sweep on to 2 turns D over in the hold phase. ngspice
* starts each point of a sweep from the one before, which is what keeps the
* stored bit in the bistable hold states.
vdata data 0 1
vphase phase 0 0
bshut shut 0 v = min(max(v(phase), 0), 1)
bturn turn 0 v = min(max(v(phase) - 1, 0), 1)
bbit bit 0 v = v(data) + (1 - 2 * v(data)) * v(turn)
bd d 0 v = {vdd} - @{swing_v} * (1 - v(bit))
bdn d_n 0 v = {vdd} - @{swing_v} * v(bit)
bg g 0 v = {vdd} - @{swing_v} * v(shut)
bgn g_n 0 v = {vdd} - @{swing_v} * (1 - v(shut))
xdut d d_n g g_n q q_n vbn vdd_dut 0 CML_DLAT
cq q 0 @{load_ff}f
cqn q_n 0 @{load_ff}f

* Knee device, sized as the netlist's CML_DLAT tail, with its gate on VBN
eknee knee_g 0 vbn 0 1
vknee knee_d 0 0.5
xknee knee_d knee_g 0 0 sg13_lv_nmos w=@{tail_w}u l=@{tail_l}u ng=@{tail_ng}

* Clocked latch. Ideal pulses drive a clock buffer and a data buffer. GATE
* starts high and falls at start, then toggles every half period. The data
* start low and change once a period, in the middle of each hold phase.
.param period=@{delay_period} start=@{delay_start} edge=@{edge}
vpc pc 0 pulse({vdd} {vdd - @{swing_v}} {start} {edge} {edge} {period / 2 - edge} {period})
vpcn pc_n 0 pulse({vdd - @{swing_v}} {vdd} {start} {edge} {edge} {period / 2 - edge} {period})
vpd pd 0 pulse({vdd - @{swing_v}} {vdd} {start + period / 4} {edge} {edge} {period - edge} {2 * period})
vpdn pd_n 0 pulse({vdd} {vdd - @{swing_v}} {start + period / 4} {edge} {edge} {period - edge} {2 * period})
xclock pc pc_n lg lg_n vbn vdd 0 CML_BUF_X1
xdata pd pd_n ld ld_n vbn vdd 0 CML_BUF_X1
xlatch ld ld_n lg lg_n lq lq_n vbn vdd 0 CML_DLAT
clq lq 0 @{load_ff}f
clqn lq_n 0 @{load_ff}f

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* Run the DC states, the knee and the delay edges, unless this run only
* bisects the toggle rate
if @{fixed_runs}

  * Close the latch on D high, then turn D low in the hold phase
  alter vdata dc = 1
  dc vphase 0 1 @{shut_step}
  wrdata dc_high.txt v(q) v(q_n) i(vdut) v(xdut.@{tail_node}) v(vbn) v(d) v(d_n) v(g) v(g_n)
  dc vphase 0 2 @{shut_step}
  wrdata dc_high_then_low.txt v(q) v(q_n) i(vdut) v(xdut.@{tail_node}) v(vbn) v(d) v(d_n) v(g) v(g_n)

  * Close the latch on D low, then turn D high in the hold phase
  alter vdata dc = 0
  dc vphase 0 1 @{shut_step}
  wrdata dc_low.txt v(q) v(q_n) i(vdut) v(xdut.@{tail_node}) v(vbn) v(d) v(d_n) v(g) v(g_n)
  dc vphase 0 2 @{shut_step}
  wrdata dc_low_then_high.txt v(q) v(q_n) i(vdut) v(xdut.@{tail_node}) v(vbn) v(d) v(d_n) v(g) v(g_n)

  * Sweep the knee device's drain
  dc vknee 0 @{knee_stop} @{knee_step}
  wrdata knee.txt v(knee_d) i(vknee) v(knee_g)

  * Run the opening edges, Q rising and then falling
  tran @{delay_step} @{delay_stop} 0 @{delay_step}
  wrdata delay.txt v(lg) v(lg_n) v(ld) v(ld_n) v(lq) v(lq_n)
end

* Run each toggle frequency
@{toggle_runs}
.endc

.end
