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
complements (DN of gadice_1) and which are tied. A gate whose output can float also gives the Liberty condition
under which it does (``three_state = { Z = "!E" }`` for garbuf_1 and garbuf_2). The arcs follow from that.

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

Three-state outputs
-------------------

A three-state output has exactly one enable pin, which must not enter the output's function. We measure the arcs
from the data pins only in side states where the output is enabled, so garbuf_1 gets a negative_unate A to Z arc
with E high. From the enable pin come two more arcs on the same grid, and their timing_sense follows from the
enable's polarity (positive_unate enable and negative_unate disable for E, the reverse for the kit's TE_B).

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - three_state_enable
     - the output starts at the other rail (an ``.ic`` on Z holds it there in the operating point, and it floats
       until the enable moves), then the enable ramps. Delay from 50% to 50% and slew from 20% to 80% as for any
       arc. Both crossings are looked for from the start of the ramp, because a slow E takes a light output past
       50% before its own 50% point, which gives a negative entry.
   * - three_state_disable
     - Z is held at half the supply by an ideal source and the enable ramps off. The delay runs from the enable at
       50% until the driver's current into the line, counted in the sense in which it was driving, stays below
       10% of its enabled value. The transition is the time that current takes from 80% to 20%. The load does
       not enter, so every column of a row is the same. cell_rise is 0 to Z (a driver that was pulling low) and
       cell_fall is 1 to Z.
   * - off-state capacitance of Z
     - with the enable off and A at each level, a source ramps Z up and down at the middle slew (0.1 ns), and
       the charge it gives over each edge is divided by the supply. Liberty's ``capacitance`` of Z is the largest
       of the four figures, ``rise_capacitance`` and ``fall_capacitance`` the largest per edge. All four are kept
       in build/characterise/CORNER/summary.json.
   * - leakage
     - six states. With E high Z follows A. With E low Z is held at each level by a source, as the enabled
       driver on the line would hold it, and that source's power is counted with the others.
   * - pin capacitance and input energy
     - one run that toggles A with E low and with E high, and toggles E only when Z already floats at the level
       it is about to drive. A gets its energy where E is low (``when : "!E"``), E where Z already holds its
       function (``when : "(Z&!A)|(!Z&A)"``). Z carries internal power from A and from E, the latter from the
       enable runs.

We count the disable current in its driving sense because the enable's own edge couples charge back through
the enable device. On garbuf_1's pull-down this swings the line current 20% the other way after the driver has let
go, and counting magnitudes made the sharpest entries of the 0 to Z table follow the end of the ramp instead of
the driver. The criterion gives a negative 0 to Z entry at slow enables, because the NMOS enable device of
garbuf_1 is below 10% of its current before E reaches 50%. The 1 to Z side waits for the enable inverter and
stays positive. signoff does not simulate disable arcs, so the tests below check them.

A floating output on the lightest load is kicked 0.2 V past the rail by the enable's edges. The input run
therefore loads a three-state output with the middle load (5 fF, a short line) and accepts a floating level
within 25% of its rail.

The Verilog view gives the enable pin one six-value path, (01, 10, 0z, z1, 1z, z0) in Verilog's order. An enable
never moves the output between the rails, so 01 and 10 repeat z1 and z0::

    (E => Z) = (enable cell_rise, enable cell_fall, disable cell_rise, enable cell_rise, disable cell_fall,
                enable cell_fall);

Checks of the characteriser
---------------------------

signoff re-simulates the tables, constraints, capacitances, energies and leakage (checks liberty and arcs). Beyond
that, tests/test_characterise_checks.py characterises the kit's sg13g2_inv_1 on its extracted netlist at three of
the kit's own index points per axis and compares every delay and slew with the kit's Liberty, within 12% or 3 ps,
and checks that rise and fall are not swapped where the kit's differ by 25%. The same file compares the energy of
one D toggle of gadice_1 with a hand sum of C V\ :sup:`2` over X1 to X4 and Q (wiring from the extracted netlist,
gate oxide from the kit's toxo, junctions from its area and perimeter), which it must match within 50%.

tests/test_characterise_three_state_checks.py simulates garbuf_1 at typ_1p20V_25C with plain ngspice decks that
do not use the characteriser's code. The enable deck holds Z at the other rail through a switch that opens before
E ramps, and its ``.meas`` delay and slew must match the Liberty entry at input slew 0.1 ns and 5 fF within 3% or
1 ps for both output edges. The rising edge goes through the enable inverter and is about 50% slower, so a swap
fails. The disable deck holds Z at half the supply and finds the last crossing of 10% of the enabled current, which
must match within 3% or 2 ps. The off-state capacitance at each level of A must agree within 10% with the
imaginary part of Z's current in an AC run at 100 MHz, with Z biased at half the supply. The kit's sg13g2_ebufn_2 is
characterised in tests/test_characterise_checks.py at the kit's own index points. Our delays come out below the
kit's on every arc, by up to 12% on A to Z and up to 19% on the enable and disable, most on the lightest lines.
The A to Z tables must agree within 12% or 3 ps, as the inverter's do, and the enable and disable tables within
20% or 6 ps, which still catches a factor of 2. The kit's enable fall table is not compared, because signoff's arcs
check, run on the kit's own Liberty of the cell, finds it 46% to 73% above ngspice. The kit's load index includes
Z's own capacitance, so the lines we simulate are the index less that figure.

The Verilog views in verilog/ are written by ``python -m gadrix.specify`` from the function-only model beside the
schematic and the typical Liberty. Every delay, setup and hold is the middle entry of its table (input slew
0.1 ns, load 5 fF, constraint slews 0.1 ns), and tests/test_specify.py reads the numbers back against the table
entries they quote. A three-state path takes its six delays from the same middle entries.
