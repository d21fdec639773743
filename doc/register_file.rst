garf16x8
========

garf16x8 is the 16-word by 8-bit register file built from gadrix cells and kit decoders, placed and routed by
OpenROAD. Its ports are those of the flop-and-mux baseline garf16x8_flops, so the two can be compared pin for pin.
It holds all 16 words, read through garbuf_1 and garbuf_2 in four groups of four words, with the registered
write-through. Kit cells stand in for gavote_1, gawlg_1 and gadicef_1 until those are drawn. The block is what
signoff's routed check judges: every row cell, as now drawn, placed and routed in a block whose GDS passes the kit's
DRC and LVS.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Meaning
   * - CLK
     - in
     - 1
     - clock, rising edge
   * - WE
     - in
     - 3
     - three copies of write enable, voted inside
   * - WA
     - in
     - 4
     - write address
   * - WD
     - in
     - 8
     - write data
   * - RA
     - in
     - 4
     - read address
   * - RD
     - out
     - 8
     - read data, registered

block/garf16x8/generate.py writes the netlist, garf16x8.v, and the row placement, array.json. Both are generated
files and are committed with it. The netlist is of library cells only.

.. list-table::
   :header-rows: 1

   * - Part
     - Now
     - Later
   * - WE vote
     - three sg13g2_nand2_1 and an sg13g2_nand3_1 (stand-in)
     - gavote_1
   * - write decode
     - inverters on WA, four sg13g2_and2_1 on WA[1:0], four sg13g2_and3_1 on WA[3:2] and the voted WE, an
       sg13g2_and2_1 per word
     - the same
   * - word clock gate
     - sg13g2_lgcp_1 (stand-in)
     - gawlg_1
   * - column latch, open while CLK is low
     - sg13g2_dllrq_1 with RESET_B tied high
     - the same
   * - D and DN drivers
     - an sg13g2_buf_4 and an sg13g2_inv_4 for each half column of eight bitcells
     - the same
   * - bitcell
     - gadice_1
     - gadice_1
   * - RA[1:0] decode and local enables
     - an sg13g2_nand2_2 per value of RA[1:0], shared by the four groups, and an sg13g2_inv_2 per word into its
       eight garbuf_1
     - the same
   * - RA[3:2] decode and group enables
     - an sg13g2_buf_1 and an sg13g2_inv_1 on each bit, an sg13g2_nand2_1 per group and an sg13g2_inv_4 into its
       eight garbuf_2
     - the same
   * - local line driver
     - garbuf_1
     - garbuf_1
   * - output line driver
     - garbuf_2
     - garbuf_2
   * - output register
     - sg13g2_dfrbpq_1 (stand-in)
     - gadicef_1
   * - write-through: held address, enable and data, hit and data copy
     - 22 sg13g2_dfrbpq_1 (stand-ins), four sg13g2_xor2_1, two sg13g2_nand2_1 and an sg13g2_nor3_1
     - gadicef_1 for the flops
   * - RD select
     - sg13g2_mux2_2 per bit
     - the same

Write
~~~~~

A write presented before a rising edge lands in the word during the high phase that follows. WA and the voted WE
are decoded into one enable per word, and the word's clock gate holds it while CLK is high and opens the word line
for that phase. WD passes a column latch that is transparent while CLK is low, so the column holds still while a
word line is open, and each column drives D and DN down two halves of eight bitcells. The kit's fanout limit is 8,
and with one driver per column the flow's repair put chains of sg13g2_buf_8 and sg13g2_buf_16 on every DN net.

Read
~~~~

A read is combinational from RA to the output register. RA[1:0] selects a word in every group at once: its
complements come from inverters straight off the ports, an sg13g2_nand2_2 per value of RA[1:0] is shared by the four
groups, and an sg13g2_inv_2 per word drives that word's eight garbuf_1 onto the group's local lines. RA[3:2] selects
the group: a garbuf_2 per group and column drives the column's output line, and the output register captures it at
the next rising edge. Both drivers invert, so the output line takes the stored value. Once RA has settled one
driver is enabled on each line.

The registered write-through serves a read in the cycle right after a write to the same word (fifth review, F1).
The held address, voted enable and data of the last cycle are captured at the edge that takes the write. During
the next cycle the held address is compared with RA (four XORs, taking RA through its complements, two NAND2 and a
NOR3 with the inverted held enable), and hit and a copy of the held data are captured at the same edge as the
output registers. An sg13g2_mux2_2 after each output register gives RD the copy while hit is set.

Enable drive
~~~~~~~~~~~~

The plan left one choice open, how the RA[1:0] decode reaches the 128 garbuf_1 enables. generate.py writes both:

* shared: one sg13g2_nand2_2 per value of RA[1:0] drives four sg13g2_inv_2, one in each group, and each inverter
  drives its word's eight garbuf_1. RA and its complements each drive two NAND inputs and a compare input.
* group: an sg13g2_nor2_2 per word, in each group, on RA[1:0] and complements from an sg13g2_inv_4. Each RA bit
  and each complement drives eight NOR inputs down the array.

