# gadrix

Upset-hardened standard cells for IHP SG13G2 and the 16-word by 8-bit latch-array register file built from them.
The cells sit on the kit's 3.78 um rows and abut sg13g2_stdcell, so a block can mix them with kit logic.
Storage is a dual interlocked storage cell (DICE), which keeps its value when any one of its four nodes is struck.

The first cell is gadice_1, the DICE latch bitcell. Its four storage nodes X1 to X4 sit in four units across the
cell, so that the diffusions of the sensitive pairs (X1 with X3, X2 with X4) are 2.68 um apart (`make reports`).
It is 17 sites (8.16 um) wide, 30.845 um2 (figure gadice_1.area_um2 of `signoff run signoff/gadrix.toml`). The row
template is described in [doc/template.rst](doc/template.rst) and the cell in [doc/gadice_1.rst](doc/gadice_1.rst).

| Cell | Function | State |
|---|---|---|
| gadice_1 | DICE latch bitcell, Q = D while G is high, D and DN written through four NMOS access devices | schematic, layout, LVS, LEF with every cut and antenna figures, Liberty at both corners with arcs and constraints on D and DN, Verilog with delays, strike and pair-spacing benches ([doc/study/strike.rst](doc/study/strike.rst)) |
| garbuf_1, garbuf_2 | tri-state read drivers onto a local bit line and onto a column's output line, Z = !A while E is high | schematic, layout (5 and 9 sites), LVS, LEF with Z three-state, Liberty at both corners with enable and disable arcs and the off-state capacitance of Z, Verilog with delays, read-line bench against sg13g2_ebufn_2 (`make lines`, [doc/garbuf.rst](doc/garbuf.rst)) |
| gavote_1, gawlg_1, gadicef_1, gacam_1, gadfdice_1, gatgl_1, gatmr8 | see signoff/pending | not built yet |
| garf16x8 | 16x8 register file from the cells above | routed at 16 words with garbuf_1 and garbuf_2 and the registered write-through, kit cells in place of gavote_1, gawlg_1 and gadicef_1 ([doc/register_file.rst](doc/register_file.rst)) |
| garf16x8_flops | flop-and-mux baseline of garf16x8 from kit cells | swept to 0.806 ns ([doc/baseline_sweep.rst](doc/baseline_sweep.rst)), routed, extracted and measured by the rate bench at both corners, its figures committed with the hash of its extraction ([doc/register_file.rst](doc/register_file.rst)) |

## Setting up and running

On a machine with the tools listed below:

    make            # netlists, GDS, extraction, LEF, Liberty, Verilog and reports of every cell, the routed block and the baseline, under build/
    make check      # pytest, the block's and the baseline's checks, signoff run signoff/gadrix.toml, then the rate bench's cross-checks

`make lines` simulates both read lines of a column with garbuf_1 and garbuf_2 and again with sg13g2_ebufn_2, at both
corners; `make check` runs it. `make block` routes garf16x8 and fails when the flow has put a delay cell on its read
path. `make block-pin-grid` routes it a second time, on the cells' pin grid instead of the platform's tracks, and
`make routed-pin-grid` runs signoff's routed check on that route. `make block-timing` fails on any setup or hold
violation of the routed block at either corner and its committed read period that signoff/pending does not list,
and `make block-access` and `make block-insertion` report its read access and clock insertion at both corners;
`make check` runs all of these. signoff's bench `rates` runs `make rates-bench`, garf16x8's rate bench at one
corner: its committed periods and one step below, and the ratios against the baseline's committed figures.
`make enable-drive` routes the other RA[1:0] enable drive for comparison, and `make enable-delay` runs the read
path bench on a copy of the extraction with a delay cell on one group's enable, both by hand.

Five targets are run by hand and their results committed: `make baseline-sweep` (the baseline's clock sweep,
doc/baseline_sweep.rst), `make rates-search` (the baseline's read and write periods at both corners,
block/garf16x8_flops/periods.toml), `make garf-rates-search` (garf16x8's, block/garf16x8/periods.toml), `make
baseline-rates` (the baseline's whole rate measurement at both corners, block/garf16x8_flops/rates.toml) and `make
strike-reference` (sg13g2_dlhq_1's strike figures, reference/sg13g2_dlhq_1_strike.toml). The last two are designs
the project never changes, so their figures are committed with the sha256 of the extracted netlist they were
measured on: CI extracts both afresh, the rate and strike benches fail on another hash, and otherwise use or print
the committed figures. `make release` measures both
again, fails unless every figure is reproduced exactly, and then runs `signoff run signoff/gadrix.toml --release`.

`make` creates a Python environment in build/venv with KLayout's Python module, NumPy and pytest.
`make update-views` copies the LEF, Liberty and Verilog just written into lef/, lib/ and verilog/, where the
committed views live; signoff holds the committed views equal to the rebuilt ones.

Liberty comes from our own characteriser (`python -m gadrix.characterise`, described in
[doc/characterisation.rst](doc/characterisation.rst)), which drives ngspice on the netlists that
`signoff extract` writes into build/extracted/. The Verilog delays are read from the typical Liberty by
`python -m gadrix.specify`.

## Sign-off

Sign-off is the command `signoff`, which the project needs on the machine and does not ship. It is configured by
signoff/gadrix.toml, which includes the locked specification signoff/gadrix.limits.toml. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which also
lists every cell, study row and fault of the request that is not built yet.

## Tools taken from the machine

| Tool | Used for |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | PCells, DRC and LVS decks, device models, kit cells |
| KLayout | layout scripts with the kit's SG13_dev PCells, the kit's DRC |
| xschem | schematics, netlisted in batch with the kit's xschemrc |
| ngspice | simulation, through signoff and our characteriser |
| Magic and netgen | extraction and LVS, through signoff |
| OpenROAD and ORFS | the routed block, from the first slice of garf16x8 on, and the baseline |
| OpenSTA (`sta`) | the baseline's worst read paths for the rate bench |
| signoff | the project's sign-off |

No package stands in for one that the request names. The Python package needs KLayout's `klayout` module, NumPy and pytest
from PyPI.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/CELL/ | schematic, symbol, layout script and Verilog model of each cell |
| block/garf16x8/ | netlist and row generator, generated netlist and rows, SDC, committed read periods, ORFS configuration, power grid, array placement, OpenSTA scripts and bench of the register file |
| block/garf16x8_flops/ | behavioural Verilog, SDC at the swept target, ORFS configuration, OpenSTA path script, committed periods and committed rate figures of the baseline |
| reference/ | committed strike figures of the kit latch sg13g2_dlhq_1, with the hash of its extraction |
| block/extract.tcl | Magic extraction of a routed block, shared by both blocks, or of one drawn cell without LVS (`make build/unmatched/CELL.spice`) |
| src/gadrix/ | template, layout helpers, netlisting, LEF writer, pair-spacing script and bench, characteriser, Liberty reader, specify writer, read-line bench, strike bench, block checks, clock sweep and closure check, rate bench and its cross-checks, committed references and their hash |
| lef/, lib/, verilog/ | committed LEF, Liberty (typ_1p20V_25C, slow_1p08V_125C) and Verilog views, written by `make update-views` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | template, cells, register file, design review table and CI budget; doc/study/ holds the study's figures |
| tests/ | pytest; inputs we write are in tests/cases/, planted faults in tests/faults/ |
