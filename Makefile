# Walspar build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
FLOW_SOURCES := rtl/walspar_ctrl.sv flow/run.sh flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl) \
  flow/report.py scripts/netlist_to_spice.py
GENERATED := spice/column.sp spice/row_decoder.sp spice/walspar.sp \
  benches/top_stimulus.sp benches/ripple_stimulus.sp benches/column_stimulus.sp benches/macro_stimulus.sp \
  benches/standby_stimulus.sp benches/pin_stimulus.sp

.PHONY: all setup cells rtl sequencer netlists check-generated test top energy macro standby pins sim logic sweep plots signoff clean

all: cells rtl sequencer netlists layout

# Install what the build uses
setup: build/.setup

build/.setup:
	@mkdir -p build
	@echo "checking tools"
	@missing=""; for tool in make iverilog; do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing >/dev/null; \
	fi
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest
	@$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check klayout
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	@for tool in ngspice xschem yosys magic signoff; do \
	  command -v $$tool >/dev/null || { echo "$$tool is missing: it comes with the machine image, see README"; exit 1; }; \
	done
	@test -f $(STDCELL_SPICE) || { echo "the IHP SG13G2 kit is missing under $(PDK_ROOT)"; exit 1; }
	@touch $@

# Netlist leaf cells
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	@echo "netlisting $*"
	@HOME=$(XSCHEM_HOME) xschem -n -s -q -x -r --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/cells $< >build/cells/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/cells/$*.log; exit 1; }

# Synthesise the sequencer for the logic bench
rtl: build/rtl/walspar_ctrl.v

build/rtl/walspar_ctrl.v: rtl/walspar_ctrl.sv rtl/synth.tcl
	@mkdir -p build/rtl
	@echo "synthesising walspar_ctrl"
	@yosys -q -l build/rtl/synth.log -c rtl/synth.tcl >/dev/null

# Place and route the sequencer and write it with its wire load for the testbenches
sequencer: build/rtl/walspar_ctrl.spice

build/rtl/walspar_ctrl.spice: $(FLOW_SOURCES)
	@mkdir -p build/rtl
	@echo "placing and routing walspar_ctrl"
	@FLOW_BUILD=$(CURDIR)/build/flow FLOW_SIMULATED= bash flow/run.sh
	@cp build/flow/walspar_ctrl.spice $@

# Type out the regular netlists and bench stimulus
netlists:
	@$(PYTHON) spice/generate.py
	@cd benches && $(PYTHON) stimulus.py

check-generated: netlists
	@git diff --quiet -- $(GENERATED) || { echo "committed generated files differ from their generators"; git diff --stat -- $(GENERATED); exit 1; }

# Project tests
test: setup all check-generated layout-rules
	@echo "running the project's tests"
	@$(PYTHON) -m pytest -q tests

# Main job: the top bench at one corner (CORNER=tt by default)
top: setup all
	signoff sim signoff/walspar.toml top --corner $(CORNER)

# Energy budget lines of each supply branch at typical
energy: setup all
	signoff sim signoff/walspar.toml energy --corner tt

# The full macro, every cell real, writing and reading two rows above the slice
macro: setup all
	signoff sim signoff/walspar.toml macro --corner tt

# Standby current of the full macro at the five corners, and its datasheet table
STANDBY_RUN = make standby on $(shell git rev-parse --short HEAD) on $(shell date -u +%F)
standby: setup all
	signoff sim signoff/walspar.toml standby --corner tt,slow,fast,sf,fs -j 3 --out build/standby
	$(PYTHON) scripts/datasheet_tables.py collect build/standby/spec --benches standby --run "$(STANDBY_RUN)" \
	  -o doc/standby_figures.csv
	$(PYTHON) scripts/datasheet_tables.py render --standby doc/standby_figures.csv -o doc/standby.rst

# Capacitance of every input pin at the five corners, for the datasheet's port table, outside CI
# The top, ripple and column testbenches load their timed inputs up to clk from
# this file's tt figures (benches/stimulus.py), so run make netlists after it.
PINS_RUN = make pins on $(shell git rev-parse --short HEAD) on $(shell date -u +%F)
pins: setup all
	signoff sim signoff/walspar.toml pins --corner tt,slow,fast,sf,fs -j 2 --out build/pins
	$(PYTHON) scripts/datasheet_tables.py collect build/pins/spec --benches pins --run "$(PINS_RUN)" \
	  -o doc/pin_capacitance.csv
	$(PYTHON) scripts/datasheet_tables.py render --pins doc/pin_capacitance.csv -o doc/pin_capacitance.rst

# One bench at one corner while designing: make sim BENCH=snm CORNER=slow
sim: setup all
	signoff sim signoff/walspar.toml $(BENCH) --corner $(CORNER)

logic: setup rtl
	bash scripts/logic_bench.sh

# Leakage against gate length of both device families, and of the cell against its access length
sweep: setup cells
	$(PYTHON) scripts/leakage_sweep.py
	$(PYTHON) scripts/access_length_sweep.py

# Datasheet curves (the butterfly, read and corner plots need their runs first)
COLUMN_RUNS := build/signoff/walspar.sim.column/spec/column
plots: sweep all
	signoff sim signoff/walspar.toml snm --corner tt --samples 0
	signoff sim signoff/walspar.toml column --corner tt,slow,fast,sf,fs -j 2
	$(PYTHON) scripts/plot_leakage.py
	$(PYTHON) scripts/plot_butterfly.py
	$(PYTHON) scripts/plot_yield.py
	$(PYTHON) scripts/plot_read.py --run $(COLUMN_RUNS)/slow
	$(PYTHON) scripts/plot_corners.py $(addprefix $(COLUMN_RUNS)/,tt slow fast sf fs)

# Draw the column slice in Magic, and its schematic netlist for LVS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SLICE_CELLS := $(addprefix build/cells/,bitcell.spice precharge.spice sense_amplifier.spice write_driver.spice shift_mux.spice)
.PHONY: layout
layout: build/layout/column_slice.gds build/cells/column_slice.spice

build/layout/column_slice.gds: layout/column_slice.tcl
	@mkdir -p build/layout
	@echo "drawing column_slice"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/column_slice.tcl >build/layout/column_slice.log 2>&1 </dev/null
	@grep "magic drc" build/layout/column_slice.log || true
	@test -s $@ || { echo "magic wrote no GDS"; tail -20 build/layout/column_slice.log; exit 1; }

build/cells/column_slice.spice: $(SLICE_CELLS) spice/column_slice.sp
	@echo "writing the column_slice netlist with its leaf cells"
	@cat $^ >$@

# Picture of the drawn slice for the documents
.PHONY: layout-plot
layout-plot: build/layout/column_slice.gds
	$(PYTHON_EXE) scripts/plot_layout.py

# Measure LU.b and the wide-line spacing rules on the column slice
.PHONY: layout-rules
layout-rules: setup build/layout/column_slice.gds
	$(PYTHON) scripts/layout_rules.py build/layout/column_slice.gds

# Timing-yield model: access length sweep and tail check, outside CI
.PHONY: size tail-check
size: setup all
	$(PYTHON) model/size.py

tail-check: setup all
	$(PYTHON) model/tail_check.py

# Write, sense, snm and column testbenches at the four corner crossings, outside CI
.PHONY: crossings
crossings: setup all
	$(PYTHON) scripts/crossings.py

signoff: setup all
	signoff run signoff/walspar.toml

clean:
	rm -rf build

# Place and route the sequencer again with the stock OpenROAD flow
.PHONY: flow
flow: setup
	$(MAKE) -B sequencer

# Datasheet tables from a sign-off run, for example
# make datasheet RUN="CI run of 1234abc on 2026-12-25"
SIGNOFF_SPEC ?= build/signoff/walspar/spec
.PHONY: datasheet
datasheet:
	@test -n "$(RUN)" || { echo "name the run: make datasheet RUN=\"CI run of COMMIT on DATE\""; exit 1; }
	$(PYTHON) scripts/datasheet_tables.py collect $(SIGNOFF_SPEC) --run "$(RUN)" -o doc/run_figures.csv
	$(PYTHON) scripts/datasheet_tables.py render doc/run_figures.csv -o doc/characteristics.rst
	$(PYTHON) scripts/datasheet_tables.py readme $(SIGNOFF_SPEC)/table.md --run "$(RUN)" -o README.md
