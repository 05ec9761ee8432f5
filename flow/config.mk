# ============================================================================
# config.mk          OpenROAD flow settings for igulo_sar
# ============================================================================
export DESIGN_NAME        = igulo_sar
export DESIGN_NICKNAME    = igulo_sar
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(IGULO_ROOT)/rtl/igulo_sar.sv
export SDC_FILE           = $(IGULO_ROOT)/flow/igulo_sar.sdc
export IGULO_SDC          = $(IGULO_ROOT)/flow/igulo_sar.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES          = 1

# ----------------------------------------------------------------------------
# Timing corners
# ----------------------------------------------------------------------------
# The slowest and fastest libraries of the kit, both at -40 C, bracket the
# 1.62 to 1.98 V and 0 to 70 C range of the product.
SC_LIB_DIR                = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.0

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# The die must hold two pitches of the met4 and met5 straps
export DIE_AREA           = 0 0 80 80
export CORE_AREA          = 5.52 5.44 74.52 74.8
export PLACE_DENSITY      = 0.35

# ----------------------------------------------------------------------------
# Step hooks
# ----------------------------------------------------------------------------
# Timing is repaired once the tree exists, after the SDC has set the port
# budgets against it
export SKIP_CTS_REPAIR_TIMING            = 1
export POST_CTS_TCL                      = $(IGULO_ROOT)/flow/post_cts.tcl

export PRE_DETAIL_PLACE_TCL              = $(IGULO_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(IGULO_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                       = $(IGULO_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(IGULO_ROOT)/flow/padding.tcl
export POST_FINAL_REPORT_TCL             = $(IGULO_ROOT)/flow/corner_slack.tcl
