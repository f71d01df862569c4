PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS = signoff/double_tail_comparator.toml signoff/offset_preamp.toml

# cells that hold an input pair, held to its common centroid, and those held to one guard ring
PAIR_CELLS = input_pair double_tail_comparator
RING_CELLS = input_pair double_tail_comparator

CELL_SOURCES = $(wildcard phetile/*.py phetile/primitives/*.py phetile/cells/*.py)

# the comparator's row cells, each drawn by its own module
ROW_CELLS = comparator_core comparator_clock

.PHONY: all views netlists setup check test check-layout check-symmetry check-wiring signoff sizing montecarlo extraction-budget layout-report trip noise noise-probit clean

all: views

# compiler size cases, one a row: name, pattern, nf, W and L in um, options ("-" for the default)
SIZE_CASES = tests/cases/array_sizes.tsv
CASE_NAMES := $(shell awk -F'\t' 'NR > 1 {print $$1}' $(SIZE_CASES))
case_arguments = $(shell awk -F'\t' -v name=$(1) '$$1 == name { \
	printf "%s", $$2; \
	if ($$3 != "-") printf " --nf %s", $$3; \
	if ($$4 != "-") printf " --w %s", $$4; \
	if ($$5 != "-") printf " --l %s", $$5; \
	if ($$6 != "-") printf " %s", $$6 }' $(SIZE_CASES))

views: build/input_pair/input_pair.gds build/double_tail_comparator/double_tail_comparator.gds \
	$(foreach cell,$(ROW_CELLS),build/$(cell)/$(cell).gds) $(CASE_NAMES:%=build/cases/%.gds)

build/input_pair/input_pair.gds: $(CELL_SOURCES)
	$(PYTHON) -m phetile.cells.input_pair build/input_pair

$(foreach cell,$(ROW_CELLS),build/$(cell)/$(cell).gds): build/%.gds: $(CELL_SOURCES)
	$(PYTHON) -m phetile.cells.$(notdir $*) $(patsubst %/,%,$(dir $@))

build/double_tail_comparator/double_tail_comparator.gds: $(CELL_SOURCES)
	$(PYTHON) -m phetile.cells.double_tail_comparator build/double_tail_comparator

# drawn from the command line as a user would
build/cases/%.gds: $(CELL_SOURCES) $(SIZE_CASES)
	$(PYTHON) -m phetile.array $(call case_arguments,$*) --out build/cases --name $*

netlists: views
	cp build/input_pair/input_pair.spice netlists/input_pair.spice
	cp build/double_tail_comparator/double_tail_comparator.spice netlists/double_tail_comparator.spice
	for cell in $(ROW_CELLS); do cp build/$$cell/$$cell.spice netlists/$$cell.spice; done

setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	mkdir -p build && touch $@

check: test check-layout signoff check-symmetry check-wiring

# both read the extracted netlist that signoff wrote, so they run after make signoff; a miss listed in
# signoff/pending is printed and does not fail
check-symmetry:
	$(PYTHON) -m phetile.checks.symmetry

check-wiring:
	$(PYTHON) -m phetile.checks.wiring_budget

check-layout: views
	@status=0; for cell in $(PAIR_CELLS); do \
		$(PYTHON) -m phetile.checks.centroid $$cell build/$$cell || status=1; \
	done; for cell in $(RING_CELLS); do \
		$(PYTHON) -m phetile.checks.guard_ring $$cell build/$$cell || status=1; \
	done; exit $$status

test: setup
	$(PYTHON) -m pytest -q tests

signoff: views
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# the comparator sizing study, outside CI (29 and 41 minutes for the two attempts when last run together on 8 cores)
sizing: setup
	$(PYTHON) -m phetile.studies.sizing report --out runs/sizing_tables.md
	$(PYTHON) -m phetile.studies.sizing report --candidates second --out runs/sizing_second_tables.md
	$(PYTHON) -m phetile.studies.sizing report --candidates third --every-corner --out runs/sizing_third_tables.md
	$(PYTHON) -m phetile.studies.sizing report --candidates third_review --every-corner --out runs/sizing_third_review_tables.md
	$(PYTHON) -m phetile.studies.sizing report --candidates third_direct_mid,third_direct_mid_layout --every-corner \
		--noise-corners --out runs/sizing_third_chosen_tables.md
	$(PYTHON) -m phetile.studies.leakage > runs/sizing_leakage.md
	$(PYTHON) -m phetile.studies.bias > runs/sizing_bias.md

# the 500-sample Monte Carlo on fixed seeds, outside CI (about 1.5 CPU hours); start it in the background.
# signoff sim exits 1 whenever a row misses, so the report is written anyway and the target fails after it
montecarlo: setup views
	@status=0; \
	$(SIGNOFF) sim signoff/double_tail_comparator.toml offset --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.0,1.2 \
		--samples 500 --out build/montecarlo/offset || status=1; \
	$(SIGNOFF) sim signoff/double_tail_comparator.toml yield --corner ss_cold,ss_hot --at vdd=1.0 \
		--samples 500 --out build/montecarlo/yield || status=1; \
	$(PYTHON) -m phetile.montecarlo build/montecarlo > runs/montecarlo.md || status=1; \
	exit $$status

# the offset sensitivity budget on the last make signoff's extraction, outside CI (about 14 CPU minutes)
extraction-budget: setup
	$(PYTHON) -m phetile.studies.extraction_budget

# the comparator's rows on its schematic beside those of the last make signoff, with a picture of the layout
layout-report: setup views extraction-budget
	$(SIGNOFF) sim signoff/double_tail_comparator.toml decision energy offset yield --schematic \
		--out build/schematic_sim || true
	$(SIGNOFF) sim signoff/double_tail_comparator.toml noise --schematic --out build/schematic_noise || true
	$(PYTHON) -m phetile.studies.comparator_layout > runs/comparator_layout.md

# trip point of the sense inverters against the latch's balance point, outside CI; fails while the rule is missed
trip: setup
	$(PYTHON) -m phetile.studies.trip > runs/trip_point.md

# the noise bench on the schematic and the last sign-off's extraction, outside CI (about 31 CPU minutes);
# the report is written anyway and the target fails after it while a run fails or the row is missed
noise: setup views
	$(PYTHON) -m phetile.studies.noise --out runs/noise.md

# decision counts against the noise figure at tt and 1.2 V (about 7 CPU minutes), added to the report of make noise
noise-probit: setup views
	$(PYTHON) -m phetile.studies.noise probit --out runs/noise.md

clean:
	rm -rf build
