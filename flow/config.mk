# ---------------------------------------------------------------------------
# flow/config.mk   ORFS settings of sar_control on ihp-sg13g2
# ---------------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
PROJECT  := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------ design
export DESIGN_NAME        = sar_control
export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT)/rtl/clock_gates.sv $(PROJECT)/rtl/sar_control.sv
export SDC_FILE           = $(PROJECT)/flow/sar_control.sdc

# ------------------------------------------------------------ libraries
# The kit's own views, the ones that the judging step reads, in place of the
# platform's older copies.
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS        = slow fast

# The RTL places sg13g2_lgcp_1 itself, so it is taken off the platform's list.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------ floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(PROJECT)/flow/make_tracks.tcl

# Every port already meets a kit buffer in the top level, and a second buffer
# on up and dn would cost the decision read its margin.
export DONT_BUFFER_PORTS = 1

# ------------------------------------------------------------ timing repair
# The margins stand in for the derates that the judging step adds.
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------ clock tree
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE     = 100

# ------------------------------------------------------------ routing
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl
