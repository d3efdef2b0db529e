# Design configuration without the row cells, for tests/test_flow.py

CASE_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

export DESIGN_NAME = user_case
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(CASE_DIR)user_case.v
export SDC_FILE = $(CASE_DIR)user_case.sdc
