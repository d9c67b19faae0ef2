# Fabric tile: place and route with OpenROAD, GDS merge with KLayout

TILE_CELLS   ?= omber12t__inv_1 omber12t__cfglatch_1 omber12t__dmux4_1
TILE_TOP     ?= omber12t_tile
TILE_NETLIST ?= tile/$(TILE_TOP).v
TILE_DIR     ?= build/tile
TILE_ROWS    ?= 4
NUM_CORES    ?= 2
OPENROAD     ?= openroad
PYTHON_EXE   ?= python3

TILE_SITE_LEF  := lef/omber12t_site.lef
TILE_CELL_LEFS := $(TILE_CELLS:%=build/lef/%.lef)
TILE_CELL_GDS  := $(TILE_CELLS:%=build/gds/%.gds)

.PHONY: tile
tile: $(TILE_DIR)/6_final.gds

# place and route
$(TILE_DIR)/6_final.odb $(TILE_DIR)/6_final.def $(TILE_DIR)/6_final.v &: \
		tile/pnr.tcl $(TILE_NETLIST) $(TILE_SITE_LEF) $(TILE_CELL_LEFS)
	@mkdir -p $(TILE_DIR)
	TILE_NETLIST="$(TILE_NETLIST)" TILE_TOP="$(TILE_TOP)" TILE_DIR="$(TILE_DIR)" TILE_ROWS="$(TILE_ROWS)" \
	TILE_SITE_LEF="$(TILE_SITE_LEF)" TILE_CELL_LEFS="$(TILE_CELL_LEFS)" NUM_CORES="$(NUM_CORES)" \
	$(OPENROAD) -exit -no_init tile/pnr.tcl > $(TILE_DIR)/pnr.log 2>&1 \
		|| { tail -n 30 $(TILE_DIR)/pnr.log; exit 1; }
	@tail -n 1 $(TILE_DIR)/pnr.log

# GDS merge
$(TILE_DIR)/6_final.gds: tile/merge_gds.py $(TILE_DIR)/6_final.def $(TILE_SITE_LEF) \
		$(TILE_CELL_LEFS) $(TILE_CELL_GDS)
	$(PYTHON_EXE) tile/merge_gds.py --def $(TILE_DIR)/6_final.def --top $(TILE_TOP) \
		--lef $(TILE_SITE_LEF) $(TILE_CELL_LEFS) --gds $(TILE_CELL_GDS) \
		--output $@ > $(TILE_DIR)/merge.log 2>&1 \
		|| { cat $(TILE_DIR)/merge.log; rm -f $@; exit 1; }
	@tail -n 1 $(TILE_DIR)/merge.log

# static timing on our Liberty
TILE_LIB     ?= lib/omber12t__tt_025C_1v80.lib
TILE_SDC     ?= tile/$(TILE_TOP).sdc
TILE_STA_LOG ?= $(TILE_DIR)/sta.log

.PHONY: tile-sta
tile-sta: $(TILE_DIR)/6_final.odb
	@TILE_ODB="$(TILE_DIR)/6_final.odb" TILE_LIB="$(TILE_LIB)" TILE_SDC="$(TILE_SDC)" \
	$(OPENROAD) -exit -no_init tile/sta.tcl > $(TILE_STA_LOG) 2>&1; status=$$?; \
	grep '^sta:' $(TILE_STA_LOG) || tail -n 5 $(TILE_STA_LOG); exit $$status

# domino connectivity rules on the tile netlist, with the inputs declared low while CLK is low
TILE_DOMINO ?= $(TILE_NETLIST:.v=.domino)

.PHONY: tile-connectivity
tile-connectivity:
	@$(PYTHON_EXE) scripts/check_connectivity.py --netlist $(TILE_NETLIST) --domino $(TILE_DOMINO)
