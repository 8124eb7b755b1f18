VENV ?= .venv
PYTHON ?= python3.11
KIT ?= sky130
PROFILE ?= ci
SEED_BUILD ?= build/cases/seed31337

export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export MPLBACKEND := Agg
export MPLCONFIGDIR := $(abspath build)/mpl

.PHONY: install run test check pending report fresh-seed clean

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
	pytest -q
	lutrim run --kit sky130 --profile ci
	pytest -q tests/flow
	signoff run signoff/sky130_devices.toml
	signoff run signoff/sky130_fit.toml
	@echo "signoff/pending:"
	@cat signoff/pending
	lutrim pending signoff/pending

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

# a reference seed that no committed run uses, as a score outside CI
fresh-seed: install
	LUTRIM_BUILD=$(SEED_BUILD) lutrim run --kit sky130 --config tests/cases/sky130_seed31337.toml
	LUTRIM_BUILD=$(SEED_BUILD) lutrim figures --kit sky130 --config tests/cases/sky130_seed31337.toml

clean:
	rm -rf build
