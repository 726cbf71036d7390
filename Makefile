# oshbeam build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CORNER ?= typical
BENCHES = sparam noise steps receive power compression droop rtlcheck selftest
CELLS = $(wildcard circuits/*.sp)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build deps rtl rtlcheck probes test typical signoff records sizing clean

all: build

build: rtl probes

# Python packages that the measurement code and the tests import
deps: build/requirements.stamp

build/requirements.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# Self-test logic for d_cosim
rtl: build/rtl/selftest.vvp

build/rtl/selftest.vvp: rtl/selftest.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# Self-checking logic testbench with planted unit faults
rtlcheck:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/selftest_tb.vvp rtl/selftest.sv benches/selftest_tb.sv
	vvp -n build/rtl/selftest_tb.vvp

# Device-voltage probes of the transient benches
probes: build/probes/receive.sp build/probes/selftest.sp

build/probes/receive.sp: benches/receive.sp $(CELLS) measure/probes.py
	$(PYTHON) -m measure.probes $< $(CELLS) --output $@

build/probes/selftest.sp: benches/selftest.sp $(CELLS) measure/probes.py
	$(PYTHON) -m measure.probes $< $(CELLS) --thin-oxide --output $@ --save build/probes/selftest_save.sp

test: deps
	$(PYTHON) -m pytest -q tests

# Every bench at one corner, with the table of figures
typical: build deps
	$(SIGNOFF) sim signoff/oshbeam.toml $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS)

# Whole sign-off of every configuration
signoff: build deps
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# Longer sweeps, recorded in doc/records whether they pass or fail
CORNERS = typical,slow_cold,slow_hot,fast_cold,fast_hot
RECORDS = compression

records: build deps
	@mkdir -p doc/records build/records
	@for bench in $(RECORDS); do \
	  $(SIGNOFF) sim signoff/oshbeam.toml $$bench --corner $(CORNERS) --samples 0 -j $(JOBS) \
	    --out build/records/$$bench > build/records/$$bench.log 2>&1; \
	  echo "exit status $$?" >> build/records/$$bench.log; \
	  cp build/records/$$bench.log doc/records/$$bench.log; \
	  cp build/records/$$bench/spec/table.md doc/records/$$bench.md; \
	done

# Design-time tables of the kit's npn13G2
sizing:
	$(PYTHON) sizing/hbt_tables.py --corner typical
	$(PYTHON) sizing/stagger.py

clean:
	rm -rf build
