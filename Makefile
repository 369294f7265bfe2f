# whetstone-div: build and sign off a cell, one target per step.
#   make            build wsd_scl_latch at its default sizing, sign it off
#                   (DRC, both LVS, extraction + simulation, LEF, originality)
#                   and write its table, cells/wsd_scl_latch/table.md
#   make test       run the tests (ends with "N passed, N failed")
# Every step works in its own run folder under build/$(CELL)/<step>/.

# The project's kit, whatever the machine's default is (toolchain facts).
export PDK := ihp-sg13g2
# PDK_ROOT comes from the machine; `make tools` fails when it is unset.
export PDK_ROOT
PYTHON_EXE ?= python3
export PYTHON_EXE

CELL     ?= wsd_scl_latch
ROOT     := $(CURDIR)
CELL_DIR := $(ROOT)/cells/$(CELL)
BUILD    := $(ROOT)/build/$(CELL)
MAGIC_RC  = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGIC_RC)
TCLSH    ?= tclsh
# Corners simulated for the cell's table (limits: config/limits.tcl).
SIM_CORNERS := $(shell echo 'source $(ROOT)/config/limits.tcl; puts [dict get $$::wsd::limits scl_table_corners]' | $(TCLSH))
CELL_PARAMS ?=

GDS      := $(BUILD)/layout/$(CELL).gds
MAG      := $(BUILD)/layout/$(CELL).mag
CDL      := $(CELL_DIR)/$(CELL).cdl

.PHONY: all tools layout drc drc-abut lvs lvs-klayout lvs-netgen pex sim lef lef-regen lef-update xor test clean
.DELETE_ON_ERROR:

all: tools drc drc-abut lvs sim lef xor
	@echo "make: $(CELL) signed off; table in cells/$(CELL)/table.md"

tools:
	@bash $(ROOT)/flow/check_tools.sh

# ---- layout: Magic draws, writes GDS; KLayout adds EXTBLOCK over rppd ----
layout: $(GDS)
$(MAG): $(CELL_DIR)/layout.tcl $(ROOT)/flow/magic/paint.tcl $(ROOT)/flow/magic/rules.tcl | tools
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && WSD_ROOT=$(ROOT) WSD_CELL=$(CELL) WSD_PARAMS='$(CELL_PARAMS)' \
	    $(MAGIC) $(ROOT)/flow/magic/draw_cell.tcl > draw.log 2>&1 || { tail -5 draw.log; exit 1; }
	@test -s $@ || { grep -h 'draw_cell:' $(BUILD)/layout/draw.log; echo "layout: Magic wrote no $(CELL).mag (see $(BUILD)/layout/draw.log)"; exit 1; }
$(GDS): $(MAG) $(ROOT)/flow/klayout/add_extblock.py
	cd $(BUILD)/layout && WSD_CELL=$(CELL) $(MAGIC) $(ROOT)/flow/magic/write_gds.tcl > gds.log 2>&1
	@test -s $(BUILD)/layout/$(CELL)_magic.gds || { echo "layout: Magic wrote no GDS"; exit 1; }
	$(PYTHON_EXE) $(ROOT)/flow/klayout/add_extblock.py $(BUILD)/layout/$(CELL)_magic.gds $@ $(CELL)

# ---- DRC (§8.1): the kit's run_drc.py, full deck, counted from its report ----
drc: $(GDS)
	bash $(ROOT)/flow/drc/drc.sh $(GDS) $(CELL) $(BUILD)/drc

# An abutment array of the cell (2 x 2, upper row mirrored), DRC'd the same way.
drc-abut: $(GDS)
	rm -rf $(BUILD)/abut && mkdir -p $(BUILD)/abut
	$(PYTHON_EXE) $(ROOT)/flow/klayout/abut_array.py $(GDS) $(CELL) $(CELL_DIR)/$(CELL).lef $(BUILD)/abut/$(CELL)_abut.gds
	bash $(ROOT)/flow/drc/drc.sh $(BUILD)/abut/$(CELL)_abut.gds $(CELL)_abut $(BUILD)/abut/drc

# ---- LVS (§8.2): KLayout deck on the DRC'd GDS; netgen on Magic's extraction ----
lvs: lvs-klayout lvs-netgen
lvs-klayout: $(GDS)
	bash $(ROOT)/flow/lvs/klayout_lvs.sh $(GDS) $(CDL) $(CELL) $(BUILD)/lvs_klayout
