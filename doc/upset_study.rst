Upset study plan
================

The upset study measures the critical charge of every sensitive node of the
Quelm cells after extraction, so that you can change the bias or the swing of a
cell and measure again. It follows the strike model and sweep grid of The
Effect of Design Parameters on Single-Event Upset Sensitivity of MOS Current
Mode Logic (Section 2, equation 3 and Section 3). Nothing of it is built yet.
This page holds the rules that the benches must keep when they land, including
the cases of the second review of the plan. Each open case stands in
``signoff/pending``.

Strike
------

The strike is a double exponential current from the struck node to ground,
with a rise time of 16 ps and a fall time of 161 ps, written once in
``quelm/upset.py``. A sense source in series records the current, and a test
integrates it back to the requested charge within 1%.

Cells and nets
--------------

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Cell
     - Nets struck
     - Capture
   * - CML_DLAT, CML_DFF
     - hold drains over the sweep grid, every other net at the released point
     - the latch's own storage differential and the sampled output
   * - CML_BUF_X1, CML_AND2, CML_MUX2, CML_XOR2
     - each output and inner net, at the released point and in variants
     - the output feeds a CML_DFF data input
   * - CML_BUF_X4
     - each output and inner net
     - the output clocks four CML_DFF, a false edge counts as an upset
   * - CML_BIAS
     - IREF, the diode's drain, inside the extracted cell with the block's
       load on VBN
     - every cell on VBN, as below

Strike time
-----------

For a hold-stage drain the strike comes 20 ps after the latch that holds it
closes. For every other net, sweep the strike time from before the closing
edge to the end of the hold phase, including times after D has changed, and
report the least charge. A strike on a data input matters just before closing
and is swept there. For a combinational cell, sweep the strike time over the
whole cycle of the capturing flip-flop.

Upset
-----

A hold-drain strike is an upset when the sampled differential output has the
opposite sign to the unstruck run's. For VBN, tail and pair-source nets, read
each affected latch's own storage differential, only during its hold phases,
against the unstruck run, and count a fall below the hold pair's 3 sigma input
offset as an upset. Keep reading over all cycles until the bias and the tail
currents have recovered, since a slow bias disturbance can lose later bits.

Bias
----

VBN carries no diffusion. It joins tail gates, the MOS capacitor's gate and a
poly resistor body, so no particle can inject charge into it. The bias critical
charge is that of a strike on IREF, the diode's drain, inside the extracted
CML_BIAS with one CML_BIAS and ten X1 cells on VBN. A strike injected directly
on VBN is kept only as a labelled sensitivity test.
