# Walspar sequencer flow settings

export DESIGN_NAME = walspar_ctrl
export DESIGN_NICKNAME = walspar_ctrl
export PLATFORM = ihp-sg13g2

WALSPAR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
WALSPAR_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Read the RTL through slang
# The flow's own synthesis runs read_slang, the frontend of the project's
# simulation netlist, so both netlists start from one reading of the RTL.
export VERILOG_FILES = $(WALSPAR_FLOW)/../rtl/walspar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(WALSPAR_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 2000

# Time both Liberty corners of the kit
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WALSPAR_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(WALSPAR_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(WALSPAR_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Keep the drivers that the RTL instantiates
# Only the inputs get port buffers, because every output already has its
# own driver, and of those only ce, we, rst_n and repair keep theirs after
# global placement (see unbuffer_inputs.tcl): the buffers of din and addr
# took 0.10 pJ an access at typical and only repeated what the host drives.
export PRE_FLOORPLAN_TCL = $(WALSPAR_FLOW)/keep_drivers.tcl
export BUFFER_PORTS_ARGS = -inputs
export POST_GLOBAL_PLACE_TCL = $(WALSPAR_FLOW)/unbuffer_inputs.tcl

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(WALSPAR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(WALSPAR_FLOW)/fastroute.tcl

# Clock tree on the data clock only
# Liberty allows a fanout of 8, clock nets included, and only the data gate
# drives more (16 flip-flops), so its tree gets leaf clusters of 8. The clk
# port and the other two gates drive 3, 4 and 7 pins unbuffered, because a
# tree on them switches on nearly every edge and drew 148 uA at typical,
# more than the registers. The data clock switches on writes alone and its
# leaves carry four flip-flops each, so the tree is built of the kit's
# smallest buffers, which took 0.03 pJ an access less than the buf_4 that
# the tree picked by itself.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -clk_nets data_clock -buf_list sg13g2_buf_1 -root_buf sg13g2_buf_2

# Repair timing once the ports count from the tree
# The flow unsets SDC_FILE before this step, so the path goes under a name
# of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WALSPAR_FLOW)/post_cts.tcl
export WALSPAR_SDC = $(SDC_FILE)

# Keep timing buffers off the array lines
# The array times a, wle, sae, pre_n and wde by its own phases, so the
# paths from the registers to them keep the cells that the RTL gives them.
# Setup is repaired by sizing and pin swaps only, and the placer's timing
# buffers stay virtual. Buffers for fanout and slew are still inserted.
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap
export GPL_KEEP_OVERFLOW = 0

# Repair margins
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
