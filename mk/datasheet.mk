# =============================================================================
# datasheet.mk
# Datasheet tables and curves from a sign-off run
# =============================================================================

PYTHON           ?= python3
DATASHEET_RUN    ?= build/signoff
DATASHEET_COMMIT ?=

.PHONY: datasheet datasheet-plots

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

# DATASHEET_RUN is the build/signoff folder of the clone that ran signoff. The
# commit comes from that clone when it is clean, else set DATASHEET_COMMIT.
datasheet:
	$(PYTHON) -m kavringtune.datasheet $(DATASHEET_RUN) $(if $(DATASHEET_COMMIT),--commit $(DATASHEET_COMMIT)) \
	    --rst doc/datasheet_tables.rst --readme README.md

# -----------------------------------------------------------------------------
# Typical performance curves
# -----------------------------------------------------------------------------

datasheet-plots: packages
	$(PYTHON) benches/plot_datasheet.py $(DATASHEET_RUN) $(if $(DATASHEET_COMMIT),--commit $(DATASHEET_COMMIT)) \
	    --doc doc
