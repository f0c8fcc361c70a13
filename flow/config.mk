# tdc_enc on the kit's stock OpenROAD flow (/opt/orfs/flow), ihp-sg13g2 with sg13g2_stdcell.
# Read by flow/flow.sh through DESIGN_CONFIG; paths are from the project's root, where flow.sh runs.
export DESIGN_NAME     = tdc_enc
export DESIGN_NICKNAME = tdc_enc
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_ROOT)/rtl/tdc_enc.sv
export SDC_FILE      = $(FLOW_ROOT)/flow/tdc_enc.sdc

# SystemVerilog (always_ff, int, genvar loops in a generate) through yosys' built-in read_slang.
export SYNTH_HDL_FRONTEND = slang

# Time and repair at both Liberty corners (slow_1p08V_125C, fast_1p32V_m40C, the platform's lists):
# the stock flow otherwise repairs one corner only.
export CORNERS = slow fast
# Repair hold to 50 ps beyond zero, so the routed parasitics do not take it below.
export HOLD_SLACK_MARGIN = 0.05

# About 250 cells: 40% utilisation leaves room for hold buffers; the platform's 17.5 um margin holds the rings.
export CORE_UTILIZATION = 40

# Liberty's fanout limit of 8 binds the clock tree too: clusters of at most 8 sinks, buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers only: decap cells placed here were not clean (signoff help closing, ihp-sg13g2).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One thread a tool run: the machine's cores are shared.
export NUM_CORES = 1

# Tracks on the cells' grid and a global-routing adjustment of 0.3 (signoff help closing, ihp-sg13g2):
# the platform's tracks miss the grid, which made routing slow.
export MAKE_TRACKS   = $(FLOW_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_ROOT)/flow/fastroute.tcl
