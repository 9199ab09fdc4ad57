.. Written by python3 -m quelm.datasheet

CML_DLAT
========

CML_DLAT is a current-mode logic D latch for differential signals. Q follows D
while GATE = 1 and holds its value while GATE = 0. A track pair of sg13_lv_nmos
devices (3 um wide, 0.13 um long, 2 fingers) and a cross-coupled hold pair (2.5
um wide, 0.13 um long, 4 fingers), the gate of each on the other's drain, share
two rppd loads of 4.09 kohm tied to VDD. Below them a clock pair (8 um wide,
0.13 um long, 2 fingers) steers the current of a tail device (12 um wide, 0.26
um long, 5 fingers) into the track pair while GATE is high and into the hold
pair while GATE_N is high. The tail mirrors the reference current of CML_BIAS
through VBN, one to one. The cell is built for a tail current of 100 uA, a
swing of 400 mV and 10 fF on each output. It has no PMOS device and no NWell.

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
     - 5.252
     - 5.174
   * - D_N
     - input
     - data input, complement of D
     - 5.302
     - 5.228
   * - GATE
     - input
     - enable, Q follows D while GATE = 1
     - 13.48
     - 12.82
   * - GATE_N
     - input
     - enable, complement of GATE
     - 14.66
     - 14.19
   * - Q
     - output
     - output, D while GATE = 1, held while GATE = 0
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
     - 36.18
     - 33.80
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

The capacitance of D and D_N is the mean of the charge over swing on the data
edges taken with GATE high and with GATE low. While the latch is open (GATE =
1) the pin takes more than this figure, and while it is closed less, so size
the driver of an open latch for more than the figure.

Normal use
----------

Drive D and D_N with a differential signal at VDD-referenced levels, high at
VDD and low at VDD - 400 mV, and GATE and GATE_N with a differential clock at
the same levels. Every Quelm output gives these levels, so you can chain the
cells without a level shifter. Tie VBN to the VBN net of one CML_BIAS that
takes IREF = 100 uA. While GATE is above GATE_N the latch is transparent and Q
follows D. When GATE falls below GATE_N, Q keeps the value that D had at that
edge, provided that D settled the setup time before the edge and stays for the
hold time after it. Q_N is always the complement of Q.

Load each output with about 10 fF, the load at which the figures below hold.
The Liberty allows at most 10 fF on each output, because the setup time grows
with the load.

The cell draws its tail current from VDD whenever VBN is biased, in both phases
of GATE. Its power is therefore VDD times the tail current at every clock rate.

Figures
-------

