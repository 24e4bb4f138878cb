# =============================================================================
# crossings.mk
# Shortest benches at the crossing corners, outside CI
# =============================================================================

PYTHON            ?= python3
CROSSING_DIR       = build/crossings
CROSSING_CONFIG    = $(CROSSING_DIR)/crossings.toml
CROSSING_BENCHES  ?= loop noise weights top
CROSSING_TOP_AT   ?= mode=0,1
CROSSING_NAMES     = $(shell $(PYTHON) benches/crossings.py names)
CROSSING_RUNS      = $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSING_NAMES),$(CROSSING_DIR)/$(bench).$(crossing).log))
CROSSING_INPUTS    = $(wildcard circuits/*.spice benches/*.sp benches/*.inc) benches/weights.py \
                     benches/top_post.py benches/seq_controls.py $(wildcard kavringtune/*.py)

.PHONY: crossings crossings-config crossings-results

# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

# The configuration is written into build/ so that CI, which runs every
# configuration in signoff/, never picks it up.
crossings-config: $(CROSSING_CONFIG)

$(CROSSING_CONFIG): benches/crossings.py signoff/kavringtune.toml signoff/kavringtune.limits.toml
	$(PYTHON) benches/crossings.py config $@
	signoff validate $@

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# Two runs at a time, each on one core, so no more than two ngspice processes
# run at once. A run that fails still leaves its log, and the results say so.
crossings: packages all
	$(MAKE) -j 2 $(CROSSING_RUNS)
	$(MAKE) crossings-results

crossings-results: $(CROSSING_CONFIG)
	$(PYTHON) benches/crossings.py collect --dir $(CROSSING_DIR) --config $(CROSSING_CONFIG) \
	    --benches "$(CROSSING_BENCHES)"

$(CROSSING_DIR)/%.log: $(CROSSING_CONFIG) $(CROSSING_INPUTS)
	rm -f $@
	signoff sim $(CROSSING_CONFIG) $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	    --samples 0 -j 1 $(if $(filter top,$(word 1,$(subst ., ,$*))),--at $(CROSSING_TOP_AT)) \
	    --out $(CROSSING_DIR)/$* > $@.part 2>&1; echo "exit = $$?" >> $@.part
	mv $@.part $@
