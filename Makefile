# bgr bandgap reference macro

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build signoff check unit pending clean resistor-study spread-cells layout layout-png core-wires montecarlo montecarlo-sources trim-study datasheet

all: build

build: cosim spread-cells layout

# LAYOUT
# bgr_core is drawn by KLayout's Python module, with the kit's pnp read from PDK_ROOT. Magic's
# extraction, through signoff extract, gets the R4 heads of the schematic (scripts/core_extraction.py),
# which capacitance-only extraction cannot see. A layout that does not match its schematic leaves
# no extraction, so that LVS reports it and every run that simulates the core fails.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_GDS := build/layout/bgr_core.gds
CORE_EXTRACTED := build/layout/bgr_core.spice

layout:
	@mkdir -p $(dir $(LAYOUT_GDS))
	$(LAYOUT_PYTHON) layout/bgr_core.py $(LAYOUT_GDS)
	@rm -f $(CORE_EXTRACTED)
	@signoff extract layout/bgr_core_extract.toml bgr_core --to build/layout/magic && \
		$(PYTHON) scripts/core_extraction.py build/layout/magic/bgr_core.spice cells/bgr_core.spice $(CORE_EXTRACTED) || \
		echo "layout: bgr_core has no extraction" >&2

# What the drawn core's wiring adds at DC beyond the simulated extraction: bgr_core alone on Magic's
# resistance extraction against the netlist that the benches simulate, at -40, 27 and 105 C.
core-wires: layout
	signoff extract layout/bgr_core_rc.toml bgr_core --to build/layout/rc
	$(PYTHON) scripts/core_wires.py build/layout/rc/bgr_core.spice $(CORE_EXTRACTED) | tee build/layout/core_wires.txt

layout-png: layout
	$(LAYOUT_PYTHON) doc/bgr_core_png.py $(LAYOUT_GDS) doc/bgr_core.png

# SPREAD CELLS
# bgr_core's schematic with its resistor lengths scaled by the corner parameters r4scale and r1scale
CELL_NAMES := bgr_bias bgr_core bgr_ea bgr_mux bgr_buf bgr_ls
spread-cells:
	@rm -rf build/spreads && mkdir -p build/spreads
	@for cell in $(CELL_NAMES); do cp cells/$$cell.spice build/spreads/; done
	sed -e 's/res_generic_po w=1 l=111.68 r=139$$/res_generic_po w=1 l={111.68*r4scale} r=139/' \
		-e 's/res_high_po w=2 l=36.7$$/res_high_po w=2 l={36.7*r1scale}/' \
		-e 's/res_high_po w=0.69 l=1$$/res_high_po w=0.69 l={1*r1scale}/' \
		cells/bgr_core.spice > build/spreads/bgr_core.spice
	@test "$$(grep -c 'r4scale' build/spreads/bgr_core.spice)" -eq 231 && \
		test "$$(grep -c 'r1scale' build/spreads/bgr_core.spice)" -eq 98 && \
		test "$$(grep -c '^x.*res_' build/spreads/bgr_core.spice)" -eq 329 || \
		{ echo "spread-cells: bgr_core's R1 to R4 no longer match the scaling" >&2; exit 1; }

# SIGN-OFF
# The configurations run side by side, since the faults and the Monte Carlo leave cores idle
# that the others fill. Each run's output is kept and printed whole once all have ended.
SIGNOFF_LOGS := $(patsubst signoff/%.toml,build/signoff-logs/%.log,$(CONFIGS))

signoff: build
	@rm -rf build/signoff-logs && mkdir -p build/signoff-logs
	@status=0; \
	$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) $(SIGNOFF_LOGS) || status=1; \
	for log in $(SIGNOFF_LOGS); do cat $$log; done; \
	echo "== Monte Carlo of the judging dies (signoff/bgr_montecarlo.toml)"; \
	$(PYTHON) scripts/mc_summary.py build/signoff/bgr_montecarlo/spec/trim_mc || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# The make flags of this level are cleared, so that the stock flow's own make under the
# logic bench does not join this jobserver. Every configuration but the locked one runs at a
# lower priority, because the locked one's faults run after its rows and set the total time.
build/signoff-logs/bgr.log: PRIORITY :=
build/signoff-logs/%.log: PRIORITY ?= nice -n 10

# Each run gets a share of the cores, so that the ngspice processes of all of them, 0.5 to 0.9 GB
# each, fit the build machine's memory and do not crowd its cores: a quarter for the locked
# configuration and the Monte Carlo, an eighth for each of the others.
CORES := $(shell nproc)
build/signoff-logs/bgr.log build/signoff-logs/bgr_montecarlo.log: JOBS = $(shell echo $$(( $(CORES) / 4 > 1 ? $(CORES) / 4 : 1 )))
build/signoff-logs/%.log: JOBS ?= $(shell echo $$(( $(CORES) / 8 > 1 ? $(CORES) / 8 : 1 )))

