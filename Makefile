# Walspar build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem_home

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all cells clean

all: cells

# Netlist leaf cells
cells: $(CELL_NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(XSCHEM_HOME)/.xschem
	@echo "netlisting $*"
	@HOME=$(XSCHEM_HOME) xschem -n -s -q -x -r --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/cells $< >build/cells/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/cells/$*.log; exit 1; }

clean:
	rm -rf build
