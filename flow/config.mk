# ------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings for chertrim_cal on sky130hd
# ------------------------------------------------------------------------------
# Paths count from the project root, where the flow is started.

export DESIGN_NAME        = chertrim_cal
export PLATFORM           = sky130hd

export VERILOG_FILES      = rtl/chertrim_cal.sv
export SDC_FILE           = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------ corners
# Slow at 1.60 V, below the lowest input of 1.65 V. The kit's fastest view is
# 1.95 V, the nearest to the highest input of 1.98 V.
SKY130HD_LIB              = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------ floorplan
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# ------------------------------------------------------------------ repair and run
# The controller runs from vin up to 1.98 V, above the fast view's 1.95 V, so
# hold is repaired to a wider margin than the flow's default.
export HOLD_SLACK_MARGIN  = 0.5
export TNS_END_PERCENT    = 100
export OR_SEED            = 1
export NUM_CORES          = 2
