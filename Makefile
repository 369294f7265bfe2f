# whetstone-div: build and sign off cells, one target per step.
#   make            sign off every cell at its default sizing (DRC, both
#                   LVS, extraction + simulation, LEF, originality, picture)
#                   and write each table, cells/<cell>/table.md; then the
#                   row library: the abutment array's DRC, the SITE LEF and
#                   the area table beside the kit's cells
#   make test       check the tools, run the tests (ends "N passed, N failed")
#   make help       the targets and the known cells with their parameters
# One cell at one sizing:  make <step> CELL=<cell> CELL_PARAMS='<key value ...>'
# Every step works in its own run folder, build/<cell>/<sizing>/<step>/,
# where <sizing> is "default" or the parameters that differ from it; each
# step reruns when one of its inputs changed and only then.

# The project's kit, whatever the machine's default is (toolchain facts).
export PDK := ihp-sg13g2
# PDK_ROOT comes from the machine; `make tools` fails when it is unset.
export PDK_ROOT
PYTHON_EXE ?= python3
export PYTHON_EXE
TCLSH ?= tclsh

ROOT      := $(CURDIR)
CELL_INFO := $(TCLSH) $(ROOT)/flow/cell/cell_info.tcl
CELL      ?=
CELL_PARAMS ?=
SCL_CELLS := $(shell $(CELL_INFO) known scl)
ROW_CELLS := $(sort $(shell $(CELL_INFO) known row_logic) $(shell $(CELL_INFO) known row_physical))

# Steps of one cell; naming one of them checks CELL and CELL_PARAMS against
# the cell's description (an unknown cell lists the known ones, a bad
# parameter names the valid keys and ranges).
CELL_STEPS := signoff layout schematic frame drc drc-abut lvs lvs-klayout lvs-netgen physical pex sim lef lef-update xor png caps sens
ifneq ($(filter $(CELL_STEPS),$(MAKECMDGOALS)),)
ifeq ($(CELL),)
$(error name the cell: make $(filter $(CELL_STEPS),$(MAKECMDGOALS)) CELL=<cell>, known cells: $(shell $(CELL_INFO) known))
endif
SIZING := $(shell $(CELL_INFO) sizing $(CELL) '$(CELL_PARAMS)' 2>&1 || echo FAILED)
ifneq ($(filter FAILED,$(SIZING)),)
$(error $(filter-out FAILED,$(SIZING)))
endif
KIND := $(shell $(CELL_INFO) kind $(CELL))
DEVICES := $(shell $(CELL_INFO) devices $(CELL))
else
SIZING := default
endif

CELL_DIR := $(ROOT)/cells/$(CELL)
BUILD    := $(ROOT)/build/$(CELL)/$(SIZING)
MAGIC_RC  = $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGIC_RC)
# Corners of the SCL table (limits: config/limits.tcl).
SIM_CORNERS := $(shell echo 'source $(ROOT)/config/limits.tcl; puts [dict get $$::wsd::limits scl_table_corners]' | $(TCLSH))

# What a cell's layout and schematic are made from: its description and
# generator and those of its sub-cells, and the shared drawing code.
DESCRIBE   := $(ROOT)/flow/cell/describe.tcl
SOURCES     = $(if $(CELL),$(shell $(CELL_INFO) sources $(CELL)))
DESCRIPTIONS = $(filter %/cell.tcl,$(SOURCES))
DRAW_FLOW  := $(DESCRIBE) $(addprefix $(ROOT)/flow/magic/,draw_cell.tcl paint.tcl rules.tcl row.tcl) $(ROOT)/config/row_template.tcl
# Each simulation step on the scripts it runs (and what they source).
SIM_FLOW   := $(addprefix $(ROOT)/flow/sim/,scl_bench.tcl scl_lib.tcl) $(ROOT)/config/limits.tcl $(DESCRIBE)
XC_FLOW    := $(addprefix $(ROOT)/flow/sim/,crosscheck_scl.tcl crosscheck_scl_lib.tcl scl_lib.tcl) $(ROOT)/config/limits.tcl $(DESCRIBE)
TABLE_FLOW := $(addprefix $(ROOT)/flow/sim/,write_scl_table.tcl sensitivity_table.tcl scl_lib.tcl write_caps_section.tcl)
CELL_SIM   := $(CELL_DIR)/cell.tcl $(CELL_DIR)/stimulus.tcl $(CELL_DIR)/$(CELL).v

MAG      := $(BUILD)/layout/$(CELL).mag
GDS      := $(BUILD)/layout/$(CELL).gds
CDL      := $(BUILD)/schematic/$(CELL).cdl
LEF      := $(BUILD)/lef/$(CELL).lef
PEX      := $(BUILD)/extract/$(CELL)_pex.spice

.PHONY: all help tools test clean $(CELL_STEPS)
.DELETE_ON_ERROR:

