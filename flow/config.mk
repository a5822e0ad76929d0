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

# Floorplan of 7 rows of 98 sites. The 4:1 multiplexer (76 sites) fits only the 77-site gap between
# the left end cap and the tap of an odd row, so two odd rows hold the multiplexers and the third a
# flip-flop (39 sites). The other flip-flops take the 42-site gaps of rows 2 and 4, and the delay cells
# and the 2:1 multiplexer (24 sites) the 35-site gaps of rows 0, 2, 4 and 6 or the room beside the
# third flip-flop. Keep the rows at least 98 sites wide: in a narrower row the odd rows' tap overlaps
# the right end cap, and tapcell pushes it left into the multiplexer's gap.
export DIE_AREA = 0 0 52.80 34.02
export CORE_AREA = 2.88 3.78 49.92 30.24
export TAPCELL_TCL = $(FLOW_DIR)/tapcell.tcl
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# The leaves have no ties, so every transistor must lie within 20 um of a tap (LU.a, LU.b). The tap
# draws its ntap 1.18 um and its ptap 1.20 um inside its edges, so a cell filling a 77-site gap has
# its middle 18.48 + 1.20 = 19.68 um from the ptap at either end, and no gap may be wider than 78 sites.
# tapcell rounds its pitch down to whole tap widths (7 sites), so 42 sites give a tap every 84 sites
# in the inner rows and every 42 in the outer rows. Anything shorter gives an inner pitch of 77 sites,
# a gap of only 70. TAP_DISTANCE thus lies above 20 um: it is half the inner pitch, not a distance to a tie.
export TAP_DISTANCE = 20.16

# Keep the netlist as written, so the block holds no kit buffers
export DONT_BUFFER_PORTS = 1
export SKIP_INCREMENTAL_REPAIR = 1

# Build no clock tree and repair no hold after it, for the same reason
export PRE_CTS_TCL = $(FLOW_DIR)/skip_clock_tree.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# Fill only, because the kit's decap cells can break M1.b and put a gate oxide on a rail
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Aim global placement at 0.75. With its pin padding the placer counts the cells at 0.72 of the
# room between the taps, and it raises any lower target itself with a warning.
export PLACE_DENSITY = 0.75

# Run
export OR_SEED = 1
export NUM_CORES := $(shell nproc)