``make enable-drive`` routes the group decode in build/block/garf16x8-group/ with the block's own set-up, runs
block/garf16x8/access.tcl on it and extracts it. With everything else the same, OpenSTA gives the shared decode the
shorter read access, 0.592 ns against 0.650 ns at typical (commit 28c84f8, worst of RA rising and falling at any RD
register's D). The NOR2 pulls its output up through two PMOS in series, 0.19 ns into its row's enables, while the
NAND2 and inverter take 0.13 ns each into lighter loads, and the group decode loads each RA port and complement with
eight gates spread over 60 um. The group decode also gives RA[0] and its complement a fanout of nine, past the
kit's limit, on nets that the flow must not buffer. garf16x8 therefore takes the shared decode.
The extracted read of both is in Read access below.

Floorplan and placement
~~~~~~~~~~~~~~~~~~~~~~~

The core is 29 rows of 215 sites, 103.2 um by 109.62 um. Each word is one row: its clock gate, then bits 0 to 7,
each bitcell followed by its garbuf_1, 191 sites from site 22. Below each group's four words lies a row with the
group's eight garbuf_2, each placed so that its A pin sits right under the Z pins of its column's garbuf_1, so the
local lines run straight down the column and span four rows. A column's output line runs past the four garbuf_2 to
the periphery. Group 0 (words 0 to 3) is lowest. The nine rows below the array, the 22 sites beside it and the free
sites of the group rows hold the rest, which the flow places: decoders, column latches and drivers, the 30 flops,
the compare and the RD selects.

block/garf16x8/place_array.tcl places the rows from block/garf16x8/array.json after the floorplan and fixes them.
A whole number in a row's list leaves that many sites empty. The script refuses a configuration that is missing, is
not JSON, lacks a key, lists an instance twice, names one that is not in the design, has a gap that is not a whole
number of one or more, or does not fit its row.

Clock
~~~~~

The clock is split in the netlist. An sg13g2_buf_16 off the CLK port drives the 30 flops, the shallow branch of the
plan (architecture, Clock insertion and the read path's hold), and an sg13g2_buf_8 drives the clock gates and
column latches, array_clock. The clock tree builder makes the tree of array_clock alone (CTS_ARGS with -clk_nets
array_clock), in clusters of 8 sinks because of the kit's fanout limit. It does not delay the registers' branch to
match the word lines (-no_insertion_delay), and block/garf16x8/pre_cts.tcl tells it to skip the 16 word lines, so
each clock gate drives its eight bitcells' G directly (review row G3). In the four-word slice the builder put an
sg13g2_buf_4 between each gate and its bitcells and balanced the registers' branch against the word lines with
two delay buffers, and RD's register was clocked 0.42 ns after the port edge.

Flow set-up
~~~~~~~~~~~

The SDC has the baseline's form: zero input delay from sg13g2_buf_4 drivers and 10 fF on every output, with CLK at
0.770 ns, the read period limit and not the committed read period (see Timing check), and the one stated exception
of the plan (sixth review, K3). A word written in the
high phase after an edge is read through the array only from the edge after next, because the write-through serves
the read between, so the path from a word line through a bitcell's Q to an output register is given two cycles
(set_multicycle_path -setup 2, and -hold 1 so that a read in the cycle of a write must still capture the old word).

Two steps of the flow do not take a line with four drivers. Yosys's check counts every tri-state output on a read
line as a conflicting driver and stops synthesis, so the flow takes garf16x8.v as its synthesis result
(SYNTH_NETLIST_FILES). OpenROAD's dead-logic removal before the floorplan follows only the first driver of each net,
and would remove all but one garbuf_1 on each line with the bitcells and clock gates behind them. The floorplan's
setup repair would also take out the netlist's buffers and resize the decode. block/garf16x8/keep.tcl lists the
read path's cells (read drivers, clock and RA buffers, RA complements, decodes and compare) and nets (RA and its
complements and buffers, the read and group enables and their decode, the compare and the read lines).
pre_floorplan.tcl marks both dont_touch. floorplan.tcl clears the cells' mark once the rows are placed, because the
grid step leaves the supply pins of a dont_touch instance unconnected, and place.tcl sets it again before global
placement, with the column drivers. The nets stay dont_touch throughout, so neither repair nor hold fixing can put a
buffer or a delay cell on them. The resizer needs the garbuf cells in lib/gadrix_typ_1p20V_25C.lib as three-state
cells; without them it takes one garbuf_1 for the only driver of its local line, and global routing stops with
RSZ-0074.

With zero input delay, WA and WE reach the clock gates' GATE pins just after the clock does, and the four-word
slice lost a write at the flow's 20 ps of hold slack, so the flow repairs hold to a margin of 100 ps
(HOLD_SLACK_MARGIN). In garf16x8 it adds 12 sg13g2_dlygate4sd3_1, one on each WD and WA bit, for the held flops
and the column latches. ``make block`` runs the flow in build/block/garf16x8/ and then fails if a delay cell lies on
the read path (see Hold on the read path). ``make block-cells`` checks that every cell listed in signoff/gadrix.toml
is instantiated in the routed netlist.

Gate-level bench
~~~~~~~~~~~~~~~~

``make block-bench`` runs garf16x8_tb.v on the routed netlist with the kit's and our Verilog models
(verilog/gadice_1.v, verilog/garbuf_1.v and verilog/garbuf_2.v) in Icarus Verilog, through
block/garf16x8/run_bench.sh, which passes only when the last line is BENCH PASS. The bench drives the ports one
cycle at a time and keeps its own copy of the 16 words. A write lands when at least two WE copies are high. After
each rising edge RD must show the word at that cycle's RA as it stood before the cycle's own write. A read in the
same cycle as a write to its word therefore returns the old value, and a read in the next cycle returns the new one.
Every difference is printed as a ``mismatch:`` line with the cycle, the word, RD and the expected value.

In the block the path from a write through the array to the output register is longer than a period, and the
write-through serves the read in the next cycle. The kit models have no delays and ours have only the cell's own,
so the bench gives every gadice_1 a G to Q delay of 1.3 periods through an SDF file that it writes into the run
folder (bitcells.sdf). A block without the write-through then reads the old word in the cycle after a write, while
a read two cycles after a write sees the new word, as the two-cycle timing exception expects. Without that delay a
block whose hit is tied low passes the bench. run_bench.sh fails on any SDF message from Icarus Verilog, because a
bitcell that keeps its model delay would hide a missing write-through.

The bench runs eight passes of three parts each:

* Every word is written twice in a row and read in both cycles and in the one after. The first read returns the
  old word, the second the first write through the hit and the third the second write. The next word's first read
  follows, so the hit must clear. The writes hold each WE copy low in turn, and the third cycle carries a write to
  the next word with one copy high.
* Every word gets a write of unlike data with one copy high while WA and WD change, and is read in the next cycle,
  where the outvoted write must set no hit.
* Every word is read back with WE low.

Pass p (0 to 3) takes address bit p and a column pattern (55, 33, 0f and 96 in hex), and each word gets the
pattern or its complement as that address bit is 0 or 1. Passes 4 to 7 repeat them complemented. Two words differ
in some address bit, so they differ in every column in that bit's pass. A driver wired to the wrong word needs that
to show, and so do two drivers enabled on one line, because the garbuf models are notif1 primitives and give x only
where their words differ. The gadice_1 model goes unknown when D equals DN while G is high, so a bitcell with its DN
on the wrong column fails as well.

tests/test_block_bench.py runs the bench on the structural netlist, which must pass, and on broken copies of it,
each of which must fail with a mismatch. A missing or cut-short netlist and a renamed bitcell, which the SDF file
cannot reach, must fail too.

.. list-table::
   :header-rows: 1

   * - Broken copy
     - Change to the netlist
   * - hit tied low
     - hit_q comes from an sg13g2_tielo, so RD never takes the copy
   * - hit never cleared
     - hit_flop's D tied high
   * - hit without the held enable
     - held_enable_n tied low, so an outvoted write sets a hit
   * - word lines swapped
     - word 2's clock gate drives word 9's line and the other way round
   * - word enables
     - word 1's clock gate on word 2's enable
   * - DN of one bitcell
     - word 2, bit 3 takes d[3] on DN
   * - vote without one pair
     - the vote takes we_12 twice and never we_02
   * - read driver input
     - word 1's driver of column 5 reads word 2's bitcell
   * - read driver line
     - word 2's driver of column 6 drives local line 7
   * - read decode
     - word 5's enable decodes RA[1:0] = 0
   * - shared enable line
     - word 1's driver of column 3 on word 0's enable, so word 0 reads x there
   * - always enabled
     - word 1's driver of column 3 always on, so words 0, 2 and 3 read x there

Routing tracks
~~~~~~~~~~~~~~

The platform's tracks miss the cells' pin grid. gadice_1's pins and the kit cells' pins have a Via1 point on the
grid of x = 0.48 k and y = 0.42 k (doc/template.rst), while the ihp-sg13g2 platform of ORFS lays vertical Metal2
tracks every 0.42 um and horizontal Metal3 tracks every 0.48 um. The router then reaches many pins off its tracks,
and it needs the cell's abstract to hold every cut. The slice first routed on tracks moved to the pin grid, where
the router's vias never landed near the four Via1 cuts that gadice_1's LEF left out. A block placed by a user on
the platform's tracks failed the kit's DRC inside gadice_1 for that reason (review row G4), and so did this slice
once it was moved to the platform's tracks with the old LEF.

The block is therefore routed twice. ``make block`` routes it on the platform's tracks, and this is the route
that the gate-level bench, the timing check, the extraction and signoff's whole run take. ``make block-pin-grid``
routes it again with TRACKS=pin_grid, which puts every routing layer's tracks on the pin grid
(block/garf16x8/tracks.tcl) with a layer adjustment of 0.3 (block/garf16x8/fastroute.tcl), in
build/block/garf16x8-pin_grid/. ``make routed-pin-grid`` runs signoff's routed check on that second route
(``signoff run signoff/gadrix.toml -D tracks=-pin_grid --only routed``). A user who takes the pin grid gets a
route that CI has checked.

The figures below are one run of ``make JOBS=2 block`` and then ``make JOBS=2 block-pin-grid`` at commit 5f9d17e
under taskset on two cores of the eight-core machine, while other work ran on the other six. Both routes pass
signoff's routed check (DRC and LVS), and the flow's antenna check finds no violation. The same commit routed with
eight threads gives the same fill and the same detailed-routing figures. Slack and access are from
``make block-timing`` and ``make block-access`` on each route. The area excludes fill.

.. list-table::
   :header-rows: 1

   * - Figure
     - Platform tracks
     - Pin grid
   * - cells, fill excluded
     - 538: 128 gadice_1, 128 garbuf_1, 32 garbuf_2, 30 sg13g2_dfrbpq_1, 16 sg13g2_lgcp_1
     - 538
   * - cell area
     - 9,812 um2
     - 9,812 um2
   * - core
     - 103.2 um by 109.62 um, 11,313 um2
     - as at left
   * - utilisation
     - 87%
     - 87%
   * - worst setup slack at 0.770 ns typical and 1.261 ns slow
     - 0.054 ns and 0.138 ns
     - 0.059 ns and 0.126 ns
   * - worst hold slack beyond the 0.1 ns margin, typical and slow
     - 0.049 ns and 0.141 ns
     - 0.051 ns and 0.144 ns
   * - detailed routing, violations after each pass
     - 178, 33, 25, 0
     - 116, 58, 49, 1, 0
   * - signal wire
     - 9,682 um: Metal2 3,777, Metal3 4,214, Metal4 1,690
     - 9,825 um: Metal2 3,691, Metal3 4,217, Metal4 1,917
   * - vias
     - 2,555
     - 2,457
   * - flow time, two cores
     - 221 s (global route 84 s, detailed route 92 s)
     - 193 s (30 s and 104 s)
   * - read access by OpenSTA, worst RA to RD register D at typical
     - 0.592 ns
     - 0.592 ns

The cell area is 9,812 um2 against the plan's 9,190 um2 and the baseline's 15,903 um2 (committed at 0.806 ns;
15,968 um2 at 0.81 ns), 0.62 of the baseline against the stretch row's 0.80. What the flow adds goes beyond the
plan's sum: 38 sg13g2_tiehi, one for each RESET_B of the kit latches and flops (276 um2), 12 hold delay cells on
WA and WD (196 um2), and input and output buffers on the ports. The garbuf cells are over their planned area by
436 um2 (review row J3).

The router needs no Metal5 for the 16 rows, where the slice's route took 58 um of it: the local lines now run
straight down their columns over four rows and the output lines over the 20 rows of the array. On the platform's
tracks
global routing takes most of its time in pin access, as in the slice. Pin access is worked out for each of the
seven offsets at which a cell on the 0.48 um sites meets the 0.42 um Metal2 tracks.

The four-word slice that came first (commits 791332b and a9f43e7) routed in 237 s to 251 s on the platform's
tracks and 122 s to 162 s on the pin grid at two cores, with 171 to 212 cells.

Read access
~~~~~~~~~~~

block/garf16x8/access.tcl reports the arrival from each RA bit and edge at the RD registers' D pins in OpenSTA, with
the kit's Liberty and ours for one corner and the flow's SPEF, and prints the worst path in full. ``make
block-access`` runs it at typical into build/block/garf16x8/access.txt and at slow into
access_slow_1p08V_125C.txt, and ``make check`` runs it on every CI run.

The worst path at both corners is RA[1] falling, through its complement, the shared NAND2 of word 9's value, word
9's enable inverter, garbuf_1 and garbuf_2 to column 0's register. Below, the path from the routed block at commit
5f9d17e stands beside the plan's lines (architecture, Budgets).

.. list-table::
   :header-rows: 1

   * - Stage
     - Typical
     - Plan
     - Slow
     - Plan
   * - RA port and its complement (sg13g2_inv_2)
     - 0.064 ns
     -
     - 0.098 ns
     -
   * - shared decode (sg13g2_nand2_2 into four inverters)
     - 0.121 ns
     -
     - 0.193 ns
     -
   * - enable inverter into eight garbuf_1 (sg13g2_inv_2)
     - 0.122 ns
     -
     - 0.193 ns
     -
   * - RA port to the local enables
     - 0.306 ns
     - 0.30 ns
     - 0.484 ns
     - 0.49 ns
   * - garbuf_1, enable to local line
     - 0.155 ns
     - 0.14 ns
     - 0.249 ns
     - 0.23 ns
   * - garbuf_2, local line to output line
     - 0.128 ns
     - 0.15 ns
     - 0.214 ns
     - 0.25 ns
   * - output line wire to the register's D
     - 0.003 ns
     - 0.02 ns
     - 0.003 ns
     - 0.03 ns
   * - read access, RA to D
     - 0.592 ns
     - 0.61 ns
     - 0.950 ns
     - 1.00 ns
   * - limit
     - 0.717 ns
     -
     - 1.165 ns
     -

garbuf_1 takes 15 to 19 ps more than its line, because its enable comes through an sg13g2_inv_2 with a slower
edge than the line assumed, and garbuf_2 takes 22 to 36 ps less. The RA[3:2] paths arrive at 0.468 ns and 0.759 ns,
well ahead.

The write-through compare is the other path of the read period. The held address leaves its flop 0.249 ns after
the port edge at typical (0.069 ns of insertion and 0.181 ns of clock to Q into one XOR), and the XOR, NAND2 and
NOR3 bring hit to its flop's D at 0.498 ns. With that flop's 0.125 ns of setup and its own 0.073 ns of insertion,
the compare needs a period of 0.550 ns against the read period limit of 0.770 ns. At slow it needs 0.895 ns
(0.789 ns at D, 0.216 ns of setup, 0.110 ns of insertion) against 1.261 ns. The plan's line was 0.73 ns and 1.19 ns,
with 0.30 ns for the held address and 0.31 ns for the compare.

Extracted read path
~~~~~~~~~~~~~~~~~~~

``make block-read`` (python -m gadrix.readpath) simulates the Magic extraction of the routed block in ngspice at
both corners at once, one thread each, with every input driven through an sg13g2_buf_4 from a 50 ps ramp and 10 fF
on RD, as the rate bench drives the baseline. The clock runs at a relaxed 2 ns, so every read settles and each
figure is a delay, not a pass at a period. The flat extraction keeps no names inside cells, so the bench finds the
four DICE nodes of each of the 128 bitcells, the storage nodes of the 30 kit flops and the enable inverters of the
garbuf cells by their circuit, and stops with a named error when one is missing. Switches preload the words and set
the flops to the state that earlier cycles leave, with the held enable low (sixth review, K5), and open before the
first edge. The run stops with an error when any preloaded node is off its value at the operating point or before
the first edge.

The 18 cycles walk RA through every group both ways (leaving and entering each of the four, K2) and through the
changes that OpenSTA names worst for each RA bit and edge at D. The words are preloaded so that each step flips all
of RD. A write to one word is then read in the next cycle through the write-through, and another word right after
it, after a read of the written word in the write's own cycle, which must return the old word. Read access is RA
at half the supply to each output register's D at half the supply. The compare path is the
CLK port edge to hit_flop's D, plus the kit flop's setup from the corner's Liberty at the slews of the run. Every
read is judged at RD and at the output register, and the run fails on a wrong read, on read access over its limit
or on the compare over the read period limit. The limits come from the baseline's committed figures and the locked
ratios.

``make block-read`` at commit 82c18f3, on the extraction of the routed block, gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
   * - read access, worst (RA 3 to 2, column 0's D rising)
     - 0.573 ns
     - 0.927 ns
   * - OpenSTA's worst RA to D on the same block
     - 0.592 ns
     - 0.950 ns
   * - read access limit
     - 0.717 ns
     - 1.165 ns
   * - CLK port edge to the hit flop's D
     - 0.535 ns
     - 0.847 ns
   * - the same with the kit flop's setup
     - 0.669 ns
     - 1.071 ns
   * - read period limit
     - 0.770 ns
     - 1.261 ns
   * - CLK port edge to an output register's D through the array, after a write
     - 0.950 ns
     - 1.541 ns
   * - longest time both of a line's garbuf_2 enables are above half the supply
     - 30.5 ps
     - 76.5 ps
   * - wrong reads
     - 0 of 18
     - 0 of 18
   * - simulated time, run time
     - 39.1 ns, 482 s
     - 39.1 ns, 401 s

Both corners are inside the read budget by measurement, 0.144 ns and 0.238 ns under the access limits of that
commit. The baseline measured again with the rate bench's new walk sets them at 0.712 ns and 1.141 ns (see Budgets
of garf16x8), 0.139 ns and 0.214 ns above these figures. The path
through the array after a write is longer than either period limit, which is why the write-through is there. The
only overlap of two group drivers comes on leaving group 3, whose decode takes both RA[3:2] bits through the
sg13g2_buf_1 of the true polarity, a stage behind the complements that the entering group uses. The same skew
makes entering group 3 about 0.1 ns slower than entering another group (0.49 ns against 0.39 ns at typical), still
well inside the access of the RA[1:0] paths.

A delay cell on a group's enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flow cannot put a delay cell on an enable net (the nets are dont_touch and ``make block`` fails on one), so the
case of the sixth review (K2) is shown on an edited copy. ``make enable-delay`` (python -m gadrix.enabledelay, not
run in CI) copies the extraction and moves every gate on group_enable[0] behind an sg13g2_dlygate4sd3_1 from the
kit's netlist, leaving the wire capacitance on the original net, and refuses the edit unless the gates it moves are
exactly those of the group's eight garbuf_2. The read path bench then runs on the copy at both corners with
``--delayed-group 0``, so that it takes the delayed net as the group's enable. Group 0 was taken because the walk
enters and leaves every group twice, so none is seen better than another. The run at commit 8fb6988 gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical, clean
     - Typical, delayed
     - Slow, clean
     - Slow, delayed
   * - read access, worst
     - 0.573 ns
     - 0.852 ns (RA 7 to 3)
     - 0.927 ns
     - 1.318 ns (RA 7 to 3)
   * - longest overlap of two garbuf_2 enables on one line
     - 30.5 ps
     - 403.5 ps (RA 3 to 7)
     - 76.5 ps
     - 645.5 ps (RA 3 to 7)
   * - the same, counting either half of each driver
     - 74.5 ps
     - 458.5 ps
     - 148 ps
     - 741.5 ps
   * - wrong reads at 2 ns
     - 0 of 18
     - 0 of 18
     - 0 of 18
     - 0 of 18

Entering group 0 the access is late by the delay cell itself (RA 7 to 3 grows from 0.368 ns to 0.852 ns at
typical). Leaving it, two garbuf_2 fight on every output line for about 0.4 ns, and D settles late by the fight
(RA 3 to 7 grows from 0.392 ns to 0.642 ns). Both are over the access limit, 0.717 ns and 1.165 ns, so the bench
fails on them, and the read is still right at 2 ns only because the period leaves room. The other groups'
handovers and the write-through compare do not change. The rate bench reports the same overlaps at its committed
period on every run (see Rates against the baseline).

The group decode of RA[1:0], extracted and run the same way from ``make enable-drive``, gives 0.654 ns at typical
and 1.054 ns at slow, against the shared decode's 0.573 ns and 0.927 ns, so ngspice agrees with OpenSTA on the
choice.


Hold on the read path
~~~~~~~~~~~~~~~~~~~~~

RA moves at the CLK port edge, so every RA path to a register must outlast that register's clock insertion, its
hold time and the flow's 100 ps margin, or hold repair adds a whole sg13g2_dlygate4sd3_1 (about 0.35 ns typical)
straight onto read access (sixth review, K1). The registers hang on their own sg13g2_buf_16 off the port, so their
insertion is 0.068 to 0.086 ns at typical and 0.106 to 0.123 ns at slow. The shortest RA paths are RA[2] into the
hit flop and RA[2] through a garbuf_2 turning off onto an output line. The RA[3:2] decode therefore has three
stages (a buffer or an inverter, a NAND2, an inverter into the group's garbuf_2) although one would do, and the
compare takes RA through its complements. Both paths clear the margin by 0.049 ns at typical and 0.141 ns at slow
with no delay cell.

The decode, read-enable, compare and read-line nets are dont_touch, so the flow cannot put a delay cell there.
python -m gadrix.delaycells checks it anyway: it walks forward from the RA ports through every combinational cell,
the three-state drivers included, to the data pins of the registers, and fails on any kit delay cell
(sg13g2_dlygate*) in that cone. ``make block`` runs it after the flow. On the routed block it finds 85 nets and 201
cells on the read path and no delay cell there, and the 12 sg13g2_dlygate4sd3_1 of the block on WA and WD.

Clock insertion and gadicef_1's budgets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make block-insertion`` (block/garf16x8/insertion.tcl) writes the insertion at every flop at both corners, the
clock delay of its hold check. On the routed block at commit 5f9d17e:

.. list-table::
   :header-rows: 1

   * - Flops
     - Typical
     - Slow
   * - 8 output registers, 22 write-through flops
     - 0.068 to 0.086 ns (least held_enable_flop, greatest copy6)
     - 0.106 to 0.123 ns
   * - plan's budget for the registers' branch
     - 0.10 ns
     - 0.16 ns

gadicef_1 will replace the 30 kit flops at step 10, and before it does its Liberty must meet the plan's three
budgets (architecture, Budgets). The kit flop's figures on the routed block are given beside them.

.. list-table::
   :header-rows: 1

   * - gadicef_1 budget
     - Limit
     - sg13g2_dfrbpq_1 in the block
   * - setup
     - at most 0.12 ns
     - 0.136 to 0.141 ns typical and 0.242 to 0.252 ns slow at the output registers, at the slew of their
       output lines
   * - hold on D, at typical at the output line's slew
     - at most -0.05 ns
     - -0.026 to -0.074 ns by flop and slew
   * - clock to Q into one XOR (held address)
     - at most 0.19 ns typical, 0.31 ns slow
     - 0.181 ns typical, 0.287 ns slow

Stand-ins
~~~~~~~~~

Kit cells hold the places of three gadrix cells that are not drawn yet. Their areas and the plan's budgets for the
cells that will replace them are:

.. list-table::
   :header-rows: 1

   * - Place
     - Stand-in now
     - Replaced by, budget
     - Area change
   * - WE vote
     - three sg13g2_nand2_1 and an sg13g2_nand3_1, 30.84 um2
     - gavote_1, under 30.84 um2
     - a few um2 less
   * - 16 word clock gates
     - sg13g2_lgcp_1, 27.22 um2 each, 435 um2
     - gawlg_1, 45 um2 each, 720 um2
     - +285 um2
   * - 8 output registers and 22 write-through flops
     - sg13g2_dfrbpq_1, 48.99 um2 each, 1,470 um2, and a tie cell on each RESET_B, 218 um2
     - gadicef_1, 65 um2 each, 1,950 um2, with no reset to tie
     - +262 um2

With the three cells in place the block would hold about 10,360 um2 of cells, against the area limit of
12,722 um2. None of the stand-ins lies on the read access path from RA to the output registers' D, so the access
figures above hold for the finished block, but the output registers and the held address bound the read period
through their setup and clock to Q. The kit flop's setup at the output registers (0.136 to 0.141 ns typical) is
above gadicef_1's budget of 0.12 ns, so the stand-ins cost the read period about 20 ps at typical against the
plan, and its clock to Q into the compare's XOR (0.181 ns) is within gadicef_1's budget of 0.19 ns. The word
clock gate and the voter lie on the write path, whose period the rate bench will measure; sg13g2_lgcp_1 holds its
enable in an ordinary latch, which a strike on that latch during the high phase passes to the word line.

Timing check
~~~~~~~~~~~~

block/garf16x8/timing.tcl times the routed block in OpenSTA at one corner, with the kit's and our Liberty for that
corner, the flow's SPEF and the corner's committed read period from block/garf16x8/periods.toml, 0.626 ns at
typical and 1.032 ns at slow from the rate bench's search. The script defines CLK
again at that period under the same name, which keeps the SDC's port delays, loads and two-cycle exception, and then
makes sure the exception still applies. At every RD register a path through a bitcell's Q must be required one
period later than an RA path for setup, and at the same edge for hold. An unconstrained endpoint also stops the
script, since it would hide a violation.

We judge hold against the flow's hold margin of 100 ps (HOLD_SLACK_MARGIN in block/garf16x8/config.mk), which the
script gives to OpenSTA as hold uncertainty on CLK. The flow repairs hold to that margin because of the write the
extracted slice lost at 20 ps, so a path with less fails here too. The report holds one line for setup and one for
hold in each path group that has paths (CLK, and the asynchronous and gated clock groups when they are used), for
example::

    setup CLK slack 0.0451 violating 0 from column0_latch/Q to column0_rd/D
    hold CLK slack 0.0424 violating 0 from RA[2] to hit_flop/D

``make block-timing`` runs the script at typ_1p20V_25C and slow_1p08V_125C, and python -m gadrix.blocktiming then
fails on any slack below zero, at either corner, and prints the worst setup and hold slack of each. It also fails on
a missing report, a report without a corner, a corner given twice, a corner with no path group or without both setup
and hold, a line it cannot parse, or a period other than the committed one. ``make check`` runs it on every CI run.
Setup violations at a corner that signoff/pending lists as garf16x8:timing:CORNER are printed as misses instead,
hold violations never are, and such a row must leave the list once its corner has no setup violation.

At the committed periods the routed block has 16 setup endpoints below zero at each corner, and both corners are
listed. Eight are the RD ports. OpenSTA wants RD within a period of the ideal edge, with the baseline's zero output
delay, and CLK reaches RD through the registers' branch, hit_flop and the RD mux2 in 0.716 ns at typical (1.12 ns
at slow). The rate bench, as the plan defines the read period, takes RD where the output registers' own clock next
rises, and passes. The other eight are the output registers' D through the two-cycle exception, timed from the
column latches along gadice_1's D and DN to Q arc as if a closed bitcell passed data (review row L3), 0.143 ns short
at typical and 0.205 ns at slow. Hold passes with 0.049 ns and 0.141 ns beyond the margin. The flow itself stays
constrained at 0.770 ns, the read period limit, because at the committed period its repair would chase these
endpoints, half of them paths that cannot occur.

Extraction
~~~~~~~~~~

``make block-extract`` reads the routed GDS into Magic with block/extract.tcl, labels every routed net with its DEF
name, flattens the kit cells and our own into the top cell and extracts it with capacitance to substrate and between
nets. Wire resistance is not extracted. The worst net in the flow's own parasitics is about 523 ohm and 14.6 fF,
under 8 ps against a 2 ns period, and resistance would add many nodes to every transient. Couplings under 1 aF are
left out (about 6,600 of them, 1.6 fF in all, against 1.2 pF). The script fails when two labelled nets share a node
or a label names no node. Every transistor is written with pre_layout=0, because the kit's models otherwise add an
allowance for overlap capacitance that the extracted netlist already holds. The 16-word block at 5f9d17e gives
5,963 transistors and 29,649 capacitors on 438 labelled nets, in 5 s. The four-word slice at a9f43e7 gave 2,067
transistors and 10,844 capacitors on 203 labelled nets. The worst-net and coupling figures above are the slice's.

The kit's fill cells leave floating pieces that Magic extracts as nodes with only capacitors on them, so the
transient sets rshunt to 1e12 ohm to give the operating point a DC path.

``make block-cost`` (python -m gadrix.blockcost) drives every input of the extracted block through an sg13g2_buf_4,
loads RD with 10 fF and runs 13 cycles at 2 ns: two words written and read back twice with opposite data, then
all-ones and all-zeros in the other two. RD is checked three quarters of a period after each capturing edge, and the
command fails on any mismatch. On the four-word slice all six reads matched at 828e377 and at a9f43e7, at 9.7 s per
simulated ns. On the 16-word block at bd43783 they match too, in 514 s of ngspice for 27 ns, 19 s per simulated ns.
Its run time is the cost of one extracted nanosecond in doc/ci_budget.rst.

Order of work
-------------

garf16x8_flops needs kit cells only. It is swept to the shortest clock that its flow closes and extracted before
the read drivers are designed, and the read and write budgets of garf16x8 are set from its measured figures at
typ_1p20V_25C and slow_1p08V_125C.

The sweep steps the clock target down from 1.0 ns in 50 ps until two targets fail, then in 10 ps from the last
one that closed, then in 2 ps below the shortest of those that closed, and records the flow and kit versions
beside its table. The shortest target that closes with no violation is committed and CI builds only that one. CI
fails when it no longer closes, when its worst setup slack is 10 ps or more (the target is loose), or when the
installed flow or kit differs from the table.

Baseline
--------

garf16x8_flops (block/garf16x8_flops/) is behavioural Verilog with garf16x8's ports. Sixteen words of eight flops
are written at the rising edge of CLK when two of the three WE copies are high, and RA selects a word
combinationally into the RD register. Yosys maps it to sg13g2_dfrbpq_1 flops with their RESET_B tied high, an
sg13g2_mux2_1 per storage flop for the write enable and a tree of AND-OR gates for the read.

``make baseline`` runs ORFS on it in build/block/garf16x8_flops/ with the constraints of garf16x8 (one clock at
the CLK port, zero input delay from sg13g2_buf_4 drivers, 10 fF on every output) at the committed clock target.
It shares the slice's pin-grid routing tracks (unchanged since its sweep), fill cells, 8-sink clock clusters and
100 ps hold margin, and otherwise
takes the platform's defaults at 60% utilisation. The flow runs on two threads on every machine, as it did in the
sweep, so that CI rebuilds the swept result.

The clock sweep is in doc/baseline_sweep.rst. The shortest target that closes is committed in
block/garf16x8_flops/garf16x8_flops.sdc, and ``make baseline-closure`` (python -m gadrix.closure) checks in CI
that it still closes with less than 10 ps of setup slack on the flow and kit of the table. The first sweep, with the
flow's own hold repair, closed at 0.81 ns, but the extracted block then took the next cycle's WD into a word and the
next word into RD, because the inputs move at the CLK port edge and the flops are clocked about 0.4 ns later. The
hold margin of 100 ps fixed that, and the sweep was run again.

That sweep ended at 10 ps steps: 0.81 ns closed with 11.1 ps of setup slack, loose by the CI rule, and 0.80 ns
failed by 9.8 ps. The 2 ps steps below 0.81 ns (``make baseline-sweep SWEEP_OPTIONS=--resume`` at commit
a408a56, four flows of two threads at once) gave 0.808 ns failing by 31.1 ps, 0.806 ns closing with 4.9 ps,
0.804 ns failing by 69.4 ps and 0.802 ns by 69.8 ps. The flow's slack jumps by tens of ps between neighbouring
targets, so the sweep keeps every 2 ps target down to the 10 ps target that failed, not only those down to the first
failure. 0.806 ns is committed; its route is the same DEF as the sweep's run at that target, and its setup slack is
under the 10 ps of the CI rule. Its cell area is 15,903 um2, against 15,968 um2 at 0.81 ns.

Extraction of the baseline
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make baseline-extract`` extracts the routed baseline with block/extract.tcl, the script of the slice, so both
blocks carry the same parasitics: the routed DEF labels every net, the kit cells are flattened into the top cell,
and capacitance to substrate and between nets is extracted without wire resistance. The worst net of the flow's
own parasitics on the baseline is a few hundred ohms and tens of fF, a few ps against a period of 0.8 ns, while
resistance would multiply the nodes of a transient that already costs about 50 s per simulated ns. Every
transistor carries pre_layout=0, as in the slice. At the committed target of 0.806 ns the netlist holds 830
labelled nets, 10,946 transistors and 60,149 capacitors, and takes about 20 s. Magic writes each finger as a
transistor of its own, and the rate bench joins fingers with the same nets and size into 8,763 devices with m
before it simulates.
The same target runs block/garf16x8_flops/paths.tcl in OpenSTA on the routed netlist with the kit's typical Liberty and the
flow's SPEF. It lists the worst arrival from each RA bit to each RD register's D for each edge, the worst path from
each word's flops to the RD register, and the shortest period that the read, read-after-write and write paths
allow.

Rate bench
----------

Both blocks are extracted and simulated in ngspice with the same input drivers and 10 fF on every output. The
rate bench prints the figures below at typ_1p20V_25C and slow_1p08V_125C, and every figure is taken on the same
sequences in garf16x8 and garf16x8_flops.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measurement
   * - read access
     - RA at 50% to the output register's D at 50%, worst over the address and data changes that OpenSTA names
       as worst on the routed block, taken from the read run at the committed period
   * - read period
     - shortest clock at which RD captures correctly on the read sequence, with RA launched at the CLK port edge,
       so that clock insertion and setup count
   * - write period
     - shortest clock, port edge to correct capture, at which the write sequence passes
   * - clock capacitance
     - charge drawn from VDD in one cycle with only CLK moving, divided by VDD
   * - rates in MHz
     - the inverse of each period

Read sequence
~~~~~~~~~~~~~

The words are preloaded and read in one transient. Besides the worst address changes, the sequence writes each
word and reads it in the very next cycle, and that read must return the new value. The baseline does this because
its flops update at the edge that ends the write cycle. garf16x8 writes the word during the high phase after that
edge, so it needs a write-through path. Since the fifth review (F1) it is registered: the last write's address and
data are held in flops, compared with RA during the next cycle, and hit and a copy of the held data are captured
at the edge that captures the output line; a kit mux2 after each output register gives RD the copy when hit is
set. A block without it fails the read sequence at any period that beats the baseline. After the last such read
the sequence reads another word, in both blocks, so that the read leaving a hit comes from the array again in
time.

Write sequence
~~~~~~~~~~~~~~

The write sequence holds:

* writes to two words with opposite data, back to back;
* single writes after idle cycles;
* idle cycles in which WE is low while WA and WD change;
* each of the above with one WE copy held against the other two, each copy in turn (held low for a write, held
  high for an idle cycle), because the voter is slower when one copy disagrees.

A period passes only when every write lands and every word addressed during an idle cycle keeps its value. The
words are checked afterwards on the storage cells' outputs, or read back at a fixed slow clock, so the read path
cannot limit the write period.

Periods and ratios
~~~~~~~~~~~~~~~~~~

Each period is found offline by bisection to a step of at most 2 ps, and the period and its step are committed.
CI runs each block at its committed period and one step below, and fails when the first no longer passes or the
second passes too. A ratio is garf16x8's period over the baseline's period less one step, so rounding can only make
the row stricter. For example, with a 2 ps step, garf16x8 at 0.730 ns and the baseline at 0.740 ns give
0.730 / 0.738 = 0.989.

Clock capacitance
~~~~~~~~~~~~~~~~~

Quiet cycles are added to the write run at the committed period, with every input but CLK held still. The charge
drawn from VDD over one of them, divided by VDD, is the capacitance that the clock switches. It is taken with the words preloaded all zeros
and again all ones, because a flop's clock energy moves with the value it holds (sg13g2_dfrbpq_1 switches 21.8 fF
holding 1 and 14.5 fF holding 0 by its Liberty). The row takes garf16x8's larger figure over the baseline's
smaller one. Note that the CLK port of a block with a clock tree sees only the root buffer, so the pin capacitance
says little. A hand sum of pin, buffer and wire capacitance with the Liberty clock internal energy of each flop,
latch, clock gate and clock buffer checks the figure once.

