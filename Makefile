# ============================================================================
# Makefile    olax-ratio flow and tests
# ============================================================================

SHELL   := /bin/bash
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON  ?= $(or $(PYTHON_EXE),python3)

OLAX    := tclsh tool/olax
JOBS    ?= $(shell nproc)

CELLS   := olax_bitcell olax_senseamp
GDS     := $(CELLS:%=build/layout/%.gds)
ARRAY   := build/layout/olax_array8x8.gds build/layout/olax_array8x8.spice
LEF     := $(CELLS:%=build/lef/%.lef)
CORNERS := tt_m40 tt_27 tt_150 ff_m40 ff_27 ff_150 ss_m40 ss_27 ss_150 \
           sf_m40 sf_27 sf_150 fs_m40 fs_27 fs_150
SWEEPS  := $(CORNERS:%=build/sweep/%/tables.tcl)

# the array bench's tt_27 run in the sign-off, which column-check reads
ARRAY_RUN := build/signoff/olax/spec/array/tt_27/run.log

.PHONY: size-column column-schematic column-size-check bench-cost sweep-tests cost-test datasheet datasheet-check curves-test spread spread-test spread-check crossings all sweep size sizing-map size-sense array-stimulus layout signoff compare test unit bench-test size-check map-check sense-check sense-test second-sim layout-test array-check array-schematic column-check outline-check compare-check pending clean

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
all: size size-sense signoff compare
	$(MAKE) datasheet

# one ngspice run per corner, as many at once as there are cores
sweep:
	$(MAKE) -j$(JOBS) $(SWEEPS)

build/sweep/%/tables.tcl: tool/olax tool/lib/input.tcl tool/lib/sweep.tcl design/olax.dict signoff/olax.limits.toml
	$(OLAX) sweep -corner $*

# cells scored on as many workers as there are cores
size: sweep
	JOBS=$(JOBS) $(OLAX) size

# the score map at the chosen length, from the map that olax size wrote
sizing-map: size
	gnuplot -e "map='build/size/map.tsv'; out='runs/sizing_map.svg'" runs/sizing_map.gp

# the sense amplifier from the same sweeps, before any layout
size-sense: sweep
	$(OLAX) size-sense

# the column's precharge, write stack and replica timer from the same sweeps
size-column: sweep
	$(OLAX) size-column

# the column bench on the schematic at every corner beside its predictions,
# outside CI; it rewrites runs/column.md. The column's rows join the
# sign-off with its layout.
column-schematic: sweep
	tclsh runs/column.tcl -jobs $(JOBS)

# the array bench's sources, from the vector file that the column model reads
array-stimulus:
	tclsh tool/array stimulus -vectors tests/cases/array_pattern.vec -out benches/array_stimulus.inc

layout: $(GDS) $(LEF) $(ARRAY)

build/layout/olax_bitcell.gds build/lef/olax_bitcell.lef &: layout/olax_bitcell.tcl layout/olax_bitcell_outline.tcl layout/draw.tcl \
                                                           design/olax_bitcell.sizes.tcl
	rm -f build/layout/olax_bitcell.gds build/lef/olax_bitcell.lef
	$(MAGIC) layout/olax_bitcell.tcl </dev/null
	test -s build/layout/olax_bitcell.gds
	test -s build/lef/olax_bitcell.lef

# the amplifier takes its width and bit line tracks from the bit cell's plan
build/layout/olax_senseamp.gds build/lef/olax_senseamp.lef &: layout/olax_senseamp.tcl layout/olax_bitcell_outline.tcl layout/draw.tcl \
                                                             design/olax_senseamp.sizes.tcl design/olax_bitcell.sizes.tcl
	rm -f build/layout/olax_senseamp.gds build/lef/olax_senseamp.lef
	$(MAGIC) layout/olax_senseamp.tcl </dev/null
	test -s build/layout/olax_senseamp.gds
	test -s build/lef/olax_senseamp.lef

# the array redraws whenever either cell does; its schematic is typed by the
# same script
$(ARRAY) &: layout/olax_array.tcl layout/olax_array_netlist.tcl layout/draw.tcl $(GDS)
	rm -f $(ARRAY)
	$(MAGIC) layout/olax_array.tcl </dev/null
	test -s build/layout/olax_array8x8.gds
	test -s build/layout/olax_array8x8.spice

