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

LAYOUT_DEPS := rules/sky130.tcl layout/cell.tcl layout/template.tcl layout/devices.tcl layout/write.tcl

.PHONY: all cells views update signoff test sizing sizing-extracted path seam clean
.DELETE_ON_ERROR:

# Build every view and sign off
all: cells views signoff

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

$(BUILD)/verilog/%.v: char/verilog.tcl char/cells.tcl
	tclsh char/verilog.tcl $(BUILD)/verilog $*

# Copy the built CDL, LEF and Verilog over the committed views
update: views
	mkdir -p cdl lef verilog
	cp $(BUILT_CDL) cdl/
	cp $(BUILT_LEF) lef/
	cp $(BUILT_VERILOG) verilog/

signoff: cells views
	signoff run signoff/ag.toml

# Run the tcltest suite; its last line is "N passed, N failed"
test:
	tclsh tests/all.tcl

# Extract the drawn cells and run the sizing study (about 20 CPU-minutes)
sizing: cells
	bash benches/sizing/run.sh

# Put the drawn cells' extracted netlists through the sizing bench
sizing-extracted: cells
	bash benches/sizing/run.sh extracted

# Probe the flop-adder-flop path at ss; the extracted cells give its wiring
path: cells views
	signoff extract signoff/ag.toml $(CELLS)
	rm -rf $(BUILD)/path
	$(PYTHON_EXE) benches/sizing/path.py --build $(BUILD)/path --extracted $(BUILD)/extracted

seam: cells
	$(PYTHON_EXE) studies/seam/seam.py

clean:
	rm -rf $(BUILD)
