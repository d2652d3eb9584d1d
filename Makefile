CONFIG ?= tt-nominal-plain
CELLS ?= tests/cases/seq6.txt
JOBS ?=
VENV = build/venv
PYTHON = $(VENV)/bin/python
ETALON = $(PYTHON) -m etalon_drift.cli
SAMPLE = tests/cases/seq2.txt

.PHONY: run lib test check sample signoff pending

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

run: $(VENV)/installed
	$(ETALON) run --config $(CONFIG) --cells $(CELLS) $(if $(JOBS),-j $(JOBS))
	$(MAKE) lib CONFIG=$(CONFIG)

lib: $(VENV)/installed
	$(ETALON) liberty --config $(CONFIG) -o build/lib
	$(ETALON) merge build/lib/$(CONFIG) build/lib/$(CONFIG)/etalon_$(CONFIG).lib

test: $(VENV)/installed
	$(PYTHON) -m pytest -q -p no:cacheprovider

# CI: the sample afresh and its Liberty, the tests, then signoff whole on the committed libraries
sample: $(VENV)/installed
	$(ETALON) run --config tt-nominal-plain --cells $(SAMPLE) $(if $(JOBS),-j $(JOBS))
	$(ETALON) liberty --config tt-nominal-plain -o build/lib

signoff: $(VENV)/installed
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/seq-plain.toml

check: sample test signoff
