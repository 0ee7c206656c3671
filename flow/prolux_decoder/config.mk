# ==============================================================================
# config.mk: prolux_decoder in the stock flow on sky130hd
# ==============================================================================

PROLUX_ROOT := $(realpath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = prolux_decoder
export PLATFORM    = sky130hd

# ---- Sources -------------------------------------------------------------------

export VERILOG_FILES      = $(PROLUX_ROOT)/rtl/prolux_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROLUX_ROOT)/flow/prolux_decoder/constraint.sdc

# FSM recoding stays off as in synth/prolux_decoder.tcl. One-hot recoding
# puts the state's reset value in a set flip-flop behind a clock inverter.
export SYNTH_ARGS = -nofsm

# The clock period is 3.125 us, far beyond any path, so abc maps for area.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 3125000

# ---- Corners -------------------------------------------------------------------
# Slowest and fastest views for 1.62 to 1.98 V and -40 to 85 C. At these
# supplies the cold view is the slower one at ss and the faster one at ff.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan -----------------------------------------------------------------

export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.40 62.56

# ---- Timing repair -------------------------------------------------------------
# Repair after the tree runs in the post-CTS hook, once the constraints are
# read again with the tree built. The global route hook reads them once more,
# because the stock write_ref_sdc.tcl recreates rx_clk without its waveform.

export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROLUX_ROOT)/flow/prolux_decoder/post_cts.tcl
export POST_GLOBAL_ROUTE_TCL  = $(PROLUX_ROOT)/flow/prolux_decoder/post_grt.tcl
export PROLUX_SDC             = $(SDC_FILE)
