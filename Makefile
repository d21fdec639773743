# gadrix: cells, views and checks

PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
KIT := $(PDK_ROOT)/ihp-sg13g2
HOST_PYTHON ?= python3
KLAYOUT ?= klayout
MAGIC ?= magic
# the kit's LVS script wants the machine's Python with klayout and docopt
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
SIGNOFF ?= signoff

VENV := build/venv
PYTHON := $(VENV)/bin/python
VENV_READY := $(VENV)/installed
export PDK_ROOT
export PYTHONPATH := $(CURDIR)/src

CELLS := gadice_1 garbuf_1 garbuf_2
PINS_gadice_1 := D:input DN:input G:input Q:output
PINS_garbuf_1 := A:input E:input Z:tristate
PINS_garbuf_2 := A:input E:input Z:tristate

CORNERS := typ_1p20V_25C slow_1p08V_125C
TYPICAL := typ_1p20V_25C
SLOW := slow_1p08V_125C

SPICE := $(CELLS:%=build/spice/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/gadrix_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
REPORTS := build/reports/gadice_1_spacing.txt

# both corners are characterised at once under make -j, so each takes half the cores
JOBS := $(shell nproc)
WORKERS := $(shell echo $$(( $(JOBS) / 2 > 0 ? $(JOBS) / 2 : 1 )))
CHARACTERISER := $(wildcard src/gadrix/characterise/*.py)

TEMPLATE_SOURCES := src/gadrix/template.py src/gadrix/layout.py

.PHONY: all cells views liberty reports strike-tables block block-pin-grid routed-pin-grid block-bench block-cells \
    block-access block-timing block-delay-cells block-insertion block-extract block-cost enable-drive \
    baseline baseline-sweep baseline-closure baseline-extract baseline-rates rates-search rates-check garf-rates-search rates-bench \
    strike-reference lines release check test signoff update-views clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cells views reports block block-pin-grid baseline

cells: $(SPICE) $(GDS)

views: $(LEF) $(LIBERTY) $(VERILOG)

liberty: $(LIBERTY)

# python environment
$(VENV_READY): pyproject.toml
	$(HOST_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet "klayout>=0.30" "numpy>=1.24" "pytest>=8"
	touch $@

# schematic netlists
build/spice/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym src/gadrix/netlist.py | $(VENV_READY)
	$(PYTHON) -m gadrix.netlist $< -o $@

# Layouts from the kit's PCells; the temporary folder keeps the .gds suffix that KLayout writes by. The kit's
# PCell library writes and then removes a preprocessed module in the temporary directory under a fixed name, so
# each run gets its own, or two layouts built at once under make -j race for that file.
build/gds/%.gds: cells/$$*/$$*_layout.py $(TEMPLATE_SOURCES)
	@rm -rf build/gds/tmp.$*
	@mkdir -p build/gds/tmp.$*
	TMPDIR=$(CURDIR)/build/gds/tmp.$* KLAYOUT_PATH=$(KIT)/libs.tech/klayout $(KLAYOUT) -zz -r $< \
	    -rd output=build/gds/tmp.$*/$*.gds
	mv build/gds/tmp.$*/$*.gds $@
	rm -rf build/gds/tmp.$*

# LEF abstracts
build/lef/%.lef: build/gds/%.gds src/gadrix/lef.py | $(VENV_READY)
	$(PYTHON) -m gadrix.lef $< --cell $* --pins $(PINS_$*) -o $@

# netlists with parasitics, the ones that signoff simulates
build/extracted/%.spice: build/gds/%.gds build/spice/%.spice signoff/gadrix.toml
	$(SIGNOFF) extract signoff/gadrix.toml $*

# A drawn cell extracted by Magic alone, with no match against its schematic, so that a cell that fails LVS
# can still be simulated
build/unmatched/%.spice: build/gds/%.gds block/extract.tcl
	@mkdir -p $(@D)
	GDS=$< NETLIST=$@ $(MAGIC) -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc block/extract.tcl \
	    > $(basename $@).log 2>&1 || { tail -5 $(basename $@).log; exit 1; }

# the characteriser at typical on that extraction, which the swapped-pin fault must fail
build/unmatched/%.lib: build/unmatched/%.spice build/lef/%.lef cells/$$*/characterise.toml $(CHARACTERISER) | $(VENV_READY)
	$(PYTHON) -m gadrix.characterise $* --corner $(TYPICAL) --library unmatched_$* --netlists build/unmatched \
	    --lef build/lef --work build/unmatched/characterise --workers $(WORKERS) -o $@

# Liberty from our own ngspice runs on the extracted netlists
build/lib/gadrix_%.lib: $(EXTRACTED) $(LEF) $(CELLS:%=cells/%/characterise.toml) $(CHARACTERISER) | $(VENV_READY)
	$(PYTHON) -m gadrix.characterise $(CELLS) --corner $* --library gadrix_$* --lef build/lef --workers $(WORKERS) -o $@

# Verilog with delays from the typical Liberty
build/verilog/%.v: cells/$$*/$$*.v build/lib/gadrix_$(TYPICAL).lib src/gadrix/specify.py src/gadrix/liberty.py | $(VENV_READY)
	$(PYTHON) -m gadrix.specify --liberty build/lib/gadrix_$(TYPICAL).lib --cell $* --model $< -o $@

# quick pair spacing of the DICE nodes
build/reports/gadice_1_spacing.txt: build/gds/gadice_1.gds src/gadrix/spacing.py | $(VENV_READY)
	@mkdir -p $(@D)
	$(PYTHON) -m gadrix.spacing $< --cell gadice_1 --pair X1 X3 --pair X2 X4 > $@
	cat $@

reports: $(REPORTS)

# flat extraction of a routed block with Magic: coupling capacitance, no wire resistance
define extract
@mkdir -p $(@D)
@start=$$(date +%s); \
GDS=$(1)/6_final.gds DEF=$(1)/6_final.def \
    TECH_LEF=$(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef NETLIST=$@ \
    $(MAGIC) -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc block/extract.tcl \
    > $(basename $@).log 2>&1; \
status=$$?; tail -1 $(basename $@).log; \
echo "extraction took $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status
endef

# routed slice of garf16x8 through ORFS, in its own run folder; the flow's own steps must run in order
BLOCK_RUN := build/block/garf16x8
BLOCK_RESULTS := $(BLOCK_RUN)/results/ihp-sg13g2/garf16x8/base
BLOCK_SOURCES := $(filter-out block/garf16x8/garf16x8_tb.v block/garf16x8/run_bench.sh,\
    $(wildcard block/garf16x8/*))
BLOCK_NETLIST := $(BLOCK_RESULTS)/6_final.v

BLOCK_CELLS := build/lef/gadice_1.lef build/gds/gadice_1.gds build/lef/garbuf_1.lef build/gds/garbuf_1.gds \
    build/lef/garbuf_2.lef build/gds/garbuf_2.gds lib/gadrix_$(TYPICAL).lib

# one run of the flow: run folder, configuration, threads, then any settings of its own
define route
rm -rf $(1)
@mkdir -p $(1)
@start=$$(date +%s); \
$(MAKE) -j1 -C $(FLOW_HOME) --no-print-directory DESIGN_CONFIG=$(CURDIR)/$(2) \
    GADRIX=$(CURDIR) WORK_HOME=$(CURDIR)/$(1) NUM_CORES=$(3) $(4) finish > $(1)/flow.log 2>&1; \
status=$$?; echo "flow in $(1) took $$(( $$(date +%s) - start )) s, exit $$status"; \
if [ $$status -ne 0 ]; then tail -40 $(1)/flow.log; exit 1; fi
endef

# The block step fails when the flow has put a delay cell on the read path (sixth review, K1).
block: $(BLOCK_RESULTS)/6_final.gds | $(VENV_READY)
	@$(MAKE) --no-print-directory block-delay-cells

$(BLOCK_RESULTS)/6_final.gds: $(BLOCK_SOURCES) $(BLOCK_CELLS)
	$(call route,$(BLOCK_RUN),block/garf16x8/config.mk,$(JOBS))

# The other RA[1:0] enable drive, routed as the block is, for the comparison in doc/register_file.rst; not run in CI
ENABLE_DRIVE_RUN := build/block/garf16x8-group
ENABLE_DRIVE_NETLIST := build/block/variants/group/garf16x8.v
enable-drive: $(BLOCK_SOURCES) $(BLOCK_CELLS)
	$(HOST_PYTHON) block/garf16x8/generate.py --enable-drive group --out $(dir $(ENABLE_DRIVE_NETLIST))
	$(call route,$(ENABLE_DRIVE_RUN),block/garf16x8/config.mk,$(JOBS),VERILOG_FILES=$(CURDIR)/$(ENABLE_DRIVE_NETLIST))
	RESULTS=$(ENABLE_DRIVE_RUN)/results/ihp-sg13g2/garf16x8/base LIBERTY="$(KIT_LIBERTY) lib/gadrix_$(TYPICAL).lib" \
	    REPORT=$(ENABLE_DRIVE_RUN)/access.txt sta -no_init -exit block/garf16x8/access.tcl > $(ENABLE_DRIVE_RUN)/access.log 2>&1 \
	    || { tail -5 $(ENABLE_DRIVE_RUN)/access.log; exit 1; }
	cat $(ENABLE_DRIVE_RUN)/access.txt
	$(MAKE) --no-print-directory build/block/extracted/group/garf16x8.spice

build/block/extracted/group/garf16x8.spice: $(ENABLE_DRIVE_RUN)/results/ihp-sg13g2/garf16x8/base/6_final.gds block/extract.tcl
	$(call extract,$(ENABLE_DRIVE_RUN)/results/ihp-sg13g2/garf16x8/base)

# the same block routed on the cells' pin grid, judged by signoff's routed check alone
PIN_GRID_RUN := build/block/garf16x8-pin_grid
PIN_GRID_RESULTS := $(PIN_GRID_RUN)/results/ihp-sg13g2/garf16x8/base

block-pin-grid: $(PIN_GRID_RESULTS)/6_final.gds

$(PIN_GRID_RESULTS)/6_final.gds: $(BLOCK_SOURCES) $(BLOCK_CELLS)
	$(call route,$(PIN_GRID_RUN),block/garf16x8/config.mk,$(JOBS),TRACKS=pin_grid)

routed-pin-grid: $(PIN_GRID_RESULTS)/6_final.gds
	$(SIGNOFF) run signoff/gadrix.toml -D tracks=-pin_grid --only routed

# the flow writes the routed netlist beside the GDS
$(BLOCK_NETLIST): $(BLOCK_RESULTS)/6_final.gds
	@test -f $@ || { echo "no routed netlist $@"; exit 1; }

# gate-level bench of the routed block
block-bench: $(BLOCK_NETLIST)
	block/garf16x8/run_bench.sh $(BLOCK_NETLIST) build/bench/garf16x8

# OpenSTA's arrival from each RA bit and edge at the RD registers' D, at both corners, with the flow's parasitics
BLOCK_ACCESS := $(BLOCK_RUN)/access.txt
block-access: $(BLOCK_NETLIST)
	RESULTS=$(BLOCK_RESULTS) LIBERTY="$(KIT_LIBERTY) lib/gadrix_$(TYPICAL).lib" REPORT=$(BLOCK_ACCESS) \
	    sta -no_init -exit block/garf16x8/access.tcl > $(BLOCK_RUN)/access.log 2>&1 || { tail -5 $(BLOCK_RUN)/access.log; exit 1; }
	cat $(BLOCK_ACCESS)
	RESULTS=$(BLOCK_RESULTS) CORNER=$(SLOW) REPORT=$(BLOCK_RUN)/access_$(SLOW).txt \
	    LIBERTY="$(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_$(SLOW).lib lib/gadrix_$(SLOW).lib" \
	    sta -no_init -exit block/garf16x8/access.tcl > $(BLOCK_RUN)/access_$(SLOW).log 2>&1 \
	    || { tail -5 $(BLOCK_RUN)/access_$(SLOW).log; exit 1; }
	cat $(BLOCK_RUN)/access_$(SLOW).txt

# OpenSTA's setup and hold of the routed block at each corner, with its Liberty and committed read period and the
# flow's hold margin
BLOCK_PERIODS := block/garf16x8/periods.toml
BLOCK_HOLD_MARGIN := $(shell sed -n 's/^export HOLD_SLACK_MARGIN *= *//p' block/garf16x8/config.mk)
block-timing: $(BLOCK_NETLIST) | $(VENV_READY)
	@mkdir -p $(BLOCK_RUN)
	@for corner in $(CORNERS); do \
	    report=$(BLOCK_RUN)/timing_$$corner.txt; rm -f $$report; \
	    period=$$($(PYTHON) -m gadrix.blocktiming --print-periods --periods $(BLOCK_PERIODS) --corners $$corner) \
	        || exit 1; \
	    RESULTS=$(BLOCK_RESULTS) PERIOD=$$period CORNER=$$corner HOLD_MARGIN=$(BLOCK_HOLD_MARGIN) REPORT=$$report \
	        LIBERTY="$(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_$$corner.lib lib/gadrix_$$corner.lib" \
	        sta -no_init -exit block/garf16x8/timing.tcl > $(BLOCK_RUN)/timing_$$corner.log 2>&1 \
	        || { tail -5 $(BLOCK_RUN)/timing_$$corner.log; exit 1; }; \
	done
	$(PYTHON) -m gadrix.blocktiming $(CORNERS:%=$(BLOCK_RUN)/timing_%.txt) --corners $(CORNERS) --periods $(BLOCK_PERIODS)

# no kit delay cell on a net forward of RA up to the registers, where hold repair would add to read access
block-delay-cells: $(BLOCK_NETLIST) | $(VENV_READY)
	$(PYTHON) -m gadrix.delaycells $(BLOCK_NETLIST) --liberty $(KIT_LIBERTY) --liberty lib/gadrix_$(TYPICAL).lib

# clock insertion at every register of the routed block, at both corners (doc/register_file.rst)
block-insertion: $(BLOCK_NETLIST)
	@for corner in $(CORNERS); do \
	    RESULTS=$(BLOCK_RESULTS) CORNER=$$corner REPORT=$(BLOCK_RUN)/insertion_$$corner.txt \
	    LIBERTY="$(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_$$corner.lib lib/gadrix_$$corner.lib" \
	    sta -no_init -exit block/garf16x8/insertion.tcl > $(BLOCK_RUN)/insertion_$$corner.log 2>&1 \
	    || { tail -5 $(BLOCK_RUN)/insertion_$$corner.log; exit 1; }; \
	    sort -n -k3 $(BLOCK_RUN)/insertion_$$corner.txt | grep -v '^#' | sed -n "1s/^/$$corner least: /p;\$$s/^/$$corner greatest: /p"; \
	done

# every library cell placed in the routed block
block-cells: $(BLOCK_NETLIST) | $(VENV_READY)
	$(PYTHON) -m gadrix.rowcells signoff/gadrix.toml $(BLOCK_NETLIST)

BLOCK_EXTRACTED := build/block/extracted/garf16x8.spice
BLOCK_COST := build/block/cost/garf16x8

block-extract: $(BLOCK_EXTRACTED)

$(BLOCK_EXTRACTED): $(BLOCK_RESULTS)/6_final.gds block/extract.tcl
	$(call extract,$(BLOCK_RESULTS))

# one timed write-and-read transient of the extracted block, with one ngspice thread
block-cost: $(BLOCK_EXTRACTED) | $(VENV_READY)
	$(PYTHON) -m gadrix.blockcost $(BLOCK_EXTRACTED) --run $(BLOCK_COST)

# The read walk, driver overlap and write-through compare of the extracted block at a relaxed clock, both corners
# at once with one ngspice thread each, each on the changes that its own corner's access report names; fails on a
# wrong read and on read access or the compare over its limit
.PHONY: block-read
BLOCK_READ := build/block/read
block-read: $(BLOCK_EXTRACTED) block-access | $(VENV_READY)
	rm -rf $(BLOCK_READ)
	@mkdir -p $(BLOCK_READ)
	$(call at_once,$(BLOCK_READ),$(CORNERS),$(PYTHON) -m gadrix.readpath $(BLOCK_EXTRACTED) \
	    --access $$(if [ $$item = $(TYPICAL) ]; then echo $(BLOCK_ACCESS); else echo $(BLOCK_RUN)/access_$$item.txt; fi) \
	    --routed $(BLOCK_NETLIST) --corner $$item --work $(BLOCK_READ)/$$item --summary $(BLOCK_READ)/readpath.toml)

# Sixth review K2 on an edited copy of the extraction: the kit delay cell on one group's enable, then the read walk
# at both corners as block-read runs it. The copy is expected to read late or wrong, so readpath's own failure does
# not fail the target, but a corner that leaves no figures does. Not run in CI.
.PHONY: enable-delay
ENABLE_DELAY := build/block/enable_delay
ENABLE_DELAY_GROUP := 0
enable-delay: $(BLOCK_EXTRACTED) build/spice/garbuf_2.spice block-access | $(VENV_READY)
	rm -rf $(ENABLE_DELAY)
	@mkdir -p $(ENABLE_DELAY)
	$(PYTHON) -m gadrix.enabledelay $(BLOCK_EXTRACTED) --routed $(BLOCK_NETLIST) --cell build/spice/garbuf_2.spice \
	    --group $(ENABLE_DELAY_GROUP) -o $(ENABLE_DELAY)/garf16x8.spice
	( $(call at_once,$(ENABLE_DELAY),$(CORNERS),$(PYTHON) -m gadrix.readpath $(ENABLE_DELAY)/garf16x8.spice \
	    --access $$(if [ $$item = $(TYPICAL) ]; then echo $(BLOCK_ACCESS); else echo $(BLOCK_RUN)/access_$$item.txt; fi) \
	    --routed $(BLOCK_NETLIST) --corner $$item --work $(ENABLE_DELAY)/$$item --summary $(ENABLE_DELAY)/readpath.toml \
	    --delayed-group $(ENABLE_DELAY_GROUP)) ) || echo "readpath failed at one corner or both"
	@status=0; for corner in $(CORNERS); do \
	    figures=$(ENABLE_DELAY)/$$corner/readpath.toml; \
	    if [ -f $$figures ]; then \
	        grep -E '^(read_access|group_enable_overlap|group_drive_overlap|wrong_reads)' $$figures | sed "s/^/$$corner: /"; \
	    else echo "$$corner: no figures, see $(ENABLE_DELAY)/$$corner.log"; status=1; fi; \
	done; exit $$status

# flop-and-mux baseline through ORFS at its committed clock target, in its own run folder
BASELINE := garf16x8_flops
BASELINE_RUN := build/block/$(BASELINE)
BASELINE_RESULTS := $(BASELINE_RUN)/results/ihp-sg13g2/$(BASELINE)/base
BASELINE_SOURCES := block/$(BASELINE)/$(BASELINE).v block/$(BASELINE)/$(BASELINE).sdc block/$(BASELINE)/config.mk \
    block/garf16x8/tracks.tcl block/garf16x8/fastroute.tcl
BASELINE_EXTRACTED := build/block/extracted/$(BASELINE).spice
BASELINE_PATHS := $(BASELINE_RUN)/paths.txt
BASELINE_PERIODS := block/$(BASELINE)/periods.toml
KIT_LIBERTY := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
# the sweep ran each flow on two threads, and the committed target is that result
BASELINE_THREADS := 2

baseline: $(BASELINE_RESULTS)/6_final.gds

$(BASELINE_RESULTS)/6_final.gds: $(BASELINE_SOURCES)
	$(call route,$(BASELINE_RUN),block/$(BASELINE)/config.mk,$(BASELINE_THREADS))

# the clock sweep behind the committed target; not run in CI. SWEEP_OPTIONS=--resume keeps the committed page's
# runs and runs only the targets that it lacks
SWEEP_OPTIONS ?=
baseline-sweep: | $(VENV_READY)
	$(PYTHON) -m gadrix.sweep --parallel $$(( $(JOBS) / $(BASELINE_THREADS) > 0 ? $(JOBS) / $(BASELINE_THREADS) : 1 )) \
	    --cores $$(( $(JOBS) / $(BASELINE_THREADS) > 0 ? $(JOBS) : $(BASELINE_THREADS) )) $(SWEEP_OPTIONS)

# the committed target still closes, is not loose, and the flow and kit are those of the sweep
baseline-closure: $(BASELINE_RESULTS)/6_final.gds | $(VENV_READY)
	$(PYTHON) -m gadrix.closure --run $(BASELINE_RUN) --sdc block/$(BASELINE)/$(BASELINE).sdc --table doc/baseline_sweep.rst

$(BASELINE_EXTRACTED): $(BASELINE_RESULTS)/6_final.gds block/extract.tcl
	$(call extract,$(BASELINE_RESULTS))

# OpenSTA's worst read paths on the routed baseline, with the flow's parasitics
$(BASELINE_PATHS): $(BASELINE_RESULTS)/6_final.gds block/$(BASELINE)/paths.tcl block/settings.tcl
	RESULTS=$(BASELINE_RESULTS) LIBERTY=$(KIT_LIBERTY) REPORT=$@ sta -no_init -exit block/$(BASELINE)/paths.tcl > $(BASELINE_RUN)/paths.log 2>&1 \
	    || { tail -5 $(BASELINE_RUN)/paths.log; exit 1; }

baseline-extract: $(BASELINE_EXTRACTED) $(BASELINE_PATHS)

# a command for each item at once, with $$item in it, each writing its log into folder $(1); fails if any one does
define at_once
pids=""; for item in $(2); do $(3) > $(1)/$$item.log 2>&1 & pids="$$pids $$!"; done; \
status=0; for pid in $$pids; do wait $$pid || status=1; done; \
for item in $(2); do tail -25 $(1)/$$item.log; done; exit $$status
endef

# Offline search of the read and write periods at each corner, all four at once on a quarter of the cores each,
# merged into the committed periods; each bracket must fail at its lower end and pass at its upper one
export RATES_BOUNDS_read_typ_1p20V_25C ?= 600 1000
export RATES_BOUNDS_write_typ_1p20V_25C ?= 600 1000
export RATES_BOUNDS_read_slow_1p08V_125C ?= 1000 1800
export RATES_BOUNDS_write_slow_1p08V_125C ?= 1000 1800
SEARCHED := build/rates/search
rates-search: $(BASELINE_EXTRACTED) $(BASELINE_PATHS) build/extracted/gadice_1.spice | $(VENV_READY)
	rm -rf $(SEARCHED)
	@mkdir -p $(SEARCHED)
	$(call at_once,$(SEARCHED),$(foreach corner,$(CORNERS),read-$(corner) write-$(corner)),\
	    $(PYTHON) -m gadrix.rates $(BASELINE_EXTRACTED) --paths $(BASELINE_PATHS) \
	        --routed $(BASELINE_RESULTS)/6_final.v --lef $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef \
	        --periods $(BASELINE_PERIODS) --cell-netlist build/extracted/gadice_1.spice --own-header \
	        --corner $${item#*-} --kinds $${item%%-*} --workers $$(( $(JOBS) / 4 > 0 ? $(JOBS) / 4 : 1 )) \
	        --work $(SEARCHED)/$$item --search $$(printenv RATES_BOUNDS_$${item%%-*}_$${item#*-}))

# garf16x8's rate bench: what it reads besides its extraction, and its offline period search, the four searches at
# once on a quarter of the cores each, merged into the committed periods
GARF_PERIODS := block/garf16x8/periods.toml
BLOCK_RATES := build/rates/garf16x8
GARF_RATES_INPUTS := --top garf16x8 --prefix garf --routed $(BLOCK_NETLIST) \
    --access $(BLOCK_ACCESS) \
    --lef $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef --lef lef/gadice_1.lef --lef lef/garbuf_1.lef \
    --lef lef/garbuf_2.lef --periods $(GARF_PERIODS) --clock-cap greatest
export GARF_BOUNDS_read_typ_1p20V_25C ?= 600 800
export GARF_BOUNDS_write_typ_1p20V_25C ?= 600 800
export GARF_BOUNDS_read_slow_1p08V_125C ?= 1000 1300
export GARF_BOUNDS_write_slow_1p08V_125C ?= 1000 1300
GARF_SEARCHED := build/rates/garf16x8-search
garf-rates-search: $(BLOCK_EXTRACTED) | $(VENV_READY)
	rm -rf $(GARF_SEARCHED)
	@mkdir -p $(GARF_SEARCHED)
	$(call at_once,$(GARF_SEARCHED),$(foreach corner,$(CORNERS),read-$(corner) write-$(corner)),\
	    $(PYTHON) -m gadrix.rates $(BLOCK_EXTRACTED) $(GARF_RATES_INPUTS) --cell-netlist build/spice/gadice_1.spice \
	        --own-header --corner $${item#*-} --kinds $${item%%-*} --workers $$(( $(JOBS) / 4 > 0 ? $(JOBS) / 4 : 1 )) \
	        --work $(GARF_SEARCHED)/$$item --search $$(printenv GARF_BOUNDS_$${item%%-*}_$${item#*-}))

# The rate bench as signoff runs it at each corner: garf16x8 at its committed periods and one step below, and the
# ratios against the baseline's committed figures once the fresh baseline extraction hashes as theirs
rates-bench:
	$(PYTHON) -m gadrix.rates $(BLOCK_EXTRACTED) $(GARF_RATES_INPUTS) --against $(BASELINE_RATES) \
	    --against-netlist $(BASELINE_EXTRACTED) --summary $(BLOCK_RATES)

# The baseline's whole rate measurement at both corners, each corner with half the cores, written with the hash
# of the extraction it ran on; not run in CI, where the rate bench compares the hash and prints these figures
BASELINE_RATES := block/$(BASELINE)/rates.toml
RATES_REFERENCE ?= $(BASELINE_RATES)
MEASURED := build/rates/measured
baseline-rates: $(BASELINE_EXTRACTED) $(BASELINE_PATHS) build/extracted/gadice_1.spice | $(VENV_READY)
	rm -rf $(MEASURED)
	@mkdir -p $(MEASURED)
	$(call at_once,$(MEASURED),$(CORNERS),$(PYTHON) -m gadrix.rates $(BASELINE_EXTRACTED) --paths $(BASELINE_PATHS) \
	    --routed $(BASELINE_RESULTS)/6_final.v --lef $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef \
	    --periods $(BASELINE_PERIODS) --cell-netlist build/extracted/gadice_1.spice --own-header --corner $$item \
	    --workers $(WORKERS) --work $(MEASURED)/$$item --summary $(MEASURED))
	$(PYTHON) -m gadrix.reference write $(RATES_REFERENCE) --netlist $(BASELINE_EXTRACTED) \
	    $(foreach corner,$(CORNERS),--corner $(corner) $(MEASURED)/$(corner).toml) --require-zero problems \
	    --cost flops_simulated_ns --cost flops_seconds_per_ns --command "make baseline-rates" \
	    --note "The rate bench's read and write sequences at the periods of block/$(BASELINE)/periods.toml, and one step" \
	    --note "below up to the cycle after the first failure, at each corner on the Magic extraction of the routed baseline."

# OpenSTA on the freshly routed baseline, the flow's area and a hand sum of the clock charge against the committed
# figures, after signoff's rate bench has compared the hash; then garf16x8's summaries from the same signoff run
# against its access report, area and hand sum
rates-check: $(BASELINE_PATHS) | $(VENV_READY)
	$(PYTHON) -m gadrix.ratecheck $(BASELINE_RATES) --paths $(BASELINE_PATHS) --verilog $(BASELINE_RESULTS)/6_final.v \
	    --liberty $(KIT_LIBERTY) --netlist $(BASELINE_EXTRACTED) \
	    --report $(BASELINE_RUN)/logs/ihp-sg13g2/$(BASELINE)/base/6_report.json
	$(PYTHON) -m gadrix.ratecheck $(BLOCK_RATES) --access $(BLOCK_ACCESS) --verilog $(BLOCK_NETLIST) \
	    --liberty $(KIT_LIBERTY) --liberty lib/gadrix_$(TYPICAL).lib --netlist $(BLOCK_EXTRACTED) \
	    --report $(BLOCK_RUN)/logs/ihp-sg13g2/garf16x8/base/6_report.json --top garf16x8 --prefix garf

update-views: views
	cp $(LEF) lef/
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/

test: | $(VENV_READY)
	$(PYTHON) -m pytest -q

# kit latch that the strike bench takes for its reference, extracted afresh for the hash of its committed figures
build/extracted/sg13g2_dlhq_1.spice: signoff/gadrix.toml
	$(SIGNOFF) extract signoff/gadrix.toml sg13g2_dlhq_1

signoff: cells views block block-access block-extract build/extracted/sg13g2_dlhq_1.spice baseline-extract
	$(SIGNOFF) run signoff/gadrix.toml

# The kit latch's strike figures at both corners, written with the hash of its extraction; not run in CI, where
# the strike bench compares the hash and prints these figures
DLHQ := build/extracted/sg13g2_dlhq_1.spice
STRIKE_FIGURES := reference/sg13g2_dlhq_1_strike.toml
STRIKE_REFERENCE ?= $(STRIKE_FIGURES)
STRUCK := build/strike/reference
strike-reference: $(DLHQ) | $(VENV_READY)
	rm -rf $(STRUCK)
	@mkdir -p $(STRUCK)
	$(call at_once,$(STRUCK),$(CORNERS),$(PYTHON) -m gadrix.strike --reference $(DLHQ) --reference-only --own-header \
	    --corner $$item --workers $(WORKERS) --work $(STRUCK)/$$item --summary $(STRUCK)/$$item.toml)
	$(PYTHON) -m gadrix.reference write $(STRIKE_REFERENCE) --netlist $(DLHQ) \
	    $(foreach corner,$(CORNERS),--corner $(corner) $(STRUCK)/$(corner).toml) --require-zero undecided_runs \
	    --command "make strike-reference" \
	    --note "Qcrit of sg13g2_dlhq_1's storage nodes qint and qint_b, from the strike bench's search at each corner" \
	    --note "on the netlist that signoff extracts from the kit's layout."

# per-case strike tables of doc/study/strike.rst: gadice_1 from the last signoff run, sg13g2_dlhq_1 from the last
# strike-reference run
STRIKE_RUN := build/signoff/gadrix/spec/seu_gadice_1
strike-tables: | $(VENV_READY)
	$(PYTHON) -m gadrix.striketable $(CORNERS:%=$(STRIKE_RUN)/%/strike_cases.csv) \
	    $(CORNERS:%=$(STRUCK)/%/strike_cases.csv) -o doc/study/strike_cases.rst

# garbuf_1 and garbuf_2 on the read lines against sg13g2_ebufn_2 on the same wires, at both corners
LINES := build/lines
LINE_WORKERS := $(shell echo $$(( $(JOBS) < 3 ? $(JOBS) : 3 )))
LINE_LEF := build/lef/garbuf_1.lef build/lef/garbuf_2.lef

build/extracted/sg13g2_ebufn_2.spice: signoff/gadrix.toml
	$(SIGNOFF) extract signoff/gadrix.toml sg13g2_ebufn_2

lines: build/extracted/garbuf_1.spice build/extracted/garbuf_2.spice build/extracted/sg13g2_ebufn_2.spice \
    $(LINE_LEF) | $(VENV_READY)
	@start=$$(date +%s); \
	$(PYTHON) -m gadrix.lines --netlists build/extracted $(LINE_LEF:%=--lef %) --workers $(LINE_WORKERS) \
	    --work $(LINES) || exit 1; \
	echo "lines took $$(( $$(date +%s) - start )) s"

# A release measures every reference again and fails unless each figure is reproduced exactly, then asks signoff
# for its release bars
RELEASE := build/release
release: cells views block $(DLHQ) baseline-extract | $(VENV_READY)
	@mkdir -p $(RELEASE)
	$(MAKE) --no-print-directory baseline-rates RATES_REFERENCE=$(RELEASE)/rates.toml
	$(PYTHON) -m gadrix.reference compare $(BASELINE_RATES) $(RELEASE)/rates.toml
	$(MAKE) --no-print-directory strike-reference STRIKE_REFERENCE=$(RELEASE)/sg13g2_dlhq_1_strike.toml
	$(PYTHON) -m gadrix.reference compare $(STRIKE_FIGURES) $(RELEASE)/sg13g2_dlhq_1_strike.toml
	$(SIGNOFF) run signoff/gadrix.toml --release

check: cells views block block-pin-grid baseline
	@start=$$(date +%s); $(MAKE) --no-print-directory test || exit 1; \
	    echo "pytest took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory block-cells block-bench block-access block-timing block-insertion block-extract block-read routed-pin-grid || exit 1; \
	    echo "block checks took $$(( $$(date +%s) - start )) s"
	@$(MAKE) --no-print-directory lines
	@start=$$(date +%s); $(MAKE) --no-print-directory baseline-closure baseline-extract || exit 1; \
	    echo "baseline checks took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; status=$$?; \
	    echo "signoff took $$(( $$(date +%s) - start )) s"; [ $$status -eq 0 ] || exit $$status
	$(MAKE) --no-print-directory rates-check

clean:
	rm -rf build
