# ------------------------------------------------------------------------------
# Makefile  korebias simulation, sign-off and tests
# ------------------------------------------------------------------------------
CONFIG ?= signoff/korebias.toml
BENCH  ?= settle
CORNER ?= tt
PYTHON ?= python3
CORES  ?= 4

.PHONY: sim boost crossings signoff test setup

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

boost:
	$(PYTHON) tools/boost.py --corner $(CORNER)

crossings:
	$(PYTHON) tools/crossings.py -j $(CORES)

signoff:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests
