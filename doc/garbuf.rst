garbuf_1 and garbuf_2
=====================

garbuf_1 and garbuf_2 are the tri-state read drivers of garf16x8. In each column the four words of a group share
a local bit line, driven by their garbuf_1, and each local line reaches the column's output line through one
garbuf_2, whose output the output register captures (Gadrix architecture, Read). Both cells invert. Z is !A while
E is high and floats while E is low. A read passes two of them, so RD keeps the stored value.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - A
     - input
     - data: the bitcell's Q for garbuf_1, the local line for garbuf_2
   * - E
     - input
     - enable, active high
   * - Z
     - three-state output
     - !A while E is high, high impedance while E is low
   * - VDD, VSS
     - supply
     - rails of the row template

Circuit
-------

garbuf_1 is one tri-state inverter. From VDD to VSS the stack is PA (gate A), PE (gate EN), the output Z, NE
(gate E) and NA (gate A). EN comes from the cell's own enable inverter PI and NI. garbuf_2 is two garbuf_1 halves
in parallel on A, E and Z, each with its own enable inverter and inner nodes, so it has twice the drive and twice
the off-state capacitance.

.. list-table:: Devices of garbuf_1 (L = 0.13 um, one finger each; garbuf_2 has two of each)
   :header-rows: 1

   * - Device
     - Type
     - W (um)
     - Connection
   * - PA
     - sg13_lv_pmos
     - 1.24
     - VDD to PS, gate A
   * - PE
     - sg13_lv_pmos
     - 1.24
     - PS to Z, gate EN
   * - NE
     - sg13_lv_nmos
     - 0.74
     - Z to NS, gate E
   * - NA
     - sg13_lv_nmos
     - 0.74
     - NS to VSS, gate A
   * - PI
     - sg13_lv_pmos
     - 0.42
     - VDD to EN, gate E
   * - NI
     - sg13_lv_nmos
     - 0.45
     - EN to VSS, gate E

