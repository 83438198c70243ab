# azohold: testbenches, measurements and sign-off

VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy==2.4.6 pytest==9.2.0 matplotlib==3.11.2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := bootswitch sampcap passgate cmfb ota clkgen bias
GDS := $(DRAWN:%=build/gds/%.gds)
MERGED := bootswitch passgate ota clkgen
NETLISTS := $(MERGED:%=build/merged/%.spice) $(filter-out $(MERGED:%=build/extracted/%.spice),$(DRAWN:%=build/extracted/%.spice))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# posts and command benches run "python3" from PATH, so the venv goes first
export PATH := $(VENV)/bin:$(PATH)

.PHONY: sim test unit layout netlists layout-png rules antenna signoff venv mismatch crossings sweep datasheet pdsweep rates

venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet $(PACKAGES)
	touch $@

# full-scale run at the typical corner, figures on the terminal, spectrum in build/
sim: venv netlists
	AZOHOLD_PLOT=$(CURDIR)/build/fullscale_tt.png signoff sim signoff/azohold.toml fullscale --corner tt
	@echo "spectrum: build/fullscale_tt.png"

# What CI runs: the drawn cells and their netlists, four at a time, then sign-off with the
# measurement tests, our own rule checks and the kit's antenna rules (below).
test: venv
	$(MAKE) --no-print-directory -j 4 netlists
	$(MAKE) --no-print-directory signoff CHECKS="unit rules antenna"

# drawn cells, from their KLayout scripts
layout: $(GDS)

# The kit's PCell library writes a preprocessed module under the temporary folder at start-up,
# by the same name in every run, so each run gets a folder of its own for make -j.
build/gds/%.gds: layout/%.py layout/draw.py
	mkdir -p build/gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r $< -rd gds=$@; status=$$?; rm -rf $$tmp; exit $$status

# Extracted netlists with each device's fingers joined, for the whole circuit. Magic lists
# every finger as a device of its own, which made the full-scale run four times slower.
netlists: layout $(NETLISTS)

# every drawn cell extracted, also for the decks of a drawn block's own configuration
.PRECIOUS: build/gds/%.gds build/extracted/%.spice

build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/$*.toml $*

build/merged/%.spice: build/extracted/%.spice layout/merge_parallel.py
	mkdir -p build/merged
	python3 layout/merge_parallel.py build/extracted/$*.spice --out $@

# layout pictures for the documents
layout-png: $(GDS)
	for cell in $(DRAWN); do \
		$(KLAYOUT) -r layout/$$cell.py -rd gds=build/gds/$$cell.gds -rd png=doc/$${cell}_layout.png || exit 1; \
	done

# LU.b and the space beside wide lines, measured by our own script
rules: $(GDS)
	$(PYTHON_EXE) layout/check_rules.py $(GDS)

# The kit's antenna rules, which signoff's DRC leaves out, on every drawn cell. The deck takes
# its thread count from --density_thr, so that is set to one.
# A cell passes only when the deck ran and its log says that it found no violation.
ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
antenna: $(GDS)
	@status=0; \
	for cell in $(DRAWN); do \
		folder=build/antenna/$$cell; rm -rf $$folder; mkdir -p $$folder; \
		if $(PYTHON_EXE) $(ANTENNA_DECK) --path=build/gds/$$cell.gds --topcell=$$cell \
				--run_dir=$$folder --antenna_only --mp=1 --density_thr=1 > $$folder/run.log 2>&1 \
			&& grep -q "No DRC violations detected" $$folder/run.log; then \
			echo "antenna $$cell: no violation"; \
		else \
			echo "antenna $$cell: FAILED, see $$folder/run.log"; tail -n 5 $$folder/run.log; status=1; \
		fi; \
	done; \
	exit $$status

unit: venv
	$(PYTHON) -m pytest -q tests

# The whole circuit's rows take every core for most of the run, and its planted faults then
# leave most of them idle. So the drawn blocks' configurations, and the targets in CHECKS,
# start once the whole circuit's spec line is in its log (or once its run has ended), all
# side by side and at a lower priority than the faults' runs. Each log is printed at the end.
LEAF_CONFIGS := $(filter-out signoff/azohold.toml,$(CONFIGS))
ROWS_DONE := grep -qE '^[A-Z/]+ +spec ' build/logs/azohold.log
signoff: venv netlists
	@mkdir -p build/logs; rm -f build/logs/azohold.log; status=0; leaves=""; \
	signoff run signoff/azohold.toml > build/logs/azohold.log 2>&1 & whole=$$!; \
	while kill -0 $$whole 2>/dev/null && ! $(ROWS_DONE); do sleep 5; done; \
	for config in $(LEAF_CONFIGS); do \
		nice -n 10 signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & leaves="$$leaves $$!"; \
	done; \
	if [ -n "$(CHECKS)" ]; then nice -n 10 $(MAKE) --no-print-directory $(CHECKS) > build/logs/checks.log 2>&1 & checks=$$!; fi; \
	for leaf in $$leaves; do wait $$leaf || status=1; done; \
	wait $$whole || status=1; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	echo "== bench run times"; \
	$(PYTHON) .ci/bench_times.py build/signoff || status=1; \
	if [ -n "$(CHECKS)" ]; then \
		wait $$checks; checked=$$?; \
		echo "== make $(CHECKS)"; cat build/logs/checks.log; \
		if [ $$checked != 0 ]; then echo "make $(CHECKS) FAILED"; status=1; fi; \
	fi; \
	exit $$status

