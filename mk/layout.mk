# =============================================================================
# layout.mk
# Drawn array, its picture and its extraction report
# =============================================================================

PYTHON      ?= python3
LAYOUT_GDS   = build/layout/array.gds

.PHONY: layout layout-picture array-report array-retrim

# -----------------------------------------------------------------------------
# Array layout
# -----------------------------------------------------------------------------

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/array.py circuits/array.spice
	@mkdir -p $(@D)
	$(PYTHON) layout/array.py --gds $@

# The picture in doc/ is committed, so it is remade only on request.
layout-picture: $(LAYOUT_GDS)
	$(PYTHON) layout/array.py --gds $(LAYOUT_GDS) --png doc/array_layout.png

# -----------------------------------------------------------------------------
# Top-plate coupling and imbalance of the extracted array
# -----------------------------------------------------------------------------

array-report: $(LAYOUT_GDS)
	signoff extract signoff/array.toml array
	$(PYTHON) -m kavringtune.extraction build/extracted/array.spice

# Trim lengths that balance the top plates of the layout as now drawn; they
# go into TRIM_UM in layout/array.py.
array-retrim: array-report
	$(PYTHON) layout/array.py --retrim build/extracted/array.spice
