# omber12t: generator, cell views and the fabric tile
#
#   make        tools, every cell's layout, GDS, LEF, schematic and Verilog, the tile and the Liberty
#   make test   unit tests, a full rebuild from source, signoff run and the pending list
#   make bench  omber-gen timed on one core on every library and generator test cell, as a table
#   make gentest  the generator's test cells (drives 1, 2 and 4, the large ones 1), with GDS and LEF

SHELL := /bin/bash
.DEFAULT_GOAL := all

# cells as FAMILY_DRIVE, drawn from cells/FAMILY.sp
CELLS := inv_1 cfglatch_1 dmux4_1

LIBRARY    := omber12t
BUILD      := build
TEMPLATE   := template/omber12t.tmpl
CMAKE_DIR  := $(BUILD)/cmake
OMBER_GEN  := $(CMAKE_DIR)/omber-gen
OMBER_CHAR := $(CMAKE_DIR)/omber-char
OMBER_SPECIFY := $(CMAKE_DIR)/omber-specify
LIBERTY    := lib/$(LIBRARY)__tt_025C_1v80.lib
NUM_CORES  ?= $(shell nproc 2>/dev/null || echo 2)
# the PDK and the OpenROAD flow's folder, exported for every tool that make starts
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Magic without its rc file falls back to a bare technology and writes empty views
# without an error, so a run of Magic stops make when the rc file is missing.
MAGIC       = $(if $(wildcard $(MAGICRC)),magic -dnull -noconsole -rcfile $(MAGICRC),$(error \
               PDK_ROOT is $(PDK_ROOT), which has no $(MAGICRC:$(PDK_ROOT)/%=%)))
SIGNOFF    ?= signoff
PYTHON_EXE ?= python3

CELL_NAMES := $(CELLS:%=$(LIBRARY)__%)
MAGS       := $(CELL_NAMES:%=$(BUILD)/mag/%.mag)
GDS        := $(CELL_NAMES:%=$(BUILD)/gds/%.gds)
LEFS       := $(CELL_NAMES:%=$(BUILD)/lef/%.lef)
VERILOG    := $(CELL_NAMES:%=$(BUILD)/verilog/%.v)
CHARS      := $(CELL_NAMES:%=char/%.char)
BUILT_LIBERTY := $(BUILD)/$(LIBERTY)

TILE_CELLS := $(CELL_NAMES)
include tile/tile.mk
include tests/generator.mk

.PHONY: all tools library views verilog lib lib-update kit-deck unit-tests test bench lef-update verilog-update check-figures \
	check-keeper bench-values clean
all: tools library verilog tile lib kit-deck bench-values

# tools
tools: $(OMBER_GEN) $(OMBER_SPECIFY) $(OMBER_CHAR)

