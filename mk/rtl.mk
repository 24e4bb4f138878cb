# =============================================================================
# rtl.mk
# Sequencer bench and co-simulation build
# =============================================================================

SEQ_RTL      = rtl/sequencer.sv
SEQ_IVERILOG = iverilog -g2012 -Wall

.PHONY: cosim seqtb

# -----------------------------------------------------------------------------
# Co-simulation image for ngspice d_cosim
# -----------------------------------------------------------------------------

cosim: build/rtl/sequencer_cosim.vvp

build/rtl/sequencer_cosim.vvp: rtl/sequencer_cosim.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(SEQ_IVERILOG) -s sequencer_cosim -o $@ rtl/sequencer_cosim.sv $(SEQ_RTL)

# -----------------------------------------------------------------------------
# Self-checking RTL bench
# -----------------------------------------------------------------------------

seqtb: build/rtl/sequencer_tb.vvp
	vvp -n build/rtl/sequencer_tb.vvp

build/rtl/sequencer_tb.vvp: benches/sequencer_tb.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(SEQ_IVERILOG) -s sequencer_tb -o $@ benches/sequencer_tb.sv $(SEQ_RTL)
