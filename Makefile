# agtrip build

SHELL      := /bin/bash
# Export the kit and the Python with the klayout module, so that the tools
# and the test suite find them where you have not set them
export PDK_ROOT   ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS      := ag_inv_1 ag_nand2_1 ag_xor2_1
BUILD      := build

BUILT_GDS     := $(CELLS:%=$(BUILD)/gds/%.gds)
BUILT_LEF     := $(CELLS:%=$(BUILD)/lef/%.lef)
BUILT_CDL     := $(CELLS:%=$(BUILD)/cdl/%.cdl)
BUILT_VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)

# Characterisation: corners of the locked limits, cells longest first
CORNERS     := ss_025C_0v50 tt_025C_0v50
CHAR_CELLS  := ag_xor2_1 ag_nand2_1 ag_inv_1
CHAR_DEPS   := char/cells.tcl char/deck.tcl char/waveform.txt char/measure.tcl char/run.tcl signoff/ag.limits.toml
EXTRACTED   := $(CELLS:%=$(BUILD)/extracted/%.spice)
BUILT_LIB   := $(CORNERS:%=$(BUILD)/lib/ag_%.lib)
CHAR_DATA   := $(foreach k,$(CORNERS),$(foreach c,$(CHAR_CELLS),$(BUILD)/char/$(k)/$(c)/$(c).data))

LAYOUT_DEPS := rules/sky130.tcl layout/cell.tcl layout/template.tcl layout/devices.tcl layout/write.tcl

.PHONY: all cells views extract char update signoff corners test sizing sizing-extracted path seam waveform clean
.DELETE_ON_ERROR:

# Build every view that signoff run reads, then sign off
all: signoff

# Draw each cell: GDS, LEF and .mag into build/
cells: $(BUILT_GDS)

# Run a cell's layout script in Magic.  Magic exits 0 even when the script
# stops on an error, so the rule also looks for the writer's last line.
.SECONDEXPANSION:
$(BUILD)/gds/%.gds: cells/$$*/$$*.tcl $(LAYOUT_DEPS)
	@mkdir -p $(BUILD)/log
	magic -dnull -noconsole -rcfile $(MAGICRC) $< $(abspath $(BUILD)) </dev/null \
	    > $(BUILD)/log/$*.magic.log 2>&1 || { tail -20 $(BUILD)/log/$*.magic.log; exit 1; }
	@grep -qx 'written: $*' $(BUILD)/log/$*.magic.log || { tail -20 $(BUILD)/log/$*.magic.log; echo "$*: the layout script did not finish"; exit 1; }
	@test -s $(BUILD)/gds/$*.gds && test -s $(BUILD)/lef/$*.lef

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds ;

# Write the CDL from the xschem schematics and the Verilog models
views: $(BUILT_LEF) $(BUILT_CDL) $(BUILT_VERILOG)

$(BUILD)/cdl/%.cdl: cells/$$*/$$*.sch scripts/xschem_cdl.sh cells/xschemrc
	bash scripts/xschem_cdl.sh $* $(BUILD)/cdl

# Take the Verilog delays from the committed ss Liberty
$(BUILD)/verilog/%.v: char/verilog.tcl char/cells.tcl char/libread.tcl lib/ag_ss_025C_0v50.lib
	tclsh char/verilog.tcl -lib lib/ag_ss_025C_0v50.lib $(BUILD)/verilog $*

# Extract every drawn cell, as the sign-off does, for the characteriser.
# One signoff extract makes every netlist (a grouped target), so that
# parallel runs never share its report folder.
extract: $(EXTRACTED)
$(EXTRACTED) &: $(BUILT_GDS) $(CELLS:%=cdl/%.cdl) signoff/ag.toml
	signoff extract signoff/ag.toml $(CELLS)
	@for c in $(CELLS); do test -s $(BUILD)/extracted/$$c.spice || { echo "no extracted $$c"; exit 1; }; done
	@touch $(EXTRACTED)

