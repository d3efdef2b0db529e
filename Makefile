# glint-celem build

PYTHON ?= python3
CONFIG := signoff/glint_celem.toml

.PHONY: all install gds lef views kit-study pcell-sweep test signoff pending clean

all: views signoff

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

gds: install
	$(PYTHON) -m glint_celem.build gds

lef: gds
	$(PYTHON) -m glint_celem.build lef

views: gds lef

kit-study: install
	$(PYTHON) -m glint_celem.kit_study --out doc/kit_study.rst

# Each deck run needs an empty run folder
pcell-sweep: install
	rm -rf build/pcell_sweep
	$(PYTHON) -m glint_celem.benches.pcell_sweep --run-dir build/pcell_sweep --cores $$(nproc)

test: install
	$(PYTHON) -m pytest -q tests

signoff: views
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
