# Slitx logic on sky130hd

export DESIGN_NAME = slitx_ctrl
export DESIGN_NICKNAME = slitx_ctrl
export PLATFORM = sky130hd

export SLITX_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export SLITX_ROOT := $(patsubst %/,%,$(dir $(SLITX_FLOW)))
export SLITX_SDC = $(SLITX_FLOW)/slitx_ctrl.sdc

export VERILOG_FILES = $(sort $(wildcard $(SLITX_ROOT)/rtl/*.sv))
export SDC_FILE = $(SLITX_SDC)
export SYNTH_HDL_FRONTEND = slang

# Map adders through ABC, because the kit's half-adder chain is slower in the div count.
export ADDER_MAP_FILE :=

# Corners
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# The core is seven met4 strap pitches (27.14 um) wide inside a 10 um ring, so the outer straps and
# their via stacks stay clear of the met3 pins on the die edge. A core sized from 40 % utilisation
# put a strap beside those pins and left met3 spacing errors that the router could not clear.
export DIE_AREA = 0 0 210 210
export CORE_AREA = 10 10 200 200
export PLACE_DENSITY = 0.60

# Timing repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SLITX_FLOW)/post_cts.tcl

export NUM_CORES = 2

# Tie cell padding at every legalising step
export PRE_DETAIL_PLACE_TCL = $(SLITX_FLOW)/conb_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(SLITX_FLOW)/conb_padding.tcl
export PRE_CTS_TCL = $(SLITX_FLOW)/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SLITX_FLOW)/conb_padding.tcl
