# Tapline build

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT := $(PDK_ROOT)/ihp-sg13g2

ENVIRONMENT := build/env/lclayout
PYTHON := $(ENVIRONMENT)/bin/python
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz

# Cells and how they are made
GENERATED := tapline_dly_1
DRAWN := tapline_tap_1 tapline_mux4_1 tapline_mux2_1 tapline_sdff_1 tapline_rx_1
CELLS := $(GENERATED) $(DRAWN)

# Study variants, drawn by another cell's script and signed off in signoff/macro.toml only
VARIANTS := tapline_rx_bare

# LEF pins in schematic port order, with Magic's pin classes
PINS_tapline_dly_1 := A:input T:output VDD VSS Y:output
PINS_tapline_tap_1 := VDD VSS
PINS_tapline_mux4_1 := D0:input D1:input D2:input D3:input S0:input S1:input VDD VSS Y:output
PINS_tapline_mux2_1 := D0:input D1:input S:input VDD VSS Y:output
PINS_tapline_sdff_1 := CK:input D:input Q:output VDD VSS
PINS_tapline_rx_1 := A:input Y:output VDD VSS VSSD:bias
CLASS_tapline_dly_1 := CORE
CLASS_tapline_tap_1 := CORE WELLTAP
CLASS_tapline_mux4_1 := CORE
CLASS_tapline_mux2_1 := CORE
CLASS_tapline_sdff_1 := CORE
CLASS_tapline_rx_1 := BLOCK

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB_TT := build/lib/tapline_tt_1p20V_25C.lib
LIB_SS := build/lib/tapline_ss_1p08V_125C.lib
LIBERTY := $(LIB_TT) $(LIB_SS)
VERILOG := $(CELLS:%=build/verilog/%.v)
DATASHEETS := $(CELLS:%=build/doc/datasheets/%.md)
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).cdl)
DESCRIPTIONS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml)

.PHONY: all setup cells lef extract lib verilog datasheets views test unit signoff signoff-macro clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: setup cells lef lib verilog datasheets block

setup: $(ENVIRONMENT)/.done

$(ENVIRONMENT)/.done: requirements/lclayout.txt scripts/setup.sh
	scripts/setup.sh

cells: $(GDS) $(VARIANTS:%=build/gds/%.gds)

lef: $(LEF)

# Generated leaves
$(GENERATED:%=build/gds/%.gds): build/gds/%.gds: cells/$$*/$$*.cdl cells/$$*/$$*.place.json tech/sg13g2_lclayout.py tapline/finish.py tapline/row.py tapline/rules.py $(ENVIRONMENT)/.done
	PATH=$(abspath $(ENVIRONMENT))/bin:$$PATH $(PYTHON) scripts/lclayout_leaf.py $* --output-dir build/gds

# Drawn leaves
$(DRAWN:%=build/gds/%.gds): build/gds/%.gds: cells/$$*/$$*.py cells/$$*/$$*.cdl tapline/row.py tapline/rules.py tapline/stick.py tapline/finish.py
	@mkdir -p build/gds
	$(KLAYOUT) -r $< -rd output=$@

# The bare receiver is the receiver's drawing without its protection
build/gds/tapline_rx_bare.gds: cells/tapline_rx_1/tapline_rx_1.py cells/tapline_rx_bare/tapline_rx_bare.cdl tapline/row.py tapline/rules.py
	@mkdir -p build/gds
	$(KLAYOUT) -r $< -rd variant=bare -rd output=$@

build/lef/%.lef: build/gds/%.gds scripts/write_lef.tcl
	@mkdir -p build/lef
	$(MAGIC) scripts/write_lef.tcl $* -class "$(CLASS_$*)" -gds $< -lef $@ $(PINS_$*) </dev/null

# Extraction that characterisation and signoff share
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(SCHEMATICS) signoff/tapline.toml
	signoff extract signoff/tapline.toml

# Liberty at tt and ss, and the receiver's thresholds and clamp leakage at the corners of the macro
RECEIVER_FIGURES := build/lib/tapline_rx_1.receiver.toml

lib: $(LIBERTY) $(RECEIVER_FIGURES)

$(LIBERTY) $(RECEIVER_FIGURES) &: $(EXTRACTED) $(LEF) $(DESCRIPTIONS) scripts/characterise.py tapline/characterise.py tapline/library.py tapline/logic.py tapline/receiver_figures.py signoff/tapline.limits.toml signoff/macro.limits.toml $(ENVIRONMENT)/.done
	$(PYTHON) scripts/characterise.py $(CELLS) --corner tt --corner ss --receiver-limits signoff/macro.limits.toml --output-dir build/lib

# Verilog models and datasheets from the Liberty
verilog: $(VERILOG)

$(VERILOG) &: $(LIB_TT) scripts/write_verilog.py tapline/views.py tapline/liberty.py tapline/logic.py tapline/characterise.py tapline/receiver_figures.py
	$(PYTHON) scripts/write_verilog.py --lib $(LIB_TT) --output-dir build/verilog $(CELLS)

datasheets: $(DATASHEETS)

$(DATASHEETS) &: $(LIBERTY) $(RECEIVER_FIGURES) $(LEF) $(DESCRIPTIONS) scripts/write_datasheet.py tapline/views.py tapline/liberty.py tapline/logic.py tapline/characterise.py tapline/receiver_figures.py
	$(PYTHON) scripts/write_datasheet.py --lib-tt $(LIB_TT) --lib-ss $(LIB_SS) --lef-dir build/lef --receiver-dir build/lib --output-dir build/doc/datasheets $(CELLS)

# Copy rebuilt views over the committed ones
views: lef lib verilog datasheets
	cp $(LEF) lef/
	@mkdir -p lib verilog doc/datasheets
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/
	cp $(DATASHEETS) doc/datasheets/

# Routed block
FLOW_HOME ?= /opt/orfs/flow
BLOCK_DIR := build/block
BLOCK_RESULTS := $(BLOCK_DIR)/results/ihp-sg13g2/tapline_block/base
BLOCK := $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.spef
FLOW_FILES := flow/config.mk flow/tapline_block.v flow/constraint.sdc flow/tapcell.tcl flow/pdn.tcl flow/skip_clock_tree.tcl
KIT_LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib

.PHONY: block block-timing

block: $(BLOCK)

# Start from an empty run folder, because the flow's own make does not track a changed configuration
$(BLOCK) &: $(GDS) $(LEF) $(LIBERTY) $(FLOW_FILES)
	rm -rf $(BLOCK_DIR)
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/config.mk) FLOW_HOME=$(FLOW_HOME)

# Shift chain setup and hold on the extraction of the routed block
block-timing: setup $(BLOCK)
	$(PYTHON) scripts/chain_slack.py --odb $(BLOCK_RESULTS)/6_final.odb --spef $(BLOCK_RESULTS)/6_final.spef --sdc flow/constraint.sdc \
	  --corner tt $(LIB_TT) $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib \
	  --corner ss $(LIB_SS) $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib \
	  --log $(BLOCK_DIR)/chain_timing.log

test:
	@scripts/timed.sh setup $(MAKE) --no-print-directory setup
	@scripts/timed.sh build $(MAKE) --no-print-directory cells lef
	@scripts/timed.sh characterise $(MAKE) --no-print-directory lib verilog datasheets
	@scripts/timed.sh block $(MAKE) --no-print-directory block
	@scripts/timed.sh timing $(MAKE) --no-print-directory block-timing
	@scripts/timed.sh unit $(MAKE) --no-print-directory unit
	@scripts/timed.sh signoff $(MAKE) --no-print-directory signoff
	@scripts/timed.sh macro $(MAKE) --no-print-directory signoff-macro

unit: setup
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run signoff/tapline.toml

# Receiver benches and the analog blocks
signoff-macro: cells lef
	signoff run signoff/macro.toml

clean:
	rm -rf build/gds build/lef build/lclayout build/signoff build/extracted build/characterise build/lib build/verilog build/doc build/block
