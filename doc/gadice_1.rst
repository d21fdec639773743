gadice_1
========

gadice_1 is the DICE latch bitcell of the register file. Four storage nodes X1 to X4 form a ring. X1 and X3 hold
the data, X2 and X4 its complement, and each node is driven by one PMOS gated by the node before it and one NMOS
gated by the node after it (node numbering as in the Categorization review, section 3.3). A strike on one node
cannot flip the cell, because each node is held by two neighbours; nodes X1 and X3, or X2 and X4, must flip
together. While G is high, four NMOS access devices write D into X1 and X3 and DN into X2 and X4.

Q comes from a C-element of X2 and X4: two PMOS in series from VDD to Q and two NMOS in series from Q to VSS, one
of each gated by X2 and one by X4. When X2 and X4 agree, Q is their inverse, so Q = D. A strike on one of them
turns one stack off and leaves the other off too, so Q floats at its old value until the node recovers. An
inverter on X4, which Q came from before, moved past half the supply at 100 fC on X4 (design review E1). The
strike bench does not print Q's own disturbance yet, so ``gadice_1:read_output`` stays in signoff/pending.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - D
     - input
     - data, written while G is high
   * - DN
     - input
     - complement of D; D and DN must always be complementary
   * - G
     - input
     - word line, active high
   * - Q
     - output
     - stored value, from the C-element of X2 and X4
   * - VDD, VSS
     - supply
     - rails of the row template

.. list-table:: Devices (all L = 0.13 um, one finger)
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Connection
   * - P1 to P4
     - sg13_lv_pmos
     - 0.30
     - VDD to Xi, gate X(i-1)
   * - N1 to N4
     - sg13_lv_nmos
     - 0.46
     - Xi to VSS, gate X(i+1)
   * - A1 to A4
     - sg13_lv_nmos
     - 0.46
     - X1 and X3 to D, X2 and X4 to DN, gate G
   * - PQ2, PQ4
     - sg13_lv_pmos
     - 0.80 each
     - in series from VDD to Q, gates X2 (at VDD) and X4 (at Q)
   * - NQ2, NQ4
     - sg13_lv_nmos
     - 0.50 each
     - in series from Q to VSS, gates X2 (at Q) and X4 (at VSS)

The pull-ups are kept narrow so that the NMOS access devices overpower them when a node is written low, and so
that a pull-down that holds a node low wins against a neighbour's pull-up turned on by a strike.

Each device of the C-element keeps the width of the inverter that it replaces (0.8 um PMOS, 0.5 um NMOS), so
the rise and fall of Q keep their ratio and the C-element fits where the inverter was. It is the C-element, not
its size, that matters for upsets: Q moves only when both X2 and X4 have moved. Two devices in series pass less
current than one, so Q is slower than the inverter's was, by about 45 ps into 5 fF at typical (table below).

Timing and power
----------------

The Liberty files in lib/ hold gadice_1 as a latch (enable G, data_in D). DN has arcs of its own: a DN to Q arc,
negative unate, and setup and hold against the falling edge of G, so that STA constrains a late DN as it does a
late D. D and DN are always driven as a pair, so the characteriser and signoff move them together, and each run
gives D's figure for one edge and DN's for the other. DN rising is D falling, so DN's rise constraint is D's fall
constraint and the other way round, and the DN arc has D's delay tables. STA times each pin on its own, so
tests/test_characterise_checks.py moves each pin alone at the pair's setup and hold, with the other settled 1 ns
away, and the cell stores what the pair would at both corners. 30% short of the setup the pin that is pulled low
fails alone (DN when D rises, D when D falls), because the NMOS access devices pass a strong low and a weak high,
so that pin does the write and sets the pair's figure. DN's arcs carry no internal power, because D's already
holds the energy of both pins. The figures below are read from lib/gadrix_typ_1p20V_25C.lib and
lib/gadrix_slow_1p08V_125C.lib as written by ``make views`` at commit 570e0fd, and the setup and hold rows as
written at commit 636ac96, where the searches moved to a 10 ps step (review row G8). signoff's arcs check
re-simulated them within its tolerance. Delays are at an input slew of 0.1 ns into 5 fF, the middle of the tables and
the point that the Verilog delays quote. The kit's sg13g2_dlhq_1 is interpolated from its own Liberty at the
same point.

.. list-table::
   :header-rows: 1

   * - Figure
     - gadice_1, typ
     - sg13g2_dlhq_1, typ
     - gadice_1, slow
     - sg13g2_dlhq_1, slow
   * - D to Q, rise and fall (ps)
     - 171, 217
     - 223, 201
     - 244, 327
     - 334, 299
   * - G to Q, rise and fall (ps)
     - 172, 221
     - 197, 206
     - 247, 332
     - 293, 310
   * - setup of D rising and falling against G falling, slews 0.1 ns (ps)
     - 139, 134
     - 118, 45
     - 163, 155
     - 180, 74
   * - hold of D rising and falling (ps)
     - -138, -133
     - -109, -36
     - -162, -153
     - -165, -60
   * - setup of DN rising and falling (ps)
     - 134, 139
     - none
     - 155, 163
     - none
   * - hold of DN rising and falling (ps)
     - -133, -138
     - none
     - -153, -162
     - none
   * - capacitance of D, DN, G (fF)
     - 1.57, 2.76, 3.33
     - 2.28 (D), 2.28 (GATE)
     - 1.62, 2.80, 3.25
     - 2.13 (D), 2.13 (GATE)
   * - mean leakage (pW)
     - 140
     - 369
     - 542
     - 1701

