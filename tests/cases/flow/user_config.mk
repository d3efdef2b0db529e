# Design configuration of a user's design that takes the row cells, for tests/test_flow.py

CASE_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

export DESIGN_NAME = user_case
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(CASE_DIR)user_case.v
export SDC_FILE = $(CASE_DIR)user_case.sdc

# Keep a LEF of the user's own
export ADDITIONAL_LEFS = /user/own.lef

include $(CASE_DIR)../../../flow/glint_celem.mk
