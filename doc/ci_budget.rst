CI budget
=========

One run of .ci/run may take at most 120 minutes on a 2-core machine. The plan (Verification and CI) keeps CI within
90 minutes there and within 35 minutes on 8 cores, so that a busy machine still lands; earlier versions of the plan
gave 60 minutes on 2 cores, and the older sections below are measured against that. Each stage is timed by .ci/run
when it lands, and the figures are kept here next to the plan's budget for the stage. From commit 27dc730
.ci/run prints each stage's wall time and its core-minutes, the processor time of every process that the stage ran.

The table gives four runs, each on a clean clone of main run as ``HOME=$(mktemp -d) bash .ci/run``. The 8-core
column is from commit 8cd7894, before there was any characterisation. The 2-core columns are from commit 57d027f,
before the routed block, 718ecf4, with it, and 166e4e8, with the strike and spacing benches and the first planted
fault, each under ``taskset`` on two cores, so that nproc gives 2.

.. list-table::
   :header-rows: 1

   * - Stage
     - Contents
     - 8 cores, 8cd7894
     - 2 cores, 57d027f
     - 2 cores, 718ecf4
     - 2 cores, 166e4e8
     - Budget at 2 cores
   * - install
     - Python environment with klayout, NumPy and pytest, tool checks
     - 17 s
     - 22 s
     - 19 s
     - 20 s
     - 4 min with build, extraction excluded
   * - build
     - netlist, layout, LEF, extraction and pair spacing of gadice_1, then characterisation at both corners and
       Verilog; from 718ecf4 also the routed slice of garf16x8
     - 4 s
     - 76 s
     - 252 s
     - 272 s
     - 8 min for characterisation of all cells
   * - check
     - pytest (117 cases at 57d027f, 166 at 718ecf4, 212 at 166e4e8), the block's bench, row-cell check and
       extraction, then signoff run
     - 15 s
     - 45 s
     - 71 s
     - 520 s
     - 15 min for the rest of signoff, 5 min for strike and spacing
   * - total
     -
     - 36 s
     - 143 s
     - 342 s
     - 812 s
     - 57 min

Characterisation
----------------

``make`` characterises both corners at once, each with half of the cores. On 2 cores each corner takes 532 ngspice
runs in 68 s (57d027f), so gadice_1 costs about 68 s of wall time and 135 core-seconds for both corners.

.. list-table::
   :header-rows: 1

   * - Measurement
     - Runs per corner
   * - D to Q, 7 slews by 7 loads
     - 49
   * - G to Q, 7 by 7
     - 49
   * - setup and hold, 36 searches of 10 steps after both ends are tried
     - 432
   * - capacitance and input energy, one run through the quiet states
     - 1
   * - leakage, one operating point of six states
     - 1

From commit 636ac96 the constraint searches take a 10 ps step instead of 40 ps (review row G8). One corner of
gadice_1 on two workers under ``taskset`` then took 82 s against 59 s, with CI running on the other cores.

The constraint searches are four fifths of the runs, and they are what a latch or flip-flop costs. At 68 s for
each storage cell and a small fraction of that for a gate without constraints, the six storage cells of the plan
(gadice_1, gawlg_1, gadicef_1, gacam_1, gadfdice_1, gatgl_1) and three gates take about 7.5 minutes, just inside
the 8 minutes that the plan gives characterisation. There is no margin left, so a later storage cell that needs
more than this must cut its search steps or constraint grid, or its stage becomes a pending row.

signoff's own checks at 2 cores (57d027f): logic 20 s, DRC 30 s, abutment 32 s and arcs 32 s, in parallel, 33 s in
all.

Routed block
------------

The slice of garf16x8 is routed in the build stage, beside the characterisation of the cells. On 2 cores at
718ecf4 the flow took 247 s and the build stage 252 s, so characterisation fits under the flow. The flow took 181 s
at 052dd10, before the hold margin of 100 ps, which adds 13 delay cells and most of the difference. The check stage
runs the gate-level bench and the row-cell check (under 1 s), the Magic extraction (4 s) and signoff, whose routed
check (DRC and LVS of the block) ends last of its checks at 50 s. The plan gives 10 minutes to the block and the
baseline through the flow, and the four-word slice already takes 4.1 of them, so the whole garf16x8 and
garf16x8_flops must be timed against that line as they land.