The bench
~~~~~~~~~

The rate bench is src/gadrix/rates.py, run by signoff as the bench ``rates`` at each corner on the flat extraction
of the routed block. Every input is driven through an sg13g2_buf_4 from a 50 ps ramp, RD is loaded with 10 fF, and
the block has a supply source of its own so that its charge can be read. ngspice runs with KLU, method=gear,
reltol=1e-3, a 10 ps step and a largest step of 50 ps, one thread a run and each run in its own folder.

The words are preloaded by switches that the bench adds inside its copy of the block netlist: in the baseline one
from each storage flop's slave node to the supply of its value, in garf16x8 one from each of the four DICE nodes of
every bitcell, X1 and X3 to the value and X2 and X4 to its complement. In garf16x8 the 22 write-through flops and
the 8 output registers are set the same way, on each flop's slave node, to the state that the cycles before the
run leave: before a whole sequence, idle cycles with the first cycle's inputs and WE low, so the held enable is
low; before a window, the cycles of the sequence ahead of it (sixth review, K5). The flat extraction keeps no
names inside cells, so the bench finds these nodes by their circuit, as the read path bench does. The switches are
closed for the operating point and open 0.2 ns before the first edge, and the run stops with an error unless every
word and flop holds its value at the operating point and again just before the first edge. Inputs of cycle k move
with the CLK port edge k and are taken at edge k + 1.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Cycles
     - Judged
   * - read
     - RA steps through 0, 1, 3, 7, 15, 11, 3, 2, 0, 8, 9, 11, 15, 7 and 3, one bit at a time, each bit both ways
       with RD rising and falling, and into and out of each of garf16x8's four groups both ways (sixth review,
       K2), over words preloaded 0xFF where the address has an odd number of ones and 0x00 elsewhere, so every
       step flips all of RD. Then the two words that OpenSTA gives the slowest path to the RD register are
       written, each read in the next cycle, the last is read once more, and then another word is read whose
       value differs from that read in every bit (fifth review, F1).
     - RD of each cycle, where the RD register's own clock rises for the edge after the capture
   * - write
     - four groups of an idle cycle, a write and a write of the opposite data to the next word, first with all
       three WE copies and then with copy 0, 1 and 2 held against the others (high in the idle cycle, low in the
       writes); each write's data is the complement of the word's preload and each idle cycle drives the
       complement of its word on WD
     - every stored bit's output (a storage flop's Q, a bitcell's Q), 2.25 ns after the last edge
   * - quiet tail of the write run
     - with CLK low the words are set all zeros by a second bank of switches, CLK runs three cycles alone, then
       the words are set all ones and CLK runs three more
     - charge from the block's supply over the second cycle of each three

