# Design configuration that gives our Liberty in ADDITIONAL_LIBS, which ihp-sg13g2 does not read, for tests/test_flow.py

CASE_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

export DESIGN_NAME = user_case
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(CASE_DIR)user_case.v
export SDC_FILE = $(CASE_DIR)user_case.sdc
export ADDITIONAL_LIBS = $(abspath $(CASE_DIR)../../../lib/glint_celem_tt.lib)
