# ----------------------------------------------------------------------------
# config.mk   Stock-flow settings of the SAR logic
# ----------------------------------------------------------------------------

export DESIGN_NAME        = sar_logic
export DESIGN_NICKNAME    = sar_logic
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(NOOCEL_ROOT)/rtl/sar_logic.sv
export SDC_FILE           = $(NOOCEL_ROOT)/flow/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# Slow is ss at 1.60 V and 100 C, fast is ff at 1.95 V and -40 C, the kit's
# libraries nearest to the channel's 1.62 to 1.98 V and -40 to 105 C.
LIB_DIR                  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The SDC propagates the clock only once the tree is built, so the stock
# repair after the tree is skipped and run again from the post-CTS script,
# which reads the SDC with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(NOOCEL_ROOT)/flow/post_cts.tcl

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