Read access is taken from the read run at the committed period. For each of the eight worst RA paths that
block/garf16x8_flops/paths.tcl names, or in garf16x8 for each RA bit and edge at D that block/garf16x8/access.tcl
names at the corner, it is the time from RA at half the supply to the RD register's D at half the supply, over
every step of the walk that moves that RA bit with that edge at D, and the worst of all is printed. The same run
gives the CLK to RD figure, the CLK port at half the supply to RD settled at half the supply, worst over every read
whose RD bit changes, and in garf16x8 the longest time that two drivers of one line are on together at each RA
change (sixth review, K2), by the enables alone and by either half of each driver.

The words are judged 2.25 ns after the last edge. A bitcell's Q follows its last write at slow_1p08V_125C by up to
1.3 ns after that edge (clock tree, clock gate, word line, the DICE nodes, then Q's C-element), so the 1.35 ns
that the baseline's flops needed judged a garf16x8 word that was still moving: the write sequence failed at every
period up to 1300 ps on the last word alone, half-way through its change.

The periods are searched by ``make rates-search`` on each sequence at each corner, from a bracket that must pass
at its top and fail at its bottom, to a step of 2 ps. The first round tries both ends of the bracket and as many
periods between them as the workers allow; each later round tries the open bracket left. block/garf16x8_flops/
periods.toml holds the result with the first cycle that failed one step below, and block/garf16x8/periods.toml
garf16x8's, from ``make garf-rates-search``. The whole measurement then runs the read sequence and the write
sequence with its quiet tail at the committed periods. One step below it runs each sequence from its start to the
cycle after that first failing cycle, so the failing cycle keeps all of its history. A window that started two
cycles ahead of it, with the words and flops preloaded as the earlier cycles leave them, was used before garf16x8
ran: it passed one step below in garf16x8 at slow_1p08V_125C (1030 ps read, 1130 ps write) where the whole
sequences had failed, so CI could not have told a stale period. The measurement fails when a committed period no
longer passes or the run one step below passes.

The baseline never changes, so its whole measurement is not run in CI (fifth review, F2). ``make baseline-rates``
runs it offline at both corners, each on half the cores, and writes block/garf16x8_flops/rates.toml: every figure
that the bench prints at each corner (the step and first failing cycles included), the sha256 of the extracted
netlist without any comment line that holds a path or a date, the commit and the command, and apart from these
the simulated nanoseconds and seconds per nanosecond, which no comparison reads. In CI signoff's bench ``rates``
(``make rates-bench``) runs garf16x8 and extracts nothing itself: ``make baseline-extract`` has extracted the
freshly routed baseline, the bench hashes that netlist, fails when the hash differs from rates.toml (naming both
hashes and ``make baseline-rates``), and otherwise takes the committed figures at the corner it runs for the
ratios. ``make rates-check`` then compares the committed
figures with OpenSTA's report on the freshly routed baseline, the flow's area and the hand sum of the clock charge
on the fresh extraction, after checking the hash once more. ``make release`` runs ``make baseline-rates`` into
build/release/ and fails unless every figure is reproduced exactly. garf16x8 itself is simulated in CI on every
run (see Rates against the baseline).

``make rates-check`` (python -m gadrix.ratecheck) compares each figure with a second one at typical, OpenSTA's
from the report on the freshly routed block:

.. list-table::
   :header-rows: 1

   * - Figure
     - Second figure
     - Tolerance
   * - read access
     - OpenSTA's worst RA to RD register arrival on the routed block, kit typical Liberty and the flow's SPEF; for
       garf16x8, OpenSTA's arrival of the path that the bench measured worst
     - 15%
   * - read period (baseline only)
     - OpenSTA's shortest period of the RA and read-after-write paths (the target less the worst slack)
     - 25%
   * - write period (baseline only)
     - OpenSTA's shortest period of the WE, WA and WD paths to the storage flops
     - 25%
   * - clock capacitance, all zeros and all ones
     - hand sum (python -m gadrix.clockhand) of Liberty clock pin capacitances and clock internal energies over
       VDD squared of every flop, latch, clock gate and clock buffer on the clock tree for the level it holds, and
       the extracted capacitance of the clock nets. The root buffers' inputs and the port net are left out, because
       the CLK driver charges them.
     - 25%
   * - cell area
     - the flow's own cell area of the routed block
     - 0.1%

garf16x8 is checked from the bench's summaries in build/rates/garf16x8 (``--access``, ``--top garf16x8 --prefix
garf``), after the baseline. The bench names its worst read path only by OpenSTA's arrival
(garf_sta_typ_path_access_ns), so the check looks that arrival up in access.tcl's report on the freshly routed
block and fails when none matches to 0.05 ps, because the summary was then measured on another route. OpenSTA has
no period report for garf16x8, so its periods are not compared.

