# Flow configuration of the routed block

GLINT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# Design
export DESIGN_NAME = glint_block
export DESIGN_NICKNAME = glint_block
export PLATFORM = ihp-sg13g2

# Library views, included the way a user's design includes them
include $(GLINT_ROOT)/flow/glint_celem.mk

# Place each row cell at seven site offsets
export GLINT_ROW_CELLS = $(GLINT_CELEM_CELLS)

# Netlist and constraints
export VERILOG_FILES = $(GLINT_ROOT)/block/glint_block.v
export SDC_FILE = $(GLINT_ROOT)/block/constraint.sdc

# Keep the structural netlist as written. Yosys only copies it, so nothing of ours reaches ABC.
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)

# Floorplan
# The core is 210 sites by 27 rows, 100.8 um by 102.06 um. Its corners sit on whole sites
# and rows, so that the floorplan does not snap it smaller, and the die adds the platform's
# CORE_MARGIN of 17.5 um rounded up to the same grid on each side.
export DIE_AREA = 0 0 136.32 139.86
export CORE_AREA = 17.76 18.9 118.56 120.96
export POST_FLOORPLAN_TCL = $(GLINT_ROOT)/block/place_cells.tcl

# Placement
# Keep the ports off the left and right edges. There the Metal1 rails meet the power ring
# through via stacks that cross Metal3, and a Metal3 port beside one needs a spacing repair.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Fill cells
# Leave out the platform's sg13g2_decap_4 and sg13g2_decap_8, which break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Fix the detailed router's seed
export OR_SEED = 7
