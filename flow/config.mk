# ==============================================================================
# config.mk                        OpenROAD flow settings of vpp_ctrl
# ==============================================================================

# FLOW_SOURCES is the run folder's copy of rtl/ and flow/, set by flow/run.py.

export DESIGN_NAME        = vpp_ctrl
export DESIGN_NICKNAME    = vpp_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_SOURCES)/vpp_sync.sv $(FLOW_SOURCES)/vpp_ctrl.sv
export SDC_FILE           = $(FLOW_SOURCES)/vpp_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.10

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The platform's power ring needs a core of 100 um or more, 20 um inside the
# die, far more than the few dozen cells need.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.35

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------
# No decap cells among the fill, because they break rule M1.b.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES          = 2
export OR_SEED            = 1
