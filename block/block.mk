# Routed block of the row cells

BLOCK_DIR := build/block
BLOCK_WORK := $(BLOCK_DIR)/work
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/glint_block/base
# Read the row cells from the flow fragment in a make of its own, so that the fragment's
# exports stay out of this make and do not reach the flow twice
BLOCK_CELLS := $(shell MAKEFLAGS= $(MAKE) --no-print-directory -s -f flow/glint_celem.mk \
	--eval 'glint-celem-cells: ; @echo $$(GLINT_CELEM_CELLS)' glint-celem-cells)
BLOCK_CORES := $(shell nproc)
BLOCK_INPUTS := flow/glint_celem.mk block/config.mk block/glint_block.v block/constraint.sdc block/place_cells.tcl \
	block/check_block.py lib/glint_celem_tt.lib \
	$(foreach cell,$(BLOCK_CELLS),lef/$(cell).lef build/gds/$(cell).gds)

.PHONY: block

# Rebuild the GDS first, then decide in a new make whether the flow must run
block: gds
	$(MAKE) --no-print-directory -f $(firstword $(MAKEFILE_LIST)) $(BLOCK_DIR)/6_final.odb

# Run the flow from scratch
# The flow keeps its own work, its logs and a HOME of its own under build/block, so that
# nothing is read from the caller's home or written into the flow's installation.
$(BLOCK_DIR)/6_final.odb: $(BLOCK_INPUTS)
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set"; exit 1; }
	@test -n "$(BLOCK_CELLS)" || { echo "block: no GLINT_CELEM_CELLS in flow/glint_celem.mk"; exit 1; }
	rm -rf $(BLOCK_DIR)
	mkdir -p $(BLOCK_WORK) $(BLOCK_DIR)/home
	@echo "block: flow on $(BLOCK_CORES) cores, log in $(BLOCK_DIR)/flow.log"
	@start=$$(date +%s); \
	{ cd $(BLOCK_WORK) && HOME=$(CURDIR)/$(BLOCK_DIR)/home $(MAKE) --no-print-directory \
		-f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(BLOCK_CORES) </dev/null 2>&1; \
		echo $$? > $(CURDIR)/$(BLOCK_DIR)/flow.status; } \
	| tee $(BLOCK_DIR)/flow.log | grep --line-buffered -E '^(Running |\[ERROR)'; \
	status=$$(cat $(BLOCK_DIR)/flow.status); \
	echo "block: flow ended with status $$status after $$(( $$(date +%s) - start )) s"; \
	if [ "$$status" != 0 ]; then tail -n 40 $(BLOCK_DIR)/flow.log; exit 1; fi
# Check the routed result before copying it out
	openroad -python -exit block/check_block.py routed \
		--odb $(BLOCK_RESULTS)/6_final.odb --cells $(BLOCK_CELLS) \
		--table $(BLOCK_DIR)/offsets.tsv --summary $(BLOCK_DIR)/summary.md
	cp $(BLOCK_RESULTS)/6_final.gds $(BLOCK_DIR)/6_final.gds
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_DIR)/6_final.odb
