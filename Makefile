# ============================================================================
# Makefile  Build, measure and check the Gadroop channel
# ============================================================================

SHELL       := /bin/bash
VENV        := build/venv
PYTHON      := $(CURDIR)/$(VENV)/bin/python3
SYSTEM_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
CONFIGS     := $(wildcard signoff/*.toml)
CONFIG      := signoff/gadroop.toml
RTL         := rtl/gadroop_sync.sv rtl/gadroop_counter.sv rtl/gadroop_seq.sv rtl/gadroop_logic.sv
COSIM_TOP   := benches/cosim/gadroop_cosim.sv
VVP         := build/rtl/gadroop_logic.vvp
PYTHON_EXE  ?= python3
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DEVICES     := build/layout/gadroop_devices.gds
LAYOUT      := build/layout/gadroop_core.gds
CROSSINGS   := crossings/gadroop_crossings.toml
CROSS_BENCH := comp_offset ramp hold bias core noise standby wake
SWEEP_CORNERS := tt ss_cold ff_hot
SIGNOFF_OUT := build/signoff/gadroop

.PHONY: all venv rtl layout layout-plot flow measure check test test-python test-logic signoff pending tables crossings sweep curves plots clean

# The virtual environment goes first on the path, so that signoff's command
# benches and post-scripts find its packages too.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# ----------------------------------------------------------------------------
# Main job: logic and one measurement at typical
# ----------------------------------------------------------------------------
all: rtl measure

# ----------------------------------------------------------------------------
# Python packages, in a virtual environment under build/
# ----------------------------------------------------------------------------
# Debian's python3 refuses packages outside a virtual environment.
venv: $(VENV)/installed

$(VENV)/installed:
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy gdstk
	touch $@

rtl: $(VVP)

$(VVP): $(RTL) $(COSIM_TOP)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s gadroop_cosim $(RTL) $(COSIM_TOP)

measure: rtl layout
	signoff sim $(CONFIG) function --corner tt

# ----------------------------------------------------------------------------
# Drawn core: kit PCells under KLayout's Python, then the gdstk script
# ----------------------------------------------------------------------------
layout: $(LAYOUT)

$(DEVICES): layout/gadroop_devices.py
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON_EXE) layout/gadroop_devices.py $@

$(LAYOUT): layout/gadroop_core.py $(DEVICES) $(VENV)/installed
	$(PYTHON) layout/gadroop_core.py $@

layout-plot: $(LAYOUT)
	GDS=$(LAYOUT) PNG=doc/gadroop_core.png klayout -zz -r layout/gadroop_plot.py

# ----------------------------------------------------------------------------
# Logic through the stock OpenROAD flow, into build/flow
# ----------------------------------------------------------------------------
flow: venv
	$(PYTHON) flow/run_flow.py

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# The tests run beside the sign-off, which leaves cores idle at its end.
# Their log is printed once both are done.
check: rtl layout
	@status=0; mkdir -p build; rm -f build/test.status; \
	( $(MAKE) --no-print-directory test > build/test.log 2>&1; echo $$? > build/test.status ) & \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait; \
	cat build/test.log; \
	[ "$$(cat build/test.status)" = 0 ] || { echo "make test failed"; status=1; }; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

test: rtl layout test-python test-logic

test-python: venv
	$(PYTHON) -m pytest -q tests

test-logic:
	bash tests/logic/run.sh

# The configurations run side by side, the channel's first because its
# flow bench takes longest. Each log is printed once both are done.
signoff: rtl layout
	@status=0; mkdir -p build/logs; pids=""; \
	for config in $(CONFIG) $(filter-out $(CONFIG) %.limits.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff_$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; cat build/logs/signoff_$${entry#*:}.log; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# ----------------------------------------------------------------------------
# Corner crossings, outside CI
# ----------------------------------------------------------------------------
# Each block's shortest bench once at every crossing, and the sampler gate's
# R_on from the sizing deck. A bench whose deck is not there yet is named and
# fails the target.
crossings: rtl layout
	@mkdir -p build/crossings; set -o pipefail; status=0; \
	for bench in $(CROSS_BENCH); do \
	  if [ -f benches/$$bench.sp ]; then \
	    signoff sim $(CROSSINGS) $$bench -j 2 --out build/crossings/$$bench \
	      | tee build/crossings/$$bench.log || status=1; \
	  else \
	    echo "crossings: $$bench not run, benches/$$bench.sp does not exist"; status=1; \
	  fi; \
	done; \
	GADROOP_SIZING_WORK=$(CURDIR)/build/crossings/ron $(PYTHON) -m sizing.ron --corners-of $(CROSSINGS) \
	  | tee build/crossings/ron.log || status=1; \
	exit $$status

# ----------------------------------------------------------------------------
# Tracking sweep on the model, outside CI
# ----------------------------------------------------------------------------
# The sweep bench repeats the model's block runs at each corner, runs the
# 50 mV loop, and leaves its trajectory in build/sweep/sweep_CORNER.csv.
sweep: layout
	@mkdir -p build/sweep; set -o pipefail; status=0; \
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim $(CONFIG) sweep --corner $$corner --out build/sweep/$$corner \
	    | tee build/sweep/$$corner.log || status=1; \
	  cp build/sweep/$$corner/spec/sweep/$$corner/sweep.csv build/sweep/sweep_$$corner.csv || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Datasheet curves and plots, outside CI
# ----------------------------------------------------------------------------
# The psrr deck starts its ripple at tstart + tperiod - 100 ns (14.4 us). Its
# two ripple measurements meet the ripple half a period apart, so starts moved
# by 0, 5, 10 and 15 ns put their crossings all round the 40 ns period.
RIPPLE_STARTS := 14.4e-6,14.405e-6,14.41e-6,14.415e-6

curves: rtl layout
	@mkdir -p build/curves; set -o pipefail; \
	signoff sim $(CONFIG) psrr --corner tt --samples 0 -j 2 --at fripple=25e6 --at tripple=$(RIPPLE_STARTS) \
	  --out build/curves/psrr | tee build/curves/psrr.log
	$(PYTHON) benches/ripple_phase.py build/curves/psrr/spec/psrr build/curves/ripple_phase.csv
	signoff sim $(CONFIG) wake_sink --corner tt,ss_cold,ff_hot -j 3 --out build/curves/wake_sink \
	  | tee build/curves/wake_sink.log

plots: venv
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib pillow
	$(PYTHON) doc/plots.py $(SIGNOFF_OUT)

# ----------------------------------------------------------------------------
# Sizing tables (generated, committed)
# ----------------------------------------------------------------------------
tables: venv
	$(PYTHON) -m sizing.build_tables

clean:
	rm -rf build
