* CML_DFF bench

* Kit models and cells, and the flip-flop's copy with sensed tails
.include "@{header}"
.include "@{netlist}"
.include "@{sensed}"

* Supplies and bias, VDUT feeds the DC DUT alone
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
iref vdd iref @{iref_ua}u
xbias iref vbn vdd 0 CML_BIAS

* DC DUT. Data 1 stores a 1 and data 0 a 0. The phase runs CLK up from 0 to 1,
* turns D over against the master's bit from 1 to 2 and back from 2 to 3,
* runs CLK down from 3 to 4 and turns D over against the slave's bit from 4
* to 5. ngspice starts each point of a sweep from the one before, which is
* what keeps the stored bit in the hold states.
vdata data 0 1
vphase phase 0 0
bclock clock 0 v = min(max(v(phase), 0), 1) - min(max(v(phase) - 3, 0), 1)
bturn turn 0 v = min(max(v(phase) - 1, 0), 1) - min(max(v(phase) - 2, 0), 1) + min(max(v(phase) - 4, 0), 1)
bbit bit 0 v = v(data) + (1 - 2 * v(data)) * v(turn)
bd d 0 v = {vdd} - @{swing_v} * (1 - v(bit))
bdn d_n 0 v = {vdd} - @{swing_v} * v(bit)
bc c 0 v = {vdd} - @{swing_v} * (1 - v(clock))
bcn c_n 0 v = {vdd} - @{swing_v} * v(clock)
xdut d d_n c c_n q q_n vbn vdd_dut 0 sense_master sense_slave CML_DFF_SENSED
vsense_master sense_master 0 0
vsense_slave sense_slave 0 0
cq q 0 @{load_ff}f
cqn q_n 0 @{load_ff}f

* Knee devices, each sized as its latch's tail, with the gates on VBN
eknee knee_g 0 vbn 0 1
vknee knee_d 0 0.5
vknee_master knee_d knee_master 0
vknee_slave knee_d knee_slave 0
xknee_master knee_master knee_g 0 0 sg13_lv_nmos w=@{master_w}u l=@{master_l}u ng=@{master_ng}
xknee_slave knee_slave knee_g 0 0 sg13_lv_nmos w=@{slave_w}u l=@{slave_l}u ng=@{slave_ng}

* Clocked flip-flop. Ideal pulses drive a clock buffer and a data buffer. CLK
* starts low and rises at start, then toggles every half period. The data
* start low and change once a period, in the middle of each high CLK phase,
* while the master holds. The first rising CLK keeps the 0 that Q starts
* on, so that before every later edge the slave has held its bit against a
* turned master for half a period, as in steady operation.
.param period=@{delay_period} start=@{delay_start} edge=@{edge}
vpc pc 0 pulse({vdd - @{swing_v}} {vdd} {start} {edge} {edge} {period / 2 - edge} {period})
vpcn pc_n 0 pulse({vdd} {vdd - @{swing_v}} {start} {edge} {edge} {period / 2 - edge} {period})
vpd pd 0 pulse({vdd - @{swing_v}} {vdd} {start + period / 4} {edge} {edge} {period - edge} {2 * period})
vpdn pd_n 0 pulse({vdd} {vdd - @{swing_v}} {start + period / 4} {edge} {edge} {period - edge} {2 * period})
xclock pc pc_n lc lc_n vbn vdd 0 CML_BUF_X1
xdata pd pd_n ld ld_n vbn vdd 0 CML_BUF_X1
xflop ld ld_n lc lc_n lq lq_n vbn vdd 0 CML_DFF
clq lq 0 @{load_ff}f
clqn lq_n 0 @{load_ff}f

* Start the slave on a 0. It holds while CLK is low at the operating point,
* where ngspice settles on a 1 in spite of a .nodeset, so .ic holds Q and Q_N
* for the operating point and lets them go at the first step.
.ic v(lq)=@{low_v} v(lq_n)=@{high_v}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* Run the DC states, the knee and the delay edges, unless this run only
* bisects the toggle rate
if @{fixed_runs}

  * Store a 1 and turn D over against each latch. The let lines give the
  * inner nets fixed names, whatever the netlist calls them.
  alter vdata dc = 1
  dc vphase 0 5 @{phase_step}
  let master_tail = v(xdut.@{master_tail})
  let slave_tail = v(xdut.@{slave_tail})
  let m = v(xdut.@{master_out})
  let m_n = v(xdut.@{master_out_n})
  wrdata dc_one.txt v(q) v(q_n) m m_n i(vdut) i(vsense_master) i(vsense_slave) master_tail slave_tail v(vbn) v(d) v(d_n) v(c) v(c_n)

  * Store a 0 and turn D over against each latch
  alter vdata dc = 0
  dc vphase 0 5 @{phase_step}
  let master_tail = v(xdut.@{master_tail})
  let slave_tail = v(xdut.@{slave_tail})
  let m = v(xdut.@{master_out})
  let m_n = v(xdut.@{master_out_n})
  wrdata dc_zero.txt v(q) v(q_n) m m_n i(vdut) i(vsense_master) i(vsense_slave) master_tail slave_tail v(vbn) v(d) v(d_n) v(c) v(c_n)

  * Sweep the knee devices' drain
  dc vknee 0 @{knee_stop} @{knee_step}
  wrdata knee.txt v(knee_d) i(vknee_master) i(vknee_slave) v(knee_g)

  * Run the clock edges, Q kept, rising and then falling
  tran @{delay_step} @{delay_stop} 0 @{delay_step}
  wrdata delay.txt v(lc) v(lc_n) v(ld) v(ld_n) v(lq) v(lq_n)
end

* Run each toggle frequency
@{toggle_runs}
.endc

.end
