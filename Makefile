JOBS := $(shell nproc)
MAKEFLAGS += --jobs=$(JOBS) --output-sync=line
export PDK_ROOT ?= /opt/pdk
VENV := .venv
SETUP := $(VENV)/installed
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python
ELVT := $(CURDIR)/$(VENV)/bin/elvt
BUILD := build
CORNER := tt_025C_1v80
HD := sky130_fd_sc_hd
HD_CELLS := tests/cases/first_cells.txt
HD_CELL_STAMP := $(BUILD)/cells/$(HD)/$(CORNER)/cells.done
HD_LIB := $(BUILD)/lib/$(HD)__$(CORNER).lib
SOURCES := $(wildcard src/elvt/*.py src/elvt/decks/*.sp src/elvt/decks/*.py)

.PHONY: all setup sweep fit lib ci test sta yosys signoff pending sample clean
.DELETE_ON_ERROR:

all: fit lib sta yosys signoff

setup: $(SETUP)

# the package and its Python dependencies, in a virtual environment of Python 3.11
$(SETUP): pyproject.toml
	python3.11 -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))'
	python3.11 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

FLAVOURS := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_hvt
SWEEPS := $(foreach flavour,$(FLAVOURS),$(BUILD)/sweep/sky130_fd_pr__$(flavour).npz)
FITS := $(foreach flavour,$(FLAVOURS),$(BUILD)/fit/sky130_fd_pr__$(flavour).json)

sweep: $(SWEEPS)

fit: $(FITS)

# each sweep shares its geometries among all the cores, so one recipe runs them one after another
$(SWEEPS) &: $(SOURCES) $(HD_CELLS) | $(SETUP)
	for flavour in $(FLAVOURS); do \
		$(ELVT) --build $(BUILD) sweep --device sky130_fd_pr__$$flavour --l-sweep --vsb 0,0.6 --vbs-fwd 0.45 \
			--cells $(HD_CELLS) --jobs $(JOBS) || exit 1; done

$(FITS) &: $(SWEEPS) | $(SETUP)
	$(ELVT) --build $(BUILD) fit

lib: $(HD_LIB)

# elvt shares the states and arcs of every cell among its own workers, one a core, so make runs it once
# after the fit, so that the sweeps and the cells do not share the cores
$(HD_CELL_STAMP): $(SOURCES) $(HD_CELLS) | $(SETUP) $(FITS)
	$(ELVT) --build $(BUILD) leak --kit sky130hd --cells $(HD_CELLS) --jobs $(JOBS)
	touch $@

$(HD_LIB): $(HD_CELL_STAMP) | $(SETUP)
	$(ELVT) --build $(BUILD) merge --kit sky130hd --cells $(HD_CELLS) --output $@

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

sta: $(HD_LIB)
	@mkdir -p $(BUILD)/sta
	ELVT_LIBERTY="$(HD_LIB)" sta -no_splash -exit sta/read_libs.tcl > $(BUILD)/sta/read_libs.log 2>&1 \
		|| { cat $(BUILD)/sta/read_libs.log; exit 1; }
	@cat $(BUILD)/sta/read_libs.log
	@if grep -Ei 'warning|error' $(BUILD)/sta/read_libs.log; then echo "OpenSTA: the library reads with warnings"; exit 1; fi

# ABC's mapper needs a two-input NAND and a buffer in the library
ABC_CELLS := nand2_1 buf_1

yosys: $(HD_LIB)
	@mkdir -p $(BUILD)/yosys
	@for cell in $(ABC_CELLS); do grep -q "cell (\"$(HD)__$$cell\")" $(HD_LIB) \
		|| { echo "Yosys: $(HD_LIB) lacks $(HD)__$$cell, which ABC needs to map"; exit 1; }; done
	ln -sf ../lib/$(notdir $(HD_LIB)) $(BUILD)/yosys/cells.lib
	TMPDIR=/tmp yosys -q -l $(BUILD)/yosys/map.log -s yosys/map.ys
	@if grep -Ei '^warning|error' $(BUILD)/yosys/map.log; then echo "Yosys: warnings while mapping"; exit 1; fi
	ELVT_LIBERTY="$(HD_LIB)" ELVT_NETLIST=$(BUILD)/yosys/design.v \
		sta -no_splash -exit sta/time_design.tcl > $(BUILD)/yosys/time_design.log 2>&1 \
		|| { cat $(BUILD)/yosys/time_design.log; exit 1; }
	@cat $(BUILD)/yosys/time_design.log
	@if grep -Ei 'warning|error|unconstrained|no paths' $(BUILD)/yosys/time_design.log; then \
		echo "OpenSTA: the mapped design does not time cleanly"; exit 1; fi

signoff: $(HD_LIB) $(FITS)
	signoff run signoff/hd.toml

sample: $(HD_LIB)
	@mkdir -p liberty
	cp $(HD_LIB) liberty/$(notdir $(HD_LIB))

pending: | $(SETUP)
	@$(ELVT) pending

ci: test fit lib sta yosys pending

clean:
	rm -rf $(BUILD)
