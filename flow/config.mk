# ---------------------------------------------------------------------------
# config.mk    ilitrip_ctrl settings for the stock OpenROAD flow
# ---------------------------------------------------------------------------
export PROJECT_ROOT    := $(abspath $(dir $(DESIGN_CONFIG))/..)
export PROJECT_FLOW    := $(PROJECT_ROOT)/flow
export SC_LIB_DIR      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = ilitrip_ctrl
export DESIGN_NICKNAME = ilitrip_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/ilitrip_ctrl.sv
export SDC_FILE        = $(PROJECT_FLOW)/constraint.sdc

# ORFS unsets SDC_FILE before the clock tree step, which sources it again
export ILITRIP_SDC     = $(PROJECT_FLOW)/constraint.sdc

# ---------------------------------------------------------------- synthesis
export ABC_AREA        = 1

# ---------------------------------------------------------------- corners
# The views nearest outside the range of 1.62 to 1.98 V and -20 to 85 C. At
# these supplies the flip-flops are slower cold at ss and faster cold at ff,
# so both views are at -40 C. No fast view reaches 1.98 V, and the early
# derate of 5 % covers the last 30 mV above ff at 1.95 V.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# ---------------------------------------------------------------- timing repair
export HOLD_SLACK_MARGIN      = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_FLOW)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation
export PRE_DETAIL_PLACE_TCL              = $(PROJECT_FLOW)/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(PROJECT_FLOW)/tie_padding.tcl
export PRE_CTS_TCL                       = $(PROJECT_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(PROJECT_FLOW)/tie_padding.tcl
