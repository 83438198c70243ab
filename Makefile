# azohold: testbenches, measurements and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff

# full-scale run at the typical corner, figures on the terminal, spectrum in build/
sim:
	mkdir -p build
	AZOHOLD_PLOT=$(CURDIR)/build/fullscale_tt.png signoff sim signoff/azohold.toml fullscale --corner tt
	@echo "spectrum: build/fullscale_tt.png"

# what CI runs: measurement tests, then sign-off of every configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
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
