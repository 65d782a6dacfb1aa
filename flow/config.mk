# ----------------------------------------------------------------------------
# config.mk  ORFS design settings of the calibration FSM
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ============================================================================
# Design
# ============================================================================

export DESIGN_NAME     = gotrim_fsm
export DESIGN_NICKNAME = gotrim_fsm
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/gotrim_fsm.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# Timing corners
# ============================================================================

# The block runs from 1.62 to 1.98 V and -40 to 85 C. No ss view lies at
# 1.62 V, so the slow corner takes the next one below it. At 1.60 V these
# cells are slower cold than hot (inv_1 214 ps against 181 ps), so
# ss_n40C_1v60 is the slowest view that covers the range.
#
# The fast corner takes 1.95 V, the highest ff supply, at -40 C. There the
# flip-flops' clock-to-Q is shortest (dfrtp_1 242 ps against 254 ps at
# 100 C, which is also outside the range). A 1.98 V view would be about 1%
# faster, well inside the 5% early derate of the SDC.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# ============================================================================
# Reports
# ============================================================================

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# ============================================================================
# Floorplan
# ============================================================================

# The die is set by hand. A 40-cell core sized by utilisation would be
# narrower than one pitch of the met4 and met5 power straps (27 um).
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.4
