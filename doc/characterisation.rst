Characterisation
================

Every Liberty file in lib/ is written by our own characteriser, ``python -m gadrix.characterise``, which drives
ngspice in batch on the netlist that ``signoff extract`` writes for the cell (build/extracted/CELL.spice). These
are the netlists that signoff simulates again, so both sides see the same parasitics. The models are the kit's
``cornerMOSlv.lib`` (section ``mos_tt`` at typ_1p20V_25C and ``mos_ss`` at slow_1p08V_125C), loaded through a
copy of the kit's ``.spiceinit`` in each run folder with ``set num_threads=1`` added. The corners themselves are
read from signoff/gadrix.limits.toml.

Each cell has a short description beside its schematic (cells/CELL/characterise.toml) that says whether it is a
latch, a flip-flop or a gate, which pins are the enable or clock, the data and the output, which pins are driven as
complements (DN of gadice_1) and which are tied. The arcs follow from that.

Method
------

Inputs are driven by straight ramps, which is the waveform signoff simulates with, and the slew of a ramp is its 20%
to 80% time, so a slew of 0.1 ns is a full ramp of 0.167 ns. Delays are measured from 50% to 50% and output slews
from 20% to 80%, the thresholds that the Liberty header states. The output load is a capacitor.

A batch of points (one table, or one step of every constraint search) runs in one ngspice process, so the models
are loaded once. Between points the sources and the load are changed with ``alter`` rather than by a reset. The
points of a batch are split over a pool of workers, each with its own folder under build/characterise/, and
``make`` gives each of the two corners half of the cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - delay and slew tables
     - 7 input slews (0.01 to 1.2 ns) by 7 loads (0.5 fF to 60 fF), denser at the small end where the tables bend
   * - latch D to Q
     - G held high, D and DN switched together, Q rising and falling in one run
   * - enable or clock edge to Q
     - data set while the cell is closed, then the rising edge, once for each output edge
   * - setup and hold
     - 3 data slews by 3 enable slews, each searched by bisection for 10 steps after both ends of its range are
       tried; a search that fails even at its easy end, or already passes at its hard end, is reported and no
       Liberty is written
   * - pin capacitance
     - charge from the input driver over one edge, divided by the supply, in a state where the output stays put
       (gates: any state)
   * - internal energy
     - supply energy over the edge, less leakage and the load's C V\ :sup:`2` on a rising output; inputs get
       their energy where the output stays put (D of gadice_1 while G is low)
   * - leakage
     - power from every source, supply and inputs alike, at the operating point of each state, with the nodes
       started from the levels that a transient reached in that state

The constraint searches judge a run by the level of the output at its end, within 10% of the rail. Setup is the
least time from D at 50% to the closing edge at 50% for which the new value is stored, and hold the least time
after that edge for which the old value is kept. These runs take ``abstol=1e-10``, which avoids a 'timestep too
small' that the default tolerance gave at slow_1p08V_125C where a fast D edge meets the closing edge. Every run
takes a 10 ps step. The searches once took 40 ps, which left each setup of gadice_1 0.7 to 2.2 ps short of a
search at 10 ps (review row G8); searches at 5 and 2 ps agree with 10 ps within 0.3 ps.

A complement pin (DN of gadice_1) gets the arcs and constraints of its source from the same runs, with its rise
and fall swapped and its arc's sense flipped, and no internal power of its own.

Checks of the characteriser
---------------------------

signoff re-simulates the tables, constraints, capacitances, energies and leakage (checks liberty and arcs). Beyond
that, tests/test_characterise_checks.py characterises the kit's sg13g2_inv_1 on its extracted netlist at three of
the kit's own index points per axis and compares every delay and slew with the kit's Liberty, within 12% or 3 ps,
and checks that rise and fall are not swapped where the kit's differ by 25%. The same file compares the energy of
one D toggle of gadice_1 with a hand sum of C V\ :sup:`2` over X1 to X4 and Q (wiring from the extracted netlist,
gate oxide from the kit's toxo, junctions from its area and perimeter), which it must match within 50%.

The Verilog views in verilog/ are written by ``python -m gadrix.specify`` from the function-only model beside the
schematic and the typical Liberty. Every delay, setup and hold is the middle entry of its table (input slew
0.1 ns, load 5 fF, constraint slews 0.1 ns), and tests/test_specify.py reads the numbers back against the table
entries they quote.
