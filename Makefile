# ==============================================================================
# Makefile    Build, tests and sign-off of the M-SSDA macro
# ==============================================================================

PYTHON  ?= python3
TABLES  := npn13g2_ft.csv sg13_hv_nmos_gmid.csv sg13_hv_pmos_gmid.csv

.PHONY: all tables unit signoff pending test amp clean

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

clean:
	rm -rf build