all:
	@for c in $(SCL_CELLS) $(ROW_CELLS); do echo "make: $$c"; done
	@# The tap's layout first: every row cell's frame reads it, and its own
	@# sign-off would otherwise draw it while the frames' sub-makes do.
	$(MAKE) --no-print-directory layout CELL=$(TAP_CELL)
	$(MAKE) --no-print-directory $(addprefix signoff-,$(SCL_CELLS) $(ROW_CELLS))
	$(MAKE) --no-print-directory row-library
	@echo "make: signed off $(SCL_CELLS) $(ROW_CELLS); tables in cells/<cell>/table.md"
signoff-%:
	$(MAKE) --no-print-directory signoff CELL=$*

ifneq ($(filter row_%,$(KIND)),)
# A row cell (§3): DRC in its frame, both LVS on the frame (a cell without a
# device gets the stated physical check instead), its simulation, LEF,
# originality and picture; the abutment array is the row library's.
signoff: drc $(if $(filter 0,$(DEVICES)),physical,lvs) sim lef xor png
else
signoff: drc drc-abut lvs sim lef xor png
endif
	@echo "make: $(CELL) ($(SIZING)) signed off; run folders in $(BUILD)"

help:
	@echo "make                  sign off every cell at its default sizing, then the row library"
	@echo "                      SCL: $(SCL_CELLS)"
	@echo "                      rows: $(ROW_CELLS)"
	@echo "make row-library      the row library: row-site (SITE LEF), row-abut (abutment array DRC), row-area"
	@echo "make test             check the tools, then run the tests"
	@echo "make <step> CELL=<cell> CELL_PARAMS='<key value ...>'   one step of one cell, steps:"
	@echo "  signoff (all below), layout, schematic, frame (row cells), drc, drc-abut (SCL), lvs (lvs-klayout,"
	@echo "  lvs-netgen), physical (row cells without a device),"
	@echo "  pex, sim, lef, lef-update (write the regenerated LEF over the committed one), xor, png,"
	@echo "  sens (dividers: input sensitivity and self-oscillation, part of sim)"
	@echo "Run folders: build/<cell>/<sizing>/<step>/; known cells and their parameters:"
	@$(CELL_INFO) help

tools:
	@bash $(ROOT)/flow/check_tools.sh

# ---- layout: Magic draws (sub-cells too), writes GDS; KLayout adds EXTBLOCK over rppd ----
layout: $(GDS)
$(MAG): $(SOURCES) $(DRAW_FLOW) | tools
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && WSD_ROOT=$(ROOT) WSD_CELL=$(CELL) WSD_PARAMS='$(CELL_PARAMS)' \
	    $(MAGIC) $(ROOT)/flow/magic/draw_cell.tcl > draw.log 2>&1 || { tail -5 draw.log; exit 1; }
	@test -s $@ || { grep -h 'draw_cell:' $(BUILD)/layout/draw.log; echo "layout: Magic wrote no $(CELL).mag (see $(BUILD)/layout/draw.log)"; exit 1; }
# Row cells get DigiBnd over their frame instead (they hold no rppd).
GDS_FINISH := $(if $(filter row_%,$(KIND)),add_digibnd.py,add_extblock.py)
$(GDS): $(MAG) $(ROOT)/flow/magic/write_gds.tcl $(ROOT)/flow/klayout/$(GDS_FINISH)
	cd $(BUILD)/layout && WSD_CELL=$(CELL) $(MAGIC) $(ROOT)/flow/magic/write_gds.tcl > gds.log 2>&1
	@test -s $(BUILD)/layout/$(CELL)_magic.gds || { echo "layout: Magic wrote no GDS"; exit 1; }
	$(PYTHON_EXE) $(ROOT)/flow/klayout/$(GDS_FINISH) $(BUILD)/layout/$(CELL)_magic.gds $@ $(if $(filter row_%,$(KIND)),$(CELL))

# ---- schematic: written from the description's device list, never the layout ----
schematic: $(CDL)
$(CDL): $(DESCRIPTIONS) $(DESCRIBE) $(ROOT)/flow/cell/write_cdl.tcl
	mkdir -p $(dir $@)
	$(TCLSH) $(ROOT)/flow/cell/write_cdl.tcl $(CELL) '$(CELL_PARAMS)' > $@

# ---- the frame of a row cell: TAP | CELL | TAP, flat (§3, §8.1) ----
# A tapless row cell is legal only between taps: DRC, both LVS and the
# extractions read this one GDS. The tap is checked alone. Its layout is
# made by a sub-make under a lock, since frames of several cells may ask
# for it at once (make -j).
TAP_CELL  := $(shell echo 'source $(ROOT)/config/row_template.tcl; puts $$::wsd::row::tap_cell' | $(TCLSH))
TAP_GDS   := $(ROOT)/build/$(TAP_CELL)/default/layout/$(TAP_CELL).gds
FRAME     := $(BUILD)/frame/$(CELL)_frame.gds
FRAME_CDL := $(BUILD)/frame/$(CELL)_frame.cdl
.PHONY: FORCE
FORCE:
# Another cell's GDS comes from a sub-make, under a lock per cell: the
# frames of several cells ask for the tap at once under make -j.
ROW_GDS := $(foreach c,$(ROW_CELLS),$(ROOT)/build/$(c)/default/layout/$(c).gds)
ifeq ($(CELL),)
OTHER_GDS := $(ROW_GDS)
else ifneq ($(CELL),$(TAP_CELL))
OTHER_GDS := $(TAP_GDS)
endif
$(OTHER_GDS): FORCE
	+@mkdir -p $(ROOT)/build && flock $(ROOT)/build/.$(notdir $@).lock \
	    $(MAKE) --no-print-directory layout CELL=$(basename $(notdir $@)) >/dev/null
