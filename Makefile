# ==============================================================================
# Makefile    Build, tests and sign-off of the M-SSDA macro
# ==============================================================================

PYTHON  ?= python3
TABLES  := npn13g2_ft.csv sg13_hv_nmos_gmid.csv sg13_hv_pmos_gmid.csv

.PHONY: all tables unit signoff pending test amp crossings clean

all: tables

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

tables: $(addprefix build/tables/,$(TABLES))

$(addprefix build/tables/,$(TABLES)) &: mssda/tables/generate.py
	$(PYTHON) -m mssda.tables.generate --out build/tables

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

signoff: tables
	signoff run signoff/mssda.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit signoff pending

amp:
	signoff sim signoff/mssda.toml amp --corner tt

# ------------------------------------------------------------------------------
# Crossings, run by hand outside CI
# ------------------------------------------------------------------------------

JOBS      ?= 2
CROSSINGS := hbt_slow_passives_fast_hot,hbt_slow_passives_fast_cold,hbt_fast_passives_slow_hot,hbt_fast_passives_slow_cold,fast_hot_low_supply
CROSSING_BENCHES := amp stab vce power tier_in tier_out bias dac divider lines

# The printout is kept beside the run folder, which signoff empties first. The
# table is printed even when a row is missed, and the exit status is kept.
crossings: SHELL := /bin/bash
crossings: .SHELLFLAGS := -o pipefail -c
crossings: tables
	mkdir -p build
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	    -j $(JOBS) --out build/crossings 2>&1 | tee build/crossings.log; \
	status=$$?; cat build/crossings/spec/table.md; exit $$status

clean:
	rm -rf build
