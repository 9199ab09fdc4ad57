Upset study plan
================

The upset study measures the critical charge of every sensitive node of every
Quelm cell after extraction, so that you can change the bias or the swing of a
cell and measure again. It follows the strike model and sweep grid of The
Effect of Design Parameters on Single-Event Upset Sensitivity of MOS Current
Mode Logic (Section 2, equation 3, and Section 3). Its 90 nm figures are
context for the trends, never a pass mark.

Nothing of it is built yet. This page holds the rules that the upset benches
and ``make study`` must keep when they land, including the cases of both
reviews of the plan. Each open rule stands in ``signoff/pending`` under a
``plan:upset:`` row, and the design review table names the test or run that
will cover it.

Strike
------

The strike is the double exponential of the reference study, with a rise time
of 16 ps and a fall time of 161 ps. It is written once, in
``quelm/upset.py``, as a current from the struck node to ground, and its
charge Q is the exact time integral. A sense source in series records the
current of every run.

A test integrates that current from ngspice's output and must recover the
requested charge within 1%. The expected value is the charge that the test
asked for, never one read back from the pulse driver, so a driver that doubles
the charge fails. The run steps by at most 1 ps around the strike and lasts at
least 1.6 ns after it.

Cells and nets
--------------

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Cell
     - Nets struck
     - Upset
   * - CML_DLAT, CML_DFF
     - the hold-stage drains over the sweep grid, every other net at the
       released design point
     - the sampled output has the wrong sign, or a storage differential
       collapses
   * - CML_BUF_X1, CML_AND2, CML_MUX2, CML_XOR2
     - each output and inner net, with the output feeding the data input of a
       CML_DFF
     - the flip-flop captures a wrong bit, or its storage differential
       collapses
   * - CML_BUF_X4
     - each output and inner net, with the output clocking four CML_DFF
     - a false clock edge at any of the four, or a collapse
   * - CML_BIAS
     - IREF, the diode's drain, inside the extracted cell, with the routed
       block's own cells on VBN running with their data and clock
     - a wrong bit at any flip-flop's sample, or a collapse of any of the 9
       latches

The benches are named after the cell with ``_upset`` (dlat_upset,
dff_upset, buf_x1_upset, and2_upset and so on).

VBN has no diffusion. It joins tail gates, the MOS capacitor's gate and the
filter's poly body, so no particle can put charge on it. The bias critical
charge is therefore the IREF strike above, and the load on VBN (about 17
X1-equivalent tails and 9 latches in the routed block) is stated beside the
figure. A current injected directly on VBN is kept only as a labelled
sensitivity figure.

Each run
--------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - Rule
   * - Clock
     - 0.5, 1, 2 and 4 GHz, data toggling every cycle
   * - Struck state
     - for a hold-stage drain, the drain that is high, once in the cycle that
       stores a 1 and once in the cycle that stores a 0. For any other net,
       each state in which a current to ground can upset it, and a state in
       which none can is reported as such without a search.
   * - Sample
     - the output just before the next edge at which a following stage would
       capture it (for CML_DLAT the end of its hold phase, for a flip-flop the
       next rising clock edge)
   * - Working
     - the unstruck output has reached 80% of its swing at the sample,
       otherwise the cell is recorded as not working at that clock, with its
       measured swing
   * - Flip
     - the sampled differential output has the opposite sign to the unstruck
       run's, or a storage differential collapses (below)
   * - Search
     - bisection on ln Q until the bracket is within 1%, from a bracket whose
       ends are both simulated first
   * - Bracket
     - from half to twice the larger of C times dV and the charge whose peak
       current is a third of the tail current. The top doubles until it flips,
       up to 200 fC, and "no upset up to 200 fC" is a result of its own.
   * - Report
     - the upper end of the bracket, which must not flip at 0.95 times and
       must flip at 1.05 times its value

Collapse
--------

A strike on IREF, a tail or the sources of a pair moves both outputs together,
and a nominal simulation can keep the old sign while the differential is
nearly gone. A real latch then resolves by its offset. You count an upset when
a latch's own storage differential falls below the hold pair's 3 sigma input
offset, measured once per design point from 30 fixed-seed samples of the kit's
mismatch models and stated in the datasheet.

