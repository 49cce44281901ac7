# ============================================================================
# Makefile    olax-ratio flow and tests
# ============================================================================

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON  ?= $(or $(PYTHON_EXE),python3)

CELLS   := olax_bitcell
GDS     := $(CELLS:%=build/layout/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)

.PHONY: all layout signoff test unit layout-test pending clean

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
all: signoff

layout: $(GDS) $(LEF)

build/layout/olax_bitcell.gds build/lef/olax_bitcell.lef &: layout/olax_bitcell.tcl design/olax_bitcell.sizes.tcl
	rm -f build/layout/olax_bitcell.gds build/lef/olax_bitcell.lef
	$(MAGIC) layout/olax_bitcell.tcl </dev/null
	test -s build/layout/olax_bitcell.gds
	test -s build/lef/olax_bitcell.lef

signoff: layout
	signoff run signoff/olax.toml

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: unit layout layout-test pending signoff

unit:
	tclsh tests/snm_test.tcl
	tclsh tests/sizes_test.tcl

layout-test: layout
	$(PYTHON) tests/labels_test.py
	$(PYTHON) tests/layout_test.py

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