Baseline figures
~~~~~~~~~~~~~~~~

The baseline's figures at both corners are below, from ``make baseline-rates`` at commit 684efd0 on the extraction
of the 0.806 ns baseline, as committed in block/garf16x8_flops/rates.toml; in CI the bench ``rates`` takes them
for the ratios once the hash of the fresh extraction matches. The periods are those of the searches behind
block/garf16x8_flops/periods.toml. Beside them are the figures of be07376, before the read walk visited every
group and before the read after the last hit read, and those of the 0.81 ns baseline from the rate bench in CI at
commit d02a35c.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - be07376, typical and slow
     - 0.81 ns baseline, typical and slow
   * - read access (flops_read_access_ns)
     - 0.890 ns
     - 1.427 ns
     - 0.897 and 1.457 ns
     - 0.929 and 1.510 ns
   * - CLK to RD (flops_rd_clock_to_output_ns)
     - 0.677 ns
     - 1.218 ns
     - not measured
     - not measured
   * - read period (flops_read_period_ns), passes; one step below fails first at cycle
     - 0.782 ns; 17
     - 1.278 ns; 17
     - 0.780 and 1.276 ns; 11
     - 0.804 ns and 1.316 ns; 11
   * - write period (flops_write_period_ns), passes; one step below fails first at cycle
     - 0.758 ns; 8
     - 1.234 ns; 8
     - 0.758 and 1.234 ns; 8
     - 0.726 ns and 1.186 ns; 7
   * - read and write rate
     - 1,279 MHz and 1,319 MHz
     - 782 MHz and 810 MHz
     - 1,282 and 1,319 MHz; 784 and 810 MHz
     - 1,244 and 1,377 MHz; 760 and 843 MHz
   * - clock capacitance, words all zeros and all ones (flops_clock_cap_zeros_fF, flops_clock_cap_ones_fF)
     - 6,868 fF and 6,842 fF
     - 6,856 fF and 6,856 fF
     - the same
     - 7,014 and 7,017 fF; 6,841 and 6,862 fF
   * - cell area (flops_area_um2)
     - 15,903 um2
     - 15,903 um2
     - 15,903 um2
     - 15,969 um2

