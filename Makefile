# ==============================================================================
# Makefile  Views, tests and sign-off of the muster library
# ==============================================================================

PYTHON_BASE ?= $(firstword $(wildcard /usr/bin/python3.11) python3.11)
VENV        := .venv
PYTHON      := $(VENV)/bin/python
CELLS       := INV_1 TAP
SOURCES     := $(shell find muster -name '*.py')

.PHONY: all build views check test signoff clean

all: views

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

$(VENV)/ready: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Built views
# ------------------------------------------------------------------------------

build/gds/%.gds: $(SOURCES) $(VENV)/ready
	$(PYTHON) -m muster.build --out build --view gds $*

build/cdl/%.cdl: $(SOURCES) $(VENV)/ready
	$(PYTHON) -m muster.build --out build --view cdl $*

build/lef/%.lef: $(SOURCES) $(VENV)/ready
	$(PYTHON) -m muster.build --out build --view lef $*

build/lef/site.lef: $(SOURCES) $(VENV)/ready
	$(PYTHON) -m muster.build --out build --view lef TAP

build/verilog/%.v: $(SOURCES) $(VENV)/ready
	$(PYTHON) -m muster.build --out build --view verilog $*

BUILT := $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/cdl/%.cdl) $(CELLS:%=build/lef/%.lef) \
         build/lef/site.lef $(CELLS:%=build/verilog/%.v)

build: $(BUILT)

# ------------------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------------------

cdl/%.cdl: build/cdl/%.cdl
	@mkdir -p cdl && cp $< $@

lef/%.lef: build/lef/%.lef
	@mkdir -p lef && cp $< $@

verilog/%.v: build/verilog/%.v
	@mkdir -p verilog && cp $< $@

views: build $(CELLS:%=cdl/%.cdl) $(CELLS:%=lef/%.lef) lef/site.lef $(CELLS:%=verilog/%.v)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: $(VENV)/ready
	@start=$$(date +%s); $(PYTHON) -m pytest -q -p no:cacheprovider tests || exit $$?; \
	    echo "time: unit tests $$(( $$(date +%s) - start )) s"

signoff: build
	@start=$$(date +%s); signoff run signoff/elff.toml || exit $$?; \
	    echo "time: signoff run $$(( $$(date +%s) - start )) s"

check: test signoff

clean:
	rm -rf build
