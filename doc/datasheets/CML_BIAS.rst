.. Written by python3 -m quelm.datasheet

CML_BIAS
========

CML_BIAS makes VBN, the tail bias of every Quelm logic cell, from a reference
current IREF that you feed in from outside the block. IREF flows into a
diode-connected sg13_lv_nmos (12 um wide, 0.26 um long, 5 fingers). An rppd of
4.00 kohm and a MOS capacitor (2 um by 2 um) to VSS filter the diode's voltage
onto VBN. Every tail device has the diode's length and a width in proportion to
its current, so a CML_BUF_X1 tail mirrors IREF one to one. The filter also
slows a strike on the diode before it reaches VBN.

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
   * - IREF
     - input
     - reference current in, the diode's drain
     - 64.45
     - 61.95
   * - VBN
     - output
     - tail bias out to every logic cell
     - not an input
     - not an input
   * - VDD
     - power
     - supply rail, passes through
     - not an input
     - not an input
   * - VSS
     - ground
     - ground
     - not an input
     - not an input

Normal use
----------

Feed IREF = 100 uA into the IREF pin and route VBN to the VBN pin of every
logic cell, up to the tails of 10 CML_BUF_X1 cells. VBN is a high-impedance net
that every cell shares, so a disturbance on it reaches all of them at once.
Keep it short and away from switching nets.

CML_BIAS draws nothing from VDD, which only passes through on its rail. The
power that it takes is what IREF delivers into it, IREF times the voltage of
the IREF pin, and the figures below state that power.

Figures
-------

Each figure names the run that made it. A signoff run figure comes from the
extracted layout with IREF fed from an ideal source. A Liberty figure comes
from the Liberty of that corner.

tt, 1.20 V and 25 C
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 10 8 42

   * - Figure
     - Value
     - Unit
     - Made by
   * - Current of one CML_BUF_X1 tail device at a 0.35 V drain
     - 93.10
     - uA
     - signoff run signoff/quelm.toml, bench bias, tt
   * - Voltage of the IREF pin
     - 445.9
     - mV
     - signoff run signoff/quelm.toml, bench bias, tt
   * - Power that IREF = 100 uA delivers into the cell
     - 44.59
     - uW
     - IREF of the design point times the IREF voltage of signoff run signoff/quelm.toml, bench bias, tt
   * - Input capacitance of IREF
     - 64.45
     - fF
     - make lib, quelm_tt_1p20V_25C
   * - Area
     - 65.32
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
   * - Current of one CML_BUF_X1 tail device at a 0.35 V drain
     - 93.09
     - uA
     - signoff run signoff/quelm.toml, bench bias, ss
   * - Voltage of the IREF pin
     - 450.8
     - mV
     - signoff run signoff/quelm.toml, bench bias, ss
   * - Power that IREF = 100 uA delivers into the cell
     - 45.08
     - uW
     - IREF of the design point times the IREF voltage of signoff run signoff/quelm.toml, bench bias, ss
   * - Input capacitance of IREF
     - 61.95
     - fF
     - make lib, quelm_ss_1p08V_125C
   * - Area
     - 65.32
     - um2
     - make lib, quelm_ss_1p08V_125C

The critical charge of CML_BIAS is not measured yet.
