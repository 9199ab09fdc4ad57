.. Written by python3 -m quelm.datasheet

CML_BUF_X1
==========

CML_BUF_X1 is a current-mode logic buffer, X = A, for a differential signal.
One pair of sg13_lv_nmos devices (3 um wide, 0.13 um long, 2 fingers) steers
the current of a tail device (12 um, 0.26 um, 5 fingers) into one of two rppd
loads of 3.93 kohm tied to VDD. The tail mirrors the reference current of
CML_BIAS through VBN, one to one. The cell is built for a tail current of 100
uA, a swing of 400 mV and 10 fF on each output. It has no PMOS device and no
NWell.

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
   * - A
     - input
     - data input, true side
     - 5.960
     - 5.836
   * - A_N
     - input
     - data input, complement of A
     - 5.782
     - 5.658
   * - X
     - output
     - output, X = A
     - not an input
     - not an input
   * - X_N
     - output
     - output, complement of X
     - not an input
     - not an input
   * - VBN
     - input
     - tail bias from CML_BIAS
     - 35.79
     - 33.83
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

Drive A and A_N with a differential signal at VDD-referenced levels, high at
VDD and low at VDD - 400 mV. Every Quelm output gives these levels, so you can
chain the cells without a level shifter. Tie VBN to the VBN net of one CML_BIAS
that takes IREF = 100 uA. X is high while A is above A_N, and X_N is its
complement. Load each output with about 10 fF, the load at which the figures
below hold.

The cell draws its tail current from VDD whenever VBN is biased, whether it
switches or not. Its power is therefore VDD times the tail current at every
toggle rate.

Figures
-------

Each figure names the run that made it. A signoff run figure comes from the
extracted layout, driven by a CML_BUF_X1 and loaded with 10 fF on each output.
A Liberty figure comes from the Liberty of that corner.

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
     - 394.3
     - mV
     - signoff run signoff/quelm.toml, bench buf_x1, tt
   * - Tail current with IREF = 100 uA
     - 101.7
     - uA
     - signoff run signoff/quelm.toml, bench buf_x1, tt
   * - Headroom of the tail drain above its knee
     - 278.7
     - mV
     - signoff run signoff/quelm.toml, bench buf_x1, tt
   * - Delay A to X at the zero crossings, slower edge
     - 50.03
     - ps
     - signoff run signoff/quelm.toml, bench buf_x1, tt
   * - Liberty delay A to X at 10 fF, slower edge and output
     - 58.04
     - ps
     - make lib, quelm_tt_1p20V_25C
   * - Input slew of that Liberty delay
     - 133.6
     - ps
     - make lib, quelm_tt_1p20V_25C
   * - Highest toggle rate with half the DC swing
     - 5.948
     - GHz
     - signoff run signoff/quelm.toml, bench buf_x1, tt
   * - Static power, VDD times the tail current
     - 122.0
     - uW
     - make lib, quelm_tt_1p20V_25C
   * - Input capacitance, the larger of A and A_N
     - 5.960
     - fF
     - make lib, quelm_tt_1p20V_25C
   * - Area
     - 61.69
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
     - 401.4
     - mV
     - signoff run signoff/quelm.toml, bench buf_x1, ss
   * - Tail current with IREF = 100 uA
     - 93.30
     - uA
     - signoff run signoff/quelm.toml, bench buf_x1, ss
   * - Headroom of the tail drain above its knee
     - 138.3
     - mV
     - signoff run signoff/quelm.toml, bench buf_x1, ss
   * - Delay A to X at the zero crossings, slower edge
     - 56.39
     - ps
     - signoff run signoff/quelm.toml, bench buf_x1, ss
   * - Liberty delay A to X at 10 fF, slower edge and output
     - 64.33
     - ps
     - make lib, quelm_ss_1p08V_125C
   * - Input slew of that Liberty delay
     - 155.8
     - ps
     - make lib, quelm_ss_1p08V_125C
   * - Highest toggle rate with half the DC swing
     - 5.169
     - GHz
     - signoff run signoff/quelm.toml, bench buf_x1, ss
   * - Static power, VDD times the tail current
     - 100.8
     - uW
     - make lib, quelm_ss_1p08V_125C
   * - Input capacitance, the larger of A and A_N
     - 5.836
     - fF
     - make lib, quelm_ss_1p08V_125C
   * - Area
     - 61.69
     - um2
     - make lib, quelm_ss_1p08V_125C

The zero-crossing delay is taken where the differential input and output cross
zero. The Liberty delay is taken single-ended where an output crosses VDD - 200
mV, at the input slew that a CML_BUF_X1 gives into the same load, as set out
below. The two differ because the output common mode moves during an edge.

The critical charge of CML_BUF_X1 is not measured yet.

Pair balance
------------

The fingers of the input pair are interleaved A A_N A_N A, each reaches its own
gate contact through the same poly, and neither input's poly runs under the
tail or a source strip. Both outputs have two end strips of the same size and
Metal2 stripes of the same length. The table compares the two sides of each
pair. The wiring capacitance sums every extracted capacitor on the net, the
loads' own capacitance not included. The difference is a share of the smaller
side, and the project holds it to 5%.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Pair
     - One side (fF)
     - Other side (fF)
     - Difference (%)
     - Run
   * - Input capacitance of A and A_N at tt
     - 5.960
     - 5.782
     - 3.073
     - make lib, quelm_tt_1p20V_25C
   * - Wiring capacitance of X and X_N
     - 1.923
     - 1.941
     - 0.9470
     - signoff extract, build/extracted/CML_BUF_X1.spice

Beside the kit's buffers
------------------------

The table sets CML_BUF_X1 beside the kit's sg13g2_buf_1 and sg13g2_buf_4, each
with 10 fF on its output and CML_BUF_X1 with 10 fF on each output. The kit's
figures are read from its own Liberty, sg13g2_stdcell_typ_1p20V_25C and
sg13g2_stdcell_slow_1p08V_125C, and those of CML_BUF_X1 from quelm_tt_1p20V_25C
and quelm_ss_1p08V_125C of make lib.

You read each buffer's tables at the input slew that a copy of the same buffer
gives into 10 fF. It is found by feeding the slower output transition back as
the input slew until it settles. The kit measures slew from 20 to 80% of VDD
and delay at 50% of VDD. The Quelm Liberty measures slew from VDD - 320 mV to
VDD - 80 mV and delay at VDD - 200 mV, which is 20 to 80% and 50% of its swing.
Each delay is the slower of the rise and fall delays.

The power of CML_BUF_X1 is its static power, VDD times the tail current as its
cell_leakage_power gives it, and it does not change with the toggle rate. The
power of a kit buffer at a toggle rate f is its cell_leakage_power plus f times
the energy of one cycle. That energy is the internal energy of the rising and
the falling edge from its internal_power tables, plus C VDD squared for the 10
fF load. A toggle rate f is f full cycles a second, one rise and one fall each.
Each power is at tt, and neither counts the stage that drives the input.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - CML_BUF_X1
     - sg13g2_buf_1
     - sg13g2_buf_4
   * - Area (um2)
     - 61.69
     - 7.258
     - 14.52
   * - Input slew taken at tt (ps)
     - 133.6
     - 51.43
     - 28.08
   * - Input slew taken at ss (ps)
     - 155.8
     - 79.54
     - 44.04
   * - Delay at tt (ps)
     - 58.04
     - 90.18
     - 83.29
   * - Delay at ss (ps)
     - 64.33
     - 147.6
     - 134.9
   * - Input capacitance at tt (fF)
     - 5.960
     - 2.263
     - 3.702
   * - Power at 0.5 GHz, tt (uW)
     - 122.0
     - 12.92
     - 25.29
   * - Power at 1 GHz, tt (uW)
     - 122.0
     - 25.84
     - 50.57
   * - Power at 2 GHz, tt (uW)
     - 122.0
     - 51.68
     - 101.1
   * - Power at 4 GHz, tt (uW)
     - 122.0
     - 103.4
     - 202.3

CML_BUF_X1 takes 8.5 times the area of sg13g2_buf_1 and 4.2 times the area of
sg13g2_buf_4.

At tt CML_BUF_X1 draws less than sg13g2_buf_1 above 4.72 GHz and less than
sg13g2_buf_4 above 2.41 GHz. It draws less than both above 4.72 GHz, set by
sg13g2_buf_1, which lies below its own toggle rate of 5.95 GHz at tt. Below
that rate sg13g2_buf_1 draws less.
