.. Written by python3 -m quelm.datasheet

CML_DFF
=======

CML_DFF is a current-mode logic D flip-flop for differential signals. Q takes
the value of D at the rise of CLK. It is two latch cores in series. The master
is transparent while CLK = 0 and the slave while CLK = 1, so that the slave
holds what the master held when CLK rose. Each core has a track pair (3 um
wide, 0.13 um long, 2 fingers), a cross-coupled hold pair (3 um wide, 0.13 um
long, 4 fingers), two rppd loads of 4.09 kohm and a clock pair (4 um wide, 0.13
um long, 2 fingers) over its own tail (12 um wide, 0.26 um long, 5 fingers),
which mirrors the reference current of CML_BIAS through VBN, one to one. Each
core is built for a tail current of 100 uA, a swing of 400 mV and 10 fF on each
output. The clock pair is half that of CML_DLAT and the hold pair wider, so
that the slave holds against a master that has turned for a whole low clock
phase behind one CML_BUF_X1 clock driver.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 38 20 20

   * - Pin
     - Direction
     - Meaning
     - Capacitance at tt (fF)
     - Capacitance at ss (fF)
   * - D
     - input
     - data input, true side
     - 5.229
     - 5.130
   * - D_N
     - input
     - data input, complement of D
     - 5.271
     - 5.171
   * - CLK
     - input
     - clock, Q takes D at its rise
     - 21.04
     - 20.51
   * - CLK_N
     - input
     - clock, complement of CLK
     - 20.45
     - 19.90
   * - Q
     - output
     - output, D as it was at the last rise of CLK
     - not an input
     - not an input
   * - Q_N
     - output
     - output, complement of Q
     - not an input
     - not an input
   * - VBN
     - input
     - tail bias from CML_BIAS
     - 74.01
     - 69.65
   * - VDD
     - power
     - supply
     - not an input
     - not an input
   * - VSS
     - ground
     - ground
     - not an input
     - not an input

Normal use
----------

Drive D and D_N with a differential signal at VDD-referenced levels, high at
VDD and low at VDD - 400 mV, and CLK and CLK_N with a differential clock at the
same levels. Give each CML_DFF its own CML_BUF_X1 on the clock, because its CLK
pin carries two clock pairs. Tie VBN to the VBN net of one CML_BIAS that takes
IREF = 100 uA. D must settle the setup time before CLK rises and stay for the
hold time after it. Q_N is always the complement of Q.

The cell draws both tail currents from VDD whenever VBN is biased, at every
clock rate.

Figures
-------

Each figure names the run that made it. A signoff run figure comes from the
extracted layout, with D and CLK driven by CML_BUF_X1 cells and 10 fF on each
output. A Liberty figure comes from the Liberty of that corner, read at 10 fF
on each output and at the input slew that a CML_BUF_X1 gives into 10 fF, the
same on CLK and on D.

tt, 1.20 V and 25 C
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 10 8 42

   * - Figure
     - Value
     - Unit
     - Made by
   * - Swing of each output, the one furthest from 400 mV
     - 384.3
     - mV
     - signoff run signoff/quelm.toml, bench dff, tt
   * - Tail current of each latch with IREF = 100 uA
     - 96.99
     - uA
     - signoff run signoff/quelm.toml, bench dff, tt
   * - Headroom of either tail drain above its knee
     - 211.8
     - mV
     - signoff run signoff/quelm.toml, bench dff, tt
   * - Delay CLK to Q at the zero crossings, slower edge
     - 109.3
     - ps
     - signoff run signoff/quelm.toml, bench dff, tt
   * - Liberty delay CLK to Q at 10 fF, slower edge and output
     - 122.5
     - ps
     - make lib, quelm_tt_1p20V_25C
   * - Input slew of the Liberty figures, on CLK and D
     - 133.6
     - ps
     - make lib, quelm_tt_1p20V_25C
   * - Setup of D before the rise of CLK, larger edge
     - 70.98
     - ps
     - make lib, quelm_tt_1p20V_25C
   * - Hold of D after the rise of CLK, larger edge
     - -11.31
     - ps
     - make lib, quelm_tt_1p20V_25C
   * - Highest clock that captures data toggling every cycle
     - 3.438
     - GHz
     - signoff run signoff/quelm.toml, bench dff, tt
   * - Held share of the weaker latch against a turned input
     - 0.9823
     - 
     - signoff run signoff/quelm.toml, bench dff, tt
   * - Static power, VDD times both tail currents
     - 233.7
     - uW
     - make lib, quelm_tt_1p20V_25C
   * - Input capacitance, the larger of D and D_N
     - 5.271
     - fF
     - make lib, quelm_tt_1p20V_25C
   * - Input capacitance, the larger of CLK and CLK_N
     - 21.04
     - fF
     - make lib, quelm_tt_1p20V_25C
   * - Area
     - 243.1
     - um2
     - make lib, quelm_tt_1p20V_25C

