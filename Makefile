# alloy-pad ZQ driver

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CROSSING_CORNERS := ss_cold_3v0 ff_hot_1v62 ff_res_high ss_res_low
CROSSING_BENCHES := predriver_path slew line untrimmed comparator por por_ramp clock_monitor cal

.PHONY: all rtl netlists layout sim test unit signoff crossings cases flow histograms sweep datasheet antenna clean

all: rtl netlists layout

# Compile the search logic for d_cosim
rtl: build/rtl/zq_search.vvp

build/rtl/zq_search.vvp: rtl/zq_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Type out the generated netlists
netlists:
	$(PYTHON) scripts/gen_legs.py
	$(PYTHON) scripts/gen_divider.py

# Draw the leg arrays
layout: build/legs.gds

build/legs.gds: layout/legs.py
	$(PYTHON) layout/legs.py

# Check the drawn legs for antenna violations in Magic
antenna: layout
	$(PYTHON) -m zqpad.antenna

# Calibrate once at tt
sim: all
	signoff sim signoff/zq_driver.toml cal --corner tt --samples 0

unit:
	$(PYTHON) -m pytest -q tests

# Run every configuration at once, each in its own build folder
signoff: all
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

test: all unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Draw the model's mismatch histograms and drift, outside CI
histograms: all
	$(PYTHON) -m model.histograms
	$(PYTHON) scripts/plot_model.py

# Sweep the model's thresholds and leg ratio under strobe ripple, outside CI
sweep: all
	$(PYTHON) -m model.sweep

# Run the datasheet testbenches outside CI, two at a time, then draw its curves
DATASHEET_RUNS := iv:tt iv:slow iv:fast data:tt data:slow data:fast cal:tt cal:slow cal_current:fast \
                  untrimmed:tt untrimmed:slow untrimmed:fast untrimmed:slow_cold line:tt line:slow_cold

datasheet: all
	mkdir -p build/datasheet
	@for run in $(DATASHEET_RUNS); do echo $$run | tr ':' ' '; done | \
	  xargs -P 2 -L 1 sh -c 'signoff sim tb/datasheet.toml $$0 --corner $$1 --samples 0 \
	    --out build/datasheet/$$0_$$1 > build/datasheet/$$0_$$1.log 2>&1; status=$$?; \
	    echo "$$0 $$1 exit $$status"; grep -E "^$$0 " build/datasheet/$$0_$$1.log; exit $$status'
	$(PYTHON) -m zqpad.iv edge build/datasheet/data_fast/spec/data/fast build/datasheet/iv_fast/spec/iv/fast
	$(PYTHON) scripts/plot_iv.py
	$(PYTHON) scripts/plot_pad.py
	$(PYTHON) scripts/plot_line.py
	$(PYTHON) scripts/plot_sequence.py

# Regenerate the logic bench cases from the model
cases:
	$(PYTHON) scripts/gen_logic_cases.py

# Route the search logic outside signoff
flow:
	$(PYTHON) -m zqpad.flow

# Run the crossings outside CI, four at a time, and collect every figure
crossings: all
	mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "$$bench $$corner"; done; done | \
	  xargs -P 4 -L 1 sh -c 'signoff sim tb/crossings.toml $$0 --corner $$1 --samples 0 \
	    --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; \
	    echo "$$0 $$1 exit $$?"; grep -E "^$$0 |^row " build/crossings/$$0_$$1.log'
	@echo "crossings: logs in build/crossings"

clean:
	rm -rf build spec
