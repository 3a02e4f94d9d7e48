# ==============================================================================
# Makefile  Views, tests and sign-off of the muster library
# ==============================================================================

PYTHON_BASE ?= $(firstword $(wildcard /usr/bin/python3.11) python3.11)
VENV        := .venv
PYTHON      := $(VENV)/bin/python

# klayout-pex installs on Python 3.12 only. The machine image keeps it among
# the pyenv versions, which the pyenv shims do not select by themselves, so
# its path is found beside the pyenv command; pyenv root is not asked because
# it follows HOME, which CI leaves empty. A python3.12 on the path serves
# where there is no pyenv.
PYENV_ROOT  := $(abspath $(dir $(realpath $(shell command -v pyenv)))/..)
KPEX_PYTHON ?= $(firstword $(wildcard $(PYENV_ROOT)/versions/3.12*/bin/python3.12) python3.12)
KPEX_VENV   := .venv-kpex
CELLS       := INV_1 TAP FILL1 ELFF_NAND2 DDFF_ELM_NAND2 ELFF_MUX2
LOGIC_CELLS := INV_1
FLOP_CELLS  := ELFF_NAND2 DDFF_ELM_NAND2 ELFF_MUX2
DATASHEETS  := $(LOGIC_CELLS) $(FLOP_CELLS)
CORNERS     := typ_1p20V_25C slow_1p08V_125C
CONFIG      := signoff/elff.toml
LIBS        := $(CORNERS:%=build/lib/muster_%.lib)

# The kit's .spiceinit and the sign-off read the kit's name from PDK, so
# every recipe gets it here, whatever the calling shell holds.
export PDK  := ihp-sg13g2

LAYOUT_SOURCES := $(shell find muster/tech muster/layout muster/circuits -name '*.py') muster/build.py
# The method comparison, the cost table and the two constraint checks read
# results and change none.
CHAR_CHECKS    := muster/char/compare.py muster/char/cost.py muster/char/readback.py muster/char/between.py
CHAR_SOURCES   := $(filter-out $(CHAR_CHECKS),$(shell find muster/char -name '*.py'))
VIEW_SOURCES   := $(shell find muster/views -name '*.py')
REPORT_SOURCES := $(shell find muster/reports -name '*.py') muster/circuits/elff.py
KIT_LEF        := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

.PHONY: all build layout reports extracted char compare between study models views block function check test signoff clean

all: views

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(KPEX_VENV)/ready: requirements-kpex.txt
	rm -rf $(KPEX_VENV)
	$(KPEX_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements-kpex.txt
	touch $@

# ------------------------------------------------------------------------------
# Layout views
# ------------------------------------------------------------------------------

# one pattern rule with three targets, so each cell is placed and routed once
build/gds/%.gds build/lef/%.lef build/placement/%.json: $(LAYOUT_SOURCES) muster/views/lef.py $(VENV)/ready
	$(PYTHON) -m muster.build --out build --view gds --view lef --view placement $*

build/cdl/%.cdl: $(LAYOUT_SOURCES) muster/views/cdl.py $(VENV)/ready
	$(PYTHON) -m muster.build --out build --view cdl $*

build/lef/site.lef: $(LAYOUT_SOURCES) muster/views/lef.py $(VENV)/ready
	$(PYTHON) -m muster.build --out build --view lef TAP

LAYOUT := $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/cdl/%.cdl) $(CELLS:%=build/lef/%.lef) build/lef/site.lef

layout: $(LAYOUT)

# ------------------------------------------------------------------------------
# Area and transistor reports
# ------------------------------------------------------------------------------

REPORT_INPUTS := $(FLOP_CELLS:%=build/gds/%.gds) $(FLOP_CELLS:%=build/lef/%.lef) \
                 $(FLOP_CELLS:%=build/cdl/%.cdl) $(FLOP_CELLS:%=build/placement/%.json) build/lef/site.lef

