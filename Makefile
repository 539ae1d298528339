# wespulse-doubler
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VENV := build/venv
PYTHON := $(VENV)/bin/python3
PACKAGES := $(VENV)/.installed
CORE_GDS := build/layout/boot.gds build/layout/fls.gds build/layout/ostack.gds
DRIVE_GDS := build/layout/decode.gds build/layout/ls_hv.gds
GDS := $(CORE_GDS) $(DRIVE_GDS) build/layout/tdiv.gds build/layout/cmp.gds
DRAW = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# The sign-off benches run python3 from PATH, so the project's environment goes first.
SIGNOFF_PATH = PATH="$(abspath $(VENV)/bin):$$PATH"

.DELETE_ON_ERROR:
.PHONY: pulse test measure-test signoff readme layout layout-plot

# Python environment
$(PACKAGES): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Drawn core, drive path and test channel, once for the targets that need them
$(CORE_GDS) &: layout/core.tcl layout/procs.tcl
	$(DRAW) layout/core.tcl

build/layout/%.gds: layout/%.tcl layout/procs.tcl layout/channels.tcl
	$(DRAW) $<

pulse: $(GDS) $(PACKAGES)
	$(SIGNOFF_PATH) signoff sim signoff/pulser.toml pulse --corner tt
	$(PYTHON) scripts/plot_pulse.py build/signoff/pulser.sim.pulse/spec/pulse/tt/pulse.dat doc/plots/pulse_tt.png

measure-test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests/cases

layout:
	for script in core decode ls_hv tdiv cmp; do $(DRAW) layout/$$script.tcl || exit 1; done

# KLayout's Python module lies with the kit's tools, not in the venv
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-plot: $(GDS)
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/layout doc/plots/layout.png

signoff: $(GDS) cosim $(PACKAGES)
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF_PATH) signoff run $$config || status=1; \
	done; exit $$status

test: measure-test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

readme: $(PACKAGES)
	$(PYTHON) scripts/results_table.py build/signoff/pulser/spec/values.csv

# test sequencer
.PHONY: seq flow
seq:
	bash benches/seq/run.sh

flow:
	bash flow/run.sh

# sequencer for d_cosim
.PHONY: cosim
cosim: build/cosim/seq.vvp

build/cosim/seq.vvp: rtl/seq.sv
	mkdir -p build/cosim
	iverilog -g2012 -s seq -o $@ rtl/seq.sv

# Model and screen sweep
model: $(GDS) $(PACKAGES)
	$(SIGNOFF_PATH) signoff sim signoff/pulser.toml model --corner tt

sweep: $(GDS) $(PACKAGES)
	rm -rf build/sweep
	$(SIGNOFF_PATH) signoff sim signoff/pulser.toml cmp_tb --corner tt --samples 20 -j 2 --out build/sweep/cmp
	for corner in tt ss_cold ss_hot ff_hot; do \
	  $(SIGNOFF_PATH) signoff sim signoff/pulser.toml model_blocks --corner $$corner --at vdd=4.0,4.5,5.0 -j 2 --out build/sweep/$$corner || exit 1; \
	done
	$(PYTHON) -m model.sweep --parameters build/sweep --comparator build/sweep/cmp --table doc/sweep.md --plot doc/plots/sweep.png --workers 4

.PHONY: model sweep

# Doubled peak against VDD and load
peak-curve: $(GDS) $(PACKAGES)
	rm -rf build/peak
	@# signoff sim exits 1 where a row misses, as the doubled peak does at 4 pF; the plot checks every run
	-$(SIGNOFF_PATH) signoff sim signoff/pulser.toml pulse --corner tt --samples 0 --at vdd=4.0,4.5,5.0 --at cstatic=1p,2p,3p,4p -j 2 --out build/peak/pulse
	$(SIGNOFF_PATH) signoff sim signoff/pulser.toml model_blocks --corner tt --at vdd=4.0,4.5,5.0 -j 2 --out build/peak/model
	$(PYTHON) scripts/plot_peak.py build/peak/pulse build/peak/model doc/plots/peak_vdd_load.png

# Datasheet tables and plots from the last sign-off run
datasheet: $(PACKAGES)
	$(PYTHON) scripts/datasheet_tables.py build/signoff/pulser
	$(PYTHON) scripts/datasheet_plots.py build/signoff/pulser

.PHONY: peak-curve datasheet
