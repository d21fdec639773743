Design review
=============

This is the project's review table. Each row is a fault that a review showed with a failing case, the fix or the
reason for none, and the test or run that covers it. Rows R1 to R7 come from the first review of the plan, C1 to
C3 from the second, D1 to D5 from the third, E1 and E2 from the fourth, F1 to F4 from the fifth, G rows from our
own work on the cells, H rows from the baseline and its rate bench, J rows from the read drivers garbuf_1 and
garbuf_2, K1 to K5 from the sixth review (clock insertion and the read path's hold), L rows from the 16-word
block and M rows from garf16x8's rate bench. Where the covering part is not built yet, the row names that part and
its row in signoff/pending.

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
     - stage times printed by .ci/run and kept in doc/ci_budget.rst, with the cost of one extracted nanosecond
       measured on the routed slice (``make block-cost``)
   * - R4
     - A fixed-step bisection never prints 1000 fC: a cell that never flips reads 999.0 fC after 10 steps. One Io
       ceiling caps some (Tr, Tf) pairs at 517 fC, and integrating for 1 ns gives 963 fC at Tr 10 ps, Tf 300 ps.
     - high
     - Probe the ceiling first and print exactly 1000 when nothing flips, set Io for each (Tr, Tf) as
       1000 fC / (Tf - Tr), integrate for at least 7 Tf.
     - tests/test_strike.py (the charge search at and past the ceiling, the integral over 7 Tf against
       Io (Tf - Tr)) and seu_gadice_1 in signoff (doc/study/strike.rst)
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
     - The specification now locks read_period_ratio at most 0.99: the shortest period at which RD captures
       correctly with RA launched at the CLK port edge, garf16x8 over garf16x8_flops. read_access_ratio stays.
       The gadicef_1 setup is budgeted at 0.12 ns or less.
     - locked row read_period_ratio on the rates bench (``gadrix:spec:read_period_ratio``)
   * - C2
     - The write-period bench never switches WE, so the path through the voter and the decode to gawlg_1 is not
       timed. At 0.60 ns a write to word 3 followed by WE low and WA = 7 can leave the old enable at word 7's gate
       when CLK rises. The plan's bench alternates writes only, so the case holds; nothing was simulated.
     - high
     - The locked row write_period_ratio now names the write sequence. Between writes there are idle cycles with
       WE low while WA and WD change; each single write must land and the words addressed in idle cycles must
       keep their values. The write budget times WE through the voter and decode.
     - locked row write_period_ratio on the rates bench (``gadrix:spec:write_period_ratio``), sequence in
       doc/register_file.rst
   * - C3
     - The baseline that sets the read and write limits is swept only after the cells are finished. A 10% faster
       baseline read breaks the 0.71 ns read budget, and 5% on writes breaks 0.60 ns, after the tree, drivers and
       clock gate are laid out. The plan's order of work has this; nothing was simulated.
     - medium
     - garf16x8_flops, which needs kit cells only, is swept and extracted before the garbuf step, and the read and
       write budgets are set from its figures at both corners.
     - ``garf16x8_flops:block``, order in doc/register_file.rst
   * - D1
     - The rate benches do not fit in CI. Eight worst RA changes, runs at the committed period and one step below,
       and slow runs 1.6 times longer give the baseline 93 simulated ns, about 14.7 minutes at 2 cores against
       7.5, and both blocks 22.4 minutes against 15, so CI reaches about 64 minutes before extraction slows the
       runs further. Arithmetic on the plan's figures.
     - high
     - The baseline step measures seconds per simulated ns on the extracted netlist at both corners and the CI
       table is rebalanced from it before the garbuf step. Read access comes from the committed-period read run
       and clock charge from quiet cycles in a write run. A stage that still does not fit is a pending row.
     - stage times in doc/ci_budget.rst, measured with ``garf16x8_flops:block`` and ``study:rates``
   * - D2
     - The write sequence moved all three WE copies together, so the voter was never timed with one copy
       disagreeing. With kit gates wired as gavote_1, one copy held adds 24 ps rising at typical and 38 ps at
       slow. A single write after idle with one copy held low can then be lost at a period that passed, and with
       one copy held high the overwrite of C2 comes back.
     - high
     - The locked write sequence adds a single write after idle with one copy held low and an idle cycle after a
       write with one copy held high, each copy in turn, in both blocks.
     - locked row write_period_ratio (``gadrix:spec:write_period_ratio``, ``study:rates``)
   * - D3
     - A 10 ps period grid cannot resolve read_period_ratio at 0.99. The plan gives 0.73 / 0.74 = 0.9865, 2.6 ps of
       margin, and reported periods of 0.73 and 0.74 ns cover true ratios from 0.973 to 1.000.
     - medium
     - Each period is bisected offline to a stated step of at most 2 ps. CI runs the committed period and one
       step below, and each ratio is garf16x8's period over the baseline's less one step, so rounding can only
       make a row stricter.
     - locked rows read_period_ratio and write_period_ratio (``gadrix:spec:read_period_ratio``,
       ``gadrix:spec:write_period_ratio``)
   * - D4
     - The baseline's clock target was coarse and never rechecked. With 50 ps steps and repair that reaches
       0.66 ns the sweep commits 0.70 ns, and a garf16x8 at 0.69 ns passes at 0.986 while it is 4.5% slower than
       the baseline the flow can build. A later flow or kit change could leave the target loose or failing.
     - medium
     - The sweep steps down in 10 ps after the 50 ps pass and records the flow and kit versions. CI fails when the
       committed target does not close, when its worst setup slack is 10 ps or more, or when the versions differ.
     - baseline build in CI (``garf16x8_flops:block``)
   * - D5
     - clock_cap_ratio moves with the stored words. From the kit's Liberty, sg13g2_dfrbpq_1 switches 21.8 fF of
       clock energy holding 1 and 14.5 fF holding 0, so 136 flops swing the baseline by about 1,000 fF. A hand sum
       of pins, buffers and wire covers only 22% to 30% of the figure.
     - low (stretch row)
     - The words are preloaded all zeros and then all ones, and the row takes garf16x8's larger figure over the
       baseline's smaller. The hand sum adds each flop's and clock buffer's Liberty clock internal energy.
     - stretch row clock_cap_ratio and its hand-sum test (``study:rates``)
   * - E1
     - Q of gadice_1, an inverter on X4, moves past half the supply at 100 fC on X4 in both states and on X1 holding
       0, at both corners, and at 300 fC on X3 holding 1 at slow, while the stored value holds at 1000 fC. A strike
       during a read hands gadicef_1 a wrong bit at charges where an unhardened latch also fails.
     - high
     - Q from a C-element of X2 and X4 with the inverter's widths, inside the 17 sites. The review simulated it on
       the extracted cell and saw no single-node strike up to 1000 fC move Q by more than 0.11 V at either corner.
       Q delay after a write grows from 89/140 ps to 128/177 ps into 5 fF at typical.
     - stretch row dice_read_disturb_qcrit on seu_gadice_1, met at both corners at 321814e (21.7 and 14.6 fC
       with the inverter at 679d4ab, doc/study/strike.rst); Q delays before and after in doc/gadice_1.rst
   * - E2
     - A read in the cycle after a write to the same word must return the new word, as the baseline's does. In
       garf16x8 the word is written in the high phase after the edge, so edge to word line, DICE write, Q,
       garbuf_1, garbuf_2 and gadicef_1 setup (0.91 ns on the budgets) must fit in one period of 0.60 to 0.73 ns,
       and it does not.
     - high
     - A write-through path in the garbuf step: the last write's address and data are held in kit flops, compared
       with RA, and selected into gadicef_1 by a kit mux2. The read sequence of the rate bench reads each word in
       the cycle after it was written, in both blocks.
     - locked row read_period_ratio (``garf16x8:write_through``, ``gadrix:spec:read_period_ratio``)
   * - F1
     - The write-through select sits on the read path. With the held enable gating a fifth driver onto the output
       line, the held address leaves its flop about 0.30 ns after the port edge, and the compare, a five-input
       AND, a buffer into eight enables and garbuf_2's enable bring the output line to gadicef_1's D at about
       0.93 ns in the read that follows a write: a read period near 0.95 ns against the 0.79 ns limit. A read of
       another word right after a hit read waits for the inverse hit as well, about 0.88 ns of access against
       0.74 ns. The rate bench's RA walk runs with the held enable low and would not see either case.
     - high
     - The write-through is registered: hit and a copy of the held data are captured at the edge that captures
       the output line, and a kit mux2 after each output register gives RD the copy when hit is set. The compare
       gets a whole cycle, the array's read path is left as it is, and RD's clock to output grows by about
       0.12 ns. The read sequence gains a read of another word right after a hit read, in both blocks.
     - rate bench read sequence and locked row read_period_ratio, when the 16-word block lands
       (``garf16x8:write_through``, ``gadrix:spec:read_period_ratio``)
   * - F2
     - CI does not fit even the 120 minutes that one run may take on two cores. The baseline's rate runs alone
       were 34.3 simulated ns at 90.9 s each at typical and 51.5 ns at 55.3 s at slow, about 100 core-minutes;
       garf16x8 holds about 65% of the baseline's devices, so its own rate bench adds 50 to 65, and the strike
       benches of the later hardened cells 20 to 30 more: 230 to 250 core-minutes, 115 to 125 minutes on two
       cores packed perfectly.
     - high
     - The baseline's rates and sg13g2_dlhq_1's strike figures are measured offline (``make baseline-rates``,
       ``make strike-reference``) and committed with the sha256 of the extracted netlist they were measured on.
       CI extracts both afresh, and the benches fail on another hash, naming both hashes and the target that
       measures again, and otherwise print the committed figures. OpenSTA on the freshly routed baseline stays
       in CI as the second measurement (``make rates-check``), and ``make release`` measures both references
       again and fails unless every figure is reproduced exactly. gadice_1 and garf16x8 are simulated on every
       run.
     - tests/test_reference.py, tests/test_rates.py and tests/test_strike.py (the same netlist passes, one
       changed capacitor or device fails, a reference without a figure, a corner or the hash fails, a garbled
       one fails); the 2-core and 8-core runs in doc/ci_budget.rst (19 and 9.5 minutes; ``ci:two_core_time``
       has left signoff/pending)
   * - F3
     - The 22 write-through flops are kit flops. A strike on the held-enable flop after an idle cycle with WA = 5
       sets hit for the next read of word 5, and RD then gives WD instead of the word; a held-address or
       held-data bit fails the same way. A kit storage node flips at 11 to 16 fC (sg13g2_dlhq_1 in
       doc/study/strike.rst), while every other node on RD's path holds 1000 fC.
     - medium
     - The write-through flops become gadicef_1 once it exists (order of work, step 10), and are kit flops until
       then, named in signoff/pending as stand-ins.
     - strike study and the block's strike case, with gadicef_1 (``gadicef_1:cell``, ``garf16x8:block``)
   * - F4
     - Four limits of the plan's budget table were rounded up. A block committed at 0.794 ns of read period gives
       0.794 / 0.802 = 0.99002 and fails its row; so do 0.717 ns of write period, 1.301 ns of slow read period
       and 2,455 fF of clock capacitance.
     - low
     - Every limit is rounded down, so that a block committed at the figure in the table passes its row.
       doc/register_file.rst gives the limits from the baseline's committed figures, each rounded down.
     - budget table in doc/register_file.rst; signoff's spec rows, once garf16x8's rate bench prints its ratios
       (``gadrix:spec:read_access_ratio``, ``gadrix:spec:read_period_ratio``, ``gadrix:spec:write_period_ratio``)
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
     - None in the bitcell at first, because a glitch on Q corrupts one read and not the stored word. The fourth
       review (E1) measured the same weakness from 100 fC and the plan now takes Q from a C-element of X2 and X4.
     - as E1
   * - G3
     - The clock tree builder of the flow takes the bitcells' G pins for clock sinks and buffers the word lines.
       In the first routed slice each sg13g2_lgcp_1 drives one sg13g2_buf_4, which drives two more before the
       eight bitcells, so the word line carries two buffer delays that the write budget (0.15 ns from clock to
       word line) does not hold.
     - medium
     - None in the slice, which is not a rate bench. In the 16-word block the tree builder skips the word lines
       (block/garf16x8/pre_cts.tcl, set_cts_config -skip_nets) and builds only the tree of array_clock, so each
       clock gate drives its eight bitcells' G directly.
     - tests/test_word_lines.py on the routed block (each word line holds its gate's GCLK and eight G pins)
   * - G4
     - gadice_1 placed by the flow in a user's block on the ihp-sg13g2 platform's own tracks (64 bitcells among
       kit cells) routed with no router violation and passed LVS, but the kit's DRC found 51 markers (V1.a 25,
       M2.c1 21, V1.b 5) inside 23 of the 64 bitcells. The GDS holds 15 Via1 cuts and the LEF listed 11, all in
       OBS. The four cuts under the D and DN straps were in neither a pin nor OBS, so the router dropped its own
       Via1 on or beside them.
     - high
     - The LEF writer puts every shape on a routing or cut layer, Metal1 to TopMetal2, into the port of its pin
       or into OBS, and reads its output back, failing when a shape is left out. The four cuts are now in the
       ports of D and DN, as the kit's LEF holds Via1 in a pin's port.
     - tests/test_lef.py (a cut under a pin's Metal2 strap, an OBS cut, a garbled GDS or LEF);
       signoff's rebuilt check on lef/gadice_1.lef; signoff's routed check on the slice, now on the platform's
       tracks (G7)
   * - G5
     - The LEF had no antenna figures, so an antenna check of a block skipped every gadice_1 pin.
     - medium
     - The LEF writer gives ANTENNAGATEAREA for the gates and ANTENNADIFFAREA for the source and drain
       diffusion reached from each signal pin. D and DN reach only the access devices' drains and get a
       diffusion area. G gets 0.2392 um2, four access gates of 0.46 by 0.13 um.
     - tests/test_lef.py (a drawn device against its hand figures, five kit cells against the kit's own LEF, G
       of gadice_1 against the widths and lengths in its schematic); the flow's antenna check on the slice
   * - G6
     - The Liberty had no arc and no timing check on DN, so STA left DN unconstrained, although a late DN writes
       the wrong value as surely as a late D (the side pulled low does most of the write).
     - medium
     - DN gets a DN to Q arc, negative unate, and setup and hold against G falling at both corners, taken from
       the runs that move D and DN together, with rise and fall swapped. The Verilog view quotes them.
     - signoff's arcs and liberty checks (delay/DN-Q, setup/G-DN, hold/G-DN at both corners);
       tests/test_characterise.py (the swap of edges and sense)
   * - G7
     - The slice was routed on tracks moved to the cells' pin grid, where the router's vias never land near a
       hidden cut, so signoff's routed check passed with the LEF of G4. Routed on the platform's tracks with
       that LEF, the same slice failed the kit's DRC with 19 V1.a, 19 M2.c1 and 5 V1.b markers.
     - medium
     - The slice routes on the platform's own tracks, as a user's block does, and signoff's whole run judges
       that route. Because the pin grid takes less than half the flow time, the slice is routed a second time
       on it and that route gets signoff's routed check too.
     - ``make block`` and signoff's routed check; ``make routed-pin-grid``; doc/register_file.rst gives the
       figures of both
   * - G8
     - The constraint searches took a 40 ps step. Searched again with ngspice's 10 ps step (and at 5 and 2 ps,
       which agree within 0.3 ps), the pair needed 139.1 and 133.3 ps of setup at typical where the Liberty gave
       137.9 and 132.6 ps, and 162.8 and 154.6 ps at slow against 160.6 and 152.6 ps (D rising and falling,
       slews 0.1 ns), so every setup was 0.7 to 2.2 ps short. These bisections were a probe and are not in the
       repository.
     - low
     - The searches take a 10 ps step, as the delay runs do. gadice_1's setups became 139.2 and 133.9 ps at
       typical and 163.2 and 155.2 ps at slow. Characterisation of one corner took 82 s instead of 59 s on two
       workers.
     - tests/test_characterise_checks.py (the pair at the Liberty's setup with ngspice's default tolerance, which
       failed with the 40 ps figures); signoff's arcs check
   * - H1
     - The baseline swept with the flow's own hold repair closed at 0.81 ns with 11 ps of hold slack at typical,
       but in the extracted block at that period word 7 took bits 3 to 5 of the next cycle's WD and RD took bits
       of the next address's word. The inputs move at the CLK port edge and the flops are clocked about 0.4 ns
       later, so a hold race that OpenSTA passes by a few ps fails after extraction.
     - high
     - The baseline repairs hold to 100 ps, as the garf16x8 slice does, and the sweep was run again. It still
       closes at 0.81 ns.
     - the rate bench's write and read runs at the committed periods (``make check``, signoff spec)
   * - H2
     - Preloading the words with .ic held 384 nodes through gmin stepping, which had not converged after ten
       minutes, and a .nodeset on the same nodes was dropped by gmin stepping: every word preloaded with ones
       read zeros at the operating point.
     - high
     - A switch inside the block netlist from each storage flop's slave node to the supply of its value, closed
       for the operating point and opened 0.2 ns before the first edge. Every run checks all 128 words before the
       first edge and stops with an error when one differs.
     - the bench's preload check in every run; tests/test_rates.py
   * - H3
     - Magic extracts each finger of a transistor as a device of its own, 10,998 devices on the baseline, and one
       simulated ns of the extracted baseline took about 50 s of one core with the options of the slice. The six
       runs of each corner (two periods of each sequence, two quiet runs) came to about 110 core-minutes for both
       corners, more than CI has at 2 cores.
     - high
     - Fingers with the same nets, width and length are joined with m and their mean diffusion areas, which keeps
       every total (8,742 devices). One step below a committed period only a window from two cycles before the one
       that failed in the search to the cycle after it is run, on the words that the earlier cycles leave. The quiet cycles are added to the write run at the committed period,
       with the words set by a second and third bank of switches. The read sequence writes two words, not four.
     - doc/ci_budget.rst; tests/test_rates.py
   * - H4
     - The first version of the bench's netlist renaming ran capacitor values through the name filter, so 4.487f
       became 4_487f, which ngspice reads as 4 F. Its period search looped without end when the bracket was not a
       whole number of steps wide.
     - high
     - Only net names are renamed, and a bracket off the step grid is refused. Both were found by the bench's
       tests before any figure was taken.
     - tests/test_rates.py (capacitor values, bracket off the grid)
   * - H5
     - OpenSTA's worst RA path names gates whose other inputs must hold a given word; the read walk of the bench
       moves each RA bit both ways from several addresses but cannot hold every address, so ngspice may miss the
       path that OpenSTA calls worst and read a shorter access.
     - low
     - The access is taken over the eight worst paths that OpenSTA names, each over every step of the walk that
       moves its RA bit with its D edge, and it is checked against OpenSTA's worst arrival within 15%.
     - ``make rates-check`` after signoff
   * - H6
     - The shortest closing target of the sweep is loose by the CI rule: 0.81 ns closes with 11.1 ps of
       setup slack, and 0.80 ns fails at -9.8 ps. The flow's slack does not fall steadily as the target is cut by
       10 ps.
     - low
     - The sweep goes on in 2 ps steps below the shortest 10 ps target that closed (fifth review). At commit
       a408a56 0.808 ns failed by 31.1 ps, 0.806 ns closed with 4.9 ps, and 0.804 and 0.802 ns failed by 69.4
       and 69.8 ps. 0.806 ns is committed and the row left signoff/pending; the closure check would fail if it
       were still there.
     - ``make baseline-closure``; tests/test_sweep.py (the 2 ps phase waits for the 10 ps outcomes, a resumed
       sweep keeps the page's rows)
   * - H7
     - block/extract.tcl wrote the block's devices without pre_layout=0, so the kit's models added their own
       allowance for overlap capacitance (a longer overlap and charge length) on top of the extracted wiring and
       diffusion capacitance. The extracted baseline then read 1.116 ns of read access at typical against
       0.902 ns from OpenSTA, 24% apart, and failed the write sequence at 0.834 ns where OpenSTA allows 0.697 ns.
       ``signoff extract`` sets pre_layout=0 on the cells it extracts.
     - high
     - extract.tcl appends pre_layout=0 to every transistor, and the rate bench refuses a device without it. The
       slice's extraction takes the same script. The period search was run again on the corrected netlist.
     - tests/test_rates.py (a device without pre_layout=0 fails); ``make rates-check``
   * - H8
     - On two cores the rate bench does not fit in CI. Both corners ran at once with two workers each beside the
       strike bench, so each ngspice run had about a third of a core, and the write run at typical passed the
       characteriser's 30-minute limit for one run after 2516 s of the spec check. The whole bench is about 80
       core-minutes at 26d6428.
     - high
     - The bench takes half the cores at each corner and allows a run two hours, and signoff two hours a corner,
       so it no longer stops on a busy machine. The baseline's rates then left CI for a committed measurement
       guarded by the hash of its extraction (F2).
     - row F2; doc/ci_budget.rst
   * - H9
     - The baseline at 0.806 ns writes bit 5 of words 1, 4 and 8 wrong at 726 ps, the write period of the
       0.81 ns baseline, at both corners, and its write period is 758 ps at typical, 9.8% over OpenSTA's
       0.690 ns, where the 0.81 ns baseline was 4.2% over. The new route is not the old one with a tighter
       clock, and a 4 ps change of target moved the committed write period by 32 ps and the read period by
       -24 ps.
     - low
     - None to the baseline: its periods were searched again to 2 ps at both corners and committed with the
       rest of its figures, and the limits of garf16x8 follow them (doc/register_file.rst, Budgets). A change of
       target, flow or kit must be followed by a new search and ``make baseline-rates``, which the hash guard
       enforces for any change of the extraction.
     - ``make rates-check`` (write period within 25% of OpenSTA's); the rate bench's hash guard
   * - J1
     - The read drivers were sized with 1.3 um PMOS fingers, which the row template cannot hold. pSD must reach
       0.30 um past a PMOS gate (pSD.i, in the kit's sg13g2_maximal deck), and NWell must enclose the diffusion
       by 0.31 um, so a PMOS diffusion fits between 2.06 um and 3.30 um only. A 1.30 um test stack gave two pSD.i
       errors.
     - low
     - PA and PE are 1.24 um in both cells. The delays on the read lines stay inside the plan's lines
       (doc/garbuf.rst).
     - signoff drc on garbuf_1 and garbuf_2; ``make lines``
   * - J2
     - With its enable inverter at 0.42 um NMOS and 0.64 um PMOS, garbuf_1 took 141 ps from E to a rising local
       line at typical against the plan's 140 ps, because a rising line waits for the inverter to pull EN low.
     - low
     - The inverter is 0.45 um NMOS and 0.42 um PMOS, which loads EN less. The rising edge is now 137 ps at
       typical and 203 ps at slow against 140 and 230 ps. The slower EN rise lengthens the 1 to Z disable
       from 62 to 72 ps at 0.1 ns and 5 fF, which is off the read path.
     - ``make lines`` (doc/garbuf.rst, Results)
   * - J3
     - Both drivers are larger than the plan's area budget: garbuf_1 is 9.07 um2 against 7 um2 and garbuf_2
       16.33 um2 against 11 um2, which adds 436 um2 over 128 and 32 cells to garf16x8.
     - low
     - None to the cells, which are half and nine tenths of sg13g2_ebufn_2's area. The plan's total becomes
       about 9,630 um2 against the area limit of 12,722 um2 (doc/register_file.rst, Budgets).
     - garf16x8's area in the 16-word block (``garf16x8:block``)
   * - J4
     - A disable delay taken as the time until the driver's current stays below 10% of its enabled value, in
       magnitude, tracked the end of the E ramp on the fast entries of garbuf_1's 0 to Z table and gave a table
       that was not monotonic. The E edge couples charge back through the enable gate, and the current swings
       about 20% the other way.
     - low
     - The current is counted only in the sense in which the driver was pulling (doc/characterisation.rst,
       Three-state outputs).
     - tests/test_characterise_three_state.py; tests/test_characterise_three_state_checks.py against a plain
       deck
   * - J5
     - A comparison of our drivers with sg13g2_ebufn_2 on the kit's own tables is off in two ways. The kit's load
       index adds Z's own capacitance (4.50 fF rising, 7.40 fF falling), and signoff's arcs check, run on the
       kit's Liberty, finds its enable-fall table 46% to 73% too slow.
     - low
     - Comparisons are made by simulation on the same lines (``make lines``). The kit cell's enable-fall table is
       left out of the characteriser's comparison with the kit, and its load index is corrected by Z's
       capacitance.
     - tests/test_characterise_checks.py (kit sg13g2_ebufn_2 against its tables); ``make lines``
   * - J6
     - The flow cannot synthesise the slice once its read lines are tri-state: Yosys's ``check -assert`` stops on a
       net with several drivers.
     - medium
     - block/garf16x8/config.mk gives the structural RTL to the flow as its synthesis result
       (SYNTH_NETLIST_FILES), since it is already a netlist of library cells.
     - ``make block``; signoff's routed check
   * - J7
     - OpenROAD's dead-logic removal follows only the first driver of a net. It removed the garbuf_1 of words 0 to 2
       with their bitcells and clock gates.
     - high
     - block/garf16x8/pre_floorplan.tcl marks the read drivers dont_touch, and floorplan.tcl clears the mark before
       the grid step, which would otherwise leave their supply pins unconnected.
     - ``make block-cells`` (every library cell placed); ``make block-bench`` on the routed netlist
   * - J8
     - Hold repair pads the garbuf read path. RA moves at the CLK port edge and the RD registers are clocked about
       0.42 ns later, and the shortest RA path passes a garbuf_1 disable arc of 7 ps, so the flow adds delay cells
       on the RA port and on read_enable[0] (0.37 and 0.47 ns). OpenSTA's RA to D is 1.280 ns against 1.030 ns for
       the mux slice, although the stages alone are 0.44 ns against 0.67 ns. In the 16-word block the same repair
       would break the read access limit of 0.717 ns.
     - high
     - None in the slice, whose 2.0 ns clock leaves 0.30 ns of setup slack. In the 16-word block the registers hang
       on a shallow branch of their own and the read path's nets are dont_touch, and the flow puts no delay cell on
       the read path (rows K1 and L1).
     - ``make block`` (delay-cell check), ``make block-access`` and ``make block-timing`` in CI
   * - J9
     - A clean CI run on 2 cores stopped in the build stage: two layouts built at once under ``make -j`` both load
       the kit's PCell library, which writes a preprocessed module under a fixed name in the temporary directory
       and removes it after loading, and the second run found it gone.
     - medium
     - Each layout run gets its own TMPDIR under build/gds/.
     - .ci/run, whose build stage builds the three layouts at once
   * - K1
     - Hold repair costs a whole delay cell. The RA[3:2] disable path is short of the registers' insertion, hold
       time and the 0.10 ns margin, and the flow mends hold only with sg13g2_dlygate4sd3_1 (0.345 ns typical), which
       would put the RA[3:2] enable path at about 0.78 ns against 0.717 ns.
     - high
     - The RA[3:2] decode is three stages (a buffer or an inverter, a NAND2 and an inverter into the group's eight
       garbuf_2), and the compare takes RA through its complements. The registers' branch is one sg13g2_buf_16
       (insertion 0.068 to 0.086 ns typical, 0.106 to 0.123 ns slow). The shortest RA paths, RA[2] into the hit
       flop and RA[2] through a garbuf_2 disable, clear the margin by 0.049 ns typical and 0.141 ns slow. The
       decode, read-enable, compare and read-line nets are dont_touch (block/garf16x8/keep.tcl), and
       python -m gadrix.delaycells fails the block step on a delay cell anywhere forward of RA up to the registers.
       The routed block has none there; its 12 delay cells are on WA and WD.
     - ``make block`` (tests/test_delaycells.py: a cell on an RA, read-enable or compare net fails, one on a WD
       net passes, an unreadable netlist fails); ``make block-insertion``
   * - K2
     - A delay cell on one group's enable net delays its disable, so two garbuf_2 fight on the output lines when
       the read leaves that group; STA times the two arcs apart and never names it.
     - high
     - No delay cell can reach an enable net (K1). The rate bench and the read path bench walk RA through every
       group both ways (0, 1, 3, 7, 15, 11, 3, 2, 0, 8, 9, 11, 15, 7, 3) beside OpenSTA's worst changes, in both
       blocks, and report the longest time both drivers of one line are on. At the committed periods garf16x8's
       group enables overlap 32.5 ps at typical and 49.5 ps at slow, on leaving group 3, whose decode takes both
       RA[3:2] bits through the slower true-polarity buffer. On an extracted copy with an sg13g2_dlygate4sd3_1 on
       group_enable[0] (``make enable-delay``, commit 8fb6988) the overlap grows to 403.5 ps and 645.5 ps and read
       access to 0.852 ns and 1.318 ns, over the limits of 0.717 ns and 1.165 ns, so the bench fails it.
     - ``make rates-bench`` in signoff (overlap figures); ``make block-read``; ``make enable-delay`` (offline);
       tests/test_enabledelay.py
   * - K3
     - The block's own STA could not fail: at the slice's 2.0 ns nothing fails, and at the read period the G to Q
       arc of every bitcell fails by design as a one-cycle path.
     - high
     - python -m gadrix.blocktiming checks the routed block at each corner's committed read period
       (block/garf16x8/periods.toml: 0.626 ns typical, 1.032 ns slow, from the rate bench's search) with the
       baseline's port constraints, the flow's 100 ps hold margin and the one two-cycle exception through the
       bitcells' Q, and fails CI on any hold violation and on any setup violation at a corner that
       signoff/pending does not list. At the committed periods it finds 16 setup endpoints at each corner: the RD
       ports (0.716 ns from CLK at typical, where the ports want RD within a period of the ideal edge, while the
       rate bench takes RD at the registers' next clock and passes) and the output registers' D through the
       bitcells' D to Q arc from the column latches (row L3). Both stand in signoff/pending as
       garf16x8:timing:*, and the flow stays constrained at 0.770 ns so that repair does not chase them. Hold
       passes with 0.049 ns and 0.141 ns beyond the margin.
     - ``make block-timing``; tests/test_blocktiming.py (a slack just below zero fails at either corner and in
       either order of the corners' slacks; a report without a corner or a path group fails; a listed corner
       prints its setup violations, still fails on hold, and its row must go once nothing fails there)
   * - K4
     - gadicef_1 had a setup budget only, yet its hold and clock to Q bind the RA[1:0] paths and the compare.
     - medium
     - Its budgets (D hold at most -0.05 ns at typical at the output line's slew, clock to Q into one XNOR at most
       0.19 ns typical and 0.31 ns slow) are recorded in doc/register_file.rst for step 10, beside the block's
       measured insertion at each register.
     - gadicef_1's step (``gadicef_1:cell``); ``make block-insertion``
   * - K5
     - The rate bench left the write-through's flops to the operating point, so a run could start with a hit.
     - medium
     - The rate bench and the read path bench set the 22 write-through flops and the output registers by switches
       to the state the earlier cycles leave (held enable low before a whole sequence, the sequence's own earlier
       cycles before a window) and stop with an error when any of them or any stored bit is off its value at the
       operating point or before the first edge.
     - ``make rates-bench`` in signoff; ``make block-read``; tests/test_readpath.py (a kit flop's deck with the held
       enable switched high stops the run; the state before a window after a write and after a hit read)
   * - L1
     - With one D and one DN driver per column, each drove 16 bitcells, past the kit's fanout limit of 8, and the
       flow's repair hung chains of sg13g2_buf_8 and sg13g2_buf_16 on every DN net (about 480 um2).
     - low
     - Each column has an sg13g2_buf_4 and an sg13g2_inv_4 for each half of eight bitcells. The block's cell area
       fell from 10,264 um2 to 9,812 um2.
     - ``make block`` (cell area in doc/register_file.rst)
   * - L2
     - The group decode of RA[1:0] (a NOR2 per word) gives RA[0] and its complement a fanout of nine, past the kit's
       limit on nets that must stay dont_touch, and the NOR2's series PMOS take 0.19 ns into a row's enables.
     - low
     - garf16x8 takes the shared decode, 0.592 ns against 0.650 ns of read access by OpenSTA at typical
       (doc/register_file.rst, Enable drive).
     - ``make enable-drive`` (offline)
   * - L3
     - gadice_1's Liberty has a DN to Q arc of timing type combinational, which OpenSTA follows whether G is high
       or not, so it times the column latch through a closed bitcell to the output register. Through the two-cycle
       exception it fails by 0.143 ns at typical and 0.205 ns at slow at the committed read periods, where the real
       path cannot start before the word line opens about half a period later (the array path after a write is
       0.950 ns and 1.541 ns in ngspice, against two periods of 1.252 ns and 2.064 ns).
     - low
     - None yet; listed as garf16x8:timing:* in signoff/pending. A latch with two data pins cannot be written in
       Liberty as one, so the arc stays as characterised.
     - ``make block-timing``
   * - M1
     - The rate bench judged garf16x8's words 1.35 ns after the last edge, as the baseline's flops allowed. A
       bitcell's Q follows its write at slow_1p08V_125C by up to 1.3 ns after the edge, so the write sequence
       failed at every period up to 1300 ps, always on the last word, half-way through its change.
     - medium
     - The words are judged 2.25 ns after the last edge in both blocks. garf16x8's write period at slow is
       1.132 ns.
     - ``make rates-bench``; ``make garf-rates-search`` (offline)
   * - M2
     - The read of another word right after the last hit read (fifth review, F1) moves RA at the port edge, 0.34 ns
       before the baseline's output register takes the late word of the read after a write. At the baseline's
       committed 0.780 ns and 1.276 ns the word read in the cycle after its write lost bit 3.
     - medium
     - None needed in the design; the baseline's read period is searched again with the new sequence (0.782 ns and
       1.278 ns, 2 ps longer at both corners) and its committed figures measured again at commit 684efd0.
     - ``make rates-search`` and ``make baseline-rates`` (offline); the rates bench's hash check in CI
