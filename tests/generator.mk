# Generator test cells, drawn from tests/cases/generator/FAMILY.sp into build/gentest

GENTEST_FAMILIES := gnand2 gaoi21 gxor2 gmux2 gtglatch gdor4 gdor8 glector4 glector8 gmixvt \
                    gmux4s gmux8s ginv64 glut4 gdraw08 gdraw17
GENTEST_DIR      := $(BUILD)/gentest
GENTEST_NETLISTS := tests/cases/generator

# drives of each family, 1, 2 and 4 unless listed here
GENTEST_DRIVES        := 1 2 4
GENTEST_DRIVES_gmux4s := 1
GENTEST_DRIVES_gmux8s := 1
GENTEST_DRIVES_ginv64 := 1
GENTEST_DRIVES_glut4  := 1
GENTEST_DRIVES_gdraw08 := 2
GENTEST_DRIVES_gdraw17 := 2
gentest_drives = $(or $(GENTEST_DRIVES_$(1)),$(GENTEST_DRIVES))

GENTEST_CELLS := $(foreach family,$(GENTEST_FAMILIES),\
                   $(foreach drive,$(call gentest_drives,$(family)),$(LIBRARY)__$(family)_$(drive)))
GENTEST_MAGS  := $(GENTEST_CELLS:%=$(GENTEST_DIR)/mag/%.mag)
GENTEST_GDS   := $(GENTEST_CELLS:%=$(GENTEST_DIR)/gds/%.gds)
GENTEST_LEFS  := $(GENTEST_CELLS:%=$(GENTEST_DIR)/lef/%.lef)

.PHONY: gentest
gentest: $(GENTEST_MAGS) $(GENTEST_GDS) $(GENTEST_LEFS)

# layout, schematic and route report of one family at one drive; exit 3 (open
# nets) is let through as in the library rules
define gentest_rules
$(GENTEST_DIR)/mag/$(LIBRARY)__$(1)_%.mag: $(GENTEST_NETLISTS)/$(1).sp $(TEMPLATE) $(OMBER_GEN)
	$(OMBER_GEN) --template $(TEMPLATE) --netlist $$< --drive $$* --out $(GENTEST_DIR) || [ $$$$? -eq 3 ]
endef
$(foreach family,$(GENTEST_FAMILIES),$(eval $(call gentest_rules,$(family))))

# GDS and LEF from Magic
$(GENTEST_DIR)/gds/%.gds $(GENTEST_DIR)/lef/%.lef &: $(GENTEST_DIR)/mag/%.mag scripts/mag2views.tcl
	@mkdir -p $(GENTEST_DIR)/views
	CELL=$* MAGDIR=$(GENTEST_DIR)/mag OUTDIR=$(GENTEST_DIR) $(MAGIC) scripts/mag2views.tcl > $(GENTEST_DIR)/views/$*.log 2>&1 \
		|| { tail -n 20 $(GENTEST_DIR)/views/$*.log; exit 1; }
