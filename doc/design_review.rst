Design review
=============

This is the project's review table. Each row is a fault that a review showed with a failing case, the fix or the
reason for none, and the test or run that covers it. Rows R1 to R7 come from the first review of the plan, C1 to
C3 from the second, and rows from later work follow. Where the covering part is not built yet, the row names that
part and its row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - One bit line with 16 drivers misses read_access_ratio. With drivers sized as sg13g2_ebufn_2, 15 idle
       drivers, a bus holder and 120 um of wire make about 119 fF, and enable to line takes 0.40 ns rising and
       0.49 ns falling at typical from the kit's tables, so the read path is 0.90 to 1.09 ns against 0.79 ns.
       Larger drivers do not help, because their off-state capacitance grows with them.
     - high
     - Two-level tree: four-word local lines driven by garbuf_1 from a one-level RA[1:0] decode, joined to the
       output line by garbuf_2 from RA[3:2], no bus holder, one word per row.
     - read-path bench of the garbuf step (``garbuf_1:cell``), rates bench read_access_ratio
       (``gadrix:spec:read_access_ratio``)
   * - R2
     - A gate that reads one DICE node follows a strike on that node. A word line made like sg13g2_lgcp_1 moves
       at 29 to 72 fC while the stored state survives 1000 fC, and a Q buffer on one node of gadicef_1 moves at
       68 fC.
     - high
     - gawlg_1 drives the word line through a clocked guard gate on CLK, X1 and X3 with a weak keeper. gadicef_1
       writes each slave node from its own master node and takes Q through a C-element of slave X1 and X3.
     - seu_gawlg_1 and seu_gadicef_1 benches (``gadrix:spec:wlg_single_node_qcrit``,
       ``gadrix:spec:dicef_single_node_qcrit``)
   * - R3
     - CI cannot end in 60 minutes. A full bisection of every node, the rate benches and characterisation add up
       to about 170 minutes on 2 cores.
     - high
     - Every stage is budgeted at 2 cores from run counts and measured run times. Hardened nodes are probed at
       the ceiling, only reference cells and pairs are bisected, reads share one transient, write periods are a
       parallel grid and sweeps share one ngspice process.
     - stage times printed by .ci/run and kept in doc/ci_budget.rst
   * - R4
     - A fixed-step bisection never prints 1000 fC: a cell that never flips reads 999.0 fC after 10 steps. One Io
       ceiling caps some (Tr, Tf) pairs at 517 fC, and integrating for 1 ns gives 963 fC at Tr 10 ps, Tf 300 ps.
     - high
     - Probe the ceiling first and print exactly 1000 when nothing flips, set Io for each (Tr, Tf) as
       1000 fC / (Tf - Tr), integrate for at least 7 Tf.
     - tests of the charge search at and past the ceiling and of the integral, with the strike bench
       (``gadrix:spec:dice_single_node_qcrit``, ``study:strike``)
   * - R5
     - The write-period ratio was set against a period the baseline does not have. Its flops are clocked 0.37 ns
       after the CLK port, so it writes down to about 0.64 ns from the port edge.
     - medium
     - Both blocks are measured from the port edge to correct capture, each with its own clock insertion.
     - rates bench write_period_ratio (``gadrix:spec:write_period_ratio``)
   * - R6
     - The write-rate bench read back at the period under test, so a slow read path would be reported as the
       write limit.
     - medium
     - Words are read back at a fixed slow clock after the writes.
     - rates bench (``study:rates``)
   * - R7
     - The routed check fails as planned: it needs a routed block that uses every row cell as soon as there is
       one, and garbuf_2 and the later cells were placed nowhere.
     - medium
     - A first slice of garf16x8 is routed once gadice_1 has Liberty and grows with each cell; garbuf_2 is the
       second-level read driver and the later cells each join with a role.
     - signoff routed check (``gadrix:routed``)
   * - C1
     - The read row can pass while garf16x8 reads more slowly than the baseline. read_access_ratio leaves out setup
       and clock insertion. The baseline's shortest read period is 0.99 + 0.12 - 0.37 = 0.74 ns. An access of
       0.78 ns passes at a ratio of 0.79, yet with 0.10 ns insertion and the same setup the period is
       0.78 + 0.12 - 0.10 = 0.80 ns, 8% slower. The arithmetic holds for the plan; nothing was simulated.
     - high
     - Project row read_period_ratio in signoff/gadrix.toml: shortest period at which RD captures correctly, RA
       timed from the CLK port edge, garf16x8 over garf16x8_flops, at most 0.99. read_access_ratio stays.
     - rates bench (``gadrix:spec:read_period_ratio``)
   * - C2
     - The write-period bench never switches WE, so the path through the voter and the decode to gawlg_1 is not
       timed. At 0.60 ns a write to word 3 followed by WE low and WA = 7 can leave the old enable at word 7's gate
       when CLK rises. The plan's bench alternates writes only, so the case holds; nothing was simulated.
     - high
     - In both blocks' period search, idle cycles with WE low and WA and WD changed sit between writes. Each single
       write must land and the words addressed in idle cycles must keep their values.
     - rates bench (``study:rates``), rule in doc/register_file.rst
   * - C3
     - The baseline that sets the read and write limits is swept only after the cells are finished. A 10% faster
       baseline read breaks the 0.71 ns read budget, and 5% on writes breaks 0.60 ns, after the tree, drivers and
       clock gate are laid out. The plan's order of work has this; nothing was simulated.
     - medium
     - garf16x8_flops, which needs kit cells only, is swept and extracted before the garbuf step, and the read and
       write budgets are set from its figures at both corners.
     - ``garf16x8_flops:block``, order in doc/register_file.rst
   * - G1
     - gadice_1 came out at 17 sites, 30.845 um2, against the 26 um2 that the area budget assumed. 128 bitcells
       then take about 3,950 um2 instead of 3,330, and the block budget rises from 6,920 to about 7,540 um2, an
       area ratio near 0.67 against the 0.80 stretch row. The spacing of the sensitive pairs, four separate
       units and the G contact at the cell end set the width. The cell is at the goal with no spare site.
     - low
     - None now; the cell meets its goal and the block still meets the stretch row on this estimate.
     - signoff goals (gadice_1.area_um2), later rates.area_ratio
   * - G2
     - A strike on X3 also moves Q, not only one on X4, which drives it. X3 pulled low turns on P4, which lifts X4
       against N4 for as long as the pulse lasts. A single ngspice probe on the extracted gadice_1 (1000 fC,
       Tr 10 ps, Tf 200 ps, D = 1) took Q down to 0.59 V at typ_1p20V_25C and to 0.01 V at slow_1p08V_125C.
       The stored value recovered in every probe of X1 to X4 in both states.
     - low
     - None in the bitcell. A glitch on Q corrupts one read, not the stored word, as the plan already accepts for
       the node that feeds Q; the output register samples once per cycle.
     - strike study on Q and on the stored value (``study:strike``)