From commit 13ef155 the slice routes on the platform's tracks and again on the cells' pin grid (doc/register_file.rst).
Each flow was timed alone under ``taskset`` on two cores at ad3a66a: 311 s on the platform's tracks, where pin
access takes about 190 s of global and detailed routing, and 154 s on the pin grid. The second route adds about
2.6 minutes of two-core work to the build stage and signoff's routed check on it about 25 s to the check stage.

Cost of one extracted nanosecond
--------------------------------

The routed slice at 828e377, extracted flat by Magic with coupling capacitance and no wire resistance, holds 1,883
transistors and 9,612 capacitors. One transient of 27 ns at typ_1p20V_25C, with one ngspice thread, KLU,
method=gear, reltol=1e-3 and a 10 ps step (``make block-cost``), took 252 s on the 8-core machine: 9.3 s per
simulated ns, or 5.0 s per ns for each thousand transistors. Device evaluation is nearly all of it. Four earlier
runs on the layout of 052dd10, with other jobs on the machine, took 262 s to 317 s, so the figure moves by about
20% with the load.

.. list-table::
   :header-rows: 1

   * - Solver and step
     - s per ns per 1000 transistors
   * - KLU, gear, 10 ps
     - 5.0 (828e377), 5.5 to 6.6 (four runs on the layout of 052dd10)
   * - KLU, trapezoidal, 10 ps
     - 6.5
   * - Sparse 1.3, gear, 10 ps
     - 14.9
   * - KLU, gear, 50 ps
     - 2.75

The step caps the timestep, so the cost follows it almost in proportion: every run took about 2,900 time points
and rejected none. The plan's estimate, 10 s per ns for a 4,200-transistor block, is 2.4 s per ns for each
thousand transistors, half of what the extracted slice costs. This figure sets the rate study's budget (review row
R3). garf16x8 will hold roughly three times
the slice's transistors, so one of its nanoseconds costs about 28 s at 10 ps, and a 50-cycle run at 0.7 ns takes
about 16 minutes of one core. The rate bench must therefore run its period checks in parallel, one run a core, and
keep each sequence short.

Strike and spacing
------------------

seu_gadice_1 makes 1,012 ngspice runs at each corner (doc/study/strike.rst). Its Q search adds 12 runs for each
case that moves Q, which on the inverter output of 679d4ab came to 1,360 runs at typ_1p20V_25C and 1,444 at
slow_1p08V_125C, and on the C-element output adds none. spacing_gadice_1 makes one run of the
kit's LVS, about 8 s, which signoff repeats at each corner. On 2 cores at 166e4e8 signoff ran its checks side by
side, and the spec check, which holds both benches, ended at 221 s, against 5 minutes in the plan. The DRC, logic
and arcs checks ran in the same minutes and ended from 194 s to 233 s. The faults check then takes 236 s, because
the missing-feedback fault rebuilds gadice_1 in a copy and runs seu_gadice_1 again at both corners, and the strike
search is longer when the cell flips. The whole signoff run took 476 s and the check stage 520 s.

At 5ace1a9, with the Q search and the C-element output of gadice_1, the same 2-core run took install 21 s, build
192 s and check 455 s. The spec check ended at 200 s, the faults check took 209 s and signoff 413 s in all.


Baseline and rate bench
-----------------------

garf16x8_flops is routed in the build stage beside the slice and the characterisation, on two threads, because
the committed target is the sweep's two-thread result and the flow gives the same DEF on two threads every time.
In a 2-core run at 9c6f006 its flow took 342 s and the slice's 197 s, side by side. The check stage then runs the
closure check (under 1 s), the Magic extraction of the baseline and OpenSTA's path report (18 s together) before
signoff, and ``make rates-check`` (a few seconds) after it.

One extracted nanosecond of the baseline costs far more than the plan assumed. The rate bench runs ngspice with
KLU, method=gear, reltol=1e-3, a 10 ps step and a largest step of 50 ps, one thread a run, on 8,742 devices once
the fingers are joined and 60,218 capacitors. The 36 runs of the period search, eight to eleven at a time on the
8-core machine, took 85.6 s per simulated ns at typ_1p20V_25C and 55.3 s at slow_1p08V_125C, the operating point
and the parsing of the netlist (about 90 s a run) included. In CI at 26d6428 on six cores, eight runs at a time,
the bench printed 90.9 s per ns at typical (flops_seconds_per_ns). A run at the slow corner has a longer period
and less switching in each nanosecond, so it costs less per nanosecond.

