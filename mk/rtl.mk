# =============================================================================
# rtl.mk
# Sequencer bench, co-simulation build and power estimate
# =============================================================================

SEQ_LIBERTY  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_RTL      = rtl/sequencer.sv
SEQ_IVERILOG = iverilog -g2012 -Wall

.PHONY: cosim seqtb seqpower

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

# -----------------------------------------------------------------------------
# Power estimate
# -----------------------------------------------------------------------------

seqpower: build/flow/sequencer_power.txt
	cat build/flow/sequencer_power.txt

# abc can hang under a long TMPDIR, so yosys runs with TMPDIR=/tmp.
build/flow/sequencer_synth.v: $(SEQ_RTL) flow/sequencer_synth.tcl
	@test -f "$(SEQ_LIBERTY)" || { echo "missing Liberty $(SEQ_LIBERTY)" >&2; exit 1; }
	@mkdir -p $(@D)
	rm -f $@
	TMPDIR=/tmp SEQUENCER_LIBERTY=$(SEQ_LIBERTY) SEQUENCER_NETLIST=$@ \
	    yosys -q -l build/flow/sequencer_synth.log -c flow/sequencer_synth.tcl

build/flow/sequencer_power_tb.vvp: flow/sequencer_power_tb.sv build/flow/sequencer_synth.v
	@test -f "$(SEQ_CELLS)/sky130_fd_sc_hd.v" || { echo "missing cell models in $(SEQ_CELLS)" >&2; exit 1; }
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sequencer_power_tb -o $@ \
	    flow/sequencer_power_tb.sv build/flow/sequencer_synth.v \
	    $(SEQ_CELLS)/primitives.v $(SEQ_CELLS)/sky130_fd_sc_hd.v

build/flow/sequencer_mode%.vcd: build/flow/sequencer_power_tb.vvp
	rm -f $@ $@.part
	vvp -n build/flow/sequencer_power_tb.vvp +mode=$* +vcd=$@.part
	mv $@.part $@

build/flow/sequencer_power_mode%.txt: build/flow/sequencer_mode%.vcd build/flow/sequencer_synth.v flow/sequencer_power.tcl
	rm -f $@
	SEQUENCER_MODE=$* SEQUENCER_LIBERTY=$(SEQ_LIBERTY) SEQUENCER_NETLIST=build/flow/sequencer_synth.v \
	SEQUENCER_VCD=build/flow/sequencer_mode$*.vcd SEQUENCER_REPORT=build/flow/sequencer_power_mode$*.rpt \
	SEQUENCER_FIGURE=$@ \
	    sta -no_init -no_splash -exit flow/sequencer_power.tcl > build/flow/sequencer_power_mode$*.log 2>&1 \
	    || { cat build/flow/sequencer_power_mode$*.log >&2; rm -f $@; exit 1; }

build/flow/sequencer_power.txt: build/flow/sequencer_power_mode0.txt build/flow/sequencer_power_mode1.txt
	rm -f $@
	cat build/flow/sequencer_power_mode0.txt build/flow/sequencer_power_mode1.txt > $@.part
	awk 'NR == 1 && $$1 == "sequencer_uw_mode0" && $$2 == "=" && $$3 + 0 > 0 { found++ } \
	     NR == 2 && $$1 == "sequencer_uw_mode1" && $$2 == "=" && $$3 + 0 > 0 { found++ } \
	     END { exit !(NR == 2 && found == 2) }' $@.part \
	    || { echo "unreadable power figures in $@.part" >&2; exit 1; }
	mv $@.part $@

.SECONDARY: build/flow/sequencer_mode0.vcd build/flow/sequencer_mode1.vcd \
            build/flow/sequencer_power_mode0.txt build/flow/sequencer_power_mode1.txt
