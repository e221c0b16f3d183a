# hagstone-sar

SHELL := /bin/bash
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM := build/cosim/sar_cosim.so
ARRAY := build/layout/cdac_array.gds

.PHONY: all cosim test typ check signoff pending corners mc crossings sizing layout coupling-map rules model sndr-long datasheet delays clean

all: cosim

# Build the controller for d_cosim
cosim: $(COSIM)

$(COSIM): rtl/sar_controller.sv rtl/sar_cosim.sv benches/controller.inc scripts/build_cosim.py hagstone/ngspice.py
	$(PYTHON) scripts/build_cosim.py

# Run the product tests
test: $(COSIM) layout
	$(PYTHON) -m pytest -v tests

# Convert the eight levels at typical
typ: $(COSIM) $(ARRAY)
	signoff sim signoff/hagstone_sar.toml convert --corner tt
	@grep '^convert:' build/signoff/hagstone_sar.sim.convert/spec/convert/tt/command.log

# Build, test and sign off everything
check: $(COSIM) layout test rules signoff pending

signoff: $(COSIM) $(ARRAY)
	@for config in $(CONFIGS); do \
	    echo "check: signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "check: open items in signoff/pending"
	@cat signoff/pending

# Draw the unit array
# Redraw on every make layout, since a planted layout fault patches the script in a copy.
layout:
	$(PYTHON) scripts/draw_array.py

$(ARRAY):
	$(PYTHON) scripts/draw_array.py

# Extract the per-unit coupling map that places the array
coupling-map: layout
	$(PYTHON) scripts/coupling_map.py

# Measure the own layout rules
rules: layout
	$(PYTHON) scripts/check_rules.py build/layout/cdac_array.gds

# Sweep the device tables and write the sizes
sizing:
	$(PYTHON) scripts/sizing.py

# Convert at every corner, and under mismatch
corners: $(COSIM) $(ARRAY)
	$(PYTHON) scripts/convert_runs.py corners -j 3

mc: $(COSIM) $(ARRAY)
	$(PYTHON) scripts/convert_runs.py mc -j 8

# Run each block's shortest bench at the corner crossings
crossings: $(COSIM) $(ARRAY)
	signoff sim benches/crossings.toml hold_droop switch_stress comparator_noise dac_settle -j 8 --out build/signoff/crossings \
	    --corner ff_hot_low,ss_hot_high,ff_hot_passive_wcs,ss_cold_passive_bcs,ff_cold_high

# Read the routed controller's clock-to-output delays for the bridges
delays:
	signoff sim signoff/hagstone_sar.toml controller_flow --out build/signoff/controller_flow
	$(PYTHON) scripts/controller_delays.py

# Run the error and noise model at every corner
model: $(COSIM) $(ARRAY)
	signoff sim signoff/hagstone_sar.toml model -j 3 --out build/signoff/model
	@grep -h '^\(dnl_worst_lsb\|sndr_db\|sfdr_db\|sndr_raw_db\|sfdr_raw_db\|cpu_s\) =' build/signoff/model/spec/model/*/command.log

# Record long model runs from the last make model
sndr-long:
	OMP_NUM_THREADS=1 $(PYTHON) scripts/sndr_long.py --jobs 3

# Write the datasheet from the last runs and long records
SIGNOFF_RUNS ?= build/signoff/hagstone_sar
datasheet:
	$(PYTHON) scripts/datasheet.py --signoff $(SIGNOFF_RUNS) --run-name "$(RUN_NAME)"

clean:
	rm -rf build/cosim build/signoff