$(OMBER_GEN) $(OMBER_SPECIFY) $(OMBER_CHAR) &: CMakeLists.txt tests/CMakeLists.txt \
		$(wildcard src/*.cpp src/*.hpp src/specify/*.cpp src/specify/*.hpp src/char/*.cpp src/char/*.hpp) \
		$(wildcard tests/*.cpp tests/*.cmake)
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(CMAKE_DIR) -j $(NUM_CORES)

# Layout from the netlist. Exit 3 means that every view was written with open
# nets, which scripts/check_opens.py and signoff judge later, so only that
# status is let through.
define cell_rules
$(BUILD)/mag/$(LIBRARY)__$(1).mag: cells/$(word 1,$(subst _, ,$(1))).sp $(TEMPLATE) $(OMBER_GEN)
	$(OMBER_GEN) --template $(TEMPLATE) --netlist $$< --drive $(word 2,$(subst _, ,$(1))) --out $(BUILD) \
		|| [ $$$$? -eq 3 ]
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))

# GDS and LEF from Magic
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef &: $(BUILD)/mag/%.mag scripts/mag2views.tcl
	@mkdir -p $(BUILD)/views
	CELL=$* MAGDIR=$(BUILD)/mag OUTDIR=$(BUILD) $(MAGIC) scripts/mag2views.tcl > $(BUILD)/views/$*.log 2>&1 \
		|| { tail -n 20 $(BUILD)/views/$*.log; exit 1; }

library: $(MAGS) $(GDS) $(LEFS)
views: $(GDS) $(LEFS)

# committed LEF follows the built one; signoff's rebuilt check compares them
lef-update: $(LEFS)
	cp $(LEFS) lef/

# Verilog models: the hand-written function with a specify block from Liberty
$(BUILD)/verilog/%.v: verilog/models/%.v $(LIBERTY) $(OMBER_SPECIFY)
	$(OMBER_SPECIFY) --lib $(LIBERTY) --model $< --out $@

verilog: $(VERILOG)

verilog-update: $(VERILOG)
	cp $(VERILOG) verilog/

# Liberty at tt from the netlists that signoff extracts
lib: $(BUILT_LIBERTY)

$(BUILT_LIBERTY): $(OMBER_CHAR) $(CHARS) $(MAGS) $(LEFS)
	$(SIGNOFF) extract signoff/$(LIBRARY).toml
	$(OMBER_CHAR) --corner tt --process tt --vdd 1.80 --temp 25 --jobs $(NUM_CORES) \
		--netlists $(BUILD)/extracted --lef $(BUILD)/lef --work $(BUILD)/char --out $(BUILD)/lib $(CHARS)

# committed Liberty follows the built one, as the LEF does
lib-update: $(BUILT_LIBERTY)
	cp $< lib/

# our inverter and latch, extracted and from the schematic, beside the kit's netlists in one deck
kit-deck: $(BUILT_LIBERTY) $(MAGS)
	PDK_ROOT=$(PDK_ROOT) python3 scripts/kit_deck.py --extracted $(BUILD)/extracted --schematic $(BUILD)/schematic --work $(BUILD)/kit_deck

# tests
unit-tests: tools
	ctest --test-dir $(CMAKE_DIR) --output-on-failure -LE known_miss -j $(NUM_CORES)

test:
	@scripts/run_tests.sh

# the committed Liberty's dmux4 constraints, which benches/setup_hold.sp tests
BENCH_VALUES := $(BUILD)/benches/dmux4_constraints.spice

bench-values: $(BENCH_VALUES)

$(BENCH_VALUES): $(LIBERTY) scripts/bench_values.py scripts/liberty.py
	$(PYTHON_EXE) scripts/bench_values.py --liberty $(LIBERTY) --out $@

# second simulations of the Liberty figures, on the netlists from signoff extract
check-figures:
	python3 scripts/check_figures.py --pending signoff/pending

# the keeper bench of dmux4 against leakage times time over capacitance, at sf, 125 C, 1.95 V
check-keeper:
	python3 scripts/check_keeper.py

# The bench runs on one core: every omber-gen run is pinned to CPU 0 with taskset where
# taskset exists. The number of runs follows the devices of the netlist times the drive,
# since the folded fingers grow with the drive: 3 runs from 60, 5 from 20, 20 below.
BENCH_DIR  := $(BUILD)/bench
BENCH_PIN  := $(if $(shell command -v taskset 2>/dev/null),taskset -c 0)
BENCH_JOBS := $(foreach cell,$(CELLS),cells/$(word 1,$(subst _, ,$(cell))).sp:$(word 2,$(subst _, ,$(cell)))) \
              $(foreach family,$(GENTEST_FAMILIES),\
                $(foreach drive,$(call gentest_drives,$(family)),$(GENTEST_NETLISTS)/$(family).sp:$(drive)))

bench: tools
	@mkdir -p $(BENCH_DIR)
	@set -o pipefail; \
	for job in $(BENCH_JOBS); do \
		netlist=$${job%:*}; drive=$${job##*:}; \
		devices=$$(grep -ciE '^[xm]' $$netlist) || { echo "bench: no devices in $$netlist" >&2; exit 1; }; \
		size=$$((devices * drive)); \
		if [ $$size -ge 60 ]; then runs=3; elif [ $$size -ge 20 ]; then runs=5; else runs=20; fi; \
		$(BENCH_PIN) $(OMBER_GEN) --template $(TEMPLATE) --netlist $$netlist --drive $$drive \
			--out $(BENCH_DIR) --repeat $$runs || [ $$? -eq 3 ] || exit 1; \
	done | tee $(BENCH_DIR)/bench.txt | grep '^bench ' | python3 scripts/bench_table.py --rst $(BENCH_DIR)/bench.rst

clean:
	rm -rf $(BUILD)