ss, 1.08 V and 125 C
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 10 8 42

   * - Figure
     - Value
     - Unit
     - Made by
   * - Swing of each output, the one furthest from 400 mV
     - 375.6
     - mV
     - signoff run signoff/quelm.toml, bench dff, ss
   * - Tail current of each latch with IREF = 100 uA
     - 87.89
     - uA
     - signoff run signoff/quelm.toml, bench dff, ss
   * - Headroom of either tail drain above its knee
     - 66.85
     - mV
     - signoff run signoff/quelm.toml, bench dff, ss
   * - Delay CLK to Q at the zero crossings, slower edge
     - 117.6
     - ps
     - signoff run signoff/quelm.toml, bench dff, ss
   * - Liberty delay CLK to Q at 10 fF, slower edge and output
     - 129.5
     - ps
     - make lib, quelm_ss_1p08V_125C
   * - Input slew of the Liberty figures, on CLK and D
     - 155.8
     - ps
     - make lib, quelm_ss_1p08V_125C
   * - Setup of D before the rise of CLK, larger edge
     - 94.97
     - ps
     - make lib, quelm_ss_1p08V_125C
   * - Hold of D after the rise of CLK, larger edge
     - -5.699
     - ps
     - make lib, quelm_ss_1p08V_125C
   * - Highest clock that captures data toggling every cycle
     - 2.875
     - GHz
     - signoff run signoff/quelm.toml, bench dff, ss
   * - Held share of the weaker latch against a turned input
     - 0.9523
     - 
     - signoff run signoff/quelm.toml, bench dff, ss
   * - Static power, VDD times both tail currents
     - 191.1
     - uW
     - make lib, quelm_ss_1p08V_125C
   * - Input capacitance, the larger of D and D_N
     - 5.171
     - fF
     - make lib, quelm_ss_1p08V_125C
   * - Input capacitance, the larger of CLK and CLK_N
     - 20.51
     - fF
     - make lib, quelm_ss_1p08V_125C
   * - Area
     - 243.1
     - um2
     - make lib, quelm_ss_1p08V_125C

The critical charge of CML_DFF is not measured yet.

Rows not met
------------

Each figure in the table does not meet the row of the specification named
beside it.

.. list-table::
   :header-rows: 1
   :widths: 26 7 11 15 11 8 22

   * - Figure
     - Corner
     - Value
     - Row
     - Limit
     - Status
     - Made by
   * - Delay CLK to Q at the zero crossings, slower edge
     - tt
     - 109.3 ps
     - dff_delay_tt
     - at most 70 ps
     - not met
     - signoff run signoff/quelm.toml, bench dff, tt
   * - Highest clock that captures data toggling every cycle
     - tt
     - 3.438 GHz
     - dff_toggle
     - at least 4 GHz
     - not met
     - signoff run signoff/quelm.toml, bench dff, tt
   * - Delay CLK to Q at the zero crossings, slower edge
     - ss
     - 117.6 ps
     - dff_delay_ss
     - at most 95 ps
     - not met
     - signoff run signoff/quelm.toml, bench dff, ss
   * - Highest clock that captures data toggling every cycle
     - ss
     - 2.875 GHz
     - dff_toggle
     - at least 4 GHz
     - not met
     - signoff run signoff/quelm.toml, bench dff, ss

Beside the kit's flip-flop
--------------------------

The table sets CML_DFF beside the kit's sg13g2_dfrbp_1, a static CMOS flip-flop
with an active-low reset that Q also takes at the rise of CLK. Both are read at
10 fF on each output and at the same slew on CLK and D, the slew that a
CML_BUF_X1 gives into 10 fF at that corner. The kit's figures are read from its
own Liberty, sg13g2_stdcell_typ_1p20V_25C and sg13g2_stdcell_slow_1p08V_125C,
and those of CML_DFF from quelm_tt_1p20V_25C and quelm_ss_1p08V_125C of make
lib.

The power at a clock rate is the static power plus the rate times the energy of
a cycle in which the data toggle every cycle: half a rise and half a fall of
each output from CLK, each with half its C VDD squared. The clock pin's own
energy is left out for both cells, which leaves the kit's figure lower than its
real power. CML_DFF draws its tail currents at every rate, so its power hardly
changes with the clock.

.. list-table::
   :header-rows: 1
   :widths: 44 20 20

   * - Figure
     - CML_DFF
     - sg13g2_dfrbp_1
   * - Area (um2)
     - 243.1
     - 52.62
   * - Input slew on CLK and D at tt (ps)
     - 133.6
     - 133.6
   * - Input slew on CLK and D at ss (ps)
     - 155.8
     - 155.8
   * - Delay CLK to Q, slower edge at tt (ps)
     - 122.5
     - 263.8
   * - Delay CLK to Q, slower edge at ss (ps)
     - 129.5
     - 400.5
   * - Setup of D, larger edge at tt (ps)
     - 70.98
     - 131.9
   * - Setup of D, larger edge at ss (ps)
     - 94.97
     - 217.6
   * - Hold of D, larger edge at tt (ps)
     - -11.31
     - -45.11
   * - Hold of D, larger edge at ss (ps)
     - -5.699
     - -62.02
   * - Power at 1 GHz at tt (uW)
     - 232.9
     - 44.05
   * - Power at 2 GHz at tt (uW)
     - 232.0
     - 88.10
   * - Power at 4 GHz at tt (uW)
     - 230.3
     - 176.2
   * - Input capacitance of D at tt (fF)
     - 5.271
     - 1.550
   * - Input capacitance of CLK at tt (fF)
     - 21.04
     - 2.796

CML_DFF takes 4.6 times the area of sg13g2_dfrbp_1.