The new read sequence costs the baseline 2 ps of read period at both corners. Its read after the last hit read
moves RA at the port edge while the output register, clocked 0.34 ns after that edge, still waits for the word
written in the cycle before, and at 0.780 ns and 1.276 ns that word lost bit 3 (review row M2). The new walk's
worst access is a little shorter (0.890 ns against 0.897 ns at typical), because its steps differ. The write
sequence did not change and gives the same figures.

The read periods were searched again with the new sequence from the committed ones upward, at commits 62c9453
(the two runs at and below the old period) and bf2ec73, 22 runs in all:

.. list-table::
   :header-rows: 1

   * - Search
     - Failed at (ps)
     - Passed at (ps)
   * - read, typ_1p20V_25C
     - 778, 780
     - 782, 784, 788, 790, 800, 810, 820, 860
   * - read, slow_1p08V_125C
     - 1274, 1276
     - 1278, 1280, 1284, 1290, 1294, 1312, 1330, 1348, 1420

The figures of be07376 came from the 0.806 ns baseline's first searches, below. Against the 0.81 ns baseline
every figure changed with the target. At be07376 the read period was 24 ps shorter at
typical and 40 ps shorter at slow, the write period 32 ps and 48 ps longer, the access 32 ps and 53 ps shorter,
the clock capacitance 145 and 175 fF lower at typical (words all zeros and all ones) and 15 fF higher and 6 fF
lower at slow, and the area 65 um2 smaller. The
flow's route at 0.806 ns is not the route at 0.81 ns with a tighter clock: its hold buffers, clock tree and wires
all moved. At the write period of the 0.81 ns baseline (726 ps) the new block writes bit 5 of words 1, 4 and 8
wrong, the first writes of the groups with all three WE copies and with copy 0 and copy 1 held, at both corners.

