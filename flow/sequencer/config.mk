export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

SEQUENCER_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SEQUENCER_DIR)/../../rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock power grid fits its TopMetal stripes only in a core of about
# 54 um or more each way, so the die is far larger than the cells need.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5

# repair at both corners, with room for the final extraction
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too. The shell's isolation
# gate on clk_gated makes the clock builder split the clock gate's net into
# macro and register sinks, and its latency balancing between them then runs
# out of memory, so sink insertion delays are left out.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -no_insertion_delay

# tracks on the cells' grid
export MAKE_TRACKS = $(SEQUENCER_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl

# Fill is placed after detailed routing, so decap cells, which carry Metal1
# inside the row, are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
