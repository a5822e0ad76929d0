# Routed block on ihp-sg13g2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TAPLINE := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = tapline_block
export PLATFORM = ihp-sg13g2
export WORK_HOME ?= $(TAPLINE)/build/block

# Netlist and constraints
export SYNTH_NETLIST_FILES ?= $(FLOW_DIR)/tapline_block.v
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Library views
export ADDITIONAL_LEFS = $(sort $(wildcard $(TAPLINE)/build/lef/tapline_*.lef))
export ADDITIONAL_GDS = $(sort $(wildcard $(TAPLINE)/build/gds/tapline_*.gds))
export ADDITIONAL_TYP_LIBS = $(TAPLINE)/build/lib/tapline_tt_1p20V_25C.lib

# Floorplan of 7 rows of 96 sites. A multiplexer or a flip-flop fits between the taps of the odd
# rows and of rows 2 and 4, which gives exactly the five places that the block needs.
export DIE_AREA = 0 0 51.84 34.02
export CORE_AREA = 2.88 3.78 48.96 30.24
export TAPCELL_TCL = $(FLOW_DIR)/tapcell.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# The leaves have no ties, so every transistor must lie within 20 um of a tap (LU.a, LU.b).
# tapcell rounds its pitch down to whole tap widths, so 41 sites give a tap every 36.96 um in
# the inner rows and every 16.80 um in the outer rows. No point of a 96-site row is then more than
# 18.0 um from the diffusion of a tap.
export TAP_DISTANCE = 19.68

# Keep the netlist as written, so the block holds no kit buffers
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1

# Build no clock tree and repair no hold after it, for the same reason
export PRE_CTS_TCL = $(FLOW_DIR)/skip_clock_tree.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Fill only, because the kit's decap cells can break M1.b and put a gate oxide on a rail
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Run
export PLACE_DENSITY = 0.60
export OR_SEED = 1
export NUM_CORES := $(shell nproc)