In CI each corner makes four runs: the read sequence and the write sequence with its quiet tail at the committed
periods, and a window of each one step below. At 26d6428 that was 34.3 simulated ns at typical and 51.5 ns at
slow, against the 93 ns that the third review estimated for both corners, but each nanosecond costs about five
times the review's figure, some 80 core-minutes in all.

That does not fit on two cores. In the 2-core run at 9c6f006 (the committed code with provisional periods),
signoff's spec check, which holds the strike, spacing and rate benches, ran for 2516 s. Both corners' benches ran
at once with two workers each, beside the strike bench, so each ngspice run had about a third of a core. The write
run at typical then passed the characteriser's 30-minute limit for one ngspice run and was stopped, and the run
failed. The bench now takes half the cores at each corner and allows a run two hours, and signoff allows the bench
two hours at a corner, but the whole still needs well over an hour on two cores. The row ``ci:two_core_time`` in
signoff/pending held this until the references below. With garf16x8's rate runs still to come (about half the
baseline's transistors, on the same sequences), the plan's 15 minutes for block extraction and rate benches would
have to become about 60, which two cores cannot give in a 60-minute run. The choices are fewer or shorter runs in
CI (for example the windows alone, with the whole sequences run offline) or a larger CI machine, and the plan must
choose before garf16x8's bench lands. The plan chose to commit the baseline's figures with the hash of its
extraction (next section).