Each figure names the run that made it. A signoff run figure comes from the
extracted layout, with D and GATE driven by CML_BUF_X1 cells and 10 fF on each
output. A Liberty figure comes from the Liberty of that corner, read at 10 fF
on each output and at the input slew that a CML_BUF_X1 gives into 10 fF, the
same on GATE and on D. That slew is read from the CML_BUF_X1 tables of the same
Liberty.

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
     - 377.9
     - mV
     - signoff run signoff/quelm.toml, bench dlat, tt
   * - Tail current with IREF = 100 uA
     - 97.48
     - uA
     - signoff run signoff/quelm.toml, bench dlat, tt
   * - Headroom of the tail drain above its knee
     - 218.7
     - mV
     - signoff run signoff/quelm.toml, bench dlat, tt
   * - Delay GATE to Q at the zero crossings, slower edge
     - 103.5
     - ps
     - signoff run signoff/quelm.toml, bench dlat, tt
   * - Liberty delay GATE to Q at 10 fF, slower edge and output
     - 104.1
     - ps
     - make lib, quelm_tt_1p20V_25C
   * - Input slew of the Liberty figures, on GATE and D
     - 133.6
     - ps
     - make lib, quelm_tt_1p20V_25C
   * - Setup of D before the fall of GATE, larger edge
     - 24.29
     - ps
     - make lib, quelm_tt_1p20V_25C
   * - Hold of D after the fall of GATE, larger edge
     - 77.91
     - ps
     - make lib, quelm_tt_1p20V_25C
   * - Highest clock that captures data toggling every cycle
     - 3.438
     - GHz
     - signoff run signoff/quelm.toml, bench dlat, tt
   * - Held share with D turned over against the stored bit, weaker bit
     - 0.9611
     - 
     - signoff run signoff/quelm.toml, bench dlat, tt
   * - Static power, VDD times the tail current
     - 118.0
     - uW
     - make lib, quelm_tt_1p20V_25C
   * - Input capacitance, the larger of D and D_N, mean over both GATE levels
     - 5.302
     - fF
     - make lib, quelm_tt_1p20V_25C
   * - Input capacitance, the larger of GATE and GATE_N
     - 14.66
     - fF
     - make lib, quelm_tt_1p20V_25C
   * - Area
     - 137.9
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
     - 349.0
     - mV
     - signoff run signoff/quelm.toml, bench dlat, ss
   * - Tail current with IREF = 100 uA
     - 88.11
     - uA
     - signoff run signoff/quelm.toml, bench dlat, ss
   * - Headroom of the tail drain above its knee
     - 69.54
     - mV
     - signoff run signoff/quelm.toml, bench dlat, ss
   * - Delay GATE to Q at the zero crossings, slower edge
     - 108.3
     - ps
     - signoff run signoff/quelm.toml, bench dlat, ss
   * - Liberty delay GATE to Q at 10 fF, slower edge and output
     - 97.35
     - ps
     - make lib, quelm_ss_1p08V_125C
   * - Input slew of the Liberty figures, on GATE and D
     - 155.8
     - ps
     - make lib, quelm_ss_1p08V_125C
   * - Setup of D before the fall of GATE, larger edge
     - 33.00
     - ps
     - make lib, quelm_ss_1p08V_125C
   * - Hold of D after the fall of GATE, larger edge
     - 100.7
     - ps
     - make lib, quelm_ss_1p08V_125C
   * - Highest clock that captures data toggling every cycle
     - 3.219
     - GHz
     - signoff run signoff/quelm.toml, bench dlat, ss
   * - Held share with D turned over against the stored bit, weaker bit
     - 0.8801
     - 
     - signoff run signoff/quelm.toml, bench dlat, ss
   * - Static power, VDD times the tail current
     - 96.55
     - uW
     - make lib, quelm_ss_1p08V_125C
   * - Input capacitance, the larger of D and D_N, mean over both GATE levels
     - 5.228
     - fF
     - make lib, quelm_ss_1p08V_125C
   * - Input capacitance, the larger of GATE and GATE_N
     - 14.19
     - fF
     - make lib, quelm_ss_1p08V_125C
   * - Area
     - 137.9
     - um2
     - make lib, quelm_ss_1p08V_125C

The zero-crossing delay is taken where the differential GATE and Q cross zero.
The Liberty delay is taken single-ended where Q or Q_N crosses VDD - 200 mV
after GATE rises through it, and it is the slower of rise and fall over both
outputs. Setup is the least time by which D must lead the fall of GATE, and
hold the least time that D must stay after it, each the larger of a rising and
a falling D. A negative hold lets D change that long before the fall of GATE.
The header of the Liberty states the loads and the pass criterion of the setup
and hold runs.

The critical charge of CML_DLAT is not measured yet.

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
   * - Delay GATE to Q at the zero crossings, slower edge
     - tt
     - 103.5 ps
     - dlat_delay_tt
     - at most 70 ps
     - not met
     - signoff run signoff/quelm.toml, bench dlat, tt
   * - Highest clock that captures data toggling every cycle
     - tt
     - 3.438 GHz
     - dlat_toggle
     - at least 4 GHz
     - not met
     - signoff run signoff/quelm.toml, bench dlat, tt
   * - Delay GATE to Q at the zero crossings, slower edge
     - ss
     - 108.3 ps
     - dlat_delay_ss
     - at most 95 ps
     - not met
     - signoff run signoff/quelm.toml, bench dlat, ss
   * - Highest clock that captures data toggling every cycle
     - ss
     - 3.219 GHz
     - dlat_toggle
     - at least 4 GHz
     - not met
     - signoff run signoff/quelm.toml, bench dlat, ss

Hold-stage drains
-----------------

The drains of the hold pair, on Q and Q_N, lie 4.465 um apart, edge to edge.
The Quelm rule deck measures them with its rule Q.drain.a, whose least spacing
is 2.000 um. The figure comes from make quelm-drc in the clean copy of signoff
run signoff/quelm.toml, build/signoff/quelm/faults/clean-2325322b.log.

Wiring on Q and Q_N
-------------------

Each femtofarad of wiring on an output adds about 3 ps to the delay, and one
between Q and Q_N about 6 ps. The table gives the extracted wiring capacitance
of each output, summed over the extracted capacitors and without the devices'
own capacitance, against the layout's targets. The figures come from python3 -m
quelm.extracted wiring CML_DLAT on build/extracted/CML_DLAT.spice, the netlist
of signoff extract.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 12

   * - Capacitance
     - Value (fF)
     - Target (fF)
     - Status
   * - Q to every net but its partner
     - 3.414
     - 3.000
     - not met
   * - Q_N to every net but its partner
     - 3.778
     - 3.000
     - not met
   * - Q to Q_N
     - 0.8180
     - 1.000
     - met

Beside the kit's latch
----------------------

The table sets CML_DLAT beside the kit's sg13g2_dlhq_1, a static CMOS latch
whose Q also follows D while GATE = 1. Both are read at 10 fF on each output
and at the same slew on GATE and D, the slew that a CML_BUF_X1 gives into 10 fF
at that corner. The kit's figures are read from its own Liberty,
sg13g2_stdcell_typ_1p20V_25C and sg13g2_stdcell_slow_1p08V_125C, and those of
CML_DLAT from quelm_tt_1p20V_25C and quelm_ss_1p08V_125C of make lib.

The kit measures slew from 20 to 80% of VDD and delay at 50% of VDD. The Quelm
Liberty measures slew from VDD - 320 mV to VDD - 80 mV and delay at VDD - 200
mV. At the same slew an edge of the kit's latch therefore sweeps 60% of VDD,
where an edge of the Quelm latch sweeps 240 mV. Each delay is the slower of
rise and fall, and each setup and hold the larger of a rising and a falling D.
The input capacitance of CML_DLAT is the larger pin of each pair.

.. list-table::
   :header-rows: 1
   :widths: 44 20 20

   * - Figure
     - CML_DLAT
     - sg13g2_dlhq_1
   * - Area (um2)
     - 137.9
     - 30.84
   * - Input slew on GATE and D at tt (ps)
     - 133.6
     - 133.6
   * - Input slew on GATE and D at ss (ps)
     - 155.8
     - 155.8
   * - Delay GATE to Q, slower edge at tt (ps)
     - 104.1
     - 228.2
   * - Delay GATE to Q, slower edge at ss (ps)
     - 97.35
     - 352.0
   * - Setup of D, larger edge at tt (ps)
     - 24.29
     - 124.6
   * - Setup of D, larger edge at ss (ps)
     - 33.00
     - 193.9
   * - Hold of D, larger edge at tt (ps)
     - 77.91
     - -35.02
   * - Hold of D, larger edge at ss (ps)
     - 100.7
     - -59.37
   * - Input capacitance of D at tt (fF)
     - 5.302
     - 2.283
   * - Input capacitance of GATE at tt (fF)
     - 14.66
     - 2.283

CML_DLAT takes 4.5 times the area of sg13g2_dlhq_1.
