# alloy-pad ZQ driver

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl netlists sim test unit signoff clean

all: rtl netlists

# Compile the search logic for d_cosim
rtl: build/rtl/zq_search.vvp

build/rtl/zq_search.vvp: rtl/zq_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Type out the generated netlists
netlists:
	$(PYTHON) scripts/gen_legs.py
	$(PYTHON) scripts/gen_divider.py

# Calibrate once at tt
sim: all
	signoff sim signoff/zq_driver.toml cal --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: all unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
