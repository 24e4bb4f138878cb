# =============================================================================
# config.mk
# OpenROAD flow settings of the sequencer on sky130hd
# =============================================================================

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/../..)
SEQUENCER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(SEQUENCER_FLOW)/constraint.sdc

# slang reads the SystemVerilog, and SKY130_FD_SC_HD selects the kit's own
# clock gate, as in the power estimate.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D SKY130_FD_SC_HD

# -----------------------------------------------------------------------------
# Work folders
# -----------------------------------------------------------------------------

export WORK_HOME         ?= $(SEQUENCER_ROOT)/build/flow/orfs

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# The corners bracket ss_cold (1.71 V, -20 C) and ff_hot of the IP. At 1.60 V
# the cold ss Liberty is slower than the hot one, so it is the slow corner.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SEQUENCER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan, placement and repair
# -----------------------------------------------------------------------------

# The core sits 5 um inside the pins, so that the power grid's met3 via pads
# near the edge keep clear of the met3 pins.
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 5 5 65 65

# Hold is repaired with 0.1 ns to spare, which covers the difference between
# the flow's parasitics and the extraction of the routed design.
export HOLD_SLACK_MARGIN  = 0.1

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# CLK has nine sinks (eight registers and the clock gate) and the gated clock
# fifteen, which the gate drives itself. CTS builds the CLK tree alone, from
# clkbuf_2, without the delay buffers that would match the free-running
# registers' latency to the gated clock. The hook then removes the tree's
# branch buffers and repairs hold on the single root buffer that is left.
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets -clk_nets clk \
                                -root_buf sky130_fd_sc_hd__clkbuf_2 -buf_list sky130_fd_sc_hd__clkbuf_2 \
                                -no_insertion_delay -dont_use_dummy_load
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/cts_post.tcl

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

export OR_SEED            = 1
export NUM_CORES         ?= 2