The PMOS pair is 1.24 um, the widest single finger that the row template leaves room for (pSD must reach 0.30 um
past a PMOS gate, and the template's pSD ends 0.03 um short of the n-tap). garbuf_1's enable inverter has a
stronger NMOS than PMOS because only its falling EN is on a critical edge, and the small PMOS loads EN less. With
NI at 0.42 um and PI at 0.64 um the rising enable edge was 1 ps over the plan's line. garbuf_2 keeps 0.42 um and
0.64 um, since its enable settles early.

The layouts are 5 sites (2.40 um) wide for garbuf_1 and 9 sites (4.32 um) for garbuf_2, against 10 sites for
sg13g2_ebufn_2. In garbuf_1 the inverter is a separate diffusion beside the stack. E reaches the lower enable gate
and EN the upper one by two poly bridges under the Z strap. garbuf_2 is two garbuf_1 halves mirrored about one
supply column, with one poly bridge and pad for both A gates, a Metal1 bar joining the two Z straps and a 2.7 um
Metal2 jumper joining E. That jumper is the only horizontal Metal2 in either cell, and column wires routed over
garbuf_2 must go round it.

Why this topology
-----------------

A line is loaded by its idle drivers as much as by its wire, and that decides the topology. The plan's run with
kit stand-ins (Gadrix architecture, Budgets) gives the read path as 0.790 ns at typical with sg13g2_ebufn_2 at both
levels and 0.645 ns with the inverting sg13g2_einvn_2, the same tree otherwise. The non-inverting kit driver
spends a stage on its own input inverter, presents 6.4 fF on TE_B and adds 6.0 fF of off-state capacitance to its
line. So garbuf is a single inverting stage sized to its line, with a small enable pin.

The enable devices sit next to the output and the data devices next to the rails. While E is low, Z sees only the
drains of PE and NE, and PA, NA and their inner nodes are hidden behind the off devices. The off-state capacitance
is therefore small and does not depend on A (1.96 fF for garbuf_1 at typical, with A at either level). In
sg13g2_ebufn_2 the data devices are at the output, two fingers of each, and with A high the output PMOS is on and
joins the inner node of the pull-up to Z (4.85 fF with A low, 5.57 fF with A high).

A drives the stack directly, so the data edge through garbuf_2 has no input stage. This is the edge that matters
at the second level, because RA[3:2] enables garbuf_2 early and the local line arrives last. E drives NE directly,
so a falling line follows E after one stage. A rising line waits for the enable inverter to pull EN low, so the
rising edge is the slower enable edge of garbuf_1 and the one that sets its line in the budget. sg13g2_ebufn_2 is
the other way round, because TE_B reaches its rail-side PMOS directly.

Read lines
----------

``make lines`` runs ``python -m gadrix.lines``, which builds both lines of one column around the extracted
netlists (``signoff extract``, kit cells included) and simulates them at typ_1p20V_25C and slow_1p08V_125C. The
enabled driver sits at the far end of its line from the receiver and the idle copies at the other taps, with one
pi section of wire between neighbouring drivers.

.. list-table:: Loads
   :header-rows: 1

   * - Line
     - Drivers
     - Wire
     - Receiver
   * - local
     - one garbuf_1 enabled, three idle
     - 15 um, 2.50 fF and 9.5 ohm
     - A of the group's garbuf_2, simulated as the cell
   * - output
     - one garbuf_2 enabled, three idle
     - 60 um, 9.99 fF and 37.9 ohm
     - D of sg13g2_dfrbpq_1, 1.42 fF at typical and 1.35 fF at slow

The wire is Metal4, because column wires over the array cannot use Metal2 (Gadrix architecture, Placement and
routing). We take the platform's own figures from $FLOW_HOME/platforms/ihp-sg13g2/setRC.tcl, which sets Metal4 to
0.166454 fF/um and 0.631424 ohm/um. The flow's average for signal wires is 4% higher. The capacitance of D comes
from the kit's Liberty (libs.ref/sg13g2_stdcell/lib) at each corner, since sg13g2_dfrbpq_1 stands in for gadicef_1
until that cell exists.

Inputs are straight ramps with a slew of 0.1 ns (20% to 80%), as in the characteriser (Characterisation, Method).
Delays are taken from 50% to 50% and slews from 20% to 80%, both at the receiving end of the line. Each case is
run with every idle driver's A low and again with it high, and the larger delay is kept.

- Enable to line: A is set first, the line starts at the other rail with every driver off, and then E rises.
- garbuf_1 A to line: E is high and A switches.
- garbuf_2 A to line: garbuf_2's A is the local line as garbuf_1 drives it in the same transient. It is measured
  from the local line at 50%. The local line has slews of 127 ps rising and 94 ps falling at typical.
- Off-state capacitance: the characteriser's own measurement (Characterisation, Three-state outputs), run on each
  cell alone with E low (TE_B high for the kit cell) and A at each level. Z is ramped up and back down by a
  source, and the charge from that source over each ramp is divided by the supply. We report the largest of the
  four, which for garbuf_1 and garbuf_2 is the capacitance of Z in their Liberty.

The same bench is run with sg13g2_ebufn_2 in every place (drivers, idle copies and the receiver on the local
line), which is the line a user would build from the kit cell. It is also run with our drivers on the same wires
but with sg13g2_ebufn_2 as the idle copies, to show what the kit cell's off-state capacitance alone costs.

Results
-------

The figures below were printed by ``make lines`` at commit 96f43b7 (build/lines/summary.toml), on the layouts
of garbuf_1 as drawn at commit 5cac7b0 and garbuf_2 as drawn at commit c2a35a1. The areas come from the LEF SIZE that the same run reads.
Delays are given as rise, fall of the line in ps. For sg13g2_ebufn_2, E means TE_B falling.

.. list-table::
   :header-rows: 1

   * - Figure
     - garbuf, typ
     - ebufn_2, typ
     - plan, typ
     - garbuf, slow
     - ebufn_2, slow
     - plan, slow
   * - garbuf_1 E to local line
     - 137, 101
     - 116, 129
     - 140
     - 203, 143
     - 168, 191
     - 230
   * - garbuf_1 A to local line
     - 130, 114
     - 153, 141
     -
     - 190, 167
     - 222, 204
     -
   * - garbuf_2 local line to output line
     - 129, 129
     - 173, 144
     - 150
     - 212, 216
     - 277, 236
     - 250
   * - garbuf_2 E to output line
     - 135, 97
     - 137, 144
     -
     - 200, 138
     - 200, 216
     -
   * - off-state capacitance of garbuf_1 (fF)
     - 1.96
     - 5.57
     -
     - 2.05
     - 5.61
     -
   * - off-state capacitance of garbuf_2 (fF)
     - 4.07
     - 5.57
     -
     - 4.24
     - 5.61
     -
   * - area of garbuf_1, garbuf_2 (um2)
     - 9.07, 16.33
     - 18.14
     - 7, 11
     -
     -
     -

.. list-table:: garbuf drivers on the same wires with sg13g2_ebufn_2 as the idle copies
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - garbuf_1 E to local line
     - 198, 151
     - 297, 226
   * - garbuf_2 local line to output line
     - 180, 198
     - 297, 329

On the output line, garbuf_2 is 44 ps faster than sg13g2_ebufn_2 at typical and 61 ps faster at slow, in 10% less
area, and stays inside the plan's line at both corners. sg13g2_ebufn_2 misses that line at both corners.

On the local line, sg13g2_ebufn_2 is 8 ps faster than garbuf_1 on the worse enable edge at typical, but it takes
twice the area. garbuf_1's rising edge is 3 ps inside the plan's 0.14 ns at typical and 27 ps inside the line at
slow. The kit cell is fast here because of its drive, not its topology. With its idle copies on the line,
garbuf_1 needs 61 ps more, and a wider driver would add off-state capacitance to every line it idles on.

Both cells are larger than the plan's area budget (Gadrix architecture, Budgets), by 2.07 um2 and 5.33 um2, which
is 265 um2 over 128 garbuf_1 and 171 um2 over 32 garbuf_2.

Views and checks
----------------

Both cells have every view that gadice_1 has: the xschem schematic, the layout script on the row template, LEF with
Z as a three-state output, Liberty at both corners from our characteriser and Verilog with a ``notif1`` and a
specify block (doc/characterisation.rst, Three-state outputs). signoff's drawn checks (DRC, LVS, LEF, abutment,
originality, extraction) and its model checks (logic, Liberty, arcs) pass on both cells, except that signoff does
not simulate the disable arcs, which tests/test_characterise_three_state_checks.py compares with plain ngspice decks.

