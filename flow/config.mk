# ======================================================================
# config.mk  OpenROAD flow settings of trim_sar
# ======================================================================

# ORFS includes this file while running in its work folder, so every path
# is absolute
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_LIBS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

export DESIGN_NAME        = trim_sar
export DESIGN_NICKNAME    = trim_sar
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/trim_sar.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/trim_sar.sdc

# ----------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------

export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS   = --threads 1
export SYNTH_ARGS         = -noabc

# ORFS takes ABC's target from the SDC's -period as picoseconds, but the
# SDC is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 500000

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------

export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.28 54.4
export PLACE_DENSITY      = 0.5

export HOLD_SLACK_MARGIN  = 0.1
