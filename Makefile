# glint-celem build

PYTHON ?= python3
CONFIG := signoff/glint_celem.toml

# ngspice runs at once, by default the core count
JOBS ?=
JOBS_FLAG := $(if $(JOBS),-j $(JOBS))

.PHONY: all install gds lef extract lib verilog views kit-study kit-comparison glitch clock-switch pcell-sweep test signoff pending clean

all: views signoff

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

gds: install
	$(PYTHON) -m glint_celem.build gds

lef: gds
	$(PYTHON) -m glint_celem.build lef

extract: gds
	signoff extract $(CONFIG)

lib: extract
	$(PYTHON) -m glint_celem.characterise --out build/lib $(JOBS_FLAG)

verilog: lib
	$(PYTHON) -m glint_celem.views.verilog --lib build/lib/glint_celem_tt.lib --out build/verilog

views: gds lef lib verilog

kit-study: install
	$(PYTHON) -m glint_celem.kit_study --out doc/kit_study.rst

kit-comparison: install
	$(PYTHON) -m glint_celem.kit_comparison --out doc/kit_comparison.md $(JOBS_FLAG)

glitch: extract
	$(PYTHON) -m glint_celem.benches.glitch $(JOBS_FLAG)

clock-switch: extract
	$(PYTHON) -m glint_celem.benches.clock_switch $(JOBS_FLAG)

# Each deck run needs an empty run folder
pcell-sweep: install
	rm -rf build/pcell_sweep
	$(PYTHON) -m glint_celem.benches.pcell_sweep --run-dir build/pcell_sweep --judge signoff/glint_celem.limits.toml $(JOBS_FLAG)

# Name each test and pass its progress lines through as it runs
test: install extract
	$(PYTHON) -m pytest -v -s tests

signoff: views block
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

include block/block.mk
