# dabtap_ctrl on the kit's stock ORFS flow; run_flow.py sets DABTAP_ROOT, WORK_HOME and NUM_CORES
export DESIGN_NAME = dabtap_ctrl
export DESIGN_NICKNAME = dabtap_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(DABTAP_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# SDC_FILE is gone by the time POST_CTS_TCL runs, so the hook reads this name
export SDC_FILE = $(DABTAP_ROOT)/flow/dabtap_ctrl.sdc
export DABTAP_SDC = $(SDC_FILE)

# repair at both corners
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cell grid, so we lay our own and lower the router's layer adjustment.
export MAKE_TRACKS = $(DABTAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DABTAP_ROOT)/flow/fastroute.tcl

# clock tree: Liberty's fanout of 8 binds the leaves, and the root needs buffers along its run
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree builder picks the kit's largest buffer (buf_16) for every cluster of eight and pads the
# leaves with dummy loads, which spent as much power as the registers. It also takes the clock
# gates' AND cells for macros and delays the ungated tree to match the gated ones, which left cm, bm
# and the detector samples late, so -no_insertion_delay turns that off and the hold repair takes
# care of the skew. CTS_ARGS replaces the whole argument list and repeats the settings above.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -buf_list {sg13g2_buf_4} -root_buf sg13g2_buf_8 -dont_use_dummy_load \
  -no_insertion_delay -delay_buffer_derate 0

# Timing is repaired after the tree by our own hook, with propagated clocks and both corners.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DABTAP_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Setup repair goes after the worst 5% of failing endpoints only, to keep the run short.
export TNS_END_PERCENT = 5

# Decap cells break Metal1 spacing next to the fill, so only fill cells go in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7