.. list-table::
   :header-rows: 1

   * - CI stage, 2 cores
     - Plan
     - Measured, 9c6f006
   * - install and build: cells, views, characterisation, the slice and the baseline through the flow
     - 22 min
     - 6 min (install 23 s, build 350 s)
   * - pytest, block and baseline checks
     - (in signoff's share)
     - 1 min
   * - signoff, of which the spec check with the rate benches
     - 35 min, 15 of them for extraction and rate benches
     - 45 min (2712 s), spec 42 min (2516 s)
   * - total
     - 57 min
     - 52 min (3144 s), failed when the typical write run was stopped at 30 minutes

Committed references
--------------------

From commit a408a56 the baseline's rate measurement and the kit latch's strike search are no longer simulated in
CI (fifth review, F2; the plan's Verification and CI). ``make baseline-rates`` and ``make strike-reference`` run
them offline and commit their figures with the sha256 of the netlist that they were measured on
(block/garf16x8_flops/rates.toml and reference/sg13g2_dlhq_1_strike.toml). In CI both netlists are extracted
afresh: the bench ``rates`` hashes the baseline's and prints its committed figures in about a second at each
corner, and seu_gadice_1 hashes the kit latch's, strikes gadice_1 alone (542 ngspice runs at each corner instead
of 1,012) and prints the kit latch's committed figures beside gadice_1's. A different hash fails the bench. Every
spec row that reads the bench ``rates`` is still open until garf16x8's own rate bench lands, and signoff takes no
figure from a bench that reads no library cell's netlist, so for the baseline the guard fails CI through
``make rates-check``, which hashes the fresh extraction again before it compares the committed figures with
OpenSTA, the flow's area and the hand sum of the clock charge.

The offline runs cost what CI used to pay. ``make baseline-rates`` at be07376 simulated 36.1 ns at 75.1 s per ns
at typical and 54.3 ns at 49.8 s per ns at slow, 90 core-minutes, in 18 minutes on the 8-core machine.
``make strike-reference`` at 7cf480e made 470 ngspice runs at each corner in about 30 s on four workers.

Whole runs with the committed references
----------------------------------------

Each run is a clean clone of main with the shared specification folder beside it, as CI has it, run as
``HOME=$(mktemp -d) bash .ci/run``. The 2-core run is under ``taskset -c 0,1``, so that nproc gives 2, with no
other job on the machine but a few seconds of pytest on another core. .ci/run prints each stage's wall time and
core-minutes (the processor time of every process the stage ran); the stages inside ``make check`` are its own
timings and signoff's time for each check, whose checks run side by side.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores, 508f920
     - 2 cores, 5cc80ee
   * - install
     - 22 s (0.3 core-min)
     - 24 s (0.4 core-min)
   * - build: netlist, layout, LEF, extraction and characterisation of gadice_1 at both corners, Verilog, and the
       three flows (slice on the platform's tracks, slice on the pin grid, baseline on two threads)
     - 327 s (27.8 core-min); characterisation about 80 s a corner, flows 270, 223 and 327 s side by side
     - 668 s (20.1 core-min); characterisation 129 and 127 s a corner on one worker each, flows 408, 172
       and 369 s side by side
   * - check, of which
     - 220 s (14.7 core-min)
     - 440 s (12.5 core-min)
   * - pytest
     - 55 s
     - 63 s
   * - block checks: row cells, gate-level bench, extraction, routed check of the pin-grid route
     - 30 s
     - 35 s
   * - baseline checks: closure, extraction, OpenSTA paths
     - 23 s
     - 24 s
   * - signoff, its checks side by side (spec holds the strike and spacing benches and the rates bench's hash)
     - 108 s: spec 50 s, routed 51 s, faults 54 s
     - 315 s: spec 179 s, routed 172 s, faults 132 s, arcs 158 s
   * - rates-check
     - a few s
     - a few s
   * - total
     - 569 s (42.8 core-min)
     - 1132 s, 19 minutes (33.0 core-min)

The plan's table budgets 143 core-minutes and 75 minutes on 2 cores once garf16x8's rate bench and the later cells
are in. The 2-core run took 19 minutes and 33 core-minutes. By the plan's lines: install, the cell's build and
its characterisation took well under their 3 and 8 minutes (characterisation about 2 minutes, beside the flows);
the three flows, the closure and extraction of the baseline, the hashes and OpenSTA took about 7 minutes of wall
time against 11; garf16x8's rate bench is not built yet (30 minutes budgeted); signoff's checks, side by side,
took 5.3 minutes in all, the spec check with the strike and spacing benches of gadice_1 (one of the four hardened
cells) ending at 179 s against 15 minutes for all of them, and the faults check at 132 s; pytest and the block's
checks took 1.6 minutes, against 8 for the rest of signoff and the tests together. So the run fits the
plan's 90 minutes on 2 cores with 71 minutes to spare, and ``ci:two_core_time`` has left signoff/pending. The
8-core run took 9.5 minutes against the plan's 35. It used more core-minutes (42.8 against 33.0), most likely
because the two slice flows ran on eight threads each there and on two here; that split was not measured.

Read drivers
------------

garbuf_1 and garbuf_2 add two small cells to every stage. The figures are from one clean run at 91d5bf0 under
``taskset -c 0,1``, as above, with nothing else running on those two cores.

.. list-table::
   :header-rows: 1

   * - Stage
     - 2 cores, 5cc80ee
     - 2 cores, 91d5bf0
   * - install
     - 24 s
     - 20 s (0.3 core-min)
   * - build
     - 668 s
     - 516 s (15.5 core-min); characterisation of gadice_1 93 and 84 s a corner, garbuf_1 8 s and garbuf_2 14 s
       a corner (165 runs each), flows 276, 133 and 287 s side by side
   * - check, of which
     - 440 s
     - 455 s (13.5 core-min)
   * - pytest
     - 63 s
     - 55 s
   * - block checks: row cells, gate-level bench, OpenSTA read access, extraction, routed check of the pin-grid
       route
     - 35 s
     - 25 s
   * - read lines (``make lines``)
     -
     - 40 s
   * - baseline checks
     - 24 s
     - 16 s
   * - signoff, its checks side by side
     - 315 s
     - 315 s: spec 140 s, routed 113 s, faults 168 s, arcs 144 s
   * - total
     - 1132 s (33.0 core-min)
     - 991 s, 16.5 minutes (29.3 core-min)

A three-state cell without constraints costs a tenth of a latch's characterisation, so the two drivers fit
inside the slack that the storage cells leave (Characterisation above). The faults check now builds and checks
three planted faults, two of them the swapped pins of garbuf_1 (one for signoff's LVS, one for the characteriser on
Magic's own extraction, about 10 s). The build stage was shorter than at 5cc80ee although it holds more work,
because all three flows were faster (276, 133 and 287 s against 408, 172 and 369 s). That difference was not
explained, and the baseline's flow did not change between the two runs, so it is taken as the machine's variation.
The run fits the plan's 90 minutes on 2 cores with 73 minutes to spare.

The 16-word block
-----------------

garf16x8 at its 16 words replaces the slice in both routes, and the check stage gains the block's timing check at
both corners, the insertion report and the read path bench of the extraction (``make block-read``). The figures
are from one clean run at commit 24512a1 under ``taskset -c 0,1`` with nothing else on those two cores.

.. list-table::
   :header-rows: 1

   * - Stage
     - 2 cores, 24512a1
   * - install
     - 10 s (0.2 core-min)
   * - build
     - 485 s (15.1 core-min); flows side by side with the characterisation: garf16x8_flops 196 s, garf16x8 on the
       platform's tracks 279 s and on the pin grid 220 s
   * - check, of which
     - 858 s (25.1 core-min)
   * - pytest
     - 51 s
   * - block checks: row cells, gate-level bench, OpenSTA read access at both corners, timing check, insertion,
       extraction, read path bench, routed check of the pin-grid route
     - 515 s, of which the read path bench 474 s at typical and 372 s at slow side by side
   * - read lines (``make lines``)
     - 37 s
   * - baseline checks
     - 13 s
   * - signoff, its checks side by side
     - 238 s
   * - total
     - 1353 s, 22.6 minutes (40.4 core-min)

The read path bench simulates 39.1 ns of the extracted block (5,963 transistors) at each corner, 12.1 s per
simulated ns at typical and 9.5 s at slow on one core each, about 14 core-minutes in all. The run fits the plan's 90 minutes on 2 cores with 67 minutes to spare. The rate bench on garf16x8, the plan's largest
stage (60 core-minutes), is in the next section.

The rate bench on garf16x8
--------------------------

signoff's bench ``rates`` now simulates garf16x8's extraction at both corners on every run: the read sequence and
the write sequence with its quiet tail at the committed periods, and each sequence one step below up to the cycle
after its first failure. The check stage gains it inside signoff, and the read path bench stays in the block checks.
The runs are on clean clones of main with an empty HOME: at commit 96a7d10 on all 8 cores, and at commit 726c0de
under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Stage
     - 8 cores, 96a7d10
     - 2 cores, 726c0de
   * - install
     - 14 s (0.2 core-min)
     - 15 s (0.2 core-min)
   * - build
     - 324 s (30.2 core-min)
     - 691 s (21.4 core-min); flows side by side with the characterisation: garf16x8_flops 301 s,
       garf16x8 on the platform's tracks 431 s and on the pin grid 292 s
   * - check, of which
     - 1175 s (69.2 core-min)
     - 2371 s (74.6 core-min)
   * - pytest
     - 65 s
     - 81 s
   * - block checks, the read path bench among them
     - 616 s; read path bench 570 s at typical and 468 s at slow
     - 714 s; read path bench 664 s at typical and 552 s at slow
   * - read lines
     - 35 s
     - 49 s
   * - baseline checks
     - 17 s
     - 17 s
   * - signoff, its checks side by side
     - 437 s, of which the spec group (rate, strike and spacing benches side by side) 385 s
     - 1503 s, of which the spec group 1370 s
   * - total
     - 1513 s, 25.2 minutes (99.6 core-min)
     - 3077 s, 51.3 minutes (96.2 core-min)

The rate bench simulates 47.8 ns of garf16x8 (5,963 transistors) at typical and 72.4 ns at slow. On 8 cores, with
four workers a corner and the rest of signoff beside it, that took 24.9 s per simulated ns at typical and 15.6 s at
slow, 19.9 and 18.9 core-minutes. On 2 cores, one worker a corner, it took 25.5 s per ns at typical and 16.7 s at slow, 20.3 and
20.1 core-minutes, and the two corners side by side set signoff's time. The 2-core run fits the plan's 90 minutes
with 39 minutes to spare, and both runs gave the same figures.

The plan budgets 60 core-minutes for this stage; it costs about 40. The baseline's whole measurement grew to 60.5
and 93.0 simulated ns, because one step below each sequence now runs from its start, but it stays offline.