# Characterise every cell at every corner: the scale run first (ag_inv_1's
# FO4 sets the corner's time scale), then one ngspice session a cell and
# corner, longest first, one thread each
char: $(CHAR_DATA) $(BUILT_LIB)

$(BUILD)/char/%/scale.txt: $(BUILD)/extracted/ag_inv_1.spice $(CHAR_DEPS)
	tclsh char/run.tcl scale $*

define char_session
$(BUILD)/char/$(2)/$(1)/$(1).data: $(BUILD)/char/$(2)/scale.txt $(BUILD)/extracted/$(1).spice $(CHAR_DEPS)
	tclsh char/run.tcl cell $(1) $(2)
endef
$(foreach k,$(CORNERS),$(foreach c,$(CHAR_CELLS),$(eval $(call char_session,$(c),$(k)))))

define char_library
$(BUILD)/lib/ag_$(1).lib: char/liberty.tcl $(foreach c,$(CELLS),$(BUILD)/char/$(1)/$(c)/$(c).data) $(CELLS:%=lef/%.lef)
	@mkdir -p $(BUILD)/lib
	tclsh char/liberty.tcl $$@ $(foreach c,$(CELLS),$(BUILD)/char/$(1)/$(c)/$(c).data)
endef
$(foreach k,$(CORNERS),$(eval $(call char_library,$(k))))

# Read every built view back, then copy the fresh Liberty, CDL, LEF and
# Verilog (its delays from the fresh ss Liberty) over the committed ones;
# nothing is copied when one view fails
update: char cells views
	bash scripts/update.sh $(BUILD) $(CELLS)

signoff: cells views char
	signoff run signoff/ag.toml

# Draw each cell at the corners of its finger-count ranges and have signoff
# judge their DRC (signoff/corners.toml), a variant a job under -j
CORNER_VARIANTS := $(shell bash scripts/corners.sh list)
corners: $(CORNER_VARIANTS:%=$(BUILD)/corners/%/drc.passed)

$(BUILD)/corners/%/drc.passed: scripts/corners.sh signoff/corners.toml signoff/ag.limits.toml \
        $(LAYOUT_DEPS) $(foreach c,$(CELLS),cells/$(c)/$(c).tcl)
	@rm -f $@
	bash scripts/corners.sh draw $*
	bash scripts/corners.sh check $*
	touch $@

# Run the tcltest suite; its last line is "N passed, N failed"
test:
	tclsh tests/all.tcl

# Extract the drawn cells and run the sizing study (about 36 CPU-minutes)
sizing: cells
	bash studies/sizing/run.sh

# Put the drawn cells' extracted netlists through the sizing bench
sizing-extracted: cells
	bash studies/sizing/run.sh extracted

# Probe the flop-adder-flop path at ss; the extracted cells give its wiring
path: cells views
	signoff extract signoff/ag.toml $(CELLS)
	rm -rf $(BUILD)/path
	$(PYTHON_EXE) studies/sizing/path.py --build $(BUILD)/path --extracted $(BUILD)/extracted

seam: cells
	$(PYTHON_EXE) studies/seam/seam.py

# Size ag_dfxtp_1 at schematic level: each candidate's clock edge, CLK-to-Q
# and setup at ss and tt, then the chosen one's writes and retention (about
# 21 CPU-minutes); the extracted cells give the wiring
.PHONY: flop
flop: cells views
	signoff extract signoff/ag.toml $(CELLS)
	rm -rf $(BUILD)/flop/bench
	$(PYTHON_EXE) studies/sizing/flop.py --build $(BUILD)/flop/bench --extracted $(BUILD)/extracted

# Compare real chain edges, a ramp and fitted shapes as the cells' input
# (about 5 CPU-minutes)
waveform: extract
	tclsh studies/waveform/waveform.tcl