The setup and hold of gadice_1 are nearly equal and opposite, so the window in which D must be still is only a
few picoseconds wide. It lies a little over 0.1 ns before the 50% point of G at these slews, because a new D needs
that long to flip the four nodes through the NMOS access devices before they turn off.

The C-element replaced the inverter on X4 between commit 0f6a323, whose committed Liberty gives the figures
before, and commit 570e0fd, which gives those after. Delays are rise and fall of Q in ps at an input slew of
0.1 ns, read from the same tables (both loads are table points, so nothing is interpolated).

.. list-table::
   :header-rows: 1

   * - Arc and load
     - typ, 0f6a323
     - typ, 570e0fd
     - slow, 0f6a323
     - slow, 570e0fd
   * - D to Q, 2 fF
     - 110, 157
     - 145, 192
     - 146, 230
     - 202, 287
   * - D to Q, 5 fF
     - 123, 174
     - 171, 217
     - 168, 258
     - 244, 327
   * - G to Q, 2 fF
     - 112, 161
     - 145, 196
     - 152, 235
     - 205, 292
   * - G to Q, 5 fF
     - 126, 178
     - 172, 221
     - 173, 263
     - 247, 332
   * - mean leakage (pW)
     - 147
     - 140
     - 649
     - 542

The C-element leaks less than the inverter did, because its off stack has two devices off in series. At an input
slew of 1.2 ns Q switches late in the ramp of D and DN, since X2 and X4 follow DN down through the access devices
and Q waits for both.

Layout
------

The cell is 17 sites (8.16 um) wide. Each storage node is a unit of its own: the access device and the pull-down
share the node's diffusion, the pull-up sits above it, and a Metal1 strap joins the node's n and p diffusions.
The units are placed in the order X1, X2, X3, X4, with the C-element at the right end, so each sensitive pair
is two units apart. Units 2 and 4 are mirrored, which puts the supply columns of units 1 and 2 (and of 3 and 4)
side by side and the DN contacts at the right end of units 2 and 4.

The gate of each node's pull-down and pull-up is one poly column, split in the middle band. Both halves are
contacted over the unit's supply column, where no Metal1 runs in the middle band. The cross-coupling inside a pair
of units runs on Metal1; the four links between the pairs run on Metal2 tracks at y = 1.455, 1.875, 2.295 and
2.715 um. D joins units 1 and 3 on Metal2 over the NMOS row (y = 0.84 um), DN joins units 2 and 4 on Metal2
over the PMOS row (y = 3.2 um), and the four access gates are tied by a poly line under the NMOS row to the G pin
at the left end.

The C-element is two stacks of two gates, drawn from shapes by ``CellDrawing.stack`` rather than placed as PCells.
The inner diffusion of a stack carries no contact, so its gates sit at the poly spacing of 0.18 um and the stack
is 1.12 um long; two PCells that share a contacted edge would take 1.32 um, which does not fit between X4's unit
and the cell edge. Both stacks hang on two poly columns, X4 on the left and X2 on the right. The n stack has VSS
at its left end and Q at its right, the p stack Q at its left and VDD at its right, so Q's Metal1 crosses the
middle band at y = 1.68 um, where it is also the Q pin. X4's gate is contacted below that crossing over the VSS
column, and X2's above it next to the VDD column. To make room for both contacts, the n stack sits at
y = 0.48 um, as low as pSD.j allows against the substrate tap. X4 reaches its contact on Metal2 at y = 1.27 um
from its node strap, and X2 goes on along T3 past P3's pad and drops to its contact at y = 2.18 um.

A struck complement node leaves Q floating, so Q's coupling to X2 and X4 is kept small: Q crosses each of their
gate columns once and passes each gate contact at 0.2 um. The largest coupling on Q is to DN, whose Metal1 column
runs beside Q's on the left.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Value
     - Made by
   * - width, area
     - 8.16 um, 30.845 um2 (goal at most 30.8448 um2)
     - ``signoff run signoff/gadrix.toml``, figure gadice_1.area_um2
   * - pair spacing, n diffusion
     - 2.680 um (X1 to X3 and X2 to X4)
     - ``make reports``, build/reports/gadice_1_spacing.txt
   * - pair spacing, p diffusion
     - 2.720 um
     - as above
   * - coupling of Q to X2, X4 and DN
     - 0.116 fF, 0.108 fF, 0.181 fF (0.059 fF to X4 and 0.033 fF to DN with the inverter, commit 0f6a323)
     - ``signoff extract signoff/gadrix.toml gadice_1`` at commit 570e0fd, build/extracted/gadice_1.spice

