# hagstone-sar

SHELL := /bin/bash
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/sar_cosim.so

.PHONY: all cosim test typ check signoff pending corners mc sizing layout model sndr-long clean

all: cosim

# Build the controller for d_cosim
cosim: $(COSIM)

$(COSIM): rtl/sar_controller.sv rtl/sar_cosim.sv benches/controller.inc scripts/build_cosim.py
	$(PYTHON) scripts/build_cosim.py

# Run the product tests
test: $(COSIM)
	$(PYTHON) -m pytest -v tests

# Convert the eight levels at typical
typ: $(COSIM)
	signoff sim signoff/hagstone_sar.toml convert --corner tt
	@grep '^convert:' build/signoff/hagstone_sar.sim.convert/spec/convert/tt/command.log

# Build, test and sign off everything
check: $(COSIM) test signoff pending

signoff: $(COSIM)
	@for config in $(CONFIGS); do \
	    echo "check: signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "check: open items in signoff/pending"
	@cat signoff/pending

# Name the targets that are not built yet
corners mc sizing layout model sndr-long:
	@echo "make $@: not built yet; it is listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build/cosim build/signoff
