# Snorel start-up logic through the kit's stock OpenROAD flow (platform sky130hd)
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG; flow/run.sh sets SNOREL_ROOT.

export DESIGN_NAME     = snorel_ctrl
export DESIGN_NICKNAME = snorel_ctrl
export PLATFORM        = sky130hd

# The package first, then every module of the logic
export VERILOG_FILES = $(SNOREL_ROOT)/rtl/snorel_ctrl_pkg.sv \
                       $(filter-out $(SNOREL_ROOT)/rtl/snorel_ctrl_pkg.sv,$(sort $(wildcard $(SNOREL_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang

# The constraints; the post-CTS step reads them again under a name of its own, as SDC_FILE is unset by then
export SDC_FILE   = $(SNOREL_ROOT)/flow/snorel_ctrl.sdc
export SNOREL_SDC = $(SNOREL_ROOT)/flow/snorel_ctrl.sdc

# Repair and time at the slowest and fastest views that the kit gives around the 1.71-1.89 V, -40 to 125 C range
# (it has no 125 C view; 1.60 V at 100 C is the slowest one beyond the supply range)
SNOREL_LIBS     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SNOREL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SNOREL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Adders and multipliers kept as parallel-prefix and Booth modules that timing repair may swap. The kit's ripple
# of full adders, or a flat ABC run that folds the prefix carry back into a ripple of majority gates, takes
# 16 ns for the MASH's and the triangle's 24-bit additions at the slow corner, against an 8 ns CLKDIV cycle.
export ADDER_MAP_FILE :=
export SWAP_ARITH_OPERATORS  = 1
export OPENROAD_HIERARCHICAL = 1

# Floorplan: about 6,000 cells, at a density that routes at once
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Repair hold with some margin beyond the 5% derate, so that the routed layout keeps positive hold slack
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# Build the clock tree first, then repair with propagated clocks and the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SNOREL_ROOT)/flow/post_cts.tcl

# conb_1 beside some cells breaks the kit's npc.2 rule: pad it before every legalisation
export PRE_DETAIL_PLACE_TCL             = $(SNOREL_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SNOREL_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                      = $(SNOREL_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(SNOREL_ROOT)/flow/padding.tcl

# Worst slack and the P window at each corner, for the bench
export POST_FINAL_REPORT_TCL = $(SNOREL_ROOT)/flow/report.tcl

# Pins: each clock port among the outputs clocked straight from it
export IO_CONSTRAINTS = $(SNOREL_ROOT)/flow/pins.tcl
