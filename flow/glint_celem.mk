# glint-celem for OpenROAD-flow-scripts

# Find the library's root while this file is still the last one read
GLINT_CELEM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

# Row cells
GLINT_CELEM_CELLS := C2_X1 C2R_X1 C2R_X2 C3_X1 CKG_X1 CKMUX2_X1

# Cells that synthesis must not pick
GLINT_CELEM_DONT_USE := CKMUX2_X1

# Views
# The ihp-sg13g2 platform reads extra Liberty from ADDITIONAL_TYP_LIBS only, never from
# ADDITIONAL_LIBS. The GDS is built by `make gds` in the library's root and is not committed.
export ADDITIONAL_LEFS += $(foreach cell,$(GLINT_CELEM_CELLS),$(GLINT_CELEM_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS += $(foreach cell,$(GLINT_CELEM_CELLS),$(GLINT_CELEM_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS += $(GLINT_CELEM_ROOT)/lib/glint_celem_tt.lib

# Dont-use cells
# The flow reads the design's configuration before the platform's, and the platform appends
# its own cells to this list, so both sets apply.
export DONT_USE_CELLS += $(GLINT_CELEM_DONT_USE)
