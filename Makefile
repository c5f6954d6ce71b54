# ------------------------------------------------------------------------------
# Makefile  korebias simulation, sign-off and tests
# ------------------------------------------------------------------------------
CONFIG ?= signoff/korebias.toml
BENCH  ?= settle
CORNER ?= tt
PYTHON ?= python3
CORES  ?= 4
PYTHON_EXE ?= /opt/eda/bin/python3
BOOST_CORNERS ?= tt slow fast cross_hot cross_cold

.PHONY: sim boost crossings signoff test setup layout layout-png

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every CI corner unless CORNER is given on the command line
boost:
	@for corner in $(if $(filter command line,$(origin CORNER)),$(CORNER),$(BOOST_CORNERS)); do \
		rm -rf build/boost/$$corner; \
		signoff sim tools/boost.toml boost --corner $$corner --out build/boost/$$corner || exit 1; \
		cat build/boost/$$corner/spec/boost/*/command.log; \
	done

crossings:
	$(PYTHON) tools/crossings.py -j $(CORES)

signoff:
	signoff run $(CONFIG)

layout:
	$(PYTHON_EXE) layout/kb_core.py

layout-png:
	$(PYTHON_EXE) layout/kb_core.py --png doc/kb_core_layout.png

test:
	$(PYTHON) -m pytest -q tests
