PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = signoff/double_tail_comparator.toml signoff/offset_preamp.toml

# cells that hold an input pair, held to its common centroid
PAIR_CELLS = input_pair

CELL_SOURCES = $(wildcard phetile/*.py phetile/primitives/*.py phetile/cells/*.py)

.PHONY: all views netlists setup check test check-layout signoff clean

all: views

views: build/input_pair/input_pair.gds build/cases/array_dabbad.gds

build/input_pair/input_pair.gds: $(CELL_SOURCES)
	$(PYTHON) -m phetile.cells.input_pair build/input_pair

# a compiler case, drawn from the command line as a user would
build/cases/array_dabbad.gds: $(CELL_SOURCES)
	$(PYTHON) -m phetile.array DABBAD/DBAABD --out build/cases --name array_dabbad --ring

netlists: views
	cp build/input_pair/input_pair.spice netlists/input_pair.spice

setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	mkdir -p build && touch $@

check: test check-layout signoff

check-layout: views
	@status=0; for cell in $(PAIR_CELLS); do \
		$(PYTHON) -m phetile.checks.centroid $$cell build/$$cell || status=1; \
	done; exit $$status

test: setup
	$(PYTHON) -m pytest -q tests

signoff: views
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
