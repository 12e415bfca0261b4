# ==============================================================================
# config.mk -- stock flow settings of the sequencer
# ==============================================================================

MOBILEKEY_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MOBILEKEY_ROOT := $(abspath $(MOBILEKEY_FLOW)/..)
SKY130_HD_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = mobilekey_sequencer
export DESIGN_NICKNAME    = mobilekey_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(MOBILEKEY_ROOT)/rtl/mobilekey_sequencer.sv
export SDC_FILE           = $(MOBILEKEY_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC period is in ns, and abc takes ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The cold views are the slowest and the fastest of the kit: at 1.60 V the
# sequencer times 0.2 ns worse at -40 C than at 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair past zero to cover the step from estimated to extracted parasitics
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# The power grid can end in a met4 strap on the right edge of the core, whose
# via stacks to the met1 rails reach the met3 pins at the default 1 um margin
# and leave spacing violations that detailed routing cannot repair. At 4 um
# the pins stay clear of them.
export CORE_MARGIN      = 4
