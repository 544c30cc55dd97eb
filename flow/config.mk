# giera_logic on sky130hd

GIERA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GIERA_ROOT := $(abspath $(GIERA_FLOW)/..)

export DESIGN_NAME = giera_logic
export DESIGN_NICKNAME = giera_logic
export PLATFORM = sky130hd

# Sources, read by slang as they are
export VERILOG_FILES = $(sort $(wildcard $(GIERA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GIERA_FLOW)/constraint.sdc

# The SDC's periods are in ns, while ABC takes picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Map adders to gates: the kit's full adder cells take about 1 ns each at the slow corner
export ADDER_MAP_FILE :=

# Corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Map against the slow view, the corner where the clk125 paths must close
override export LIB_FILES = $(SLOW_LIB_FILES)

# Repair the worst 5 % of the failing endpoints only. With both corners in one session the divided and forwarded
# clocks get mixed latencies, so the flow sees misses on the register port that neither corner alone has.
export TNS_END_PERCENT = 5

# Floorplan and placement. A site of padding beside every cell halves the violations that detailed routing starts
# from and the time of pin access, and at two sites global routing ends congested. At 45 % the 64 pi_sel ports and
# the phase stepper left 10 overflows at the die's pin-dense top edge, and at 42 % the phase search and its stream
# checkers left 147, mostly on met3, so the core is larger, and global routing keeps 15 % of each layer in reserve
# (flow/fastroute.tcl).
export CORE_UTILIZATION = 36
export PLACE_DENSITY = 0.70
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Buffer the ports with a plain buffer; left to itself the resizer picks a delay cell, which costs 0.45 ns at the
# slow corner and which the footprint match then keeps
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# Route long wires above met1 and met2
export FASTROUTE_TCL = $(GIERA_FLOW)/fastroute.tcl

# Place antenna diodes before pin access, with a margin on the ratio, and again with the same margin once the
# repair after global routing has added its buffers, in place of ORFS's own repair there. ORFS's jumpers and
# unmargined diodes left four nets over the met3 rule after detailed routing, and their repair route with its own
# pin access took 142 s of wall time. Without them the flow took 1131 CPU-seconds against 1409 (flow bench runs
# side by side on 2 threads). Detailed routing can still take a net off its guide, which the hook after it repairs.
export PRE_GLOBAL_ROUTE_TCL = $(GIERA_FLOW)/diodes.tcl
export GIERA_ANTENNA_MARGIN = 20
export SKIP_ANTENNA_REPAIR = 1
export POST_GLOBAL_ROUTE_TCL = $(GIERA_FLOW)/route_diodes.tcl

# Reuse global routing's pin access in detailed routing, which otherwise repeats it, and repair
# antennas in a hook that routes again with a pin access of its own
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(GIERA_FLOW)/antennas.tcl

# Keep clk125's buffer through every repair
export PRE_FLOORPLAN_TCL = $(GIERA_FLOW)/keep.tcl

# Balance the clk125 port and read the SDC again once the tree is built, so that port budgets count from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GIERA_FLOW)/post_cts.tcl
export GIERA_SDC = $(SDC_FILE)

# Extraction rules of each corner for the routed design's timing (flow/timing.tcl)
KIT_RCX = $(PDK_ROOT)/sky130A/libs.tech/openlane
export SLOW_RCX_RULES = $(KIT_RCX)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(KIT_RCX)/rules.openrcx.sky130A.min.calibre
