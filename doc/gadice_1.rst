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
