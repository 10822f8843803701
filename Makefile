# ==============================================================================
# Makefile    Build, tests and sign-off of the M-SSDA macro
# ==============================================================================

PYTHON  ?= python3
TABLES  := npn13g2_ft.csv sg13_hv_nmos_gmid.csv sg13_hv_pmos_gmid.csv

.PHONY: all tables layout density plots unit signoff pending test amp crossings clean

all: tables layout

# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------

tables: $(addprefix build/tables/,$(TABLES))

$(addprefix build/tables/,$(TABLES)) &: mssda/tables/generate.py
	$(PYTHON) -m mssda.tables.generate --out build/tables

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# KLayout builds the kit's PCells one at a time, so the cells are drawn in one
# sequential run. The layout plots in doc/ are committed; remake them with
# make plots after a change of the drawing.

CORE    := mssda_tier_in mssda_tier_out mssda_bias
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: $(addprefix build/gds/,$(addsuffix .gds,$(CORE)))

$(addprefix build/gds/,$(addsuffix .gds,$(CORE))) &: layout/draw.py layout/kit.py \
		layout/tier_in.py layout/tier_out.py layout/bias.py \
		$(addprefix cells/,$(addsuffix .spice,$(CORE)))
	$(KLAYOUT) -r layout/draw.py -rd cells="$(CORE)" -rd out=build/gds

# Current density of every recorded strap and via group, counted on the drawing
density: layout
	$(KLAYOUT) -r layout/density.py -rd cells="$(CORE)" -rd gds=build/gds

plots: layout
	$(KLAYOUT) -r layout/png.py -rd cells="$(CORE)" -rd gds=build/gds -rd out=doc

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

signoff: tables layout
	signoff run signoff/core.toml
	signoff run signoff/mssda.toml

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit density signoff pending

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

# ------------------------------------------------------------------------------
# Resistance record, run by hand outside CI
# ------------------------------------------------------------------------------
# The drawn core with its wire resistance extracted, at slow_hot: amp on the
# nominal part and small on 20 mismatch samples. As for the crossings, the
# printout and the table are kept beside the run folder.

.PHONY: resistance

resistance: SHELL := /bin/bash
resistance: .SHELLFLAGS := -o pipefail -c
resistance: tables layout
	mkdir -p build
	signoff sim benches/resistance.toml amp small --corner slow_hot \
	    -j $(JOBS) --out build/resistance 2>&1 | tee build/resistance.log; \
	status=$$?; cp build/resistance/spec/table.md build/resistance.md && \
	cp build/resistance/spec/values.csv build/resistance.csv && cat build/resistance.md || status=1; \
	exit $$status

clean:
	rm -rf build
