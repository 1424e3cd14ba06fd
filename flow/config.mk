# ---------------------------------------------------------------------------
# config.mk   ORFS settings of the self-test sequencer
# ---------------------------------------------------------------------------

NIP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = nip_seq
export DESIGN_NICKNAME    = nip_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(NIP_ROOT)/rtl/nip_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(NIP_ROOT)/flow/nip_seq.sdc

# Corners
# The kit has no 1.62 V or 1.98 V views. 1.60 V at 100 C is the nearest slow
# view and lies outside the specification's range; 1.95 V at -40 C is the
# nearest fast view and lies 30 mV inside its top. Both corners are timed
# with the nominal RC extraction, since the platform has one set of RC rules.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.55

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
