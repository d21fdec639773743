gadice_1
========

gadice_1 is the DICE latch bitcell of the register file. Four storage nodes X1 to X4 form a ring. X1 and X3 hold
the data, X2 and X4 its complement, and each node is driven by one PMOS gated by the node before it and one NMOS
gated by the node after it (node numbering as in the Categorization review, section 3.3). A strike on one node
cannot flip the cell, because each node is held by two neighbours; nodes X1 and X3, or X2 and X4, must flip
together. While G is high, four NMOS access devices write D into X1 and X3 and DN into X2 and X4. Q is X4
inverted, so Q = D.

Note that the stored value rides through a single-node strike but Q does not yet: a strike of 100 fC on X4 moves Q
past half the supply (design review E1). Q is to come from a C-element of X2 and X4, which changes only when both
complement nodes change. Until then the item stays in signoff/pending as ``gadice_1:read_output``.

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
     - stored value, buffered from X4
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
   * - PQ, NQ
     - sg13_lv_pmos, sg13_lv_nmos
     - 0.80, 0.50
     - inverter from X4 to Q

The pull-ups are kept narrow so that the NMOS access devices overpower them when a node is written low, and so
that a pull-down that holds a node low wins against a neighbour's pull-up turned on by a strike.

Timing and power
----------------

The Liberty files in lib/ hold gadice_1 as a latch (enable G, data_in D) with DN as a plain input, because D and
DN are always driven as a pair. The figures below are read from lib/gadrix_typ_1p20V_25C.lib and
lib/gadrix_slow_1p08V_125C.lib as written by ``make views`` at commit 57d027f, which signoff's arcs check
re-simulated within its tolerance. Delays are at an input slew of 0.1 ns into 5 fF, the middle of the tables and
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
     - 123, 174
     - 223, 201
     - 168, 258
     - 334, 299
   * - G to Q, rise and fall (ps)
     - 126, 178
     - 197, 206
     - 173, 263
     - 293, 310
   * - setup of D rising and falling against G falling, slews 0.1 ns (ps)
     - 134, 131
     - 118, 45
     - 155, 151
     - 180, 74
   * - hold of D rising and falling (ps)
     - -133, -130
     - -109, -36
     - -153, -150
     - -165, -60
   * - capacitance of D, DN, G (fF)
     - 1.57, 2.64, 3.33
     - 2.28 (D), 2.28 (GATE)
     - 1.62, 2.68, 3.25
     - 2.13 (D), 2.13 (GATE)
   * - mean leakage (pW)
     - 147
     - 369
     - 649
     - 1701

The setup and hold of gadice_1 are nearly equal and opposite, so the window in which D must be still is only a
few picoseconds wide. It lies a little over 0.1 ns before the 50% point of G at these slews, because a new D needs
that long to flip the four nodes through the NMOS access devices before they turn off.

Layout
------

The cell is 17 sites (8.16 um) wide. Each storage node is a unit of its own: the access device and the pull-down
share the node's diffusion, the pull-up sits above it, and a Metal1 strap joins the node's n and p diffusions.
The units are placed in the order X1, X2, X3, X4, with the output inverter at the right end, so each sensitive pair
is two units apart. Units 2 and 4 are mirrored, which puts the supply columns of units 1 and 2 (and of 3 and 4)
side by side and the DN contacts at the right end of units 2 and 4.

The gate of each node's pull-down and pull-up is one poly column, split in the middle band. Both halves are
contacted over the unit's supply column, where no Metal1 runs in the middle band. The cross-coupling inside a pair
of units runs on Metal1; the four links between the pairs run on Metal2 tracks at y = 1.455, 1.875, 2.295 and
2.715 um. D joins units 1 and 3 on Metal2 over the NMOS row (y = 0.84 um), DN joins units 2 and 4 on Metal2
over the PMOS row (y = 3.2 um), and the four access gates are tied by a poly line under the NMOS row to the G pin
at the left end.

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

The spacing is the quick figure from ``src/gadrix/spacing.py``, which finds each node from its label and measures
edge to edge between like diffusions. It agrees with the drawn coordinates (X1's n diffusion ends at x = 1.58 um and
X3's starts at 4.26 um). The signoff bench spacing_gadice_1, which maps the nets through the kit's LVS
cross-reference, comes with the strike bench.

The area equals the goal to the last digit shown, so the cell has no spare site. It is also above the 26 um2
that the plan's area budget assumed for the bitcell; the review table records the effect on the block.
