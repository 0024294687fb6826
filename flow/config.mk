project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(project)/rtl/sequencer.sv
export SDC_FILE = $(project)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 20000

# repair at both corners that sign-off judges
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the stock power grid needs a core over about 54 um wide
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.5

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, which the platform's tracks miss
export MAKE_TRACKS = $(project)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(project)/flow/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
