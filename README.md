# Quelm

Quelm is a small library of MOS current-mode logic (MCML) cells for IHP SG13G2,
built for single-event upset studies of front-end data links. Every cell runs
from 1.2 V on sg13_lv_nmos devices with rppd loads, takes a differential input
at VDD-referenced levels and is biased from one shared VBN net. You can change
the tail current or the swing of a cell in `cells/design_points.yaml`, rebuild
its layout and measure it again after extraction.

## Cells

| Cell | Function | Inputs | Outputs | State |
| --- | --- | --- | --- | --- |
| CML_BUF_X1 | X = A | A, A_N | X, X_N | drawn, characterised at tt and ss, 17 sites (8.16 by 7.56 um, 61.69 um2) |
| CML_BIAS | VBN for IREF = 100 uA | IREF | VBN | drawn, pin capacitance characterised, 18 sites (8.64 by 7.56 um, 65.32 um2) |
| CML_DLAT | Q follows D while GATE = 1 | D, D_N, GATE, GATE_N | Q, Q_N | drawn, characterised at tt and ss as a latch, 38 sites (18.24 by 7.56 um, 137.89 um2) |
| CML_DFF | Q takes D at the rise of CLK | D, D_N, CLK, CLK_N | Q, Q_N | drawn, characterised at tt and ss as a flip-flop, 67 sites (32.16 by 7.56 um, 243.13 um2) |
| CML_BUF_X4 | X = A, four times the current | A, A_N | X, X_N | not drawn yet |
| CML_AND2 | X = A & B | A, A_N, B, B_N | X, X_N | not drawn yet |
| CML_MUX2 | X = S ? A1 : A0 | A0, A0_N, A1, A1_N, S, S_N | X, X_N | not drawn yet |
| CML_XOR2 | X = A ^ B | A, A_N, B, B_N | X, X_N | not drawn yet |
| CML_TAPRING | tap and row end | none | none | not drawn yet |

Every logic cell also has VBN, VDD and VSS. CML_BIAS has IREF, VBN, VDD and
VSS. What is not met yet stands in `signoff/pending`, one row each with its
reason. The areas are the LEF sizes that `make lef` writes.

The CML_BIAS diode and the tail of every X1 cell are one device, 12 um wide at
L = 0.26 um in 5 fingers of 2.4 um, so that each tail mirrors IREF one to one.
The architecture's 4 fingers of 3 um do not fit: the taller tail lifts the
buffer's loads above the 7.35 um that a flipped row leaves them. The wider tail
sets each cell's width.

| Cell | Sites | Aim | What sets the width |
| --- | --- | --- | --- |
| CML_BUF_X1 | 17 | 12 | the pair and the 3.54 um tail side by side (row `plan:area:CML_BUF_X1`) |
| CML_BIAS | 18 | none | the diode and the MOS capacitor side by side, VBN five tracks right of IREF under the filter |
| CML_DLAT | 38 | 30, at most 39 | hold, track and hold devices, the clock pair and the tail in one row (row `plan:area:CML_DLAT`) |
| CML_DFF | 67 | twice CML_DLAT less a shared ring side, 75.4 | two latch cores with 4 um clock pairs, the slave mirrored, their rings sharing a stepped side (row `plan:area:CML_DFF`) |

Each datasheet in `doc/datasheets/` gives the cell's pins, its figures at tt
and ss with the run that made each, the rows it does not meet yet and a
comparison with the kit's own cell.

## Using the cells in a design

Every signal is a pair. A high level is VDD and a low level is VDD - 400 mV,
and every output gives these levels, so you can chain the cells without a
level shifter.

| Pin | Kind | What it expects |
| --- | --- | --- |
| A, A_N, D, D_N, GATE, GATE_N | input pair | VDD and VDD - 400 mV, the two pins always opposite |
| X, X_N, Q, Q_N | output pair | about 10 fF on each pin, the design-point load |
| VBN | bias input | the VBN net of one CML_BIAS, nothing else |
| IREF | CML_BIAS input | 100 uA into the pin from a reference outside the block |
| VDD, VSS | supply | 1.2 V on the Metal1 rails |

Feed IREF with a current source that sinks nothing of its own, such as a
reference mirror at the block's edge. The diode inside CML_BIAS takes it to
VSS and sets VBN through an RC filter. One CML_BIAS is built for the VBN of ten
X1 cells. Route VBN like a signal on its own Metal2 track, away from the pairs,
because a disturbance on VBN reaches every cell on it at once.

Route the two pins of a pair together. Each pair's pins sit on adjacent Metal2
tracks, and a difference in length or coupling between Q and Q_N (or X and
X_N) becomes an offset. `python3 -m quelm.block report` lists the length of
each net of every pair after routing.

## Tools you need

| Tool | Used for |
| --- | --- |
| KLayout 0.30 with the kit's PCells | drawing the cells (`klayout -zz -r`) |
| ngspice 45 with the kit's OSDI models | benches |
| Python 3.11 with PyYAML, NumPy, pytest and the klayout module | drivers, LEF, Liberty and tests |
| OpenSTA and Yosys | reading the Liberty files in the tests |
| OpenROAD | placing and routing the block (`make block`) |
| Icarus Verilog | the register's logic simulation (`make block-sim`) |
| `signoff` | the project's sign-off |

Set `PDK_ROOT` to the folder that holds `ihp-sg13g2`. `signoff` judges what the
project builds and prints a verdict on its last line. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`.

## Building and testing

You build every view of the drawn cells for the default design points with

    make

and run the tests and then the whole sign-off with

    make test

The tests read the built views, so run `make` before `python3 -m pytest -q
tests`. `make` from a clean build, with its default of two ngspice workers,
took 16 minutes as the first stage of the CI run of step 5a, and `make
JOBS=4` took about 7 minutes on the build machine. Drawing, abstracting and
extracting the cells takes about a minute, and the rest is the Liberty, which
simulates every arc, setup and hold point of both corners on the extracted
netlists in ngspice.

`make` checks the design points and writes one GDS per cell under `build/gds/`,
the LEF abstracts under `build/lef/`, the extracted netlists under
`build/extracted/` and the Liberty files under `build/lib/`. `make test` builds
them, places and routes the block, builds and judges the study variants, runs
the Quelm rule deck, then
`python3 -m pytest -q tests`, and last `signoff run signoff/quelm.toml`. Each
stage prints its time, and the first that fails stops the run. The committed views in `lef/` and `lib/` must
equal the built ones, which signoff's rebuilt check holds. After you change a
cell, `make views` copies the new views over the committed ones and rewrites
the specify delays of the Verilog models.

| Target | Result |
| --- | --- |
| `make check-points` | the design points checked, with every cell's device sizes |
| `make gds` | `build/gds/CELL.gds` from `cells/CELL/CELL.rb` |
| `make lef` | `build/lef/CELL.lef` from the GDS |
| `make extract` | `build/extracted/CELL.spice` by `signoff extract`, the netlists that signoff simulates |
| `make lib` | `build/lib/quelm_tt_1p20V_25C.lib` and `build/lib/quelm_ss_1p08V_125C.lib`, characterised on the extracted netlists |
| `make verilog` | the specify delays of `cells/CELL/CELL.v` from the typical Liberty |
| `make views` | the built LEF and Liberty copied into `lef/` and `lib/`, and `make verilog` |
| `make quelm-drc` | the Quelm rule deck on all drawn cells side by side |
| `make block` | the routed block in `build/block/` and its pair report `build/block/pairs.txt` |
| `make block-sim` | the register's netlist shifting a pattern with the cells' models in Icarus Verilog |
| `make block-spice` | the routed register on the extracted cells at ss and tt, its bits against the data and its net loads against the Liberty |
| `make variants` | the study variants of CML_DLAT in `build/variants/NAME/` |
| `make study-variants` | the variants judged by `signoff run signoff/study.toml --only drc,lvs,pex` |
| `make datasheets` | `doc/datasheets/CELL.rst` from the last `signoff run` and the Liberty |
| `make pytest` | the project's own tests |
| `make signoff` | `signoff run signoff/quelm.toml` |

While you work on one bench, `signoff sim signoff/quelm.toml buf_x1 --corner ss`
prints what the bench prints at one corner.

## Design points

`cells/design_points.yaml` gives each cell its tail current, swing and load.
`python3 -m quelm.design_points check` derives the device sizes from it and
stops with a message that names the cell and the value when a point cannot
work. A new design point is a new layout and a new schematic, so LVS fails
until you update the cell's CDL.

## Layout

Each cell has one KLayout macro, `cells/CELL/CELL.rb`, which loads the shared
template `layout/quelm.rb` and places the kit's PCells (nmos, rppd and
via_stack) for its design point.

The latch core holds, in one ring from the left, a hold device, the track
pair, the other hold device, the clock pair and the tail. The track pair's
strips are TRACK Q TRACK Q_N TRACK, so that each output's drain strip is
shared by two fingers and Q and Q_N carry the same junction. That gives up the
common centroid of A A_N A_N A for D and D_N. The Q line runs under the
devices and the Q_N line over them, only across the hold and track columns.
`python3 -m quelm.extracted wiring CML_DLAT` prints the extracted wiring on Q
and Q_N against the targets of 3 fF on each and 1 fF between them.

CML_DFF places two cores, the master on the left and the slave mirrored on
the right, so that their tails stand on either side of the side that their
rings share. VBN takes one Metal2 track, and no Metal1 may cross a ring, so
the shared side steps around that track. Below the step the track lies in the
master's ring, whose tail takes VBN from below, and above it the track lies in
the slave's ring, whose tail is turned over and takes VBN from above. The
master's outputs reach the slave's track pair, and CLK and CLK_N the slave's
clock pair, on four Metal3 straps, so that no Metal2 crosses a pin track. The
LEF holds the straps as Metal3 obstructions.

| Item | Rule |
| --- | --- |
| Height | 7.56 um, site QuelmSite of 0.48 um |
| Rails | VSS and VDD on Metal1, 0.44 um, centred on the bottom and top edges |
| NMOS | in the lower band, inside one closed ring on Activ, pSD, Cont and Metal1 tied to VSS |
| Loads | folded rppd in the upper band, heads tied to VDD |
| Ring | 0.30 um wide, 0.105 um in from the left, right and bottom edges, its pSD out to those edges |
| Pins | vertical Metal2 stripes on the 0.48 um track grid, pairs on adjacent tracks |
| Pairs | fingers interleaved A A_N A_N A or better, each input's poly alike, each output's wiring alike within 5% |
| Latch core | `layout/latch_core.rb`, one routine that CML_DLAT uses and CML_DFF places twice |

## Study variants

The upset study builds CML_DLAT at other design points, each a new layout
with its own name, such as CML_DLAT_I030_V300 for 30 uA and 300 mV.
`make variants` builds the four corners of the study grid (30 and 500 uA,
300 and 500 mV) into `build/variants/NAME/`: the schematic filled from
`cells/CML_DLAT/CML_DLAT.cdl.in` with the design-point table, the GDS from the
released cell's macro, and the LEF. Before it draws a variant it simulates the
filled schematic at ss and stops with a message naming the point when the
headroom above the tail's knee is under 50 mV, or when the point lies off the
grid.

The sizes below are the ones that `make variants` writes into each variant's
`NAME.json`.

| Variant | Tail | Swing | Clock pair | Hold pair | Load | Sites |
| --- | --- | --- | --- | --- | --- | --- |
| CML_DLAT_I030_V300 | 30 uA, 3.6 um in 2 fingers | 300 mV | 2.4 um | 1.35 um in 2 fingers | 15 bends | 49 |
| CML_DLAT_I500_V500 | 500 uA, 60 um in 25 fingers | 500 mV | 60 um | 12.5 um in 4 fingers | 1 bend | 141 |
| CML_DLAT_I030_V500 | 30 uA, 3.6 um in 2 fingers | 500 mV | 3.6 um | 0.75 um in 2 fingers | 25 bends | 77 |
| CML_DLAT_I500_V300 | 500 uA, 60 um in 25 fingers | 300 mV | 40 um | 22.5 um in 4 fingers | 1 bend | 131 |

Every device width scales with the tail current, the clock pair widens above
400 mV of swing to keep the headroom, and the hold pair widens under 400 mV of
swing to keep the held bit. A hold pair whose four fingers would be shorter
than 0.5 um takes two, because the kit's PCell draws such short fingers at a
wider pitch. The headroom run holds each stored bit with D
turned over against it as well, as the dlat bench does. `signoff/study.toml` judges the
variants on drc, lvs and pex only, because no released row binds them.

## Routed block

`make block` places and routes `block/quelm_block.v` with OpenROAD
(`block/place_route.tcl`). The block is the four-stage shift register of
release one. An input buffer takes the serial data D, four CML_DFF shift it on
the rising clock, and a CML_DLAT retimes the last stage while the clock is
low, into an output buffer. The clock comes through a CML_BUF_X1 root and two
CML_BUF_X1 branches. The first branch drives the leaves of stages 1 to 3 and
the second those of stage 4 and the latch, one CML_BUF_X1 leaf each, because a
CLK pin is 21 fF and a CML_BUF_X1 output takes at most 40 fF, its
max_capacitance in the Liberty. One CML_BIAS feeds VBN to every tail.

| Port | Meaning |
| --- | --- |
| IREF | reference current into CML_BIAS |
| D, D_N | serial data in |
| CLK, CLK_N | clock |
| Q, Q_N | the data four clocks later, retimed while the clock is low |
| VDD, VSS | supplies, on the Metal4 and Metal5 ring |

`make block-sim` compiles the testbench `block/tb_register.v` with the block's
netlist and the cells' Verilog models in Icarus Verilog (`-DUSE_POWER_PINS`,
with the models' specify delays) and runs it. It shifts a 24-bit pattern at
1 GHz, checks every stage once the clock has filled it and the output four
clocks later and through the next high half, then holds D and D_N both high
over one rising edge and checks that x comes out four clocks later. It ends
with PASS, or with $fatal and the misses.

`make block-spice` runs the routed register on the extracted cells at ss and
tt, with each routed net's length times 0.182832 fF/um as a capacitance to
ground, 10 fF on Q and Q_N, IREF = 100 uA and a 1 GHz clock. It fills the
register with ones and then zeros, shifts 40 bits of the pattern of
x^7 + x^6 + 1 and then 12 bits that toggle every cycle. Each flip-flop, the
retiming latch and the block's output are read a quarter period after their
own clock rises, and every bit is compared with the data. Each net's load, its
wire, the Liberty capacitance of the cell inputs on it and the outside load,
is compared with the max_capacitance of the pin that drives it. VBN is listed
but not judged, because CML_BIAS gives its VBN pin no max_capacitance. signoff
runs the same deck as its bench `register` and judges the four rows below. The
figures come from `make block-spice` on the block of `make block` above.

| Row | Limit | ss | tt |
| --- | --- | --- | --- |
| register_wrong_bits | 0 | 0 of 370 | 0 of 370 |
| register_net_load | at most 100% | 93.3% on s4_N | 94.1% on s4_N |
| register_clock_share | at least 80%, the project's own | 86.6% | 90.3% |
| register_sample_share | at least 80%, the project's own | 53.2% | 67.4% |

The least differential at a sample in the sense of its bit is 272.6 mV at ss
and 299.3 mV at tt, both at the retiming latch. register_sample_share, each
flip-flop's output at the next rise with the data toggling every cycle, stays
open in `signoff/pending`.

`make block-spice` checks the register on transistors at 1 GHz only, at tt
and ss. The register is not meant for faster clocks, although the CML_DFF
datasheet gives a higher clock for one flip-flop on its own.

The script reads the kit's technology LEF, `lef/quelm_site.lef` and the cell
LEFs, makes four flipped rows of QuelmSite with Metal2 tracks on the cells' pin
grid, places the two pins of each input and output pair side by side, and
routes on Metal2 to Metal5 with every limit given as a count. It merges the
DEF with the cells' GDS by KLayout into
`build/block/quelm_block.gds`, checks every net of the merged GDS and stops on
an unreached pin, an open net, a short or a router violation. signoff's routed
check then runs the kit's DRC and an LVS against the cells' schematics on it.

`python3 -m quelm.block report` reads the routed DEF and writes
`build/block/pairs.txt`, the routed length and via count of each net of every
differential pair, their difference, the worst difference and VBN's length
with the cells it reaches. `doc/block_report.txt` is a copy with the run that
made it.

## Liberty

`make lib` runs `python3 -m quelm.characterise`, which simulates the netlists
that `signoff extract` writes, with the kit's models of each corner and VBN fed
by the same CML_BIAS fixture that `signoff/quelm.toml` gives signoff. The two
corners run in parallel, one ngspice process of one thread per worker
(`make lib JOBS=4` gives more workers).

| Item | What the Liberty holds |
| --- | --- |
| Input drive | A and A_N ramp straight and together between VDD - 0.4 V and VDD |
| Delay | from A to X or X_N, each crossing VDD - 200 mV |
| Slew | of an input, between 20% and 80% of its 0.4 V swing, the ramp lasting slew / 0.6 |
| Slew | of an output, between 20% and 80% of the edge's own swing, from its level before the edge to its level after it |
| Thresholds | each written in the frame in which signoff reads it, as in the table below |
| Input slews | 10, 30, 80, 160 and 320 ps |
| Loads | 1, 3, 10, 20 and 40 fF on each output |
| Pin capacitance | charge over swing, A and A_N on their edges, VBN and IREF on a 20 mV step |
| Leakage | VDD times the cell's own supply current, the whole tail current |
| Internal energy | supply energy of an edge above the static current, less half C VDD squared for each output, shared between X and X_N |

CML_DLAT is a latch in the Liberty, enabled by GATE with data D. Its arcs
run from GATE to Q and Q_N on the rising GATE edge and from D to Q and Q_N
through the open latch, each with 5 by 5 tables as above.

| Item | What the Liberty holds for CML_DLAT |
| --- | --- |
| Setup | of D against the falling GATE edge, by bisection of the data edge in 11 halvings, the new bit held with half its DC swing 300 ps after GATE falls, 10 fF on each output |
| Hold | of D against the falling GATE edge, the old bit held with half its DC swing until 300 ps after the later edge, 1 fF on each output |
| Constraint tables | 3 by 3, data and clock slews of 10, 80 and 320 ps |
| Output load | at most 10 fF on Q and Q_N, because setup grows with the load beyond the design point |

CML_DFF is a flip-flop in the Liberty, clocked on the rise of CLK with next
state D. Its arcs run from CLK to Q and Q_N on the rising edge, 5 by 5 as
above, and setup and hold of D are taken against the rising CLK, 3 by 3, by
the same bisection as the latch's. Its CLK pin is 21.0 fF at tt and 20.5 fF
at ss in the Liberty, two 4 um clock pairs and the Metal3 straps between the
cores, where CML_DLAT's GATE is about 13 fF.

A power tool adds half C VDD squared for every output toggle, as for a CMOS
cell. A current-mode output swings only 0.4 V and its pair hands the charge
from one load to the other, so the internal energy is negative and the sum
that the tool forms is the supply energy that ngspice measures. CML_BIAS draws
nothing from VDD, and its datasheet gives the power that IREF delivers into it.

signoff's arcs check re-simulates every delay and slew table, setup and hold
at one grid point, the leakage, the input pin capacitances and the energies.
It drives each input of a pair with a straight ramp between its levels, and it
reads each threshold in a frame of its own. The Liberty writes each threshold
in that frame, so that all of them name the voltages at which the
characteriser measures, and its header says so.

| Threshold | Written | Read as a share of | Voltage |
| --- | --- | --- | --- |
| Input delay | 50 | the 0.4 V swing between the input's levels | VDD - 200 mV |
| Output delay | 83.3333 at tt, 81.4815 at ss | VDD | VDD - 200 mV |
| Slew, lower and upper | 20 and 80 | each edge's own swing | VDD - 320 mV and VDD - 80 mV for a full 0.4 V edge |

An output's swing differs from 0.4 V by a few mV, and a falling output
settles slowly through its last few mV, so signoff's 20% level of a falling
edge lies on that slow tail. The characteriser therefore reads each output
slew on the edge's own levels, the output's value when its input edge starts
and when the next input edge starts, as signoff does. It refuses an edge whose level still moves by more than 1% of
its swing in the 100 ps before either of those moments, because an unsettled
level would shorten the slew.

The project keeps no re-simulation of its own of what signoff's arcs check
judges. The slow tests in `tests/test_characterise.py` cover only what that
check leaves out, the capacitance of VBN and IREF by an AC analysis and the
growth of setup and the fall of hold with the load.

## Repository

| Path | Contents |
| --- | --- |
| `cells/CELL/` | macro, schematic (CDL) and Verilog model of one cell |
| `layout/` | the shared template macro |
| `rules/` | the locked Quelm rule values |
| `quelm/` | Python drivers (design points, layout, LEF, Liberty, benches) |
| `benches/` | ngspice deck templates of the spec benches |
| `block/` | the block netlist, the OpenROAD script and its merge and net checks |
| `lib/`, `lef/` | committed views, written by `make` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the plan of the upset study |
| `tests/` | pytest tests, `cases/` for inputs the project writes, `faults/` for planted bugs |
