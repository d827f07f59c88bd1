# -----------------------------------------------------------------------------
# config.mk    wake-up controller on sky130hd
# -----------------------------------------------------------------------------

export DESIGN_NAME     = gamutbias_ctrl
export DESIGN_NICKNAME = gamutbias_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/gamutbias_ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The block holds about fifty cells. A fixed core leaves room for the
# platform's power straps, which a utilisation-sized core would not.
export DIE_AREA       = 0 0 90 90
export CORE_AREA      = 10 10 80 80
export PLACE_DENSITY  = 0.5
export OR_SEED        = 1