# Time four random chains of the cells by OpenSTA and by ngspice, a corner
# a job under -j (about 2 CPU-minutes a corner); each corner's table last
CHAIN_DEPS := studies/chain/chain.tcl char/deck.tcl char/run.tcl char/measure.tcl char/cells.tcl \
              char/libread.tcl char/waveform.txt signoff/ag.limits.toml
.PHONY: chain
chain: $(CORNERS:%=$(BUILD)/chain/%/summary.md)
	@cat $^

$(BUILD)/chain/%/summary.md: lib/ag_%.lib $(EXTRACTED) $(CHAIN_DEPS)
	tclsh studies/chain/chain.tcl $*

# The kit's cells beside ours, a report outside all and CI (about 4
# CPU-minutes): the kit's cells extracted by signoff extract, characterised
# by the same decks at the kit inv_1's time scale, then compared with the
# committed ag Liberty at ag_inv_1's, typical corner first
KIT           := $(BUILD)/kit
KIT_CELLS     := sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__inv_1
KIT_LEF       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
KIT_EXTRACTED := $(KIT_CELLS:%=$(KIT)/extracted/%.spice)
KIT_CORNERS   := $(filter tt_%,$(CORNERS)) $(filter-out tt_%,$(CORNERS))
KIT_COMPARE   := $(foreach k,$(KIT_CORNERS),lib/ag_$(k).lib $(KIT)/ag/$(k)/scale.txt \
                     $(KIT)/lib/kit_$(k).lib $(KIT)/char/$(k)/scale.txt)

.PHONY: kit
kit: $(KIT)/compare.md
	@cat $<

# One signoff extract for the three cells, with a report folder of its own
$(KIT_EXTRACTED) &: signoff/ag.toml
	signoff extract signoff/ag.toml $(KIT_CELLS) --to $(KIT)/extracted --out $(KIT)/extract-report
	@for c in $(KIT_CELLS); do test -s $(KIT)/extracted/$$c.spice || { echo "no extracted $$c"; exit 1; }; done
	@touch $(KIT_EXTRACTED)

$(KIT)/char/%/scale.txt: $(KIT)/extracted/sky130_fd_sc_hd__inv_1.spice $(CHAR_DEPS)
	tclsh char/run.tcl scale $* -family kit -build $(KIT)/char -extracted $(KIT)/extracted

# Run ag_inv_1's scale again, for the committed ag Liberty
$(KIT)/ag/%/scale.txt: $(BUILD)/extracted/ag_inv_1.spice $(CHAR_DEPS)
	tclsh char/run.tcl scale $* -build $(KIT)/ag

define kit_session
$(KIT)/char/$(2)/$(1)/$(1).data: $(KIT)/char/$(2)/scale.txt $(KIT)/extracted/$(1).spice $(CHAR_DEPS)
	tclsh char/run.tcl cell $(1) $(2) -build $(KIT)/char -extracted $(KIT)/extracted
endef
$(foreach k,$(CORNERS),$(foreach c,$(KIT_CELLS),$(eval $(call kit_session,$(c),$(k)))))

define kit_library
$(KIT)/lib/kit_$(1).lib: char/liberty.tcl char/cells.tcl $(foreach c,$(KIT_CELLS),$(KIT)/char/$(1)/$(c)/$(c).data)
	tclsh char/liberty.tcl -lef $(KIT_LEF) $$@ $(foreach c,$(KIT_CELLS),$(KIT)/char/$(1)/$(c)/$(c).data)
endef
$(foreach k,$(CORNERS),$(eval $(call kit_library,$(k))))

$(KIT)/compare.md: char/compare.tcl char/libread.tcl $(KIT_COMPARE)
	tclsh char/compare.tcl -out $@ $(KIT_COMPARE)

# Map the accumulator's adder to the ag_ cells from the committed ss
# Liberty, simulate it against the RTL and time it at ss and tt (seconds)
.PHONY: block
block:
	tclsh block/acc8/run.tcl -build $(BUILD)/block/acc8

clean:
	rm -rf $(BUILD)
