Design review findings
======================

This table tracks the findings of the design review of the Quelm architecture
(R1 to R12) and the cases of the second review of the plan (S1 to S5). For each
you find the failing case, its severity, the fix or the reason for none, and
the test or run that covers it. Where a part is not built yet, the last column
names the test that will cover it and the row of ``signoff/pending`` that keeps
it open.

The figures quoted below come from ``signoff run signoff/quelm.toml`` on the
extracted CML_BUF_X1 and CML_BIAS at the commit that added this table, unless a
row names another run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Headroom taken against 95% of the tail's 0.6 V current sits at 0.48 V,
       above any stacked tail drain, so every headroom row fails.
     - high
     - Headroom is taken against the knee, where the lone tail device falls 5%
       below the line through its currents at 0.5 and 0.7 V.
       ``quelm.measure.knee`` computes it, and the buf_x1 bench sweeps a lone
       device of the tail's size at the DUT's own VBN.
     - ``tests/test_measure.py`` (knee cases) and
       ``test_knee_matches_a_sweep_of_the_tail_device`` in
       ``tests/test_bench.py``. Row buf_x1_headroom passes with 96.6 mV at ss
       (knee 259.7 mV, tail drain 356.3 mV).
   * - R2
     - Liberty delays taken at the differential crossing differ from the
       single-ended re-simulation by 10 to 31%.
     - high
     - Liberty thresholds are single-ended at VDD - 200 mV for delays, and
       slews lie between 20% and 80% of each edge's own swing (VDD - 320 mV
       and VDD - 80 mV for a full 0.4 V edge). Each threshold is written in
       the frame in which signoff's arcs check reads it, the input delay
       threshold as 50 of the 0.4 V input swing, the output delay threshold
       as a share of VDD and the slew thresholds as 20 and 80. The crossing
       delay stays a bench figure.
     - ``test_thresholds_by_hand`` and
       ``test_thresholds_name_the_same_voltages_in_their_frames`` in
       ``tests/test_liberty.py``, the hand-made edges of
       ``tests/test_characterise.py``, and signoff's arcs check, which
       re-simulates every delay and slew table. In a run of that check alone
       (``signoff run signoff/quelm.toml --only arcs``) on the extracted
       CML_BUF_X1 and CML_DLAT, all 96 of their delay and slew items pass,
       each slew within 0.8% of signoff's ngspice run.
   * - R3
     - A diode-connected bias puts IREF and VBN on one net, which the CDL and
       the block netlist cannot express.
     - high
     - CML_BIAS has an rppd from IREF to VBN and a MOS capacitor on VBN.
     - signoff's lvs of CML_BIAS (3 devices, 4 ports match) and the bias bench,
       row bias_mirror (89.6 uA at ss, 90.7 uA at tt).
   * - R4
     - Study variants fail LVS against the released CDL, are bound by the
       released rows and overwrite the released netlist.
     - high
     - Each variant gets its own name, build folder and CDL from a template,
       judged under ``signoff/study.toml``.
     - Not built yet. The variant build of step 8 will be judged by
       ``signoff run signoff/study.toml --only drc,lvs,pex``.
   * - R5
     - The study over every net and grid point runs three to five times over
       budget.
     - high
     - The grid strikes the hold drains only, every other net runs at the
       released point, and ``make study`` prints its job count and projection.
     - Not built yet (step 8). The job-count printout of ``make study`` will
       cover it.
   * - R6
     - A slow flip-flop sampled at the end of the master's hold phase shows the
       old value, so a master upset is missed.
     - medium
     - Sample just before the next capturing edge, and record the cell as not
       working where the unstruck output is under 80% of its swing.
     - Not built yet (step 6). The upset bench's unstruck reference run will
       cover it.
   * - R7
     - The search bracket ends below the critical charge at high tail current,
       and its ends were never simulated.
     - medium
     - Bracket from the larger of C times dV and the charge whose peak is a
       third of the tail current, both ends simulated, the top doubled up to
       200 fC.
     - Not built yet (step 6). A test of the search with a bracket below the
       answer will cover it.
   * - R8
     - Striking a low node to ground never flips it.
     - medium
     - Strike the high hold drain in each stored state, and report a state in
       which no current to ground can upset a net as such.
     - Not built yet (step 6), row ``quelm:spec:dlat_upset_hold``.
   * - R9
     - A strike on VBN or a tail collapses the latch without reversing it.
     - medium
     - Common-mode nets also count a collapse below the hold pair's 3 sigma
       offset. S4 below amends how the collapse is read.
     - Not built yet (step 7), row ``plan:upset:collapse``.
   * - R10
     - CI on two cores had no margin for Liberty and the upset bench.
     - medium
     - Liberty grids sized for CML, each expensive item once inside the whole
       ``signoff run``, stage times printed by ``.ci/run``.
     - ``.ci/run`` on a clean clone with an empty HOME, held to two cores with
       ``taskset -c 0,1``. With the characteriser (5 by 5 tables, both corners
       in parallel) it printed 23 s to build and characterise the cells, 2 s
       for the Quelm deck, 113 s for the project tests and 29 s for
       ``signoff run``, 170 s in all.
   * - R11
     - Runs per critical charge and time per run were understated.
     - medium
     - Bisection on ln Q, one reference run per point and state, at most 14
       runs per critical charge.
     - Not built yet (step 6). The upset bench will count its runs per search.
   * - R12
     - Rings from the kit's ptap1 PCell, clamped at 0.78 um, put CML_DFF over
       its area goal.
     - medium
     - Rings are drawn directly on Activ, pSD, Cont and Metal1 at 0.30 um by
       ``Quelm::Cell#ring`` in ``layout/quelm.rb``.
     - signoff's drc, lvs and abutment of CML_BUF_X1 and CML_BIAS, which use
       that ring. The CML_DFF area ratio comes with CML_DFF (step 5).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - State
     - Rule taken into the plan
     - Covered by
   * - S1
     - Only CML_DLAT and CML_DFF get a critical charge. A struck buffer,
       gate or clock buffer output that is captured wrongly is never measured.
     - not built yet
     - Every combinational cell gets an upset bench and design-point variants.
       Its output feeds a CML_DFF data input, or the clock input for buffers,
       and the strike time is swept over the cycle.
     - Row ``plan:upset:combinational``, and the Upset study plan. A
       schematic CML_BUF_X1 driving the D of a schematic CML_DLAT at tt and
       1 GHz (``tests/cases/review/buf_x1_output_strike.sp``, run by hand with
       ngspice) shows the case. A strike of 48 fC on X, 200 ps before the
       latch closes, leaves X below X_N at the closing edge and takes
       Q - Q_N down to -40 mV in the hold phase, where a real latch resolves
       by its offset. The nominal run recovers to +323 mV at the sample, and
       no charge from 12 to 192 fC at 300 to 500 ps flips it, because a large
       strike also pulls X_N down through the buffer's tail and turns the
       track pair off. Only the collapse rule finds this charge.
   * - S2
     - A fixed strike 20 ps after closing can reinforce the stored bit through
       the track pair, and a strike on D only matters before closing.
     - not built yet
     - For every net but the hold drains, sweep the strike time from before
       the closing edge to the end of hold, after D has changed too, and report
       the least charge.
     - Row ``plan:upset:strike_time``, and the Upset study plan. A
       schematic CML_DLAT at tt and 1 GHz
       (``tests/cases/review/dlat_track_strike.sp``, run by hand with ngspice)
       closes at 500 ps on D = Q = 1, and D falls at 750 ps. Struck on TRACK,
       it needs 50.6 fC at 520 ps, 21.9 fC at 650 ps, 14.4 fC at 770 ps and
       19.0 fC at 850 ps. A direct strike on the high hold drain Q at 520 ps
       needs 12.4 fC. The fixed time overstates the track pair's figure by a
       factor of 3.5.
   * - S3
     - VBN has no junction (tail gates, the capacitor's gate and a poly body),
       so a strike there cannot happen, while the diode's drain on IREF can be
       struck and is not.
     - not built yet
     - Strike IREF inside the extracted CML_BIAS with the block's load on VBN,
       and report that as the bias critical charge. The VBN strike stays as a
       labelled sensitivity test. The drawn CML_BIAS confirms the case. Its
       only diffusion on the bias path is the diode's drain on IREF.
     - Row ``plan:upset:bias_iref``, and the Upset study plan. A schematic
       bias cell with ten X1 tails on VBN at tt
       (``tests/cases/review/bias_iref_strike.sp``, run by hand with ngspice)
       shows the case. A 20 fC strike on IREF pulls IREF down by 106 mV, VBN
       by 24 mV about 320 ps later through the filter, and every tail from
       96.5 to 78.4 uA. The same charge put directly on VBN pulls it down by
       93 mV and the tails to 37.8 uA, so the VBN strike overstates the
       disturbance about three times.
   * - S4
     - The collapse test trips on the ordinary data edge after the strike, and
       ending it at the sample misses later lost bits.
     - not built yet
     - Read each affected latch's own storage differential, only during its
       hold phases, against the unstruck run, over all cycles until the bias
       and tail current have recovered.
     - Row ``plan:upset:collapse``, and the Upset study plan. The unstruck
       run of ``tests/cases/review/dlat_track_strike.sp`` crosses
       Q - Q_N = 0 at 1108 ps, after the strike time, on the ordinary edge
       when GATE opens again, so a test over any time after the strike trips
       with no charge. The double exponential with 16 ps and 161 ps has
       delivered 42% of its charge 105 ps after the strike, as the case says.
   * - S5
     - swing_mv and tail_ua took the smallest value, so their upper limits
       were never tested.
     - fixed
     - The benches report the value furthest from the design point over every
       output and DC input state, and print each one. Own rows of
       ``signoff/quelm.toml`` bound each output and state of CML_BUF_X1 on its
       own.
     - ``test_furthest_from_the_nominal`` in ``tests/test_measure.py``,
       ``test_dc_figures_take_the_tail_current_furthest_from_nominal`` in
       ``tests/test_bench.py``, rows buf_x1_swing_x, buf_x1_swing_xn,
       buf_x1_tail_a1 and buf_x1_tail_a0. A schematic AND2 at tt
       (``tests/cases/review/and2_states.sp``) draws 93.3 uA with A = B = 1
       and 96.8 uA with B = 0, and swings X by 396 mV and X_N by 377 mV, so the
       figure depends on the state. Row ``plan:bench:and2_states`` keeps the
       rule open for the and2 bench.

Review of the changed upset study
---------------------------------

The second review changed the upset study (S1 to S4 above), and the changed
plan was read once more for wrong or missing critical charges and budget
failures. Its five findings are below. None of them can be tested before the
upset benches and ``make study`` exist, so each keeps a ``plan:upset:`` row in
``signoff/pending`` until the named test or run covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A time scan that ranks strike times by the differential left after one
       sub-critical probe charge picks late strikes. On a schematic latch at
       1 GHz it published 13.2 fC for the hold drain where another scanned
       time upset at 10.75 fC.
     - high
     - Strike times are ranked by the charge that upsets them. A ladder in
       steps of the square root of 2 runs only the times not yet upset, the
       first rung that upsets marks the candidates, and bisection refines
       them. No time closer than 150 ps to the sample is scanned, and a time
       that upsets at 0.95 times the reported charge is a listed
       disagreement.
     - Not built yet (step 7). A test of the scan on a made-up response in
       which a sub-critical probe ranks the times wrongly will cover it, with
       the 0.95 times check at every scanned time. Row
       ``plan:upset:time_scan_rank``.
   * - U2
     - A struck CML_BUF_X1 output upsets its capturing latch only in a window
       of charge and time (about 47 to 85 fC, 350 to 170 ps before closing, in
       a schematic probe). A scan 250 ps apart and a doubling bracket step
       over it and report no upset up to 200 fC.
     - high
     - Combinational nets are scanned every 25 ps over the 400 ps before the
       capturing latch closes, the ladder steps by the square root of 2, a
       flip is not assumed monotonic in charge and both ends of a window are
       reported, and the collapse rule applies to the capturing latch for
       every struck net.
     - Not built yet (steps 7 and 9). buf_x1_upset on the extracted
       CML_BUF_X1 feeding a CML_DFF must find the window, and a test of the
       ladder on a made-up response with a narrow window must report both
       ends. Row ``plan:upset:combinational_window``.
   * - U3
     - With ten buffers on VBN and nothing capturing their outputs, an IREF
       strike can only end in "no upset up to 200 fC", which would have been
       published as the bias critical charge. The block's VBN carries about 17
       X1-equivalent tails and 9 latches.
     - high
     - IREF is struck with the routed block's own cells on VBN, running with
       their data and clock. An upset is a wrong bit at any flip-flop's sample
       or a collapse of any latch, and the load is stated beside the figure.
     - Not built yet (step 9, with the block of every cell). The bias upset
       bench on the routed block's netlist will cover it. Row
       ``plan:upset:iref_block_load``.
   * - U4
     - The time-scanned locked rows alone cost about 1,200 s on one core, and
       all nets with scans about 5.7 core-hours, against 60 minutes for all of
       CI on two cores.
     - high
     - Scans and all-net searches run in ``make study``. The benches that
       signoff runs for the locked rows search at the worst strike time that
       the study committed, without the scan, and the study's fixed re-run
       catches a design change that moves that time.
     - Not built yet (steps 6 and 8). The stage times that ``.ci/run``
       prints will cover it once dlat_upset and dff_upset run in CI. Row
       ``plan:upset:ci_budget``.
   * - U5
     - The study's count took one hold stage per CML_DFF and fewer runs per
       scanned search than the scan needs, and CML_BUF_X4's bench carries four
       flip-flops. Recomputed, the study took about 34 core-hours, not 24,
       before U1 and U2 added runs.
     - medium
     - The budget is restated at about 48 core-hours (6 hours on eight
       cores). ``make study`` projects it from timed runs of each bench type,
       runs any subset, and its job list can go to a batch scheduler.
     - Not built yet (step 8). The projection that ``make study`` prints
       before it starts, set beside the time the run took, will cover it. Row
       ``plan:upset:study_budget``.

Layout review of step 1
-----------------------

The layout of CML_BUF_X1 as first drawn was read against what a block needs
from a row cell. These three findings hold for every cell from now on. The
figures come from ``make views`` and ``make extract`` on the redrawn cell.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The pair was drawn A A A_N A_N, so a gradient across the pair became an
       offset, and the poly of A ran under the tail bus while that of A_N did
       not.
     - high
     - The pair is two two-finger devices turned on their side, one above the
       other, with strips X_N TAIL X and X TAIL X_N and fingers A A_N A_N A.
       Every finger reaches its own gate contact through the same poly, each
       output has two end strips, and the output stripes are drawn over the
       same span. The inner X strips run on past the fingers, which gives X
       the wiring that X_N's outer strips gain from the ring. Four end strips
       carry more junction than the two inner drains of the old pair, and
       buf_x1_delay_tt rose from 47.35 to 51.80 ps in ``signoff run``.
     - ``test_released_buffer_pairs_agree`` in ``tests/test_datasheet.py``
       holds both pairs within 5%. Input capacitance 5.959 and 5.775 fF at tt
       (3.2%), extracted wiring of X and X_N 1.917 and 1.937 fF (1.1%), as the
       datasheet's pair balance table states.
   * - L2
     - The lower band left two empty regions and the loads set a width of 16
       sites.
     - medium
     - The loads fold in four legs with both heads at the bottom, and the
       lower band holds the pair and the tail side by side. The cell is 13
       sites. The target of 12 is not met, because two four-leg loads need
       0.40 um between their facing heads (Sal.d) and with their pSD take
       5.84 um, more than the 5.76 um of 12 sites.
     - The LEF's size and the README's cell table. Row
       ``plan:area:CML_BUF_X1`` keeps the target open.
   * - L3
     - The ring's pSD reached 0.03 um beyond the cell on three sides.
     - medium
     - The ring keeps 0.105 um from the left, right and bottom edges, so that
       two abutted rings keep the 0.21 um of Act.b, and its pSD runs out to
       those edges, where it merges with the neighbour's. The template refuses
       a ring whose pSD leaves the cell.
     - signoff's drc and abutment on both cells, and ``make quelm-drc``.

Review of the latch core and the flip-flop plan
-----------------------------------------------

The first drawn CML_DLAT missed its delay rows by far, and the plan for the
latch core, CML_DFF and the register changed. The review of that change found
L1 to L5 below. They keep the review's names, which this section's title tells
apart from the layout review of step 1. The figures come from ``signoff run
signoff/quelm.toml --only spec`` on the extracted cells of step 5a, and from a
schematic scan of 36 sizings at tt and ss with 3 fF of wiring on each output
and 1 fF between them.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A hold pair of 2 um keeps the bit with D equal to it but leaves 31 to
       36 mV of headroom and 75 to 83% of the held differential at ss once D
       is turned over against it, the state that CML_DFF's slave holds for a
       whole clock phase. The bench read only the first state.
     - high
     - The dlat bench reaches the hold with D turned over through a track
       phase, counts it in swing, tail current and headroom, and prints
       held_share, the weaker stored bit's held differential with D turned
       over against the one with D equal. The scan chose the smallest hold
       pair that keeps 0.85 and 60 mV at ss, 2.5 um in 4 fingers (0.88 and
       69 mV). The study variants' headroom run holds the same state.
     - Row ``dlat_held_share`` (0.880 at ss, 0.961 at tt) and
       ``dlat_headroom`` (69.5 mV at ss). The droop, order and never-stored
       cases of ``tests/test_bench_dlat.py``, and
       ``test_hold_pair_that_loses_the_bit_with_d_turned_over_fails`` in
       ``tests/test_variants.py``.
   * - L2
     - CML_DFF's CLK pin is about 26 fF, and one CML_BUF_X1 clocking four
       flip-flops leaves 0.33 V of clock at ss and loses bits.
     - high
     - The release-one register is clocked by a CML_BUF_X1 root driving two
       CML_BUF_X1 branches, which drive one CML_BUF_X1 leaf per flip-flop and
       one for the retiming latch, so that no clock net carries more than the
       40 fF max_capacitance of its driver. A transistor-level run of the
       routed register compares every sampled bit with the data and every
       net's load with its driver's max_capacitance.
     - The bench ``register`` of ``signoff/quelm.toml`` (``make
       block-spice`` runs the same deck at both corners) runs the routed
       register from the extracted cells and the routed wire at ss and tt,
       1 GHz, and judges the rows ``register_wrong_bits``,
       ``register_net_load``, ``register_clock_share`` and
       ``register_sample_share``. CML_DFF took a 3 um hold pair on a 4 um
       clock pair, and its CLK pin is 21.0 fF at tt in the Liberty.
   * - L3
     - A model that drives x on any illegal pair stores x at every closing
       edge, because rise and fall delays differ by a few picoseconds.
     - high
     - Each model keeps the last legal value through an illegal state shorter
       than its Liberty's largest rise and fall gap, and drives x only for a
       longer one or at start-up.
     - The illegal-state window cases of ``tests/test_verilog.py`` (kept
       through an illegal state as long as the window, x two steps past it
       and at start-up, the notifier on each side of setup and hold), and
       ``make block-sim``, which shifts a 24-bit pattern through the
       register's netlist with the models' specify delays, with no x once a
       stage is filled, and shows an illegal input pair as x four clocks
       later (``tests/test_block_sim.py`` runs it, and a register with three
       stages or the latch on the high clock fails it).
   * - L4
     - With every threshold written as a share of VDD, signoff's arcs check
       drove the inputs on a slower ramp and read other voltages, so every
       delay and slew item of CML_BUF_X1 and CML_DLAT stood under a 'tool:'
       row that could never close.
     - high
     - The Liberty states each threshold in the frame in which signoff reads
       it, and the characteriser measures the output slews as signoff's deck
       does. The 'tool:' rows and the project's own re-simulation of what
       signoff judges are gone.
     - signoff's arcs check of CML_BUF_X1 and CML_DLAT in ``signoff run``.
   * - L5
     - One row of the planned devices in 4 fingers is about 35 sites before
       the ring, so the plan's 30 sites did not add up, and two 30-site cores
       were over CML_DFF's target.
     - medium
     - The latch core keeps one row of devices. The hold devices take 4
       fingers, which halves their width, and the drawn CML_DLAT is 38 sites
       with the 12 um tail, within the 39 allowed. The aim of 30 needs a
       second row of devices in the lower band.
     - The LEFs' sizes. Row ``plan:area:CML_DLAT`` keeps the aim open.
       CML_DFF is 67 sites with its 4 um clock pairs, within twice CML_DLAT
       less the shared side (75.4 sites), 4.6 times the area of
       sg13g2_dfrbp_1 as its datasheet states.
