# oshbeam build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CORNER ?= typical
BENCHES = sparam noise steps receive tone_switching power compression droop offset detector detector_reading core_mismatch model rtlcheck logic reset flow selftest
CELLS = $(wildcard circuits/*.sp)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build deps rtl rtlcheck probes layout test typical signoff records crossings blocks selftest-faults selftest-mismatch sizing clean

all: build

build: rtl osdi layout probes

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

# Drawn VGA unit array
layout: build/gds/vga_array.gds

build/gds/vga_array.gds: layout/vga_array.py build/requirements.stamp
	@mkdir -p $(@D)
	$(PYTHON) layout/vga_array.py --output $@

# Self-checking logic testbench with planted unit faults
rtlcheck:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/selftest_tb.vvp rtl/selftest.sv benches/selftest_tb.sv
	vvp -n build/rtl/selftest_tb.vvp

# Reset test of the self-test logic, unknown outputs counted
.PHONY: reset flow

reset:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/selftest_reset_tb.vvp rtl/selftest.sv benches/selftest_reset_tb.sv
	vvp -n build/rtl/selftest_reset_tb.vvp

# Self-test logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run.py

# Device-voltage probes of the transient benches
# The chain benches simulate the extracted array, so its devices are probed under
# their extracted names.
PROBE_CELLS = $(filter-out circuits/vga_array.sp,$(CELLS)) build/extracted/vga_array.spice

probes: build/probes/receive.sp build/probes/selftest.sp build/probes/tone_switching.sp

build/probes/receive.sp: benches/receive.sp $(PROBE_CELLS) measure/probes.py
	$(PYTHON) -m measure.probes $< $(PROBE_CELLS) --output $@

build/probes/selftest.sp: benches/selftest.sp $(PROBE_CELLS) measure/probes.py
	$(PYTHON) -m measure.probes $< $(PROBE_CELLS) --thin-oxide --output $@ --save build/probes/selftest_save.sp

build/probes/tone_switching.sp: benches/tone_switching.sp $(PROBE_CELLS) measure/probes.py
	$(PYTHON) -m measure.probes $< $(PROBE_CELLS) --thin-oxide --output $@ --save build/probes/tone_switching_save.sp

build/extracted/vga_array.spice: build/gds/vga_array.gds circuits/vga_array.sp signoff/vga_array.toml
	$(SIGNOFF) extract signoff/vga_array.toml vga_array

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
# Compression at every corner comes from the model fitted at that corner.
CORNERS = typical,slow_cold,slow_hot,fast_cold,fast_hot

records: build deps
	@mkdir -p doc/records build/records
	$(SIGNOFF) sim benches/records.toml model_compression --corner $(CORNERS) --samples 0 -j $(JOBS) \
	  --out build/records/compression > build/records/compression.log 2>&1; \
	  echo "exit status $$?" >> build/records/compression.log
	cp build/records/compression.log doc/records/compression.log
	cp build/records/compression/spec/table.md doc/records/compression.md

# Each block's shortest bench at the crossings of the specification's ranges,
# recorded in doc/records whether it passes or fails
CROSSINGS = fast_hot_low,slow_cold,passives_slow,passives_fast,slow_devices_fast_passives,fast_devices_slow_passives
CROSSING_BENCHES = sparam core offset sampler_droop detector_recovery driver

crossings: build deps build/probes/driver.sp
	@mkdir -p doc/records build/records
	$(SIGNOFF) sim benches/blocks/blocks.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	  --out build/records/crossings > build/records/crossings.log 2>&1; \
	  echo "exit status $$?" >> build/records/crossings.log
	cp build/records/crossings.log doc/records/crossings.log
	cp build/records/crossings/spec/table.md doc/records/crossings.md
	$(PYTHON) doc/crossings_summary.py build/records/crossings/spec --corners $(CROSSINGS) --output doc/records/crossings_blocks.md

# Block benches of the chain, the detector and the kit inverter at every corner,
# recorded in doc/records
BLOCK_BENCHES = chain_bias chain_stages detector_input detector_law cell_overshoot

blocks: build deps
	@mkdir -p doc/records build/records
	$(SIGNOFF) sim benches/blocks/blocks.toml $(BLOCK_BENCHES) --corner $(CORNERS) --samples 0 -j $(JOBS) \
	  --out build/records/blocks > build/records/blocks.log 2>&1; \
	  echo "exit status $$?" >> build/records/blocks.log
	cp build/records/blocks.log doc/records/blocks.log

# Planted single-unit faults through the transistor self-test at typical and
# slow_hot, three faults at a time, recorded whether caught or missed
SELFTEST_FAULTS = $(sort $(wildcard tests/faults/selftest/*.patch))

selftest-faults: build deps
	@mkdir -p doc/records build/selftest_faults
	$(PYTHON) benches/selftest_faults.py $(SELFTEST_FAULTS) --corners typical,slow_hot --parallel 3 \
	  --output doc/records/selftest_faults.md > build/selftest_faults/run.log 2>&1; \
	  echo "exit status $$?" >> build/selftest_faults/run.log
	cp build/selftest_faults/run.log doc/records/selftest_faults.log

# The whole-chip self-test over eight fixed-seed mismatch samples at slow_hot and
# typical, each sample's pass, reading, zero-code output and nulls recorded
MISMATCH_CORNERS = slow_hot,typical
MISMATCH_FIGURES = reading_one_mv,zero_v,null_mv,null_ratio,done_ns

selftest-mismatch: build deps
	@mkdir -p doc/records build/records
	$(SIGNOFF) sim benches/records.toml selftest_samples --corner $(MISMATCH_CORNERS) --samples 8 -j $(JOBS) \
	  --out build/records/selftest_mismatch > build/records/selftest_mismatch.log 2>&1; \
	  echo "exit status $$?" >> build/records/selftest_mismatch.log
	cp build/records/selftest_mismatch.log doc/records/selftest_mismatch.log
	$(PYTHON) doc/samples_summary.py build/records/selftest_mismatch/spec --bench selftest_samples \
	  --corners $(MISMATCH_CORNERS) --samples 8 --figures $(MISMATCH_FIGURES) --passing pass \
	  --output doc/records/selftest_mismatch.md

# Thin-oxide probes of the steering driver's block deck, on the driver and array alone
build/probes/driver.sp: benches/blocks/driver.sp circuits/oshbeam.sp circuits/vga_driver.sp circuits/vga_array.sp measure/probes.py
	@mkdir -p $(@D)
	$(PYTHON) -m measure.probes $< circuits/oshbeam.sp circuits/vga_driver.sp circuits/vga_array.sp --thin-oxide --output $@ --save build/probes/driver_save.sp

# Design-time tables of the kit's npn13G2
sizing:
	$(PYTHON) sizing/hbt_tables.py --corner typical
	$(PYTHON) sizing/stagger.py

clean:
	rm -rf build

# Verilog-A models of the logic bench, compiled by OpenVAF
.PHONY: osdi logic-records

osdi: $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The logic bench loads the models beside the logic
rtl: osdi

# The logic bench around the model fitted at every corner, at 400 MHz and at the
# bottom of the clock's range, recorded in doc/records whether it passes or fails
# Each run keeps three simulations going, so the runs go one at a time.
COMMA := ,

logic-records: build deps
	@mkdir -p doc/records build/records
	$(SIGNOFF) sim benches/records.toml logic logic_10mhz --corner $(CORNERS) --samples 0 -j 2 \
	  --out build/records/logic > build/records/logic.log 2>&1; \
	  echo "exit status $$?" >> build/records/logic.log
	@for bench in logic logic_10mhz; do for corner in $(subst $(COMMA), ,$(CORNERS)); do \
	  echo "== $$bench at $$corner"; \
	  cat build/records/logic/spec/$$bench/$$corner/command.log || echo "no command log"; \
	done; done >> build/records/logic.log
	cp build/records/logic.log doc/records/logic.log
	cp build/records/logic/spec/table.md doc/records/logic.md

# The self-test core with mismatch and detector noise at 10 MHz, 20 samples at
# slow_hot and fast_hot, recorded in doc/records whether it passes or fails
.PHONY: core-records

core-records: build deps
	@mkdir -p doc/records build/records
	$(SIGNOFF) sim benches/records.toml core_mismatch_10mhz --corner slow_hot,fast_hot --samples 20 -j 3 \
	  --out build/records/core > build/records/core.log 2>&1; \
	  echo "exit status $$?" >> build/records/core.log
	@for run in build/records/core/spec/core_mismatch_10mhz/*; do \
	  echo "== $$(basename $$run)"; \
	  grep -E "^(decision_[0-9]+|wrong_decisions|threshold_error_mv|decide_split_min_mv|noise_rms_mv|pass) = " $$run/run.log \
	    || echo "no figures"; \
	done >> build/records/core.log
	cp build/records/core.log doc/records/core.log
	cp build/records/core/spec/table.md doc/records/core.md
