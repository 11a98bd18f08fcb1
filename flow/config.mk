# =============================================================================
# config.mk           ORFS configuration of the conversion logic
# =============================================================================

LOGIC_FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PDK_ROOT          ?= /opt/pdk
PDK_LIB_DIR        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

ifeq ($(strip $(LOGIC_SOURCES)),)
  $(error LOGIC_SOURCES is empty: give the RTL source list of rtl/rtl.mk)
endif

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME        = riotherm_logic
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(LOGIC_SOURCES)
export SDC_FILE           = $(LOGIC_FLOW_DIR)/riotherm_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Without the early ABC pass the adders keep their fast structure.
export SYNTH_ARGS         = -noabc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PDK_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(PDK_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan and repair
# -----------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export TNS_END_PERCENT    = 100
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

export OR_SEED            = 1
