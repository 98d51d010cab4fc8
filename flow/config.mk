# ==============================================================================
# config.mk  ORFS design settings of the sequencer
# ==============================================================================

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)
SKY130_HD_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
SKY130_RCX     := $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The stock rule reads the period from the SDC as picoseconds, and this SDC
# is in nanoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit has no view at 1.62 V or 1.98 V. Slow is ss at 1.60 V and -40 C,
# which at this supply is slower than ss at 100 C, and fast is ff at 1.95 V
# and -40 C, the fastest view there is.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow itself extracts with the platform's nominal rules. The slack bench
# extracts each corner again with these, maximum RC at slow, minimum at fast.
export SLOW_RCX_RULES = $(SKY130_RCX).max.calibre
export FAST_RCX_RULES = $(SKY130_RCX).min.calibre

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Port buffers, tap cells and hold buffers bring the placed block from 28 %
# to about 40 %.
export CORE_UTILIZATION  = 28
export CORE_ASPECT_RATIO = 1

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

export HOLD_SLACK_MARGIN = 0.2

# Port delays count from the registers' mean clock arrival once the tree is
# built, so timing repair after CTS runs from post_cts.tcl on the SDC sourced
# again. SDC_FILE is unset in that stage, hence a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC          = $(SEQUENCER_FLOW)/constraint.sdc
