# azohold: testbenches, measurements and sign-off

VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy==2.4.6 pytest==9.2.0 matplotlib==3.11.2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# posts and command benches run "python3" from PATH, so the venv goes first
export PATH := $(VENV)/bin:$(PATH)

.PHONY: sim test unit signoff venv

venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet $(PACKAGES)
	touch $@

# full-scale run at the typical corner, figures on the terminal, spectrum in build/
sim: venv
	AZOHOLD_PLOT=$(CURDIR)/build/fullscale_tt.png signoff sim signoff/azohold.toml fullscale --corner tt
	@echo "spectrum: build/fullscale_tt.png"

# what CI runs: measurement tests, then sign-off of every configuration
test: unit signoff

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	echo "== bench run times"; \
	$(PYTHON) .ci/bench_times.py build/signoff || status=1; \
	exit $$status
