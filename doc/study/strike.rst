Upset charge
============

gadice_1 keeps its stored value when any one of its four nodes is struck with up to 1000 fC, at both corners and
for every pulse shape tried, and since Q comes from a C-element of X2 and X4 no such strike moves Q either.
Struck on both nodes of a sensitive pair, it flips at 14 to 22 fC, about as easily as the storage node of the
kit's sg13g2_dlhq_1 (11 to 16 fC).

The figures come from the strike bench seu_gadice_1 (python -m gadrix.strike) in ``make check`` at commit 321814e,
whose signoff run printed SIGNOFF OPEN with the locked row dice_single_node_qcrit and the stretch row
dice_read_disturb_qcrit met at both corners.

Bench
-----

A current I = Io (exp(-t/Tf) - exp(-t/Tr)) is injected at a storage node, drawn out of a node at 1 and into a
node at 0, with Tr of 10, 20 and 50 ps and Tf of 200, 250 and 300 ps. The charge is Io (Tf - Tr), so Io is set
from the charge for each shape. The bench checks the integral of the simulated current over 7 Tf against
Io (Tf - Tr) within 1% for all nine shapes (tests/test_strike.py).

Each run writes the state with a G pulse, then holds G low and turns D and DN to the opposite values, which is the
harder case for the access devices. The strike starts at 700 ps. 7 Tf later each storage node is compared with
half the supply: all nodes at the written values means the cell held, anything else is a flip. A mix of the two
is counted in undecided_runs as well, and none occurred. Before the strike every storage node and Q must be within
20% of the supply from its rail, or the bench fails. Q carries no load, which is the worst case for a disturb, and
it counts as moved when it crosses half the supply at any time after the strike starts.

Every case is struck first at the 1000 fC ceiling. A case that holds there prints exactly 1000. One that flips, or
moves Q, is bisected over (0, 1000] fC for 12 steps and prints the greatest charge seen to hold, so its figure is at most
0.24 fC low and a flip at the ceiling never prints 1000. The pairs (X1 with X3, X2 with X4) get the same current
on both nodes, with the charge counted per node. sg13g2_dlhq_1 is struck on qint and qint_b of the netlist that
``signoff extract`` writes for it.

The kit latch never changes, so from commit b702fd8 it is struck offline by ``make strike-reference``, the same
search at both corners on the same extraction, and its figures are committed in
reference/sg13g2_dlhq_1_strike.toml with the sha256 of that netlist. In CI, seu_gadice_1 strikes gadice_1 in full,
hashes the kit latch's fresh extraction, fails when the hash differs (naming both hashes and the target), and
otherwise prints the committed figures. The committed figures are those of the signoff run at 9078167, where the
bench struck both cells together: all 14 agree to the printed digits. The offline run takes 470 ngspice runs at
each corner, about 30 s on four workers. ``make release`` strikes it again and fails unless every figure is
reproduced exactly; a second run of ``make strike-reference`` at e4c361d reproduced all 14. ``make strike-tables``
now reads gadice_1's cases from the last signoff run and the kit latch's from the last ``make strike-reference``;
from the 2-core CI run at 5cc80ee and that second run it gives doc/study/strike_cases.rst unchanged.

With both cells that was 1,012 ngspice runs at each corner: 144 strikes at the ceiling, four unstruck runs and 72
searches of 12 steps. gadice_1 alone takes 542 of them (108 strikes at the ceiling, two unstruck runs and the 36
pair searches), and the kit latch the other 470. The Q search shares the single-node runs and adds 12 runs for each
case that moves Q, none on the cell as it is now. The bench puts many runs in one ngspice process and runs the
batches in parallel, one thread each.

Results
-------

.. list-table:: Least Qcrit in fC, over both states and all nine shapes
   :header-rows: 1

   * - Nodes
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - gadice_1, any one of X1 to X4 (single_qcrit_fc)
     - 1000
     - 1000
   * - gadice_1, any one of X1 to X4, moving Q (q_disturb_qcrit_fc)
     - 1000
     - 1000
   * - gadice_1, X1 and X3
     - 20.0
     - 14.2
   * - gadice_1, X2 and X4
     - 21.5
     - 15.4
   * - sg13g2_dlhq_1, qint
     - 15.9
     - 11.0
   * - sg13g2_dlhq_1, qint_b
     - 70.3
     - 52.5

In every bisected group the worst shape is the fastest one, Tr 10 ps and Tf 200 ps, and the slowest shapes read
up to about 1.5 times higher. A pair holding 1 on X1 and X3 (state 1) is the weaker state of that pair, and the
same holds for X2 and X4 holding 1 (state 0). The pair figures are why the two nodes of a pair are drawn apart
(spacing_gadice_1 gives 2.68 um), since one particle must then reach both.

Read output
-----------

Q is not part of the stored value, but a strike that moves it during a read hands the output register a wrong
bit. gadice_1 first took Q from an inverter on X4 (review rows G2 and E1). The bench measured that output at commit
679d4ab, the last before the C-element, and then the C-element output at 321814e. The table gives the least
charge over the nine shapes that moves Q, by struck node and state.

.. list-table:: Charge that moves Q in fC, inverter on X4 (679d4ab) and C-element of X2 and X4 (321814e)
   :header-rows: 1

   * - Node, state
     - inverter, typ_1p20V_25C
     - inverter, slow_1p08V_125C
     - C-element, typ_1p20V_25C
     - C-element, slow_1p08V_125C
   * - X1, 0
     - 69.3
     - 45.2
     - 1000
     - 1000
   * - X1, 1
     - 1000
     - 1000
     - 1000
     - 1000
   * - X2, 0
     - 1000
     - 1000
     - 1000
     - 1000
   * - X2, 1
     - 1000
     - 1000
     - 1000
     - 1000
   * - X3, 0
     - 1000
     - 1000
     - 1000
     - 1000
   * - X3, 1
     - 807.6
     - 124.5
     - 1000
     - 1000
   * - X4, 0
     - 21.7
     - 14.6
     - 1000
     - 1000
   * - X4, 1
     - 53.0
     - 33.4
     - 1000
     - 1000

With the inverter the least figure was 21.7 fC at typ_1p20V_25C and 14.6 fC at slow_1p08V_125C, from X4 holding
0, so a strike during a read was about as likely to corrupt the read as one on the kit latch's stored value. X1
and X3 moved Q through X4, which they drive. The C-element waits for X2 and X4 to agree, and no single-node strike
up to 1000 fC moved it at either corner. The price is Q delay (doc/gadice_1.rst).

Planted fault
-------------

tests/faults/dice_missing_feedback.patch removes N1, the pull-down of X1 gated by X2, from both the schematic and
the layout, so LVS still matches. In the same signoff run the faults check applied it to a copy, rebuilt and
extracted gadice_1 and ran the strike bench, which then read single_qcrit_fc as 2.4 fC at typ_1p20V_25C and
2.2 fC at slow_1p08V_125C and failed dice_single_node_qcrit.

Per case
--------

The tables below hold every case. They are generated by ``make strike-tables`` from the strike_cases.csv that the
bench writes at each corner, here from the run at 321814e. ">= 1000" means that the case held at the ceiling,
or that Q did not move.

.. include:: strike_cases.rst