frame: $(FRAME) $(FRAME_CDL)
$(FRAME): $(GDS) $(TAP_GDS) $(ROOT)/flow/klayout/row_frame.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) $(ROOT)/flow/klayout/row_frame.py $@ $(CELL)_frame $(TAP_GDS):$(TAP_CELL) $(GDS):$(CELL) $(TAP_GDS):$(TAP_CELL)
$(FRAME_CDL): $(CDL) $(ROOT)/flow/row/frame_cdl.tcl $(DESCRIBE)
	mkdir -p $(dir $@)
	$(TCLSH) $(ROOT)/flow/row/frame_cdl.tcl $(CELL) $(CDL) > $@

# What DRC, LVS and extraction read: the cell's GDS, or for a tapless row
# cell its frame.
ifneq ($(filter row_%,$(KIND)),)
ifneq ($(CELL),$(TAP_CELL))
CHECK_GDS := $(FRAME)
CHECK_TOP := $(CELL)_frame
CHECK_CDL := $(FRAME_CDL)
endif
endif
CHECK_GDS ?= $(GDS)
CHECK_TOP ?= $(CELL)
CHECK_CDL ?= $(CDL)

# ---- DRC (§8.1): the kit's run_drc.py, full deck, counted from its report ----
drc: $(BUILD)/drc/verdict
$(BUILD)/drc/verdict: $(CHECK_GDS) $(wildcard $(ROOT)/flow/drc/*)
	bash $(ROOT)/flow/drc/drc.sh $(CHECK_GDS) $(CHECK_TOP) $(BUILD)/drc
	echo PASS > $@

# An abutment array of the cell (2 x 2, upper row mirrored), its size from
# the regenerated LEF, DRC'd the same way.
drc-abut: $(BUILD)/abut/verdict
$(BUILD)/abut/verdict: $(GDS) $(LEF) $(ROOT)/flow/klayout/abut_array.py $(wildcard $(ROOT)/flow/drc/*)
	rm -rf $(BUILD)/abut && mkdir -p $(BUILD)/abut
	$(PYTHON_EXE) $(ROOT)/flow/klayout/abut_array.py $(GDS) $(CELL) $(LEF) $(BUILD)/abut/$(CELL)_abut.gds
	bash $(ROOT)/flow/drc/drc.sh $(BUILD)/abut/$(CELL)_abut.gds $(CELL)_abut $(BUILD)/abut/drc
	echo PASS > $@

# ---- LVS (§8.2): KLayout deck on the DRC'd GDS; netgen on Magic's extraction ----
lvs: lvs-klayout lvs-netgen
lvs-klayout: $(BUILD)/lvs_klayout/verdict
$(BUILD)/lvs_klayout/verdict: $(CHECK_GDS) $(CHECK_CDL) $(ROOT)/flow/lvs/klayout_lvs.sh $(ROOT)/flow/lvs/check_klayout_lvs.py
	bash $(ROOT)/flow/lvs/klayout_lvs.sh $(CHECK_GDS) $(CHECK_CDL) $(CHECK_TOP) $(BUILD)/lvs_klayout
	echo PASS > $@
lvs-netgen: $(BUILD)/lvs_netgen/verdict
$(BUILD)/lvs_netgen/verdict: $(BUILD)/extract/$(CELL)_lvs.spice $(CHECK_CDL) $(wildcard $(ROOT)/flow/lvs/*netgen*)
	bash $(ROOT)/flow/lvs/netgen_lvs.sh $< $(CHECK_CDL) $(CHECK_TOP) $(BUILD)/lvs_netgen
	echo PASS > $@

ifneq ($(filter row_%,$(KIND)),)
# A row cell is extracted from its frame's GDS, the one DRC and the KLayout
# deck read (Magic reads it back; the ports get the description's order).
$(BUILD)/extract/$(CELL)_%.spice: $(CHECK_GDS) $(addprefix $(ROOT)/flow/magic/,extract_gds.tcl write_spice.tcl check_junctions.tcl) $(DESCRIBE)
	rm -rf $(BUILD)/extract/$* && mkdir -p $(BUILD)/extract/$*
	cd $(BUILD)/extract/$* && WSD_GDS=$(CHECK_GDS) WSD_TOP=$(CHECK_TOP) WSD_PORTS='$(shell $(CELL_INFO) ports $(CELL))' \
	    WSD_EXTRACT=$* $(MAGIC) $(ROOT)/flow/magic/extract_gds.tcl > extract.log 2>&1
	@test -s $(BUILD)/extract/$*/$(CHECK_TOP)_$*.spice || { echo "extract: Magic wrote no $(CHECK_TOP)_$*.spice"; exit 1; }
	$(TCLSH) $(ROOT)/flow/magic/check_junctions.tcl $(BUILD)/extract/$*/$(CHECK_TOP)_$*.spice
	cp $(BUILD)/extract/$*/$(CHECK_TOP)_$*.spice $@
else
$(BUILD)/extract/$(CELL)_%.spice: $(MAG) $(addprefix $(ROOT)/flow/magic/,extract.tcl write_spice.tcl check_junctions.tcl)
	rm -rf $(BUILD)/extract/$* && mkdir -p $(BUILD)/extract/$*
	cp $(BUILD)/layout/*.mag $(BUILD)/extract/$*/
	cd $(BUILD)/extract/$* && WSD_CELL=$(CELL) WSD_EXTRACT=$* $(MAGIC) $(ROOT)/flow/magic/extract.tcl > extract.log 2>&1
	@test -s $(BUILD)/extract/$*/$(CELL)_$*.spice || { echo "extract: Magic wrote no $(CELL)_$*.spice"; exit 1; }
	$(TCLSH) $(ROOT)/flow/magic/check_junctions.tcl $(BUILD)/extract/$*/$(CELL)_$*.spice
	cp $(BUILD)/extract/$*/$(CELL)_$*.spice $@
endif

# ---- parasitics gate (§8.3): the bench netlist against an independent extraction ----
# flow/magic/reference_pex.tcl extracts the layout the pex extraction read
# again, flat with every capacitor and none of the flow's extraction code;
# flow/sim/compare_parasitics.tcl holds $(PEX) against it net by net, so a
# bench netlist that lost capacitance fails although the benches and their
# cross-checks, reading the same netlist, agree. Each table needs it, as its
# first input: a lost netlist stops make before a bench runs. The run folder
# is made even under make -t and -n ('+'), as for caps.
ifneq ($(filter row_%,$(KIND)),)
PARASITICS_LAYOUT := $(CHECK_GDS)
PARASITICS_ENV    := WSD_GDS=$(CHECK_GDS) WSD_TOP=$(CHECK_TOP)
else
PARASITICS_LAYOUT := $(MAG)
PARASITICS_ENV    := WSD_CELL=$(CELL)
endif
$(BUILD)/parasitics:
	+mkdir -p $@
$(BUILD)/parasitics/verdict: $(PEX) $(PARASITICS_LAYOUT) $(ROOT)/flow/magic/reference_pex.tcl $(ROOT)/flow/sim/compare_parasitics.tcl | $(BUILD)/parasitics
	rm -rf $(BUILD)/parasitics && mkdir -p $(BUILD)/parasitics
	$(if $(filter row_%,$(KIND)),,cp $(BUILD)/layout/*.mag $(BUILD)/parasitics/)
	cd $(BUILD)/parasitics && $(PARASITICS_ENV) $(MAGIC) $(ROOT)/flow/magic/reference_pex.tcl > reference.log 2>&1 || { tail -5 reference.log; exit 1; }
	@test -s $(BUILD)/parasitics/reference.spice || { echo "parasitics: Magic wrote no reference.spice (see $(BUILD)/parasitics/reference.log)"; exit 1; }
	$(TCLSH) $(ROOT)/flow/sim/compare_parasitics.tcl $(PEX) $(BUILD)/parasitics/reference.spice > $(BUILD)/parasitics/report.txt 2>&1 \
	    || { cat $(BUILD)/parasitics/report.txt; exit 1; }
	cat $(BUILD)/parasitics/report.txt
	echo PASS > $@

# ---- a row cell without a device (tap, fill): the stated physical check
# instead of LVS (no shape on a device layer but the tap's ties, both rails
# continuous edge to edge, each pin on its rail): flow/row/check_physical.py.
physical: $(BUILD)/physical/verdict
$(BUILD)/physical/verdict: $(GDS) $(ROOT)/flow/row/check_physical.py $(ROOT)/config/row_template.tcl $(ROOT)/flow/magic/rules.tcl $(DESCRIPTIONS) $(DESCRIBE)
	mkdir -p $(dir $@)
	TCLSH=$(TCLSH) $(PYTHON_EXE) $(ROOT)/flow/row/check_physical.py $(GDS) $(CELL) > $(BUILD)/physical/report.txt || { cat $(BUILD)/physical/report.txt; exit 1; }
	cat $(BUILD)/physical/report.txt
	echo PASS > $@

ifneq ($(filter row_%,$(KIND)),)
# ---- row cells: extraction with parasitics and simulation (§8.3) ----
# flow/sim/row_bench.tcl on the frame's extraction with parasitics at each
# corner of row_sim_corners (config/limits.tcl): a logic cell against its
# Verilog model over every input combination, sample by sample;
# a divider (one CLK input) divides by 2 at 2 GHz and its maximum toggle rate; tie
# cells their output level, decaps no DC path and their capacitance. A
# cell without a device has no bench: its table holds its area only.
pex: $(PEX) $(BUILD)/parasitics/verdict
ROW_CORNERS := $(shell echo 'source $(ROOT)/config/limits.tcl; puts [dict get $$::wsd::limits row_sim_corners]' | $(TCLSH))
ROW_SIM_FLOW := $(addprefix $(ROOT)/flow/sim/,row_bench.tcl row_lib.tcl scl_lib.tcl) $(ROOT)/config/limits.tcl $(ROOT)/config/targets.tcl $(DESCRIBE)
ifneq ($(DEVICES),0)
ROW_SIM_RESULTS := $(foreach c,$(ROW_CORNERS),$(BUILD)/sim/$(c)/results.tcl)
endif
$(BUILD)/sim/%/results.tcl: $(PEX) $(ROW_SIM_FLOW) $(CELL_DIR)/cell.tcl $(CELL_DIR)/$(CELL).v
	rm -rf $(BUILD)/sim/$* && mkdir -p $(BUILD)/sim/$*
	$(TCLSH) $(ROOT)/flow/sim/row_bench.tcl --cell $(CELL) --netlist $(PEX) --subckt $(CHECK_TOP) --corner $* --rundir $(BUILD)/sim/$*
# The independent cross-check of each corner's figures (flow/sim/crosscheck_row.tcl,
# its own decks and measures); the table needs it to pass.
ROW_XC_FLOW := $(addprefix $(ROOT)/flow/sim/,crosscheck_row.tcl crosscheck_row_lib.tcl crosscheck_scl_lib.tcl scl_lib.tcl) $(ROOT)/config/limits.tcl $(DESCRIBE)
ifneq ($(DEVICES),0)
ROW_XC := $(foreach c,$(ROW_CORNERS),$(BUILD)/simx/$(c)/crosscheck.tcl)
endif
$(BUILD)/simx/%/crosscheck.tcl: $(BUILD)/sim/%/results.tcl $(ROW_XC_FLOW) $(CELL_DIR)/cell.tcl
	rm -rf $(BUILD)/simx/$* && mkdir -p $(BUILD)/simx/$*
	$(TCLSH) $(ROOT)/flow/sim/crosscheck_row.tcl --cell $(CELL) --netlist $(PEX) --subckt $(CHECK_TOP) --corner $* \
	    --results $< --rundir $(BUILD)/simx/$*
$(BUILD)/sim/table.md: $(if $(ROW_SIM_RESULTS),$(BUILD)/parasitics/verdict) $(ROW_SIM_RESULTS) $(ROW_XC) $(CELL_DIR)/$(CELL).lef $(CELL_DIR)/cell.tcl $(addprefix $(ROOT)/flow/sim/,write_row_table.tcl row_lib.tcl scl_lib.tcl) $(ROOT)/config/limits.tcl $(DESCRIBE)
	mkdir -p $(dir $@)
	$(TCLSH) $(ROOT)/flow/sim/write_row_table.tcl --cell $(CELL) --lef $(CELL_DIR)/$(CELL).lef $(ROW_SIM_RESULTS) \
	    $(addprefix --xc ,$(ROW_XC)) --command "make sim CELL=$(CELL)" > $@.tmp && mv $@.tmp $@
sim: $(BUILD)/sim/table.md
	$(TCLSH) $(ROOT)/flow/sim/install_table.tcl $< $(CELL_DIR)/table.md
caps sens:
	@echo "$@: $(CELL) is a row cell; the $@ step is the SCL cells' (§4)"; exit 1
else
# ---- input sensitivity and self-oscillation of dividers (§4) ----
# A cell whose stimulus has a `sensitivity` line (flow/sim/sensitivity_info.tcl)
# gets, per corner after that corner's toggle rate, the bench (sens/<corner>/)
# and its independent cross-check (sensx/<corner>/), and the plot
# (sens/sensitivity.png); the table needs all of them. Other cells get none.
# Run folders are made even under make -t and -n ('+'), as for caps.
ifneq ($(filter $(CELL_STEPS),$(MAKECMDGOALS)),)
SENS_CELL := $(shell $(TCLSH) $(ROOT)/flow/sim/sensitivity_info.tcl $(CELL) 2>&1 || echo FAILED)
ifneq ($(filter FAILED,$(SENS_CELL)),)
$(error $(filter-out FAILED,$(SENS_CELL)))
endif
endif
SENS_FLOW  := $(addprefix $(ROOT)/flow/sim/,scl_lib.tcl sensitivity_lib.tcl sensitivity_bench.tcl) $(ROOT)/config/limits.tcl $(DESCRIBE)
SENSX_FLOW := $(addprefix $(ROOT)/flow/sim/,scl_lib.tcl sensitivity_lib.tcl crosscheck_scl_lib.tcl crosscheck_sensitivity.tcl) $(ROOT)/config/limits.tcl $(DESCRIBE)
SENS_PLOT_FLOW := $(addprefix $(ROOT)/flow/sim/,scl_lib.tcl sensitivity_lib.tcl sensitivity_plot.tcl) $(ROOT)/config/limits.tcl
ifeq ($(SENS_CELL),yes)
SENS_RESULTS  := $(foreach c,$(SIM_CORNERS),$(BUILD)/sens/$(c)/results.tcl)
SENSX_RESULTS := $(foreach c,$(SIM_CORNERS),$(BUILD)/sensx/$(c)/crosscheck.tcl)
SENS_PLOT     := $(BUILD)/sens/sensitivity.png
endif
SENS_DIRS := $(foreach c,$(SIM_CORNERS),$(BUILD)/sens/$(c) $(BUILD)/sensx/$(c))
$(SENS_DIRS):
	+mkdir -p $@
$(BUILD)/sens/%/results.tcl: $(BUILD)/sim/%/results.tcl $(PEX) $(SENS_FLOW) $(CELL_SIM) | $(BUILD)/sens/%
	rm -rf $(BUILD)/sens/$* && mkdir -p $(BUILD)/sens/$*
	$(TCLSH) $(ROOT)/flow/sim/sensitivity_bench.tcl --cell $(CELL) --params '$(CELL_PARAMS)' --netlist $(PEX) --corner $* \
	    --rundir $(BUILD)/sens/$* --sim-results $<
$(BUILD)/sensx/%/crosscheck.tcl: $(BUILD)/sens/%/results.tcl $(BUILD)/sim/%/results.tcl $(BUILD)/simx/%/crosscheck.tcl $(SENSX_FLOW) $(CELL_SIM) | $(BUILD)/sensx/%
	rm -rf $(BUILD)/sensx/$* && mkdir -p $(BUILD)/sensx/$*
	$(TCLSH) $(ROOT)/flow/sim/crosscheck_sensitivity.tcl --cell $(CELL) --params '$(CELL_PARAMS)' --netlist $(PEX) --corner $* \
	    --rundir $(BUILD)/sensx/$* --results $< --sim-results $(BUILD)/sim/$*/results.tcl --xc-results $(BUILD)/simx/$*/crosscheck.tcl
$(BUILD)/sens/sensitivity.png: $(SENS_RESULTS) $(SENS_PLOT_FLOW)
	$(TCLSH) $(ROOT)/flow/sim/sensitivity_plot.tcl --out $@ $(SENS_RESULTS)
ifeq ($(SENS_CELL),yes)
sens: $(SENS_PLOT) $(SENSX_RESULTS)
	@echo "sens: $(CELL) ($(SIZING)): plot $(SENS_PLOT), run folders $(BUILD)/sens/ and $(BUILD)/sensx/"
else
sens:
	@echo "sens: $(CELL) has no sensitivity step (its stimulus has no sensitivity line; dividers only)"; exit 1
endif

# ---- extraction with parasitics and simulation (§8.3, §4 table) ----
pex: $(PEX) $(BUILD)/parasitics/verdict
SIM_RESULTS := $(foreach c,$(SIM_CORNERS),$(BUILD)/sim/$(c)/results.tcl)
XC_RESULTS  := $(foreach c,$(SIM_CORNERS),$(BUILD)/simx/$(c)/crosscheck.tcl)
$(BUILD)/sim/%/results.tcl: $(PEX) $(SIM_FLOW) $(CELL_SIM)
	rm -rf $(BUILD)/sim/$* && mkdir -p $(BUILD)/sim/$*
	$(TCLSH) $(ROOT)/flow/sim/scl_bench.tcl --cell $(CELL) --params '$(CELL_PARAMS)' --netlist $(PEX) --corner $* --rundir $(BUILD)/sim/$*
$(BUILD)/simx/%/crosscheck.tcl: $(BUILD)/sim/%/results.tcl $(XC_FLOW) $(CELL_SIM)
	rm -rf $(BUILD)/simx/$*
	$(TCLSH) $(ROOT)/flow/sim/crosscheck_scl.tcl --cell $(CELL) --params '$(CELL_PARAMS)' --netlist $(PEX) --corner $* --rundir $(BUILD)/simx/$* --results $<
# check_scl also gates the tail current on the project's target (config/targets.tcl).
$(BUILD)/sim/check.txt: $(SIM_RESULTS) $(ROOT)/flow/sim/check_scl.tcl $(ROOT)/flow/sim/scl_lib.tcl $(ROOT)/config/targets.tcl
	$(TCLSH) $(ROOT)/flow/sim/check_scl.tcl --cell $(CELL) $(SIM_RESULTS) > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@ && cat $@
# The table: the bench's figures, then the output-pair capacitance section.
$(BUILD)/sim/table.md: $(BUILD)/parasitics/verdict $(BUILD)/sim/check.txt $(XC_RESULTS) $(SENS_PLOT) $(SENSX_RESULTS) $(BUILD)/caps/verdict $(TABLE_FLOW)
	$(TCLSH) $(ROOT)/flow/sim/write_scl_table.tcl --cell $(CELL) $(SIM_RESULTS) $(foreach x,$(XC_RESULTS),--crosscheck $(x)) \
	    $(foreach r,$(SENS_RESULTS),--sens $(r)) $(foreach x,$(SENSX_RESULTS),--sens-crosscheck $(x)) $(if $(SENS_PLOT),--sens-plot $(SENS_PLOT)) \
	    --command "make sim CELL=$(CELL)$(if $(CELL_PARAMS), CELL_PARAMS='$(CELL_PARAMS)')" > $@
	echo >> $@
	$(TCLSH) $(ROOT)/flow/sim/write_caps_section.tcl --results $(BUILD)/caps/results.tcl --check $(BUILD)/caps/check.tcl \
	    --command "make caps CELL=$(CELL)$(if $(CELL_PARAMS), CELL_PARAMS='$(CELL_PARAMS)')" >> $@
sim: $(BUILD)/sim/table.md
ifeq ($(SIZING),default)
	$(TCLSH) $(ROOT)/flow/sim/install_table.tcl $< $(CELL_DIR)/table.md
else
	@echo "sim: table of sizing $(SIZING) in $<"
endif

# ---- extracted capacitance of the output pair (issue 6): an ngspice AC bench on
# the extraction's capacitors, the mismatch gated against config/targets.tcl, and
# an independent sum of the netlist's values; one netlist, so no corners. The
# bench's gate fails after the check has run, so both verdicts show. The run
# folder is made even under make -t and -n ('+'): make -t cannot touch a file
# in a missing folder (tests/make.test marks every step up to date that way).
caps: $(BUILD)/caps/verdict
signoff: caps
CAPS_FLOW := $(addprefix $(ROOT)/flow/sim/,output_caps.tcl check_output_caps.tcl scl_lib.tcl) $(ROOT)/config/targets.tcl $(DESCRIBE)
$(BUILD)/caps:
	+mkdir -p $@
$(BUILD)/caps/verdict: $(PEX) $(CAPS_FLOW) $(DESCRIPTIONS) | $(BUILD)/caps
	rm -rf $(BUILD)/caps && mkdir -p $(BUILD)/caps
	$(TCLSH) $(ROOT)/flow/sim/output_caps.tcl --cell $(CELL) --params '$(CELL_PARAMS)' --netlist $(PEX) --rundir $(BUILD)/caps; \
	    gate=$$?; $(TCLSH) $(ROOT)/flow/sim/check_output_caps.tcl --cell $(CELL) --netlist $(PEX) \
	    --results $(BUILD)/caps/results.tcl --out $(BUILD)/caps/check.tcl && exit $$gate
	echo PASS > $@

endif

# ---- LEF (§8.5): regenerated from the layout, equal to the committed one ----
lef: $(BUILD)/lef/verdict
$(BUILD)/lef/verdict: $(LEF) $(CELL_DIR)/$(CELL).lef $(GDS) $(wildcard $(ROOT)/flow/lef/*) $(ROOT)/config/row_template.tcl $(DESCRIPTIONS)
	$(TCLSH) $(ROOT)/flow/lef/check_lef_pins.tcl $(LEF)
	$(if $(filter row_%,$(KIND)),$(TCLSH) $(ROOT)/flow/lef/check_row_lef.tcl $(CELL_DIR)/$(CELL).lef $(CELL))
	$(PYTHON_EXE) $(ROOT)/flow/lef/lef_on_layout.py $(CELL_DIR)/$(CELL).lef $(GDS) $(CELL)
	$(TCLSH) $(ROOT)/flow/lef/compare_lef.tcl $(CELL_DIR)/$(CELL).lef $(LEF)
	echo PASS > $@
$(LEF): $(MAG) $(ROOT)/flow/magic/write_lef.tcl
	rm -rf $(BUILD)/lef && mkdir -p $(BUILD)/lef
	cp $(BUILD)/layout/*.mag $(BUILD)/lef/
	@# Magic 8.3.629 crashed (SIGSEGV) in 6 of 44 runs writing the one-site
	@# fill's LEF (2026-12-17; the same .mag, a file of no size left): a run
	@# killed by a signal is tried again, five tries in all; any other
	@# failure stops at once.
	cd $(BUILD)/lef && for try in 1 2 3 4 5; do \
	    WSD_CELL=$(CELL) $(MAGIC) $(ROOT)/flow/magic/write_lef.tcl > lef.log 2>&1; rc=$$?; \
	    [ $$rc -lt 128 ] && break; echo "lef: Magic was killed (exit $$rc) writing $(CELL).lef, try $$try of 5"; \
	done; exit $$rc
	@test -s $@ || { echo "lef: Magic wrote no $(CELL).lef"; exit 1; }

# Write the regenerated LEF over the committed one (after a deliberate change).
lef-update: $(LEF)
	cp $(LEF) $(CELL_DIR)/$(CELL).lef

# ---- originality (§8.6): XOR against every kit standard cell ----
xor: $(BUILD)/xor/verdict
$(BUILD)/xor/verdict: $(GDS) $(ROOT)/flow/xor/originality.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) $(ROOT)/flow/xor/originality.py $(GDS) $(CELL)
	echo PASS > $@

# ---- a picture of the layout with the kit's layer colours ----
png: $(BUILD)/png/$(CELL).png
$(BUILD)/png/$(CELL).png: $(GDS) $(ROOT)/flow/klayout/layout_png.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) $(ROOT)/flow/klayout/layout_png.py $(GDS) $(CELL) $@

# ---- the row library (§3): SITE LEF, abutment array, area beside the kit ----
# Run by `make` after every cell's sign-off; each also alone.
ROWLIB := $(ROOT)/build/rows
.PHONY: row-library row-site row-abut row-area
row-library: row-site row-abut row-area
# The SITE LEF written from the row template equals the committed one.
row-site: $(ROWLIB)/site/verdict
$(ROWLIB)/site/verdict: $(ROOT)/lib/wsd_site.lef $(ROOT)/flow/row/write_site_lef.tcl $(ROOT)/config/row_template.tcl $(ROOT)/flow/magic/rules.tcl
	mkdir -p $(dir $@)
	$(TCLSH) $(ROOT)/flow/row/write_site_lef.tcl > $(ROWLIB)/site/wsd_site.lef
	cmp $(ROWLIB)/site/wsd_site.lef $(ROOT)/lib/wsd_site.lef || { echo "row-site: FAIL: lib/wsd_site.lef differs from the row template's (flow/row/write_site_lef.tcl)"; exit 1; }
	echo "row-site: PASS: lib/wsd_site.lef equals the row template's SITE"
	echo PASS > $@
# Every ordered pair of row cells side by side between two taps, each row
# of pairs flipped against the one below and sharing its rail; the kit's
# DRC; then its coverage, read back from the GDS and held against the
# descriptions' row cells (check_row_abut.py), not against the list the
# array was made from.
row-abut: $(ROWLIB)/abut/verdict $(ROWLIB)/abut/coverage
$(ROWLIB)/abut/verdict: $(ROW_GDS) $(ROOT)/flow/klayout/row_abut_array.py $(ROOT)/config/row_template.tcl $(ROOT)/flow/magic/rules.tcl $(wildcard $(ROOT)/flow/drc/*)
	rm -rf $(ROWLIB)/abut && mkdir -p $(ROWLIB)/abut
	$(PYTHON_EXE) $(ROOT)/flow/klayout/row_abut_array.py $(ROWLIB)/abut/wsd_rows_abut.gds wsd_rows_abut $(TAP_CELL) \
	    $(foreach c,$(ROW_CELLS),$(ROOT)/build/$(c)/default/layout/$(c).gds:$(c))
	bash $(ROOT)/flow/drc/drc.sh $(ROWLIB)/abut/wsd_rows_abut.gds wsd_rows_abut $(ROWLIB)/abut/drc
	echo PASS > $@
$(ROWLIB)/abut/coverage: $(ROWLIB)/abut/verdict $(ROOT)/flow/klayout/check_row_abut.py $(wildcard $(ROOT)/cells/*/cell.tcl) \
	    $(DESCRIBE) $(ROOT)/flow/cell/cell_info.tcl $(ROOT)/config/row_template.tcl
	$(PYTHON_EXE) $(ROOT)/flow/klayout/check_row_abut.py $(ROWLIB)/abut/wsd_rows_abut.gds wsd_rows_abut > $@.tmp || { cat $@.tmp; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@ && cat $@
# Each row cell's area and width in sites beside the kit's cell of the same
# function and drive, from the LEFs (lib/area.md, installed when a figure
# changes).
ROW_LEFS := $(foreach c,$(ROW_CELLS),$(ROOT)/cells/$(c)/$(c).lef)
row-area: $(ROWLIB)/area/area.md
$(ROWLIB)/area/area.md: $(ROW_LEFS) $(foreach c,$(ROW_CELLS),$(ROOT)/cells/$(c)/cell.tcl) $(DESCRIBE) $(ROOT)/flow/row/area_table.tcl $(ROOT)/flow/row/kit_equivalents.tcl $(ROOT)/lib/wsd_site.lef $(ROOT)/config/row_template.tcl $(ROOT)/flow/magic/rules.tcl
	mkdir -p $(dir $@)
	$(TCLSH) $(ROOT)/flow/row/area_table.tcl --command "make row-area" $(ROW_LEFS) > $@.tmp && mv $@.tmp $@
	$(TCLSH) $(ROOT)/flow/sim/install_table.tcl $@ $(ROOT)/lib/area.md

test: tools
	$(TCLSH) $(ROOT)/tests/all.tcl

clean:
	rm -rf $(ROOT)/build