build/doc/area.md: $(REPORT_INPUTS) $(REPORT_SOURCES) signoff/pending $(KIT_LEF) $(VENV)/ready
	$(PYTHON) -m muster.reports.area --cdl build/cdl --out $@ $(FLOP_CELLS)

KIT_LIBS := $(CORNERS:%=$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_%.lib)

build/doc/ppa.md: $(LIBS) $(REPORT_SOURCES) $(KIT_LIBS) $(VENV)/ready
	$(PYTHON) -m muster.reports.ppa --liberty build/lib --out $@

reports: build/doc/area.md build/doc/ppa.md

# ------------------------------------------------------------------------------
# Extraction and characterisation
# ------------------------------------------------------------------------------

build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl build/lef/%.lef build/lef/site.lef
	signoff extract $(CONFIG) $*

extracted: $(CELLS:%=build/extracted/%.spice)

# the kit cells that the energy test runs beside the library's, as a control
KIT_CELLS     := sg13g2_nand2_1 sg13g2_mux2_1 sg13g2_dfrbp_1
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)

$(KIT_EXTRACTED) &:
	signoff extract $(CONFIG) $(KIT_CELLS)

build/char/done: $(CELLS:%=build/extracted/%.spice) $(CHAR_SOURCES) $(LAYOUT_SOURCES)
	@start=$$(date +%s); $(PYTHON) -m muster.char.engine $(CELLS) || exit $$?; \
	    echo "time: characterisation $$(( $$(date +%s) - start )) s"
	touch $@

char: build/char/done

# ------------------------------------------------------------------------------
# Timing views, models and datasheets
# ------------------------------------------------------------------------------

$(LIBS) &: build/char/done $(VIEW_SOURCES)
	$(PYTHON) -m muster.views.liberty $(CELLS)

build/verilog/%.v: build/lib/muster_typ_1p20V_25C.lib $(LAYOUT_SOURCES) $(VIEW_SOURCES)
	$(PYTHON) -m muster.build --out build --view verilog $*

build/doc/datasheets/%.md: build/char/done $(VIEW_SOURCES)
	$(PYTHON) -m muster.views.datasheet --out build/doc/datasheets $*

# The reference method beside the default on the same netlists. It is not
# part of the build, as it takes about three times the default's CPU time.
REFERENCE_LIBS := $(CORNERS:%=build/reference/lib/muster_%.lib)

build/reference/char/done: $(CELLS:%=build/extracted/%.spice) $(CHAR_SOURCES) $(LAYOUT_SOURCES)
	$(PYTHON) -m muster.char.engine --method reference --out build/reference/char $(CELLS)
	touch $@

$(REFERENCE_LIBS) &: build/reference/char/done $(VIEW_SOURCES)
	$(PYTHON) -m muster.views.liberty --results build/reference/char --out build/reference/lib $(CELLS)

build/doc/method_comparison.md: $(LIBS) $(REFERENCE_LIBS)
	$(PYTHON) -m muster.char.compare build/reference/lib build/lib --out $@

compare: build/doc/method_comparison.md

# Constraint tables read by OpenSTA between their points against searches
# there, once outside CI, as it takes about as long as the characterisation.
between: $(LIBS)
	$(PYTHON) -m muster.char.between --liberty build/lib --out build/between

# Sizing study on the schematic and the extraction, and the shared generator
study: $(VENV)/ready $(CELLS:%=build/extracted/%.spice)
	$(PYTHON) -m muster.study.sizing --out build/study/schematic
	$(PYTHON) -m muster.study.sizing --out build/study/extracted --extracted build/extracted
	$(PYTHON) -m muster.study.shared --out build/study/shared

MODELS := $(LIBS) $(CELLS:%=build/verilog/%.v) $(DATASHEETS:%=build/doc/datasheets/%.md)

models: $(MODELS)

build: layout models reports

# ------------------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------------------

cdl/%.cdl: build/cdl/%.cdl
	@mkdir -p cdl && cp $< $@

