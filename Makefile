VENV ?= .venv
PYTHON ?= python3.11
KIT ?= sky130
PROFILE ?= ci
SEED_BUILD ?= build/cases/seed31337

export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export MPLBACKEND := Agg
export MPLCONFIGDIR := $(abspath build)/mpl

.PHONY: install run test check pending report libs paths fresh-seed clean

CORNERS = tt ref fit
STEP = @echo "[$$(date +%T)]"

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

run: install
	lutrim run --kit $(KIT) --profile $(PROFILE)

test: install
	pytest -q

pending: install
	@cat signoff/pending
	lutrim pending signoff/pending

check: install
	$(STEP) unit tests
	pytest -q
	$(STEP) flow
	lutrim run --kit sky130 --profile ci
	$(STEP) flow checks
	pytest -q tests/flow
	$(STEP) sign-off of the devices
	signoff run signoff/sky130_devices.toml
	$(STEP) sign-off of the fit
	signoff run signoff/sky130_fit.toml
	$(STEP) cell netlists
	lutrim netlists --kit sky130
	$(STEP) characterisation of the CI sample on the committed grids
	for corner in $(CORNERS); do lutrim char --kit sky130 --corner $$corner --sample --grids committed || exit 1; done
	$(STEP) sign-off of the cells, with the adder and the counter mapped at each corner
	signoff run signoff/sky130_cells.toml
	lutrim figures --kit sky130 --only cells
	$(STEP) the adder and the counter mapped at each corner, standing in for the mapping rows of sign-off
	for corner in $(CORNERS); do lutrim map --kit sky130 --corner $$corner || exit 1; \
		lutrim map --kit sky130 --corner $$corner --design designs/counter.v --top counter || exit 1; done
	$(STEP) timing proof at each corner: the chain in OpenSTA and ngspice, and the ring
	signoff run signoff/sky130_paths.toml
	lutrim report --kit sky130 --only paths
	$(STEP) pending list
	@echo "signoff/pending:"
	@cat signoff/pending
	lutrim pending signoff/pending
	$(STEP) done

# the committed reports and card records, from a single-worker run
report: install
	LUTRIM_JOBS=1 lutrim run --kit sky130 --profile ci
	lutrim speed --kit sky130
	lutrim report --kit sky130
	cp build/sky130/release1.md reports/sky130_release1.md
	cp build/sky130/release2.md reports/sky130_release2.md
	cp build/sky130/cards/bank.json reports/sky130_bank_best.json
	cp build/sky130/cards/bank_screened.json reports/sky130_bank_best_screened.json
	cp build/sky130/screen.csv reports/sky130_screen.csv
	cp build/sky130/cards/sel.json reports/sky130_fit.json

# every cell at every corner, committed under libs/, with the cell report
libs: install
	lutrim targets --kit sky130
	lutrim netlists --kit sky130
# a cell left out (status 3) stops here unless the pending list names it with its error
	for corner in $(CORNERS); do lutrim char --kit sky130 --corner $$corner; status=$$?; \
		if [ $$status -eq 3 ]; then lutrim pending --kit sky130 --left-out $$corner || exit 1; \
		elif [ $$status -ne 0 ]; then exit $$status; fi; done
	for corner in $(CORNERS); do rm -rf libs/sky130/$$corner && mkdir -p libs/sky130/$$corner \
		&& cp build/sky130/lib/$$corner/*.lib libs/sky130/$$corner/ || exit 1; done
	signoff run signoff/sky130_cells.toml
	lutrim report --kit sky130 --only cells
	cp build/sky130/cells.md reports/sky130_cells.md

# the timing proof at every corner, from sign-off's bench, with its report
paths: install
	signoff run signoff/sky130_paths.toml
	lutrim report --kit sky130 --only paths
	cp build/sky130/paths.md reports/sky130_paths.md

# a reference seed that no committed run uses, as a score outside CI
# The runner is not timed here, so the reports mark their throughput section as not run.
fresh-seed: install
	LUTRIM_BUILD=$(SEED_BUILD) lutrim run --kit sky130 --config tests/cases/sky130_seed31337.toml
	LUTRIM_BUILD=$(SEED_BUILD) lutrim figures --kit sky130 --config tests/cases/sky130_seed31337.toml
	LUTRIM_BUILD=$(SEED_BUILD) lutrim report --kit sky130 --config tests/cases/sky130_seed31337.toml

clean:
	rm -rf build