.. list-table:: Pin capacitance from the Liberty files (fF; Z is the off-state capacitance)
   :header-rows: 1

   * - Cell
     - A, typ
     - E, typ
     - Z, typ
     - A, slow
     - E, slow
     - Z, slow
   * - garbuf_1
     - 2.98
     - 3.06
     - 1.96
     - 2.85
     - 2.94
     - 2.04
   * - garbuf_2
     - 5.96
     - 6.83
     - 4.07
     - 5.71
     - 6.58
     - 4.24

The off-state capacitance in Liberty is measured by charge integration on a ramp of Z, with E low and A at each
level. An AC run on the same netlist gives 1.946 fF for garbuf_1 and 4.048 fF for garbuf_2 at typical, within 1%
of the charge figures.

The planted fault tests/faults/garbuf_swapped_pins.patch draws garbuf_1 with A and E swapped. signoff's LVS
refuses it, and so does a simulation of the cell as drawn: ``make build/unmatched/garbuf_1.lib`` extracts the
layout with Magic alone (block/extract.tcl), since ``signoff extract`` writes no netlist for a layout that does not
match, and runs the characteriser at typical on it, which stops at the first A to Z run because Z floats. Both are
[[fault]] entries in signoff/gadrix.toml.

Checks of the bench
-------------------

tests/test_lines.py checks the bench without the cells. It reads the wire from a short setRC case and sums the
ladder against 15 um at 0.16 fF/um, and it drives the 60 um ladder through 10 kohm in ngspice, where the 50%
delay must be within 3% of 0.693 RC (66.5 ps). It also checks the levels of every case for both kinds of enable,
delays and slews on made-up waveforms and the worst of two values in either order. A missing netlist or LEF, a
garbled or unknown corner, a line that starts or ends off its rail and an edge that never crosses must each fail.
The characteriser's tests check the off-state charge against a current of known size and refuse one of the wrong
sign.

The off-state charge is compared once with a second source. On the kit's own netlist of sg13g2_ebufn_2
(libs.ref/sg13g2_stdcell/spice), the largest figure at typical must be within 10% of the 5.95 fF that the kit's
Liberty gives for Z. It measures 5.73 fF. On the extracted kit cell the bench measures 5.57 fF.