build/signoff-logs/%.log:
	@env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(PRIORITY) signoff run -j $(JOBS) signoff/$*.toml > $@ 2>&1 || \
		{ echo "signoff run signoff/$*.toml exited non-zero" >> $@; exit 1; }

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# TESTS
unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

check: unit signoff

clean:
	rm -rf build

# DATASHEET
# The curves come from signoff sim on the extracted core, one bench after another, two cores at most.
# matplotlib is installed from PyPI into its own environment, since the build machine has no plotting library.
PLOT_VENV := build/venv-plots
PLOT_PYTHON := $(PLOT_VENV)/bin/python
SIM_JOBS ?= 2

$(PLOT_VENV)/installed:
	rm -rf $(PLOT_VENV)
	$(PYTHON) -m venv $(PLOT_VENV)
	$(PLOT_PYTHON) -m pip install --quiet matplotlib==3.11.2
	touch $@

datasheet: layout-png $(PLOT_VENV)/installed
	signoff sim signoff/bgr.toml tc_curves --corner tt,ss_cold,ff_hot -j $(SIM_JOBS)
	signoff sim signoff/bgr.toml drive --corner tt,ss_cold,ff_hot -j $(SIM_JOBS)
	@for bench in line startup mismatch; do \
		echo "signoff sim signoff/bgr.toml $$bench --corner tt -j $(SIM_JOBS)"; \
		signoff sim signoff/bgr.toml $$bench --corner tt -j $(SIM_JOBS) || exit 1; \
	done
	$(PLOT_PYTHON) scripts/datasheet_plots.py build/signoff doc

# STUDIES
resistor-study:
	$(PYTHON) scripts/resistor_study.py

# MONTE CARLO
# Process and mismatch together at tt, 3.3 V, on the extracted core. The judging dies (seeds 1001 on),
# which set none of the procedures' constants, are the ones that CI and the datasheet quote; the tuning
# dies (seeds 1 on) set the constants (make trim-study). signoff sim exits 1 when a row misses, so its
# status is not the run's: the summaries fail on any sample that gave no figure.
MC_SAMPLES ?= 40
MC_CORES ?= 6
MC_RUNS := build/signoff/bgr_montecarlo.sim.trim_mc/spec/trim_mc
MC_SOURCES := mos resistors bipolars
MC_COMMAND = signoff sim signoff/bgr_montecarlo.toml trim_mc --corner tt --samples $(MC_SAMPLES) -j $(MC_CORES)

montecarlo: layout
	@mkdir -p build/montecarlo
	-$(MC_COMMAND) -D spread="--judging --study" > build/montecarlo/all.log
	@rm -rf build/montecarlo/all && cp -r $(MC_RUNS) build/montecarlo/all
	$(PYTHON) scripts/mc_summary.py build/montecarlo/all

montecarlo-sources: layout
	@for source in $(MC_SOURCES); do \
		mkdir -p build/montecarlo; \
		$(MC_COMMAND) -D spread="--judging --no-trim --sources $$source" > build/montecarlo/$$source.log; \
		rm -rf build/montecarlo/$$source && \
		cp -r $(MC_RUNS) build/montecarlo/$$source; \
		echo "== $$source"; $(PYTHON) scripts/mc_summary.py build/montecarlo/$$source || exit 1; \
	done

# TRIM STUDY
# The nominal die runs first without draws (--samples 0), then the tuning dies with the study's
# readings: both flows, the steps, the chop step, the slope with M6 off and the TC of every slope
# code at the chosen knee. The per-die table and the constants that the dies suggest are written to
# doc/trim_dies.md.
TRIM_STUDY := build/trim_study
TRIM_TABLE := doc/trim_dies.md

trim-study: layout
	@mkdir -p $(TRIM_STUDY)
	-signoff sim signoff/bgr_montecarlo.toml trim_mc --corner tt --samples 0 -D spread=--typical \
		> $(TRIM_STUDY)/typical.log
	@rm -rf $(TRIM_STUDY)/typical && cp -r $(MC_RUNS)/tt $(TRIM_STUDY)/typical
	-$(MC_COMMAND) -D spread=--study > $(TRIM_STUDY)/samples.log
	@rm -rf $(TRIM_STUDY)/samples && cp -r $(MC_RUNS) $(TRIM_STUDY)/samples
	$(PYTHON) scripts/trim_study.py $(TRIM_STUDY)/samples --typical $(TRIM_STUDY)/typical \
		--samples $(MC_SAMPLES) --set tuning --command "$(MC_COMMAND) -D spread=--study" --out $(TRIM_TABLE)

include mk/cosim.mk
