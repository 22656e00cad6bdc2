# =============================================================================
# Makefile    build, test and sign-off of steerswitch
# =============================================================================
PYTHON_VERSION ?= python3
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/steerswitch.toml
CONFIGS := $(sort $(filter-out %.limits.toml,$(wildcard signoff/*.toml)))
CHAIN   := hv_driver interlock level_shift supply_sense
CORNER  ?= tt
SAMPLES ?= 0
BENCHES := model sparams compression settling turnaround interlock_wait function powerup devtable junction hbm cdm
LOGIC   := logic_tb logic_flow

export TMPDIR := /tmp

.PHONY: all venv decode decode-update osdi layout layout-update test signoff check budget crossings \
        datasheet schematic records esd_clamp $(BENCHES) $(LOGIC) clean

all: venv decode osdi layout

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# -----------------------------------------------------------------------------
# Decode logic, synthesised to kit cells
# -----------------------------------------------------------------------------
# build/decode holds the fresh netlist; sign-off compares it with the committed
# ip/decode.spice, and `make decode-update` copies it over.
decode: venv
	$(PYTHON) scripts/decode_netlist.py build/decode/decode.spice

decode-update: decode
	cp build/decode/decode.spice ip/decode.spice

# -----------------------------------------------------------------------------
# Verilog-A model
# -----------------------------------------------------------------------------
osdi: build/model/steerswitch.osdi

build/model/steerswitch.osdi: model/steerswitch.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# -----------------------------------------------------------------------------
# Drawn switch core and control blocks
# -----------------------------------------------------------------------------
# build/layout holds the GDS, the strap table and fresh pictures; `make
# layout-update` copies the pictures over the committed ones in doc/.
layout: venv
	$(PYTHON) scripts/draw_core.py build/layout
	@for block in $(CHAIN); do $(PYTHON) scripts/draw_$$block.py build/layout || exit 1; done

layout-update: layout
	$(PYTHON) scripts/chain_picture.py build/layout $(CHAIN)
	cp build/layout/sw_core.png doc/sw_core_layout.png
	cp build/layout/chain.png doc/chain_layout.png

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
test: venv
	$(PYTHON) -m pytest -q tests

# Every configuration runs, and the target fails if any of them failed.
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# Budget of the extracted core from model/budget.toml, outside CI
budget: all
	$(PYTHON) model/budget.py

# Crossings of the specification's ranges, outside CI; build/crossings/summary.md
crossings: all
	$(PYTHON) scripts/crossings.py

# Datasheet pictures, the ANT capacitance curve and characteristics table in
# doc/datasheet from a sign-off run and the model's records, outside CI:
# make datasheet RUN=build/signoff/steerswitch
RUN               ?= build/signoff/steerswitch
CHECKED_TOP_DBM    = $(shell sed -n 's/^checked_top_dbm = //p' doc/records/compression.md)
DATASHEET_OPTIONS ?=
datasheet: venv
	$(PYTHON) scripts/datasheet.py --run $(RUN) --table doc/datasheet/characteristics.md \
	    --model-record doc/records/model_gain.csv --model-fit-top-dbm $(CHECKED_TOP_DBM) \
	    $(DATASHEET_OPTIONS)
	$(PYTHON) scripts/ant_capacitance.py --run $(RUN) --out doc/datasheet

# Every row bench on the schematic core at the five corners, outside CI;
# build/schematic/values.csv. SCHEMATIC_OPTIONS="--bench sparams --corner tt"
SCHEMATIC_OPTIONS ?=
schematic: all
	$(PYTHON) scripts/schematic.py $(SCHEMATIC_OPTIONS)

# Core alone to 30 dBm at tt and ss_hot, and the model's compression and
# 2 to 3 GHz records at the five corners, outside CI; doc/records
records: all
	$(PYTHON) scripts/records.py

# Secondary clamp at ANT, string lengths at 21 dBm and discharges with and
# without it, outside CI; doc/records/esd_clamp.md
esd_clamp: all
	$(PYTHON) scripts/esd_clamp.py

# One bench at one corner on one thread: make settling CORNER=ss_cold
$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES) -j 1

# Decode testbench in Icarus, and the ORFS flow of decode on two cores
$(LOGIC): all
	signoff sim $(CONFIG) $@ -j 1

clean:
	rm -rf build
