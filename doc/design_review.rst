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
     - Liberty thresholds are single-ended at VDD - 200 mV, slews at
       VDD - 320 mV and VDD - 80 mV, written as shares of each corner's VDD.
       The crossing delay stays a bench figure.
     - ``test_thresholds_by_hand`` in ``tests/test_liberty.py``. The arcs come
       with the characteriser, and signoff's arcs check will cover them. Until
       then ``quelm:arcs:CML_BUF_X1/*/run`` stands in ``signoff/pending``.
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
       ``taskset -c 0,1``, printed 9 s to build the views, 30 s for the project
       tests and 34 s for ``signoff run``, 76 s in all.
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
     - Row ``plan:upset:combinational``, and the Upset study plan.
   * - S2
     - A fixed strike 20 ps after closing can reinforce the stored bit through
       the track pair, and a strike on D only matters before closing.
     - not built yet
     - For every net but the hold drains, sweep the strike time from before
       the closing edge to the end of hold, after D has changed too, and report
       the least charge.
     - Row ``plan:upset:strike_time``, and the Upset study plan.
   * - S3
     - VBN has no junction (tail gates, the capacitor's gate and a poly body),
       so a strike there cannot happen, while the diode's drain on IREF can be
       struck and is not.
     - not built yet
     - Strike IREF inside the extracted CML_BIAS with the block's load on VBN,
       and report that as the bias critical charge. The VBN strike stays as a
       labelled sensitivity test. The drawn CML_BIAS confirms the case. Its
       only diffusion on the bias path is the diode's drain on IREF.
     - Row ``plan:upset:bias_iref``, and the Upset study plan.
   * - S4
     - The collapse test trips on the ordinary data edge after the strike, and
       ending it at the sample misses later lost bits.
     - not built yet
     - Read each affected latch's own storage differential, only during its
       hold phases, against the unstruck run, over all cycles until the bias
       and tail current have recovered.
     - Row ``plan:upset:collapse``, and the Upset study plan.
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
