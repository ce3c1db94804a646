# ORFS design configuration of nssar_sar on ihp-sg13g2
# flow.tcl sets NSSAR_LOGIC (this folder) and NSSAR_NETLIST (the mapped netlist from synth.tcl).

export DESIGN_NAME = nssar_sar
export PLATFORM = ihp-sg13g2

# The flow places the netlist that the logic tests ran on, so ORFS does not synthesize again.
export SYNTH_NETLIST_FILES = $(NSSAR_NETLIST)
export SDC_FILE = $(NSSAR_LOGIC)/nssar_sar.sdc
export NSSAR_SDC = $(SDC_FILE)

# Slow and fast corners of the kit's standard cells
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# Dense, because every clock net's wire is charged at 160 or 320 MHz
export CORE_UTILIZATION = 65
export PLACE_DENSITY = 0.85
export MAKE_TRACKS = $(NSSAR_LOGIC)/make_tracks.tcl
export FASTROUTE_TCL = $(NSSAR_LOGIC)/fastroute.tcl
export PRE_FLOORPLAN_TCL = $(NSSAR_LOGIC)/keep_cells.tcl
export POST_FLOORPLAN_TCL = $(NSSAR_LOGIC)/post_floorplan.tcl

# Ports
# The ports face the analog half a few tens of microns away, and the gate behind each port drives its load within
# the Liberty limits, so the flow adds no port buffers.
export DONT_BUFFER_PORTS = 1

# Clock tree
# The Liberty fanout limit of 8 binds the tree too. PRE_CTS_TCL leaves every clock net of this design without a
# tree, and a net that still gets one is built of buf_2 without dummy loads. Timing is repaired after the tree in
# POST_CTS_TCL, once the constraints are read again with the tree built.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
	-sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load -buf_list sg13g2_buf_2 -root_buf sg13g2_buf_2
export PRE_CTS_TCL = $(NSSAR_LOGIC)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NSSAR_LOGIC)/post_cts.tcl

# Timing repair
# The flow times both corners in one session, where a divided clock takes the slow corner's latency at the fast
# corner too. Its hold repair there put 14 delay cells before a register for a miss that the one-corner timing of
# the logic_flow bench does not see (its worst hold slack is 0.12 ns without them), and its repair after global
# routing upsized 26 gates for a setup miss that the slow corner alone does not have. So only setup is repaired,
# before global routing.
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
export SKIP_INCREMENTAL_REPAIR = 1

# No decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