Those searches ran on the new extraction in three goes, at commits b702fd8, b55c657 and 24370e6 (from b55c657 the
first round of a search fills its workers), each corner and sequence as its own search with its own bracket, two
to six runs at a time, 56 runs in all. Each period below passes and the one 2 ps under it fails,
and every run above a passing one passed:

.. list-table::
   :header-rows: 1

   * - Search
     - Failed at (ps)
     - Passed at (ps)
   * - read, typ_1p20V_25C
     - 740, 750, 758, 768, 776, 778
     - 780, 782, 784, 786, 794, 802, 804
   * - write, typ_1p20V_25C
     - 724, 726, 728, 752, 756
     - 758, 760, 762, 766, 772, 776, 800
   * - read, slow_1p08V_125C
     - 1230, 1244, 1256, 1270, 1272, 1274
     - 1276, 1278, 1280, 1282, 1296, 1304, 1314, 1316
   * - write, slow_1p08V_125C
     - 1184, 1186, 1188, 1226, 1228, 1230, 1232
     - 1234, 1240, 1248, 1254, 1262, 1300

OpenSTA on the routed block at typical gives a worst RA arrival of 0.873 ns, a read period of 0.801 ns (the
read-after-write paths from the storage flops bind, against 0.730 ns for RA) and a write period of 0.690 ns.
``make rates-check`` at commit 96a7d10 put the committed figures 2.0% (access), 2.4% (read period) and 9.8%
(write period) from OpenSTA's, the area equal to the flow's, and the clock capacitance 8.1% and 19.3% under the
hand sum of 7,476 fF with the words all zeros and 8,476 fF all ones. As before, the bench sees almost no
difference between the held values, where the kit's Liberty gives each sg13g2_dfrbpq_1 7.3 fF more of clock
energy holding one. The baseline's area is 15,903 um2 of cells, not the 11,336 um2 of the planning run, because
the flow repairs hold to 100 ps and builds its clock tree of 8-sink clusters, most of its buffers sg13g2_buf_16.

The whole measurement at 684efd0 is 60.5 simulated ns at typical and 93.0 ns at slow, because one step below
each sequence now runs from its start (see The bench). It took 19 minutes on the 8-core machine with the two
corners side by side and four workers each, at 45.6 and 30.5 s per ns with other runs sharing the cores. For the
be07376 figures (36.1 and 54.3 ns at 75.1 and 49.8 s per ns), a second run of ``make baseline-rates``, started at
43a4f23 and written into build/release/ as ``make release`` does, reproduced all 30 figures exactly
(``python -m gadrix.reference compare``); only its costs differed, 72.7 and 48.9 s per ns. The figures of 684efd0
have not been reproduced by a second run.
``make release`` as a whole was not run: its last step, ``signoff run --release``, fails while signoff/pending
holds rows, as it must.

Clock charge of garf16x8 by hand
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the quiet tail of the write run, WE is low and WA, WD and RA keep the sequence's last values (WA 11, WD 0xF0,
RA 0). The voted enable is low, so every sg13g2_lgcp_1 has GATE low, no word line moves and no gadice_1 sees its G
switch. CLK then moves the two root buffers, the five sg13g2_buf_4 that the clock tree builder put on array_clock
and its two dummy loads (an sg13g2_inv_2 and an sg13g2_buf_16 with nothing on their outputs), the 30
sg13g2_dfrbpq_1, the 8 sg13g2_dllrq_1 column latches and the 16 clock gates. None of their outputs move, so the
hand sum leaves out every internal power group on an output and takes the clock pin's own group.

