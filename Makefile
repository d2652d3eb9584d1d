CONFIG ?= tt-nominal-plain
CELLS ?= tests/cases/seq6.txt
JOBS ?=
CORNER ?= tt_025C_1v80
VENV = build/venv
PYTHON = $(VENV)/bin/python
ETALON = $(PYTHON) -m etalon_drift.cli
SAMPLE_PLAIN = tests/cases/sample.txt
SAMPLE_EXTRACTED = tests/cases/sample.txt

.PHONY: run extract lib test check sample signoff pending unseen refine drift kitcheck

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e ".[test]"
	touch $@

extract: $(VENV)/installed
	$(ETALON) extract --cells tests/cases/seq6.txt

run: extract
	$(ETALON) run --config $(CONFIG) --cells $(CELLS) $(if $(JOBS),-j $(JOBS))
	$(MAKE) lib CONFIG=$(CONFIG)

# The kit check judges the staged run first. On a miss (exit 1) liberty leaves the corner out and says so,
# and the merged library, beside the per-cell folder, follows whatever that folder then holds.
lib: $(VENV)/installed
	$(ETALON) kitcheck --config $(CONFIG) || test $$? -eq 1
	status=0; $(ETALON) liberty --config $(CONFIG) -o build/lib || status=$$?; \
	if ls build/lib/$(CONFIG)/*.lib >/dev/null 2>&1; then \
	  $(ETALON) merge build/lib/$(CONFIG) build/lib/etalon_$(CONFIG).lib || status=2; \
	else rm -f build/lib/etalon_$(CONFIG).lib; fi; \
	exit $$status

# the unseen-point verdict of the config's latest run, committed with its libraries
unseen: $(VENV)/installed
	$(ETALON) unseen --config $(CONFIG) -o reports/unseen-$(CONFIG).md

# one round: grid points where the latest run's unseen points miss, into grids/$(CONFIG).toml
refine: $(VENV)/installed
	$(ETALON) refine --config $(CONFIG) $(if $(REFINE),--cells $(REFINE))

# the drift of HEAD's latest run against BASE's, written as reports/HEAD-drift.md even when it fails
drift: $(VENV)/installed
	$(ETALON) diff --base $(BASE) --head $(HEAD) -o reports/$(HEAD)-drift.md

# signoff's reference items at one kit corner, plain beside extracted, written as reports/kitcheck-CORNER.md
kitcheck: $(VENV)/installed
	$(ETALON) kitcheck --corner $(CORNER) -o reports/kitcheck-$(CORNER).md

test: $(VENV)/installed
	$(PYTHON) -m pytest -q -p no:cacheprovider

# CI: the sample afresh, its kit check and its Liberty, the tests, then signoff whole on the committed libraries.
# The two configs run side by side, so that the last long units of one overlap the other's. The sample's
# corner is tt, whose kit check must pass, so a miss there stops CI.
sample: extract
	$(ETALON) run --config tt-nominal-plain --cells $(SAMPLE_PLAIN) $(if $(JOBS),-j $(JOBS)) & plain=$$!; \
	$(ETALON) run --config tt-nominal --cells $(SAMPLE_EXTRACTED) $(if $(JOBS),-j $(JOBS)) & extracted=$$!; \
	status=0; wait $$plain || status=1; wait $$extracted || status=1; exit $$status
	$(ETALON) kitcheck --corner tt_025C_1v80
	$(ETALON) liberty --config tt-nominal-plain -o build/lib
	$(ETALON) liberty --config tt-nominal -o build/lib

# both configurations run, and either failing fails the target
signoff: $(VENV)/installed
	status=0; \
	for name in seq-plain seq-extracted; do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/$$name.toml || status=1; \
	done; \
	exit $$status

# the tests run beside the sample, and signoff only after both have passed
check: extract
	$(MAKE) test > build/test.log 2>&1 & tests=$$!; \
	status=0; $(MAKE) sample || status=1; \
	wait $$tests || status=1; cat build/test.log; exit $$status
	$(MAKE) signoff