The spacing is the quick figure from ``src/gadrix/spacing.py``, which finds each node from its label and measures
edge to edge between like diffusions. It agrees with the drawn coordinates (X1's n diffusion ends at x = 1.58 um and
X3's starts at 4.26 um). The signoff bench spacing_gadice_1, which maps the nets through the kit's LVS
cross-reference, comes with the strike bench.

The area equals the goal to the last digit shown, so the cell has no spare site. It is also above the 26 um2
that the plan's area budget assumed for the bitcell; the review table records the effect on the block.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - What it holds
   * - schematic
     - cells/gadice_1/gadice_1.sch, netlisted by xschem to build/spice/gadice_1.spice
     - the 16 devices above; LVS and the extraction are checked against it
   * - layout
     - build/gds/gadice_1.gds, drawn by cells/gadice_1/gadice_1_layout.py
     - the cell on the row template, with pin shapes and labels on Metal1
   * - abstract
     - lef/gadice_1.lef, written by ``python -m gadrix.lef``
     - size and site, pins D and DN on Metal1, Via1 and Metal2, pins G and Q on Metal1, VDD and VSS on the
       rails, antenna figures, and every other Metal1, Via1 and Metal2 shape in OBS
   * - timing
     - lib/gadrix_typ_1p20V_25C.lib and lib/gadrix_slow_1p08V_125C.lib
     - a latch with arcs from D, DN and G to Q, setup and hold of D and DN against G falling, pin capacitance,
       internal power and leakage per state
   * - simulation model
     - verilog/gadice_1.v
     - the function, with a specify block quoting the middle entries of the typical tables

The LEF writer takes every shape of the cell on a routing or cut layer (Metal1 to TopMetal2 and Via1 to TopVia2)
into the port of the pin whose net it is on, or into OBS, and reads its own output back to check that nothing
was left out. The cell has shapes on Metal1, Via1 and Metal2 only. Cont is left to the cell, as in the kit's LEF,
because the router never places one.

.. list-table:: Via1 and Metal2 in the abstract
   :header-rows: 1

   * - Layer
     - In the GDS
     - In pin ports
     - In OBS
   * - Via1 cuts
     - 15
     - 4 (two under D's strap at x = 0.96 and 3.94 um, two under DN's at x = 3.43 and 6.49 um)
     - 11
   * - Metal2 polygons
     - 7
     - 2 (the D and DN straps)
     - 5, as six rectangles

An abstract written before commit ad3a66a held the 11 cuts in OBS and left out the four under the D and DN
straps. A router that could not see them dropped its own Via1 on or next to them (see Placement among kit cells).

The antenna figures are read from the layout. A pin's gate area is the GatPoly over Activ reached from the pin
through metal, contacts and poly, and its diffusion area is the source and drain Activ that it contacts. The same
code gives the figures of the kit's LEF for every pin of sg13g2_inv_1, sg13g2_dlhq_1, sg13g2_ebufn_2,
sg13g2_mux2_1 and sg13g2_dfrbpq_1 (tests/test_lef.py). D and DN reach only the drains of the access devices, so
they carry a diffusion area and no gate area, as the kit's sg13g2_sighold does on its pin.

.. list-table:: Antenna figures (um2)
   :header-rows: 1

   * - Pin
     - LEF statement
     - Devices
     - Hand sum
   * - D
     - ANTENNADIFFAREA 0.3128 (Metal1 and Metal2)
     - drains of A1 and A3
     - 2 x 0.46 x 0.34 = 0.3128
   * - DN
     - ANTENNADIFFAREA 0.3128 (Metal1 and Metal2)
     - drains of A2 and A4
     - 2 x 0.46 x 0.34 = 0.3128
   * - G
     - ANTENNAGATEAREA 0.2392 (Metal1)
     - gates of A1 to A4
     - 4 x 0.46 x 0.13 = 0.2392
   * - Q
     - ANTENNADIFFAREA 0.442 (Metal1)
     - drains of NQ2 and PQ4
     - 0.50 x 0.34 + 0.80 x 0.34 = 0.442

The 0.34 um is the length of a contacted source or drain of the kit's PCell, which the C-element's stacks
keep at their ends. tests/test_lef.py checks G's figure
in lef/gadice_1.lef against the widths and lengths of A1 to A4 in the schematic.

Placement among kit cells
-------------------------

The routed slice of garf16x8 (doc/register_file.rst) is placed and routed on the ihp-sg13g2 platform's own
tracks, as a user's block is. On those tracks the router reaches D and DN through Via1 away from the cell's pin
grid. With the abstract that left out the four cuts, the slice failed the kit's DRC inside gadice_1 with 19 V1.a,
19 M2.c1 and 5 V1.b markers (``signoff run --only routed`` on the slice routed with the LEF of commit 1ae7fa6),
while the same
slice on tracks moved to the cells' pin grid had passed, because there the router's vias never land near a hidden
cut.