# outside CI: ten mismatch samples of the full-scale run at tt and ss_hot
mismatch: venv netlists
	signoff sim runs/mismatch.toml fullscale --corner tt,ss_hot --samples 10 -j 4 \
		--out build/runs/mismatch > build/mismatch.txt; \
		status=$$?; cat build/mismatch.txt; exit $$status

# outside CI: each block's shortest bench at the corner crossings
crossings: venv netlists
	signoff sim runs/crossings.toml clkgen ronsweep stability startup fullscale \
		--corner ss_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs,ff_cold_low -j 4 \
		--out build/runs/crossings > build/crossings.txt; \
		status=$$?; cat build/crossings.txt; exit $$status

# outside CI: the pd edge in 0.2 ns steps, clk rising at 1.0 us and falling at 1.1 us. A rising
# pd covers the 9 ns after each clk edge, which holds the 5 ns after the p1 edge that follows
# it (p1 rises 3.9 ns after clk at ss_cold and 1.32 V). A falling pd covers the 5 ns after each
# clk edge, since p1 does not run in power-down.
PDSWEEP_JOBS ?= 8
PD_RISING := $(shell python3 -c "print(','.join(f'{t:.4e}' for base in (1.0e-6, 1.1e-6) for t in (base + 0.2e-9 * k for k in range(46))))")
PD_FALLING := $(shell python3 -c "print(','.join(f'{t:.4e}' for base in (1.0e-6, 1.1e-6) for t in (base + 0.2e-9 * k for k in range(26))))")
pdsweep: venv netlists
	signoff sim runs/pdsweep.toml pdsweep --corner ss_cold_1v32,ff_hot --at tpd=$(PD_RISING) \
		-j $(PDSWEEP_JOBS) --out build/runs/pdsweep_rising > build/pdsweep_rising.txt; \
		status=$$?; cat build/pdsweep_rising.txt; [ $$status = 0 ] || exit $$status
	signoff sim runs/pdsweep.toml pdsweep --corner ss_cold_1v32_fall,ff_hot_fall \
		--at tpd=$(PD_FALLING) -j $(PDSWEEP_JOBS) --out build/runs/pdsweep_falling > build/pdsweep_falling.txt; \
		status=$$?; cat build/pdsweep_falling.txt; exit $$status

# outside CI: 2.5 and 1.25 MS/s with iref 5 and 2.5 uA at every corner, every bench whose
# rows apply at a slower clock (runs/rates.toml), with the power, SFDR and margins at 5 MS/s
# beside them for the datasheet's curve (doc/rates.csv, doc/datasheet_rates.png)
RATES_JOBS ?= 8
RATE_POINTS := tt_2m5,ss_cold_2m5,ss_hot_2m5,ff_hot_2m5,tt_1m25,ss_cold_1m25,ss_hot_1m25,ff_hot_1m25
rates: venv netlists
	signoff sim runs/rates.toml fullscale stability powerdown clkgen startup stress noise \
		--corner $(RATE_POINTS) -j $(RATES_JOBS) --out build/runs/rates > build/rates.txt; \
		scaled=$$?; cat build/rates.txt; \
	signoff sim runs/rates.toml fullscale stability --corner tt,ss_cold,ss_hot,ff_hot \
		-j $(RATES_JOBS) --out build/runs/rates_5m > build/rates_5m.txt; \
		full=$$?; cat build/rates_5m.txt; \
	$(PYTHON) doc/rates.py build/runs/rates build/runs/rates_5m --table doc/rates.csv \
		--plot doc/datasheet_rates.png && [ $$scaled = 0 ] && [ $$full = 0 ]

# outside CI: the model over input frequency and amplitude at tt, beside a few transistor points
sweep: venv netlists
	signoff sim runs/sweep.toml model sweep_points --corner tt --out build/runs/sweep \
		> build/sweep_runs.txt; status=$$?; cat build/sweep_runs.txt; exit $$status
	$(PYTHON) model/sweep.py --model-run build/runs/sweep/spec/model/tt \
		--points-run build/runs/sweep/spec/sweep_points/tt --out doc/sweep.csv

# outside CI: the datasheet's curves, from runs at tt, the last sign-off run and the sweep
datasheet: venv netlists layout-png
	signoff sim signoff/azohold.toml fullscale ronsweep stability noise --corner tt \
		--out build/runs/datasheet -j 4 > build/datasheet_runs.txt; \
		status=$$?; cat build/datasheet_runs.txt; exit $$status
	$(PYTHON) doc/plots.py --runs build/runs/datasheet --signoff build/signoff/azohold \
		--sweep doc/sweep.csv --out doc
