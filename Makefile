# ==========================================================================
# Makefile  build, run and check kavringtune
# ==========================================================================

PYTHON   ?= python3
CONFIG   := signoff/kavringtune.toml
CONFIGS  := $(CONFIG) signoff/array.toml
PACKAGES := numpy scipy matplotlib pytest klayout

.PHONY: all run check test signoff clean packages

all: cosim seqpower model

include mk/rtl.mk
include mk/model.mk
include mk/flow.mk
include mk/layout.mk
include mk/crossings.mk
include mk/blocks.mk
include mk/datasheet.mk

# --------------------------------------------------------------------------
# Python packages the project imports
# --------------------------------------------------------------------------

packages: build/packages.stamp

build/packages.stamp:
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

# --------------------------------------------------------------------------
# Main job: the whole circuit at the typical corner
# --------------------------------------------------------------------------

run: packages all
	signoff sim $(CONFIG) top --corner tt --at mode=0
	$(PYTHON) benches/plot_top.py $$(ls build/signoff/kavringtune.sim.top/spec/top/tt_mode_0*/top.raw | head -n 1) build/top_tt.png

# --------------------------------------------------------------------------
# Tests and sign-off
# --------------------------------------------------------------------------

test: packages
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when an earlier one fails.
signoff: packages all layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

clean:
	rm -rf build