The collapse is read on each affected latch's storage nodes, never on Q,
because a brief master collapse can be smoothed out before it reaches Q. It is
read only during that latch's hold phases, against the unstruck run, because
the outputs cross zero at every ordinary data edge. It is read over every cycle
until the tail currents are back within 1%, because a slow bias disturbance
can lose a later bit. The rule holds for every struck net, since a large
strike on a combinational output turns the capturing pair off instead of
steering it.

Time scan
---------

The charge that upsets a net depends on when it arrives. A strike on the track
pair's common source reinforces the stored bit while D equals Q and attacks it
once D has changed, and a glitch on a combinational output upsets only inside
the capturing flip-flop's aperture. Every net other than a grid hold drain
gets a time scan, which ranks strike times by the charge that upsets them,
never by the response to one probe charge.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - Rule
   * - Times
     - for a latch net, every 25 ps from 50 ps before closing to 150 ps before
       the sample, with the data changing inside the window. For a
       combinational net, every 25 ps from 400 ps before the capturing latch
       closes to its closing.
   * - Ladder
     - from the bracket's lower end upwards in steps of the square root of 2,
       up to 200 fC, simulating only the times not yet upset. The first rung
       at which some time upsets marks the candidate times.
   * - Refine
     - bisection on ln Q at the candidate time and at its two neighbours 25 ps
       away, to 1%
   * - Check
     - the reported charge must not upset at 0.95 times its value at any
       scanned time, and must upset at 1.05 times at its own. A time that
       upsets at 0.95 times is a listed disagreement.
   * - Window
     - a flip is not assumed to be monotonic in charge. Where a net upsets at
       one rung and not at a higher one, both ends of the window are reported.

A hold-stage drain in the grid is struck 20 ps after its latch closes, and at
the released point it gets the time scan too. Every reported critical charge
comes with its two checking runs, and a point whose checking runs disagree
with the search is a listed miss, never dropped. One unstruck reference run
serves every search of the same cell, design point, clock and state.

Sweep
-----

The sweep repeats the reference study's grid on SG13G2 at tt: swing 300, 400
and 500 mV, tail current 30, 50, 70, 100, 200, 300 and 500 uA, and clocks of
0.5, 1, 2 and 4 GHz. The grid strikes the hold-stage drains of CML_DLAT and of
both stages of CML_DFF. Every other net is struck at the released design
point, at each clock and at both corners. Each swing and current is a new
layout of CML_DLAT and CML_DFF with its own name, such as CML_DLAT_I030_V300,
judged by ``signoff run signoff/study.toml --only drc,lvs,pex``.

The trends to reproduce are those of the reference study's Section 4.
Critical charge rises with tail current at each swing, rises with swing at
each current, is flat from 0.5 to 1 GHz and rises from 1 to 4 GHz. Each trend
has a stated test, and one that SG13G2 does not reproduce is printed in the
list of misses with its measured values.

The same strike is applied to every internal net of the kit's sg13g2_dfrbp_1,
extracted by ``signoff extract``, timed from the inner clock's crossing of
mid-supply rather than from the CLK pin.

Running it
----------

You run the study with ``make study``. Its jobs (cell, design point, corner,
net, state and clock) are independent, one ngspice process of one thread each,
run by a process pool on one machine. Before it starts, ``make study`` prints
the number of jobs and a projected time from timed runs of each bench type,
and it runs any subset (one cell, net kind, corner or clock). The same job list
can go to a batch scheduler.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Part
     - Budget
   * - Grid of hold drains (CML_DLAT and both stages of CML_DFF, 21 design
       points, 4 clocks, 2 states, tt)
     - about 8 core-hours
   * - Every other net at the released point with its time scan
     - about 35 core-hours
   * - sg13g2_dfrbp_1
     - about 5 core-hours
   * - Whole study
     - about 48 core-hours, 6 hours on eight cores

The results are committed as ``results/study/*.csv`` with the command that
made them, and CI re-runs a fixed list of points against them. The upset
benches that signoff runs for the locked rows (dlat_upset and dff_upset)
search at the worst strike time that the study committed, without the scan,
so that CI stays within its budget (about 7 minutes on one core). A design
change that moves the worst time shows up in the study's fixed re-run.
