# ------------------------------------------------------------------------------
# Makefile  korebias simulation, sign-off and tests
# ------------------------------------------------------------------------------
CONFIG ?= signoff/korebias.toml
BENCH  ?= settle
CORNER ?= tt
PYTHON ?= python3

.PHONY: sim boost signoff test setup

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

boost:
	$(PYTHON) tools/boost.py --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests
