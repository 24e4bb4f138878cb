# =============================================================================
# flow.mk
# Routed sequencer, its figures and its power
# =============================================================================

PYTHON         ?= python3
FLOW_FIGURES    = build/flow/flow_figures.txt
FLOW_RESULTS    = build/flow/orfs/results/sky130hd/sequencer/base
FLOW_SOURCES    = $(SEQ_RTL) flow/orfs/config.mk flow/orfs/constraint.sdc flow/orfs/cts_post.tcl
ROUTED_NETLIST  = $(FLOW_RESULTS)/6_final.v
ROUTED_SPEF     = $(FLOW_RESULTS)/6_final.spef
SYNTH_NETLIST   = build/flow/sequencer_synth.v
SEQ_LIBERTY     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS       = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: flow seqpower seqpower-synth

# -----------------------------------------------------------------------------
# Routed sequencer
# -----------------------------------------------------------------------------

# The bench starts from an empty build/flow/orfs every time.
define run-flow
@mkdir -p build/flow
rm -f $(FLOW_FIGURES)
$(PYTHON) benches/flow.py > $(FLOW_FIGURES).part
mv $(FLOW_FIGURES).part $(FLOW_FIGURES)
cat $(FLOW_FIGURES)
endef

flow:
	$(run-flow)

# The flow's final report step writes the routed netlist and its OpenRCX
# parasitics together.
$(ROUTED_NETLIST) $(ROUTED_SPEF) &: $(FLOW_SOURCES)
	$(run-flow)
	@test -s $(ROUTED_NETLIST) && test -s $(ROUTED_SPEF) \
	    || { echo "the flow left no routed netlist or SPEF in $(FLOW_RESULTS)" >&2; exit 1; }

# -----------------------------------------------------------------------------
# Power estimate
# -----------------------------------------------------------------------------

# The routed netlist with its parasitics gives the figure that the power
# bench adds. The synthesised netlist is kept for comparison.
seqpower: build/flow/sequencer_power.txt
	cat build/flow/sequencer_power.txt

seqpower-synth: build/flow/sequencer_power_synth.txt
	cat build/flow/sequencer_power_synth.txt

# abc can hang under a long TMPDIR, so yosys runs with TMPDIR=/tmp.
$(SYNTH_NETLIST): $(SEQ_RTL) flow/sequencer_synth.tcl
	@test -f "$(SEQ_LIBERTY)" || { echo "missing Liberty $(SEQ_LIBERTY)" >&2; exit 1; }
	@mkdir -p $(@D)
	rm -f $@
	TMPDIR=/tmp SEQUENCER_LIBERTY=$(SEQ_LIBERTY) SEQUENCER_NETLIST=$@ \
	    yosys -q -l build/flow/sequencer_synth.log -c flow/sequencer_synth.tcl

# Gate-level activity, one testbench image per netlist
define gate-image
@test -f "$(SEQ_CELLS)/sky130_fd_sc_hd.v" || { echo "missing cell models in $(SEQ_CELLS)" >&2; exit 1; }
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s sequencer_power_tb -o $@ \
    $^ $(SEQ_CELLS)/primitives.v $(SEQ_CELLS)/sky130_fd_sc_hd.v
endef

define activity-run
rm -f $@ $@.part
vvp -n $< +mode=$* +vcd=$@.part
mv $@.part $@
endef

build/flow/sequencer_power_tb_synth.vvp: flow/sequencer_power_tb.sv $(SYNTH_NETLIST)
	$(gate-image)

build/flow/sequencer_power_tb_routed.vvp: flow/sequencer_power_tb.sv $(ROUTED_NETLIST)
	$(gate-image)

build/flow/sequencer_synth_mode%.vcd: build/flow/sequencer_power_tb_synth.vvp
	$(activity-run)

build/flow/sequencer_routed_mode%.vcd: build/flow/sequencer_power_tb_routed.vvp
	$(activity-run)

# OpenSTA at the testbench's activity, one run per mode. The second argument
# is the SPEF, empty for the synthesised netlist.
define power-run
rm -f $@
SEQUENCER_MODE=$* SEQUENCER_LIBERTY=$(SEQ_LIBERTY) SEQUENCER_NETLIST=$(1) SEQUENCER_SPEF=$(2) \
SEQUENCER_VCD=$< SEQUENCER_REPORT=$(@:.txt=.rpt) SEQUENCER_FIGURE=$@ \
    sta -no_init -no_splash -exit flow/sequencer_power.tcl > $(@:.txt=.log) 2>&1 \
    || { cat $(@:.txt=.log) >&2; rm -f $@; exit 1; }
endef

build/flow/sequencer_power_synth_mode%.txt: build/flow/sequencer_synth_mode%.vcd $(SYNTH_NETLIST) \
                                           flow/sequencer_power.tcl
	$(call power-run,$(SYNTH_NETLIST),)

build/flow/sequencer_power_routed_mode%.txt: build/flow/sequencer_routed_mode%.vcd $(ROUTED_NETLIST) \
                                            $(ROUTED_SPEF) flow/sequencer_power.tcl
	$(call power-run,$(ROUTED_NETLIST),$(ROUTED_SPEF))

define power-figures
rm -f $@
cat $^ > $@.part
awk 'NR == 1 && $$1 == "sequencer_uw_mode0" && $$2 == "=" && $$3 + 0 > 0 { found++ } \
     NR == 2 && $$1 == "sequencer_uw_mode1" && $$2 == "=" && $$3 + 0 > 0 { found++ } \
     END { exit !(NR == 2 && found == 2) }' $@.part \
    || { echo "unreadable power figures in $@.part" >&2; exit 1; }
mv $@.part $@
endef

build/flow/sequencer_power.txt: build/flow/sequencer_power_routed_mode0.txt \
                                build/flow/sequencer_power_routed_mode1.txt
	$(power-figures)

build/flow/sequencer_power_synth.txt: build/flow/sequencer_power_synth_mode0.txt \
                                      build/flow/sequencer_power_synth_mode1.txt
	$(power-figures)

.SECONDARY: build/flow/sequencer_synth_mode0.vcd build/flow/sequencer_synth_mode1.vcd \
            build/flow/sequencer_routed_mode0.vcd build/flow/sequencer_routed_mode1.vcd \
            build/flow/sequencer_power_synth_mode0.txt build/flow/sequencer_power_synth_mode1.txt \
            build/flow/sequencer_power_routed_mode0.txt build/flow/sequencer_power_routed_mode1.txt