lef/%.lef: build/lef/%.lef
	@mkdir -p lef && cp $< $@

lib/%.lib: build/lib/%.lib
	@mkdir -p lib && cp $< $@

verilog/%.v: build/verilog/%.v
	@mkdir -p verilog && cp $< $@

doc/datasheets/%.md: build/doc/datasheets/%.md
	@mkdir -p doc/datasheets && cp $< $@

doc/area.md: build/doc/area.md
	@mkdir -p doc && cp $< $@

doc/ppa.md: build/doc/ppa.md
	@mkdir -p doc && cp $< $@

views: build $(CELLS:%=cdl/%.cdl) $(CELLS:%=lef/%.lef) lef/site.lef $(CORNERS:%=lib/muster_%.lib) \
       $(CELLS:%=verilog/%.v) $(DATASHEETS:%=doc/datasheets/%.md) doc/area.md doc/ppa.md

# ------------------------------------------------------------------------------
# Core block
# ------------------------------------------------------------------------------

FLOW_HOME    ?= /opt/orfs/flow
BLOCK_CORES  ?= 2
BLOCK_DIR    := build/block/results/ihp-sg13g2/muster_core/base
BLOCK_INPUTS := $(wildcard die/*.mk die/*.tcl die/*.sdc die/rtl/*.v)
FLOW         := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/die/config.mk \
                WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(BLOCK_CORES)

# The committed Liberty is named by its absolute path, so that the copy rule
# of the committed views never runs a characterisation for the block.
BLOCK_LIBS := $(CORNERS:%=$(CURDIR)/lib/muster_%.lib)

# The resize and clock steps run the project's own Tcl in the flow's setting,
# because the flow's own steps need a buffer that the library lacks.
$(BLOCK_DIR)/6_final.gds: $(LAYOUT) $(BLOCK_LIBS) $(BLOCK_INPUTS)
	rm -rf build/block
	@start=$$(date +%s); \
	$(FLOW) 3_3_place_gp && \
	$(FLOW) run RUN_SCRIPT=$(CURDIR)/die/resize.tcl RUN_LOG_NAME_STEM=3_4_place_resized && \
	$(FLOW) place && \
	$(FLOW) run RUN_SCRIPT=$(CURDIR)/die/clock.tcl RUN_LOG_NAME_STEM=4_1_cts && \
	$(FLOW) finish || exit $$?; \
	echo "time: block flow $$(( $$(date +%s) - start )) s"

block: $(BLOCK_DIR)/6_final.gds

# ------------------------------------------------------------------------------
# Function on the second extraction
# ------------------------------------------------------------------------------

FUNCTION_SOURCES := $(shell find muster/function -name '*.py')

build/function/done: $(FLOP_CELLS:%=build/gds/%.gds) $(FLOP_CELLS:%=build/cdl/%.cdl) build/gds/TAP.gds \
                     $(FLOP_CELLS:%=build/verilog/%.v) $(LIBS) $(FUNCTION_SOURCES) $(KPEX_VENV)/ready
	@start=$$(date +%s); $(PYTHON) -m muster.function.check $(FLOP_CELLS) || exit $$?; \
	    echo "time: function check $$(( $$(date +%s) - start )) s"
	touch $@

function: build/function/done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Test modules run side by side, one module to a worker, so that the fixtures
# that a module shares among its cases are made once.
test: $(VENV)/ready $(KPEX_VENV)/ready extracted $(KIT_EXTRACTED) $(LIBS) $(CELLS:%=build/verilog/%.v)
	@start=$$(date +%s); $(PYTHON) -m pytest -q -p no:cacheprovider -n auto --dist loadfile tests || exit $$?; \
	    echo "time: unit tests $$(( $$(date +%s) - start )) s"

signoff: build block
	@start=$$(date +%s); signoff run $(CONFIG) || exit $$?; \
	    echo "time: signoff run $$(( $$(date +%s) - start )) s"

check: test function signoff

clean:
	rm -rf build
