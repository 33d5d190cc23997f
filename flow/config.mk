# ==============================================================================
# config.mk  ORFS design configuration of step_ctrl
# ==============================================================================

# VASHI_ROOT is the project's root, given by run.sh.

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME            = step_ctrl
export DESIGN_NICKNAME        = step_ctrl
export PLATFORM               = sky130hd

export VERILOG_FILES          = $(VASHI_ROOT)/rtl/step_ctrl.sv
export SDC_FILE               = $(VASHI_ROOT)/flow/step_ctrl.sdc
export STEP_CTRL_SDC          = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# The RTL is read by Yosys's own frontend, because slang refuses the trip
# flag's asynchronous set beside its reset. -noabc drops abc only from
# Yosys's generic synth passes. ORFS still maps onto the kit's cells with abc,
# and run.sh sets TMPDIR=/tmp so that abc cannot hang there.
export SYNTH_ARGS             = -noabc

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------

LIBERTY_DIR                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION       = 30
export CORE_MARGIN            = 4
export PLACE_DENSITY          = 0.60

export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.1

# The port budgets count from the built tree, so timing is repaired once the
# SDC has been read again after clock tree synthesis.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(VASHI_ROOT)/flow/post_cts.tcl
