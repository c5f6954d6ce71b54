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

.PHONY: sim boost crossings signoff test setup layout layout-png plots plot-runs datasheet

# the same private environment as .ci/run, so a system Python that refuses pip still works
setup:
	python3 -m venv build/venv
	build/venv/bin/python -m pip install --quiet -r requirements.txt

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

# A missed row gives signoff sim a non-zero exit, but the run's files are still
# written, so the exit is ignored here and plots.py refuses a run that left none.
plot-runs:
	-signoff sim signoff/korebias.toml settle --corner tt --samples 0 --out build/plots/settle
	-signoff sim signoff/korebias.toml trim --corner tt --samples 0 --out build/plots/trim
	-signoff sim signoff/korebias.toml model --corner tt --samples 0 --out build/plots/model

plots: plot-runs
	$(PYTHON) tools/plots.py

datasheet:
	$(PYTHON) tools/datasheet.py
