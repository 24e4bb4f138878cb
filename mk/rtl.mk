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

seqtb: build/rtl/seq_rtl_tb.vvp
	vvp -n build/rtl/seq_rtl_tb.vvp

build/rtl/seq_rtl_tb.vvp: benches/seq_rtl_tb.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(SEQ_IVERILOG) -s seq_rtl_tb -o $@ benches/seq_rtl_tb.sv $(SEQ_RTL)
