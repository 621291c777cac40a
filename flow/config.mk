export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = kahcds_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(KAHCDS_ROOT)/rtl/kahcds_pkg.sv \
                       $(KAHCDS_ROOT)/rtl/clock_gate.sv \
                       $(KAHCDS_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(KAHCDS_ROOT)/flow/constraint.sdc
export KAHCDS_SDC    = $(SDC_FILE)

# TIMING CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(KAHCDS_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL    = $(KAHCDS_ROOT)/flow/fastroute.tcl
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KAHCDS_ROOT)/flow/post_cts.tcl