A flop's clock energy depends on the level it holds, and we do not list those levels by hand. With the held
inputs given (``--port WE=0 --port WA=11 ...``), clockhand settles the routed netlist: the inputs are carried
through every cell's Liberty function, three-state drivers included, each flop and latch on the clock tree holds
the level at its own D, and the bitcells off the tree hold the words' value. For the quiet tail this gives what
the write-through's logic says. The output registers hold the word at RA, held_address<i> and held_data<i> hold
WA and WD, held_enable_flop holds the voted enable (low), hit_flop is low, copy<i> follows held_data and each
column latch holds its WD bit. The sum fails when a clock gate's GATE is not low or a level on the tree is left
undecided. ``make rates-check`` takes the held inputs from the write sequence itself.

On the routed block and its Magic extraction, at the kit's typical Liberty and ours and a 0.1 ns clock slew, the
hand sum is:

.. list-table::
   :header-rows: 1

   * - Part
     - Words all zeros
     - Words all ones
   * - 30 flop clock pins
     - 83.1 fF
     - 83.1 fF
   * - flop internal energy
     - 514.5 fF
     - 573.3 fF
   * - 8 latch GATE_N pins
     - 17.4 fF
     - 17.4 fF
   * - latch internal energy
     - 120.8 fF
     - 120.8 fF
   * - 16 clock gate CLK pins
     - 79.0 fF
     - 79.0 fF
   * - clock gate internal energy
     - 171.8 fF
     - 171.8 fF
   * - 7 buffer inputs below the roots
     - 41.2 fF
     - 41.2 fF
   * - 9 buffers' internal energy
     - 381.0 fF
     - 381.0 fF
   * - wire of the 7 clock nets
     - 140.5 fF
     - 140.5 fF
   * - total
     - 1,549.3 fF
     - 1,608.1 fF

The totals differ by the eight output registers, which hold the word and switch 7.35 fF more each holding one.
The column latches hold WD, not the words, so their part does not move. The two dummy loads are looked up at the
table's least load of 1 fF. Both totals are about a third under the stretch limit of 2,394 fF. The bench's figures
are compared with them once garf16x8's rate bench writes its summaries.

Budgets of garf16x8
~~~~~~~~~~~~~~~~~~~

The locked rows give garf16x8 these limits against the committed figures above. A ratio of periods takes the
baseline's period less one step. Each limit is rounded down, so that a block committed at the figure in the table
passes its row (fifth review, F4).

.. list-table::
   :header-rows: 1

   * - Row
     - typ_1p20V_25C
     - slow_1p08V_125C
     - Plan's table, from the 0.81 ns baseline
   * - read access, at most 0.80 of the baseline's
     - 0.712 ns
     - 1.141 ns
     - 0.743 and 1.208 ns
   * - read period, at most 0.99 of the baseline's less 2 ps
     - 0.772 ns
     - 1.263 ns
     - 0.793 and 1.300 ns
   * - write period, at most 0.99 of the baseline's less 2 ps
     - 0.748 ns
     - 1.219 ns
     - 0.716 and 1.172 ns
   * - cell area (stretch), at most 0.80
     - 12,722 um2
     - 12,722 um2
     - 12,774 um2
   * - switched clock capacitance (stretch), at most 0.35 of the baseline's smaller figure
     - 2,394 fF
     - 2,399 fF
     - 2,454 and 2,394 fF

The read access limits moved with the new walk's baseline figure, 5 ps tighter at typical and 24 ps at slow than
at be07376, and the read period limits 2 ps looser. The read path bench (``make block-read``) takes its limits from
the same committed figures.

Rates against the baseline
~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's bench ``rates`` (``make rates-bench``) runs garf16x8's extraction at each corner at its committed
periods and one step below, and prints garf16x8's figures, the ratios against the baseline's committed figures
and the rates in MHz. garf16x8's periods come from ``make garf-rates-search`` (block/garf16x8/periods.toml). Its
storage nodes are the four DICE nodes of each bitcell, its words are judged on the bitcells' Q, and its 30 flops
start where the earlier cycles leave them. Both blocks are driven, loaded, sequenced and judged alike.

.. list-table::
   :header-rows: 1

   * - Figure
     - garf16x8, typical
     - baseline, typical
     - garf16x8, slow
     - baseline, slow
   * - read access
     - 0.571 ns
     - 0.890 ns
     - 0.931 ns
     - 1.427 ns
   * - CLK to RD
     - 0.669 ns
     - 0.677 ns
     - 1.065 ns
     - 1.218 ns
   * - read period, rate
     - 0.626 ns, 1,597 MHz
     - 0.782 ns, 1,279 MHz
     - 1.032 ns, 969 MHz
     - 1.278 ns, 782 MHz
   * - write period, rate
     - 0.698 ns, 1,433 MHz
     - 0.758 ns, 1,319 MHz
     - 1.132 ns, 883 MHz
     - 1.234 ns, 810 MHz
   * - clock capacitance, words all zeros and all ones
     - 1,460 and 1,461 fF
     - 6,868 and 6,842 fF
     - 1,550 and 1,751 fF
     - 6,856 and 6,856 fF
   * - cell area
     - 9,812 um2
     - 15,903 um2
     - 9,812 um2
     - 15,903 um2

.. list-table::
   :header-rows: 1

   * - Row
     - typ_1p20V_25C
     - slow_1p08V_125C
     - Limit
   * - read_access_ratio
     - 0.571 / 0.890 = 0.641
     - 0.931 / 1.427 = 0.653
     - at most 0.80
   * - read_period_ratio
     - 0.626 / 0.780 = 0.803
     - 1.032 / 1.276 = 0.809
     - at most 0.99
   * - write_period_ratio
     - 0.698 / 0.756 = 0.923
     - 1.132 / 1.232 = 0.919
     - at most 0.99
   * - area_ratio (stretch)
     - 0.617
     - 0.617
     - at most 0.80
   * - clock_cap_ratio (stretch)
     - 1,461 / 6,842 = 0.214
     - 1,751 / 6,856 = 0.255
     - at most 0.35

garf16x8's figures and the ratios are from signoff's bench ``rates`` in the 8-core CI run at commit 96a7d10
(its summaries in build/rates/garf16x8), which gave the same figures as a run of the bench by hand at 37e6c53. The
baseline's are the committed ones of 684efd0. At the committed periods garf16x8's longest overlap of two garbuf_2
enables on one line is 32.5 ps at typical and 49.5 ps at slow (78.5 ps and 126.5 ps counting either half of each
driver), on leaving group 3, and of two garbuf_1 on a local line 0 ps by the enables and 55.5 ps and 84 ps by
either half. CLK to RD is compared once with OpenSTA on the routed blocks at typical, with propagated clocks and
report_checks to the RD ports: 0.716 ns for garf16x8 and 0.57 ns for the baseline, against the bench's 0.669 ns
and 0.677 ns.

Every row is met at both corners. The read period is set by the walk, not by the write-through: one step below,
the first read to fail is cycle 7 (RA 3 to 2, RA[0] falling), at both corners. The write period is set by the
write with one WE copy held against the other two: one step below, cycle 10 (word 10 written with copy 2 held low)
leaves one bit of the word unwritten at typical and two at slow. garf16x8's RD comes through a kit mux2 after the
output register, so its CLK to RD is close to the baseline's at typical although its registers are clocked
0.25 ns earlier, and shorter at slow.

The searches ran at commit 62c9453 (typical, and the read at slow) and bf2ec73 (the write at slow, after the words
were judged later), 43 runs in all, besides a first write search at slow that judged the words too early and
failed at both 600 ps and 1300 ps (review row M1). Each period passes and the one 2 ps under it fails:

.. list-table::
   :header-rows: 1

   * - Search
     - Failed at (ps)
     - Passed at (ps)
   * - read, typ_1p20V_25C
     - 586, 614, 622, 624
     - 626, 628, 632, 640, 720
   * - write, typ_1p20V_25C
     - 400, 534, 666, 680, 696
     - 698, 700, 706, 710, 756, 800
   * - read, slow_1p08V_125C
     - 900, 944, 990, 1004, 1020, 1024, 1030
     - 1032, 1034, 1166, 1300
   * - write, slow_1p08V_125C
     - 900, 1100, 1122, 1130
     - 1132, 1134, 1136, 1144, 1166, 1234, 1300, 1500

The typical read search took 560 ps as its failing bound without running it (``--trusted``). The write search at
typical judged the words 1.35 ns after the last edge, as the bench then did; the committed periods were run again
with the words judged at 2.25 ns and gave the same pass and fail.

The block's own timing at these periods is under Timing check above.
