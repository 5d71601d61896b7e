CTRL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_ROOT := $(abspath $(CTRL_FLOW)/..)
PDK_ROOT ?= /opt/pdk
CTRL_KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME     = cinola_ctrl
export DESIGN_NICKNAME = cinola_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CTRL_ROOT)/rtl/cinola_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CTRL_FLOW)/ctrl.sdc

# The flow reads the SDC's period as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# CORNERS
# The cold fast corner leaves less hold slack than ff_100C_1v95.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The hand-placed clock gates must reach the layout as written.
export PRE_FLOORPLAN_TCL = $(CTRL_FLOW)/ctrl_keep.tcl

# REPAIR
export HOLD_SLACK_MARGIN = 0.1

# The final report's snapshots hang in a headless session (after GUI-0111 on
# the tree's dummy load), so the step stops once the ODB and SPEF are written.
export POST_FINAL_REPORT_TCL = $(CTRL_FLOW)/ctrl_final.tcl
