# =============================================================================
# model.mk
# Real-number model, its benches and the sequencer bench
# =============================================================================

PYTHON        ?= python3
MODEL_DIR      = build/model
MODEL_SOURCES  = model/kavringtune_top_model.sv model/kavringtune_model.sv rtl/sequencer.sv
MODEL_IVERILOG = iverilog -g2012 -Wall
MODEL_PAIRS   ?=
MODEL_KEY     ?=

.PHONY: model seqbench modelbench

# -----------------------------------------------------------------------------
# Model images
# -----------------------------------------------------------------------------

model: $(MODEL_DIR)/model_tb.vvp $(MODEL_DIR)/seq_model_tb.vvp

$(MODEL_DIR)/model_tb.vvp: benches/model_tb.sv $(MODEL_SOURCES)
	@mkdir -p $(@D)
	$(MODEL_IVERILOG) -s model_tb -o $@ benches/model_tb.sv $(MODEL_SOURCES)

$(MODEL_DIR)/seq_model_tb.vvp: benches/seq_model_tb.sv $(MODEL_SOURCES)
	@mkdir -p $(@D)
	$(MODEL_IVERILOG) -s seq_model_tb -o $@ benches/seq_model_tb.sv $(MODEL_SOURCES)

# -----------------------------------------------------------------------------
# Sequencer bench around the model
# -----------------------------------------------------------------------------

seqbench: $(MODEL_DIR)/seq/figures.txt
	cat $<

$(MODEL_DIR)/seq/figures.txt: benches/seq_signoff.py benches/seq_model_tb.sv $(MODEL_SOURCES)
	@mkdir -p $(@D)
	rm -f $@
	$(PYTHON) benches/seq_signoff.py --dir $(@D) > $@.part
	awk '$$1 == "failures" && $$2 == "=" && $$3 == "0" { found++ } \
	     $$1 == "unknown_outputs" && $$2 == "=" && $$3 == "0" { found++ } \
	     END { exit found != 2 }' $@.part \
	    || { cat $@.part >&2; echo "sequencer bench failed" >&2; exit 1; }
	mv $@.part $@

# -----------------------------------------------------------------------------
# Model bench on a saved pair file
# -----------------------------------------------------------------------------

# MODEL_PAIRS is a JSON file of pair levels as the weights bench returns
# them, and MODEL_KEY picks one set from it.
modelbench:
	@test -n "$(MODEL_PAIRS)" || { echo "set MODEL_PAIRS=FILE (and MODEL_KEY=NAME)" >&2; exit 1; }
	@mkdir -p $(MODEL_DIR)/run
	rm -f $(MODEL_DIR)/run/figures.txt
	$(PYTHON) benches/model.py --pairs $(MODEL_PAIRS) $(if $(MODEL_KEY),--key $(MODEL_KEY)) \
	    --dir $(MODEL_DIR)/run > $(MODEL_DIR)/run/figures.txt.part
	mv $(MODEL_DIR)/run/figures.txt.part $(MODEL_DIR)/run/figures.txt
	cat $(MODEL_DIR)/run/figures.txt