lvs-netgen: $(BUILD)/extract/$(CELL)_lvs.spice
	bash $(ROOT)/flow/lvs/netgen_lvs.sh $< $(CDL) $(CELL) $(BUILD)/lvs_netgen

$(BUILD)/extract/$(CELL)_%.spice: $(MAG)
	mkdir -p $(BUILD)/extract/$*
	cp $(MAG) $(BUILD)/extract/$*/
	cd $(BUILD)/extract/$* && WSD_CELL=$(CELL) WSD_EXTRACT=$* $(MAGIC) $(ROOT)/flow/magic/extract.tcl > extract.log 2>&1
	@test -s $(BUILD)/extract/$*/$(CELL)_$*.spice || { echo "extract: Magic wrote no $(CELL)_$*.spice"; exit 1; }
	cp $(BUILD)/extract/$*/$(CELL)_$*.spice $@

# ---- extraction with parasitics and simulation (§8.3) ----
pex: $(BUILD)/extract/$(CELL)_pex.spice
SIM_RESULTS := $(foreach c,$(SIM_CORNERS),$(BUILD)/sim/$(c)/results.tcl)
$(BUILD)/sim/%/results.tcl: $(BUILD)/extract/$(CELL)_pex.spice
	rm -rf $(BUILD)/sim/$* && mkdir -p $(BUILD)/sim/$*
	$(TCLSH) $(ROOT)/flow/sim/latch_sim.tcl --netlist $< --corner $* --rundir $(BUILD)/sim/$*
sim: $(SIM_RESULTS)
	$(TCLSH) $(ROOT)/flow/sim/check_latch.tcl $(SIM_RESULTS) --model $(CELL_DIR)/$(CELL).v
	for c in $(SIM_CORNERS); do rm -rf $(BUILD)/simx/$$c && $(TCLSH) $(ROOT)/flow/sim/crosscheck_latch.tcl --netlist $(BUILD)/extract/$(CELL)_pex.spice --corner $$c --rundir $(BUILD)/simx/$$c --results $(BUILD)/sim/$$c/results.tcl || exit 1; done
	$(TCLSH) $(ROOT)/flow/sim/write_table.tcl $(SIM_RESULTS) $(foreach c,$(SIM_CORNERS),--crosscheck $(BUILD)/simx/$(c)/crosscheck.tcl) --command "make sim CELL=$(CELL)" > $(BUILD)/sim/table.md
	cp $(BUILD)/sim/table.md $(CELL_DIR)/table.md

# ---- LEF (§8.5): regenerated from the layout, equal to the committed one ----
lef: lef-regen $(GDS)
	$(TCLSH) $(ROOT)/flow/lef/check_lef_pins.tcl $(BUILD)/lef/$(CELL).lef
	$(PYTHON_EXE) $(ROOT)/flow/lef/lef_on_layout.py $(CELL_DIR)/$(CELL).lef $(GDS) $(CELL)
	$(TCLSH) $(ROOT)/flow/lef/compare_lef.tcl $(CELL_DIR)/$(CELL).lef $(BUILD)/lef/$(CELL).lef
lef-regen: $(MAG)
	rm -rf $(BUILD)/lef && mkdir -p $(BUILD)/lef
	cp $(MAG) $(BUILD)/lef/
	cd $(BUILD)/lef && WSD_CELL=$(CELL) $(MAGIC) $(ROOT)/flow/magic/write_lef.tcl > lef.log 2>&1
	@test -s $(BUILD)/lef/$(CELL).lef || { echo "lef: Magic wrote no $(CELL).lef"; exit 1; }

# Write the regenerated LEF over the committed one (after a deliberate change).
lef-update: lef-regen
	cp $(BUILD)/lef/$(CELL).lef $(CELL_DIR)/$(CELL).lef

# ---- originality (§8.6): XOR against every kit standard cell ----
xor: $(GDS)
	$(PYTHON_EXE) $(ROOT)/flow/xor/originality.py $(GDS) $(CELL)

test:
	$(TCLSH) $(ROOT)/tests/all.tcl

clean:
	rm -rf $(ROOT)/build