# refreshes the committed array schematic from the layout script
array-schematic: build/layout/olax_array8x8.spice
	cp build/layout/olax_array8x8.spice cells/olax_array8x8.spice

signoff: layout
	signoff run signoff/olax.toml

# predictions beside the sign-off figures, into runs/prediction.md
compare: size signoff
	$(OLAX) compare

# the datasheet and its figures from the outputs of the sign-off and the
# sizing that make leaves, and the study reports
datasheet:
	$(OLAX) datasheet

# the corner crossing study on a copy of the last commit, outside CI; it
# rewrites runs/crossings.md
crossings:
	tclsh runs/crossings.tcl -jobs $(JOBS)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
# $(call reproduced,BUILT,COMMITTED,TOOL) fails unless the file a tool
# wrote in this run equals the committed one
define reproduced
	@if ! cmp -s $(1) $(2); then \
	    echo "error: $(3) does not reproduce $(2)"; \
	    diff $(2) $(1); \
	    exit 1; \
	fi
	@echo "$@: $(2) reproduced"
endef

# The sign-off needs only the layouts, which draw from the committed sizes
# files, so it is listed first and runs beside the sweeps and the sizing
# checks, as many parts at once as JOBS allows. The reproduction checks
# compare the sizes afterwards. Each part prints its output when it ends,
# and the open items come last.
CHECKS := signoff unit bench-cost sweep size-check map-check sense-check column-size-check sweep-tests layout-test array-check \
          column-check outline-check compare-check spread-check curves-test datasheet-check

test:
	$(MAKE) -j$(JOBS) --output-sync=target $(CHECKS)
	@$(MAKE) --no-print-directory pending

unit:
	tclsh tests/snm_test.tcl
	tclsh tests/models_test.tcl
	tclsh tests/sizes_test.tcl
	tclsh tests/dict_test.tcl
	tclsh tests/engine_test.tcl
	tclsh tests/size_bench_test.tcl
	tclsh tests/compare_test.tcl
	tclsh tests/array_bench_test.tcl
	tclsh tests/column_test.tcl
	tclsh tests/crossings_test.tcl
	tclsh tests/datasheet_test.tcl

# Parts of `make test` that run one ngspice run at a time for most of
# their length run side by side, two at a time, each printing its output
# when it ends
bench-cost:
	$(MAKE) -j2 --output-sync=target bench-test cost-test

sweep-tests: sweep
	$(MAKE) -j2 --output-sync=target sense-test second-sim spread-test

# the cost benchmark's scoring, picking and reading, then the short form of
# its three searches (three cells at tt_27) against a hand count of runs;
# the full benchmark, `tclsh runs/cost.tcl run`, runs outside CI
cost-test:
	$(PYTHON) tests/cost_evolution_test.py
	PYTHON_EXE=$(PYTHON) tclsh tests/cost_test.tcl

# state, side and gmin checks of the cell benches, on the schematic
bench-test:
	tclsh tests/bench_test.tcl

# the committed sizes must be what the tool chooses from fresh sweeps
size-check: sweep
	JOBS=$(JOBS) $(OLAX) size -sizes build/size/olax_bitcell.sizes.tcl
	$(call reproduced,build/size/olax_bitcell.sizes.tcl,design/olax_bitcell.sizes.tcl,olax size)

map-check: size-check
	rm -f build/size/sizing_map.svg
	gnuplot -e "map='build/size/map.tsv'; out='build/size/sizing_map.svg'" runs/sizing_map.gp
	$(call reproduced,build/size/sizing_map.svg,runs/sizing_map.svg,runs/sizing_map.gp)

sense-check: sweep
	$(OLAX) size-sense -sizes build/size/olax_senseamp.sizes.tcl
	$(call reproduced,build/size/olax_senseamp.sizes.tcl,design/olax_senseamp.sizes.tcl,olax size-sense)

# the column's sizes, then its netlists typed from them, then its tests
column-size-check: sweep
	$(OLAX) size-column -sizes build/size/olax_column16.sizes.tcl
	$(call reproduced,build/size/olax_column16.sizes.tcl,design/olax_column16.sizes.tcl,olax size-column)
	rm -rf build/column16
	mkdir -p build/column16
	tclsh cells/column16_netlist.tcl -out build/column16
	$(call reproduced,build/column16/olax_column16.spice,cells/olax_column16.spice,cells/column16_netlist.tcl)
	$(call reproduced,build/column16/olax_replica16.spice,cells/olax_replica16.spice,cells/column16_netlist.tcl)
	tclsh tests/column16_test.tcl

# Pelgrom arithmetic, choice and predictions against the sense benches
sense-test: sweep
	tclsh tests/sense_test.tcl

second-sim: sweep
	tclsh tests/second_sim_test.tcl

# the spread arithmetic, the sample reader and one slope against ngspice
spread-test: sweep
	tclsh tests/spread_test.tcl

layout-test: layout
	$(PYTHON) tests/labels_test.py
	$(PYTHON) tests/layout_test.py
	$(PYTHON) tests/outline_test.py
	$(PYTHON) tests/render_test.py

# the committed array schematic must be what the layout script types
array-check: build/layout/olax_array8x8.spice
	tclsh tests/array_test.tcl
	$(call reproduced,build/layout/olax_array8x8.spice,cells/olax_array8x8.spice,layout/olax_array.tcl)

# the column model's reads against the array bench's tt_27 run, then the
# planted model bug, which the same comparison must catch
column-check: signoff
	rm -rf build/column
	mkdir -p build/column
	tclsh tool/array reads -log $(ARRAY_RUN) -vdd 3.3 > build/column/spice_tt_27.txt
	tclsh tool/column reads -build build/column/model > build/column/model.txt
	tclsh tool/column compare build/column/model.txt build/column/spice_tt_27.txt
	tclsh tests/column_test.tcl --signoff build/column/spice_tt_27.txt

# the outline procedure's area against the sign-off figure
outline-check: signoff
	$(PYTHON) tests/outline_test.py --signoff build/signoff/olax/report.json

# the committed prediction report must be what this run's comparison writes
compare-check: size-check signoff
	rm -f build/compare/prediction.md
	$(OLAX) compare -out build/compare/prediction.md
	$(call reproduced,build/compare/prediction.md,runs/prediction.md,olax compare)

# the committed spread report must be what this run's samples give
spread-check: sweep signoff
	rm -f build/spread/spread.md
	$(OLAX) spread -out build/spread/spread.md
	$(call reproduced,build/spread/spread.md,runs/spread.md,olax spread)

# the datasheet's curves: readers, and one point of the read butterfly
# rerun from the sign-off beside the prediction
curves-test: sweep signoff
	tclsh tests/curves_test.tcl

# The committed datasheet and its SVG figures must be what this run's
# sign-off gives, byte for byte. The layout pictures are PNG from KLayout,
# whose bytes carry KLayout's own view box, so they are compared by image
# size only.
DATASHEET_SVG := $(notdir $(wildcard doc/figures/*.svg))
DATASHEET_PNG := $(notdir $(wildcard doc/figures/*.png))
datasheet-check: size-check sense-check signoff
	rm -rf build/datasheet/doc
	$(OLAX) datasheet -out build/datasheet/doc/olax_datasheet.md -figures build/datasheet/doc/figures
	$(call reproduced,build/datasheet/doc/olax_datasheet.md,doc/olax_datasheet.md,olax datasheet)
	@if [ "$$(cd build/datasheet/doc/figures && ls)" != "$$(cd doc/figures && ls *.svg *.png | sort)" ]; then \
	    echo "error: olax datasheet draws other figures than doc/figures holds"; exit 1; \
	fi
	@for figure in $(DATASHEET_SVG); do \
	    if ! cmp -s build/datasheet/doc/figures/$$figure doc/figures/$$figure; then \
	        echo "error: olax datasheet does not reproduce doc/figures/$$figure"; exit 1; \
	    fi; \
	done
	@for figure in $(DATASHEET_PNG); do \
	    $(PYTHON) -c 'import sys; built, kept = (open(p, "rb").read()[12:24] for p in sys.argv[1:]); sys.exit(0 if built[:4] == b"IHDR" and built == kept else "error: " + sys.argv[2] + " differs in size from the picture drawn")' \
	        build/datasheet/doc/figures/$$figure doc/figures/$$figure || exit 1; \
	done
	@echo "datasheet-check: doc/olax_datasheet.md and $(words $(DATASHEET_SVG)) SVG figures reproduced, $(words $(DATASHEET_PNG)) pictures of the same size"

# the predicted read SNM spread beside the sign-off's samples
spread: sweep signoff
	$(OLAX) spread

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
